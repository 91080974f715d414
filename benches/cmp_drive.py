"""The comparator alone on a simulated bench, driven decision by decision through libngspice."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from snmtester.ngspice import Schedule, Session, SimulationError  # noqa: E402

HALF = 50e-9
EDGE = 1e-9
READ_BEFORE_FALL = 1e-9
TRIMS = ("trim_sign", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
CELLS = ("cmp_bias", "cmp_sampler", "cmp_latch", "cmp_trim", "cmp_sr", "cmp_phase")

# the project's reltol of 1e-4 moved the trip point of single codes by up to 0.2 mV; 6e-5 stays
# within 0.02 mV of 3e-5 and costs a fifth less time
RELTOL = "6e-5"
OPTIONS = f".options klu reltol={RELTOL}"
# Decisions far from the trip point can run at 1e-3, about 100 time points against 350, which
# moves the trip point by up to 3.3 mV (extracted, tt). ngspice copies the options into a
# transient when it starts, so the tolerance changes only with a restart.
LOOSE_RELTOL = "1e-3"


def code_pins(code):
    """Pin levels (0 or 1) of a signed trim code: magnitude trim[4:0] + 32 trim[6:5]."""
    if int(code) != code or not -127 <= code <= 127:
        raise ValueError(f"trim code {code} is outside -127 to 127")
    code = int(code)
    magnitude = abs(code)
    pins = {"trim_sign": int(code < 0), "trim6": (magnitude >> 6) & 1, "trim5": (magnitude >> 5) & 1}
    for bit in range(5):
        pins[f"trim{bit}"] = (magnitude >> bit) & 1
    return pins


def environment():
    """Run folder, supply, temperature and model lines from signoff, or typical values by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/cmp/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
    temp = float(os.environ.get("SIGNOFF_TEMP", 27))
    if "SIGNOFF_HEADER" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
        # a configuration that lists the drawn comparator gives its extracted netlist, which already
        # holds the comparator's own level; one that lists the leaves needs the schematic's
        if not defines_comparator(netlist.read_text()):
            header.append(f".include {ROOT / 'spice/comparator.spice'}")
    else:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
        header = [f".lib {kit} {os.environ.get('SIGNOFF_PROCESS', 'tt')}", f".temp {temp}", f".param vdd={vdd}"]
        header += [f".include {ROOT / 'spice' / cell}.spice" for cell in CELLS + ("comparator",)]
    return folder, vdd, temp, header


def defines_comparator(text):
    return re.search(r"(?im)^\s*\.subckt\s+comparator\s", text) is not None


def deck(header):
    lines = ["comparator on its bench", *header, OPTIONS,
             "vvdd vdd 0 dc 0 external",
             "vclk clk_drive 0 dc 0 external", "rclk clk_drive clk 50",
             "vinp inp_drive 0 dc 0 external", "rinp inp_drive inp 20k", "cinp inp 0 0.3p",
             "vinn inn_drive 0 dc 0 external", "rinn inn_drive inn 1k"]
    lines += [f"v{pin} {pin} 0 dc 0 external" for pin in TRIMS]
    lines += ["xdut vdd 0 clk inp inn " + " ".join(TRIMS) + " out comparator",
              "cout out 0 20f",
              ".save v(out)",
              ".end"]
    return "\n".join(lines) + "\n"


class Bench(Session):
    """A session that can start its transient again at another temperature, keeping the circuit
    and so its mismatch draw."""

    earlier_points = 0

    def restart(self, temp=None):
        self.check_open()
        self.earlier_points += self.points
        if temp is not None:
            self.library.command(f"option temp={float(temp)!r}")
        for name, schedule in self.schedules.items():
            self.schedules[name] = Schedule(schedule.values[-1])
        self.started = False
        self.time = 0.0
        self.points = 0


class Comparator:
    def __init__(self, folder, header, vdd, code=0):
        text = deck(header)
        (Path(folder) / "comparator.sp").write_text(text)
        self.session = Bench(text, max_step=10e-9)
        self.vdd = vdd
        self.decisions = 0
        self.loose_decisions = 0
        self.loose = False
        self.code = code
        self.input = 0.0
        self.levels(vdd, code, 0.0)

    def close(self):
        self.session.close()

    @property
    def points(self):
        """Time points of every transient of the session."""
        return self.session.earlier_points + self.session.points

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def levels(self, vdd, code, difference):
        # at time 0 the levels are the operating point; later they ramp in one edge
        edge = 0 if self.session.time == 0 else EDGE
        self.vdd = vdd
        self.session.set("vvdd", vdd, edge)
        self.session.set("vinn", vdd / 2, edge)
        self.apply(difference, code)
        if self.session.time == 0:
            self.session.set("vclk", 0.0, 0)
            self.session.advance(2 * HALF)

    def apply(self, difference, code=None):
        edge = 0 if self.session.time == 0 else EDGE
        self.input = float(difference)
        self.session.set("vinp", self.vdd / 2 + self.input, edge)
        if code is not None:
            self.code = code
            for pin, bit in code_pins(code).items():
                self.session.set(f"v{pin}", self.vdd * bit, edge)

    def restart(self, temp, vdd):
        self.session.restart(temp)
        self.levels(vdd, self.code, self.input)

    def tolerance(self, loose):
        """Loose or tight decisions from here on. A change restarts the transient from the
        operating point at the present levels, which costs about 25 time points."""
        if bool(loose) == self.loose:
            return
        self.session.library.command(f"option reltol={LOOSE_RELTOL if loose else RELTOL}")
        self.loose = bool(loose)
        self.session.restart()
        self.levels(self.vdd, self.code, self.input)

    def decide(self):
        """One decision on the input applied in the last track phase: True where out is high just
        before clk falls."""
        session = self.session
        session.set("vclk", self.vdd, EDGE)
        session.advance(HALF - READ_BEFORE_FALL)
        self.decisions += 1
        self.loose_decisions += self.loose
        return session.voltage("out") > self.vdd / 2

    def track(self, difference=None, code=None):
        """Clock low and the next input applied, up to the next rising edge."""
        session = self.session
        session.advance(READ_BEFORE_FALL)
        session.set("vclk", 0.0, EDGE)
        if difference is not None or code is not None:
            self.apply(self.input if difference is None else difference, code)
        session.advance(HALF)

    def offset(self, low=-0.04, high=0.04, steps=14):
        """Input difference at which the decisions flip, by bisection, one decision a step."""
        if not high > low:
            raise ValueError(f"offset window {low} to {high} V is empty")
        if self.input != (low + high) / 2:
            # the first step's input must be in place a whole track phase before its edge
            self.decide()
            self.track((low + high) / 2)
        for _ in range(steps):
            middle = self.input
            above = self.decide()
            if above:
                high = middle
            else:
                low = middle
            self.track((low + high) / 2)
        return (low + high) / 2


__all__ = ["Comparator", "SimulationError", "code_pins", "environment", "TRIMS"]

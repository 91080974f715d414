"""pattern bench: write a checkerboard and its inverse, read every bit back by dynamic reads.

Writes go in a scattered order, and a read_snm sweep that ends at vdd is followed at once by a
write to another row, so the cases of design review R2 and R7 and of the second review's write
case are in the sequence. The force pin stays at 0 V during reads, and 20 pF and 10 GOhm of
voltmeter and cable stay on the sense pin throughout.
"""

import json
import os
import random
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro  # noqa: E402
from snmtester.instrument import config_pins  # noqa: E402

CONFIG_PERIOD = 8e-9
# cfg_clk edges each step takes to settle, from probe_ctrl's sequencer (see the datasheet)
EDGES = {"write": 2, "read": 4, "idle": 2, "read_snm": 4}
# a write that leaves an opened row needs one more edge, on which the cuts close
OPENED = ("open", "read", "close", "hold_snm", "read_snm", "write_snm")
WRITE_HOLD = 10e-9
TRACK = 20e-9
DECIDE = 45e-9
MAX_STEP = 50e-9
SEED = 7
# bypass stays off: with it on, held cells of the swept column flipped within one 5 ns time step
# of the read_snm sweep at tt, with every line, bitline and supply around them quiet
OPTIONS = "klu reltol=1e-3 bypass=0"
FORCE_SLEW = 100e-9
# the read_snm case is a voltmeter sweep, so the meter bit (din) is set and the pin TG puts the
# meter's load on the sense path, as on the bench
METER = 1
SWEEP_ROW, SWEEP_COLUMN, NEXT_ROW = 3, 6, 4


class Tester:
    """Pin-level sequences at the speed a pattern generator runs them."""

    def __init__(self, probe):
        self.probe, self.session = probe, probe.start()
        self.decisions, self.reads = 0, []
        self.opened = False
        self.points = {"write": 0, "read": 0}

    def configure(self, op, row, col, din=0, after=0.0, clock_low=False):
        """after lengthens the last low half of cfg_clk; clock_low drops clk on the first edge"""
        edges = EDGES[op] + (op == "write" and self.opened)
        self.probe.drive(config_pins(op, row, col, 0, din))
        self.session.advance(CONFIG_PERIOD / 2)
        if clock_low:
            self.session.set("vclk", 0.0)
        self.probe.config_clock(edges, after)
        self.opened = op in OPENED

    def write(self, row, col, value):
        points = self.session.points
        self.configure("write", row, col, value, after=WRITE_HOLD)
        self.points["write"] += self.session.points - points

    def read(self, row, col):
        """read with one decision against vref; returns the bit. The next read or idle closes
        the loop: probe_ctrl opens a cut one edge before sense turns on, and closes it one edge
        after sense turns off. clk falls with the first cfg_clk edge, 4 ns after the last
        decision was read out, so that the comparator's reset and the line changes share their
        time steps."""
        vdd = self.probe.vdd
        start, points = self.session.time, self.session.points
        self.configure("read", row, col, after=TRACK, clock_low=True)
        self.session.set("vclk", vdd)
        self.session.advance(DECIDE)
        self.reads.append((row, start, self.session.time))
        self.decisions += 1
        self.points["read"] += self.session.points - points
        return int(self.session.voltage("out") > vdd / 2)

    def idle(self):
        self.configure("idle", 0, 0, clock_low=True)


def longest_open(session, reads, vdd):
    """Longest time that the loop of a row being read stayed open, from its cut line: the
    pulse that rises between the start of a read and its decision."""
    import numpy
    time = numpy.asarray(session.vector("time"))
    longest = 0.0
    for row, start, decided in reads:
        high = numpy.asarray(session.vector(f"xdut.l_cut{row}")) > vdd / 2
        rises = numpy.flatnonzero(~high[:-1] & high[1:]) + 1
        falls = numpy.flatnonzero(high[:-1] & ~high[1:]) + 1
        rise = [index for index in rises if start <= time[index] <= decided]
        if len(rise) != 1:
            raise RuntimeError(f"row {row}: {len(rise)} cut openings in the read at {start:.4g} s")
        fall = [index for index in falls if index > rise[0]]
        if not fall:
            raise RuntimeError(f"row {row}: the cut opened at {time[rise[0]]:.4g} s never closed")
        longest = max(longest, time[fall[0]] - time[rise[0]])
    return longest


def checkerboard(row, column):
    return (row + column) % 2


def run_pattern(inverse, cells):
    """One pattern in one ngspice session: scattered writes, the read_snm case, readback."""
    folder, vdd, _ = macro.conditions()
    folder = folder / f"pattern{inverse}"
    folder.mkdir(exist_ok=True)
    cuts = [f"xdut.l_cut{row}" for row in range(macro.ROWS)]
    # a logic-level readback, so ngspice's default tolerance is enough here
    probe = macro.simulated_probe(folder, OPTIONS, max_step=MAX_STEP,
                                  config_period=CONFIG_PERIOD, save=cuts)
    order = cells[:]
    random.Random(SEED + inverse).shuffle(order)
    misses = []
    with probe:
        tester = Tester(probe)
        probe.reset()
        probe.set_force(0.0)
        probe.set_vref(vdd / 2)
        want = {cell: checkerboard(*cell) ^ inverse for cell in cells}
        for row, column in order:
            tester.write(row, column, want[(row, column)])

        # a sweep of one row that ends at vdd, then at once a write to another row, so the
        # column force buses are left at vdd when their TGs open; the force source then
        # returns to 0 V, slewing as a bench supply does
        tester.configure("read_snm", SWEEP_ROW, SWEEP_COLUMN, din=METER)
        probe.session.set("vforce", vdd, FORCE_SLEW)
        probe.wait(1e-6)
        tester.write(NEXT_ROW, SWEEP_COLUMN, want[(NEXT_ROW, SWEEP_COLUMN)])
        probe.session.set("vforce", 0.0, FORCE_SLEW)
        probe.wait(FORCE_SLEW)
        for column in range(macro.COLUMNS):
            tester.write(SWEEP_ROW, column, want[(SWEEP_ROW, column)])
        probe.wait(200e-9)

        for row, column in cells:
            got = tester.read(row, column)
            if got != want[(row, column)]:
                misses.append((row, column, want[(row, column)], got))
        tester.idle()
        window = longest_open(probe.session, tester.reads, vdd)
        points = probe.session.points
    return {"misses": misses, "reads": len(cells), "decisions": tester.decisions, "window": window, "points": points,
            "write_points": tester.points["write"], "read_points": tester.points["read"]}


def chosen_patterns(environ):
    """The patterns to run: the one that SIGNOFF_INVERSE names (signoff writes 0 or 1, or 0.0
    or 1.0 for a value given on its command line), or both."""
    chosen = environ.get("SIGNOFF_INVERSE")
    if chosen is None:
        return (0, 1)
    try:
        value = float(chosen)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_INVERSE is {chosen!r}, expected 0 or 1")
    return (int(value),)


def main():
    cells = [(row, column) for row in range(macro.ROWS) for column in range(macro.COLUMNS)]
    if len(sys.argv) == 3 and sys.argv[1] == "--inverse":
        print(json.dumps(run_pattern(int(sys.argv[2]), cells)))
        return
    # signoff gives each pattern a run of its own; by hand both run, each in a process of its own,
    # because the co-simulated logic cannot be loaded twice in one process
    try:
        patterns = chosen_patterns(os.environ)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    totals = {"misses": [], "reads": 0, "decisions": 0, "window": 0.0, "points": 0, "write_points": 0, "read_points": 0}
    for inverse in patterns:
        done = subprocess.run([sys.executable, __file__, "--inverse", str(inverse)], capture_output=True, text=True)
        if done.returncode:
            sys.stderr.write(done.stdout[-2000:] + done.stderr[-4000:])
            raise SystemExit(f"pattern {inverse} failed with exit code {done.returncode}")
        lines = done.stdout.strip().splitlines()
        print("\n".join(lines[:-1]))
        result = json.loads(lines[-1])
        for row, column, wrote, read in result["misses"]:
            print(f"miss: row {row} column {column} pattern {inverse} wrote {wrote} read {read}")
        totals["misses"] += result["misses"]
        totals["reads"] += result["reads"]
        totals["decisions"] += result["decisions"]
        totals["window"] = max(totals["window"], result["window"])
        for key in ("points", "write_points", "read_points"):
            totals[key] += result[key]
    print(f"bit_errors = {len(totals['misses'])}")
    print(f"bits_read = {totals['reads']}")
    print(f"decisions = {totals['decisions']}")
    print(f"read_window_max_ns = {totals['window'] * 1e9:.1f}")
    print(f"time_points = {totals['points']}")
    print(f"write_time_points = {totals['write_points']}")
    print(f"read_time_points = {totals['read_points']}")


if __name__ == "__main__":
    main()

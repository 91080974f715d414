import math
from abc import ABC, abstractmethod

OPS = {
    "idle": 0,
    "write": 1,
    "open": 2,
    "read": 3,
    "close": 4,
    "hold_snm": 5,
    "read_snm": 6,
    "write_snm": 7,
}

SNM_OPS = ("hold_snm", "read_snm", "write_snm")

CAL_ROW = 8

PINS = (
    "vdd", "vss", "vdd_cell", "force", "sense", "vref", "clk", "out",
    "trim_sign", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
    "rst_n", "cfg_clk", "row3", "row2", "row1", "row0", "col2", "col1", "col0",
    "op2", "op1", "op0", "half", "din",
)

DIGITAL_INPUTS = ("clk",) + PINS[8:]

TRIM_LIMIT = 127


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def config_pins(op, row, col, half, din):
    if op not in OPS:
        raise ValueError(f"unknown op {op!r}, expected one of {', '.join(OPS)}")
    for name, value, limit in (("row", row, 15), ("col", col, 7), ("half", half, 1), ("din", din, 1)):
        if int(value) != value or not 0 <= value <= limit:
            raise ValueError(f"{name} {value} is outside 0 to {limit}")
    pins = {}
    pins.update(bits("op", OPS[op], 3))
    pins.update(bits("row", int(row), 4))
    pins.update(bits("col", int(col), 3))
    pins["half"] = int(half)
    pins["din"] = int(din)
    return pins


def trim_pins(code):
    if int(code) != code or abs(code) > TRIM_LIMIT:
        raise ValueError(f"trim code {code} is outside -{TRIM_LIMIT} to {TRIM_LIMIT}")
    code = int(code)
    # trim[6:5] counts 32-unit segments and trim[4:0] single units, so together they are |k|
    pins = bits("trim", abs(code), 7)
    pins["trim_sign"] = 1 if code < 0 else 0
    return pins


class Probe(ABC):
    settle = 5e-6
    # wait after the meter bit clears, for the on-chip sense node to recover from the pin TG's
    # charge: at most 0.56 us to within 0.1 mV outside the dead band in the settling bench at
    # ss_cold. A set meter bit needs none beyond the settled reading's own.
    meter_clear_wait = 1e-6

    def __init__(self):
        self.decisions = 0
        self.points = 0
        self.meter = False
        self.config = None

    @property
    @abstractmethod
    def vdd(self):
        ...

    @property
    def vdd_cell(self):
        """The array's supply, at or below vdd; the force never goes above it."""
        return self.vdd

    def configure(self, op, row, col, half=0, din=0):
        """In the SNM ops din is the meter bit, which the probe keeps itself (set_meter)."""
        if op in SNM_OPS:
            if din:
                raise ValueError(f"din carries the meter bit in {op}; use set_meter")
            din = int(self.meter)
        pins = config_pins(op, row, col, half, din)
        self.apply_config(pins)
        self.config = (op, row, col, half, din)

    def set_meter(self, on):
        """Pin TG on (voltmeter readings) or off (comparator decisions) in the SNM ops. Only
        the pin TG moves, on the next cfg_clk edge."""
        on = bool(on)
        if on == self.meter:
            return
        self.meter = on
        if self.config is not None and self.config[0] in SNM_OPS:
            op, row, col, half, _ = self.config
            self.config = (op, row, col, half, int(on))
            self.apply_meter(config_pins(op, row, col, half, int(on)))
            if not on:
                self.wait(self.meter_clear_wait)

    def set_trim(self, code):
        self.apply_trim(trim_pins(code))

    def set_force(self, volts):
        volts = self.level(volts)
        if volts > self.vdd_cell + 1e-9:
            raise ValueError(f"a force of {volts} V lies above the cell supply of {self.vdd_cell} V")
        self.apply_level("force", volts)

    def set_vref(self, volts):
        self.apply_level("vref", self.level(volts))

    def read_sense(self, settle=None):
        self.set_meter(True)
        value = self.measure_sense(self.settle if settle is None else settle)
        self.points += 1
        return value

    def decide(self, count):
        if int(count) != count or count < 1:
            raise ValueError(f"decision count must be a positive integer, got {count}")
        self.set_meter(False)
        answers = [bool(answer) for answer in self.run_decisions(int(count))]
        if len(answers) != count:
            raise RuntimeError(f"asked for {count} decisions, got {len(answers)}")
        self.decisions += len(answers)
        return answers

    def level(self, volts):
        volts = float(volts)
        if not math.isfinite(volts) or not -0.1 <= volts <= self.vdd + 0.1:
            raise ValueError(f"{volts} V is outside the supply range")
        return volts

    @abstractmethod
    def reset(self):
        ...

    @abstractmethod
    def wait(self, seconds):
        ...

    @abstractmethod
    def apply_config(self, pins):
        ...

    def apply_meter(self, pins):
        """The configuration with a new meter bit; an instrument that can strobe one cfg_clk edge
        alone does so here."""
        self.apply_config(pins)

    @abstractmethod
    def apply_trim(self, pins):
        ...

    @abstractmethod
    def apply_level(self, pin, volts):
        ...

    @abstractmethod
    def measure_sense(self, settle):
        ...

    @abstractmethod
    def run_decisions(self, count):
        ...

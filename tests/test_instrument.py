import pytest

from snmtester.instrument import OPS, PINS, Probe, config_pins, trim_pins


def test_port_order():
    assert PINS[:8] == ("vdd", "vss", "vdd_cell", "force", "sense", "vref", "clk", "out")
    assert PINS[-4:] == ("op1", "op0", "half", "din")
    assert len(PINS) == 30


@pytest.mark.parametrize("name, code", list(OPS.items()))
def test_op_codes(name, code):
    pins = config_pins(name, 0, 0, 0, 0)
    assert 4 * pins["op2"] + 2 * pins["op1"] + pins["op0"] == code


def test_config_pins():
    pins = config_pins("read_snm", 5, 3, 1, 0)
    assert pins == {
        "op2": 1, "op1": 1, "op0": 0,
        "row3": 0, "row2": 1, "row1": 0, "row0": 1,
        "col2": 0, "col1": 1, "col0": 1,
        "half": 1, "din": 0,
    }
    assert config_pins("hold_snm", 8, 7, 0, 1)["row3"] == 1


@pytest.mark.parametrize(
    "args", [("fly", 0, 0, 0, 0), ("idle", 16, 0, 0, 0), ("idle", 0, 8, 0, 0), ("idle", 0, 0, 2, 0),
             ("idle", 0, 0, 0, -1), ("idle", 1.5, 0, 0, 0), (6, 0, 0, 0, 0)]
)
def test_config_rejects(args):
    with pytest.raises(ValueError):
        config_pins(*args)


@pytest.mark.parametrize(
    "code, sign, magnitude",
    [(-77, 1, 77), (77, 0, 77), (127, 0, 127), (-127, 1, 127), (0, 0, 0), (-1, 1, 1), (32, 0, 32)],
)
def test_trim_pins(code, sign, magnitude):
    pins = trim_pins(code)
    assert pins["trim_sign"] == sign
    assert sum(pins[f"trim{bit}"] << bit for bit in range(7)) == magnitude
    segments = 2 * pins["trim6"] + pins["trim5"]
    units = sum(pins[f"trim{bit}"] << bit for bit in range(5))
    assert 32 * segments + units == magnitude


def test_trim_pins_of_minus_77():
    pins = trim_pins(-77)
    assert [pins[f"trim{bit}"] for bit in range(6, -1, -1)] == [1, 0, 0, 1, 1, 0, 1]


@pytest.mark.parametrize("code", [128, -128, 2.5])
def test_trim_rejects(code):
    with pytest.raises(ValueError):
        trim_pins(code)


class Recorder(Probe):
    def __init__(self, answers):
        super().__init__()
        self.answers = answers
        self.log = []

    vdd = 1.8

    def reset(self):
        self.log.append("reset")

    def wait(self, seconds):
        self.log.append(("wait", seconds))

    def apply_config(self, pins):
        self.log.append(("config", pins))

    def apply_trim(self, pins):
        self.log.append(("trim", pins))

    def apply_level(self, pin, volts):
        self.log.append((pin, volts))

    def measure_sense(self, settle):
        return 0.5

    def run_decisions(self, count):
        return self.answers[:count]


def test_probe_is_abstract():
    with pytest.raises(TypeError):
        Probe()


def test_probe_counts_points_and_decisions():
    probe = Recorder([True, False, True])
    probe.read_sense()
    probe.read_sense(1e-6)
    assert probe.decide(3) == [True, False, True]
    assert probe.points == 2 and probe.decisions == 3
    probe.answers = [True, True]
    with pytest.raises(RuntimeError):
        probe.decide(3)
    assert probe.decisions == 3


def test_probe_checks_levels_and_counts():
    probe = Recorder([True])
    probe.set_force(0.9)
    assert probe.log[-1] == ("force", 0.9)
    for volts in (2.5, -0.5, float("nan")):
        with pytest.raises(ValueError):
            probe.set_vref(volts)
    with pytest.raises(ValueError):
        probe.decide(0)


def configs(probe):
    return [entry[1] for entry in probe.log if entry[0] == "config"]


def test_meter_set_for_readings_and_cleared_for_decisions():
    probe = Recorder([True, True])
    probe.configure("read_snm", 3, 2, 1)
    assert configs(probe)[-1]["din"] == 0
    probe.read_sense()
    assert configs(probe)[-1]["din"] == 1 and len(configs(probe)) == 2
    # the rest of the configuration stays as it was
    assert {pin: bit for pin, bit in configs(probe)[-1].items() if pin != "din"} == \
        {pin: bit for pin, bit in configs(probe)[0].items() if pin != "din"}
    probe.read_sense()
    assert len(configs(probe)) == 2
    probe.decide(2)
    assert configs(probe)[-1]["din"] == 0
    assert probe.log[-1] == ("wait", probe.meter_clear_wait)
    probe.decide(1)
    assert len(configs(probe)) == 3


def test_meter_follows_into_the_next_snm_op():
    probe = Recorder([True])
    probe.read_sense()
    assert configs(probe) == []
    probe.configure("hold_snm", 8, 0)
    assert configs(probe)[-1]["din"] == 1


def test_din_stays_data_outside_the_snm_ops():
    probe = Recorder([True])
    probe.configure("write", 2, 3, 0, 1)
    probe.read_sense()
    probe.decide(1)
    assert len(configs(probe)) == 1 and configs(probe)[0]["din"] == 1
    with pytest.raises(ValueError, match="meter"):
        probe.configure("write_snm", 2, 3, 0, 1)


class LowCell(Recorder):
    vdd_cell = 1.62


def test_force_above_the_cell_supply_is_refused():
    probe = LowCell([True])
    probe.set_force(1.62)
    with pytest.raises(ValueError, match="cell supply"):
        probe.set_force(1.63)
    assert probe.log[-1] == ("force", 1.62)
    # vref belongs to the comparator, on vdd
    probe.set_vref(1.75)
    assert probe.log[-1] == ("vref", 1.75)

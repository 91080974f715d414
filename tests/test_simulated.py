import pytest

from conftest import CASES, ROOT
from snmtester import procedure
from snmtester.instrument import PINS
from snmtester.simulated import SimulatedProbe

STAND_IN = "tests/cases/stand_in_probe.spice"


# the stand-in divides force to sense through 1 kOhm into 99 kOhm, beside the 1 GOhm meter, and
# loads force with 100 kOhm behind the 50 Ohm source
SHUNT = 1 / (1 / 99e3 + 1 / 1e9)
SENSE_GAIN = SHUNT / (SHUNT + 1e3 + 50)


def stand_in(folder, **options):
    options.setdefault("header", (CASES / "light_header.spice").read_text())
    return SimulatedProbe(folder, probe=STAND_IN, core=None, netlist=[], **options)


def test_default_deck(run_folder, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    probe = SimulatedProbe(run_folder, probe=STAND_IN)
    deck = probe.deck().splitlines()
    assert deck[0] == "snm probe on the simulated tester"
    assert ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" in deck
    assert ".temp 27.0" in deck and ".param vdd=1.8" in deck
    assert f".include {ROOT / 'spice/sram6t.spice'}" in deck
    assert f".include {ROOT / 'spice/snm_core.spice'}" in deck
    assert f".include {run_folder / 'snm_probe.spice'}" in deck
    (instance,) = [line for line in deck if line.startswith("xdut ")]
    assert instance.split()[1:-1] == ["0" if pin == "vss" else pin for pin in PINS]
    assert instance.split()[-1] == "snm_probe"


def test_deck_sources_and_loads(run_folder):
    deck = stand_in(run_folder).deck().splitlines()
    for line in ("rvdd vdd_drive vdd 0.5", "rvdd_cell vdd_cell_drive vdd_cell 0.5",
                 "vforce force_drive 0 dc 0 external", "rforce force_drive force 50",
                 "cforce force 0 1e-10", "rvref vref_drive vref 50", "rsense sense 0 1000000000.0",
                 "csense sense 0 1e-10", "cout out 0 2e-14", "vclk clk_drive 0 dc 0 external",
                 "rclk clk_drive clk 50", "vdin din_drive 0 dc 0 external", "rdin din_drive din 50"):
        assert line in deck
    externals = [line.split()[0] for line in deck if line.endswith("dc 0 external")]
    assert sorted(externals) == sorted(["vforce", "vvref"] + [f"v{pin}" for pin in PINS[6:] if pin != "out"])


def test_signoff_environment(run_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "light_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "stand_in_parts.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    probe = SimulatedProbe(run_folder, probe=STAND_IN)
    deck = probe.deck().splitlines()
    assert deck[1] == f".include {CASES / 'light_header.spice'}"
    assert f".include {CASES / 'stand_in_parts.spice'}" in deck
    assert probe.vdd == 1.62
    assert not any(line.startswith(".lib") for line in deck)


def test_root_is_replaced(run_folder):
    stand_in(run_folder).deck()
    text = (run_folder / "snm_probe.spice").read_text()
    assert "$ROOT" not in text
    assert f".include {ROOT}/tests/cases/stand_in_parts.spice" in text


def test_missing_probe_raises(run_folder):
    probe = SimulatedProbe(run_folder, probe="tests/cases/no_such_probe.spice", core=None, netlist=[])
    with pytest.raises(FileNotFoundError):
        probe.deck()


def test_pins_reach_the_probe(run_folder):
    with stand_in(run_folder) as probe:
        probe.reset()
        assert probe.voltage("rst_n") == pytest.approx(1.8, abs=1e-3)
        probe.configure("read_snm", 5, 3, 1, 0)
        probe.set_trim(-77)
        probe.wait(20e-9)
        high = {"op2", "op1", "row2", "row0", "col1", "col0", "half", "rst_n", "trim_sign",
                "trim6", "trim3", "trim2", "trim0"}
        for pin in PINS[8:]:
            if pin == "cfg_clk":
                continue
            expected = 1.8 * 1e6 / (1e6 + 50) if pin in high else 0.0
            assert probe.voltage(pin) == pytest.approx(expected, abs=1e-3), pin


def test_sense_and_decisions(run_folder):
    with stand_in(run_folder) as probe:
        probe.reset()
        probe.set_force(1.0)
        assert probe.read_sense() == pytest.approx(SENSE_GAIN, abs=1e-5)
        probe.set_force(0.5)
        assert probe.read_sense(2e-6) == pytest.approx(0.5 * SENSE_GAIN, abs=1e-5)
        assert probe.points == 2

        probe.set_vref(1.2)
        start = probe.session.time
        assert probe.decide(3) == [True] * 3
        assert probe.session.time - start == pytest.approx(50e-9 + 3 * 100e-9 - 50e-9, rel=1e-6)
        probe.set_vref(0.3)
        assert probe.decide(2) == [False] * 2
        assert probe.decisions == 5


def test_sweep_on_stand_in(run_folder):
    with stand_in(run_folder) as probe:
        probe.reset()
        forces = [0.2, 0.9, 1.6, 1.1, 0.0]
        # 1 kOhm into the 100 pF pin is 0.1 us, so 2 us leaves under 10 uV of a 1.6 V step
        curve = procedure.sweep(probe, "hold_snm", 2, 1, 0, forces, settle=2e-6)
        assert list(curve.outputs) == pytest.approx([SENSE_GAIN * force for force in forces], abs=1e-5)
        assert probe.points == len(forces)


def test_cell_supply_of_its_own(run_folder):
    probe = stand_in(run_folder, vdd=1.98, vdd_cell=1.62)
    deck = probe.deck().splitlines()
    assert "vvdd vdd_drive 0 1.98" in deck and "vvdd_cell vdd_cell_drive 0 1.62" in deck
    assert probe.vdd == 1.98 and probe.vdd_cell == 1.62
    with pytest.raises(ValueError, match="cell supply"):
        probe.set_force(1.7)


@pytest.mark.parametrize("vdd_cell", [1.9, 0.0])
def test_cell_supply_above_vdd_or_at_zero_is_refused(run_folder, vdd_cell):
    with pytest.raises(ValueError, match="cell supply"):
        stand_in(run_folder, vdd=1.8, vdd_cell=vdd_cell)


def test_meter_change_takes_one_cfg_clk_edge(run_folder):
    with stand_in(run_folder, config_period=20e-9) as probe:
        probe.reset()
        probe.configure("hold_snm", 8, 1)
        start = probe.session.time
        probe.set_meter(True)
        # half a period to set din up, then one cfg_clk period
        assert probe.session.time - start == pytest.approx(30e-9, rel=1e-6)
        assert probe.session.voltage("din") == pytest.approx(1.8, abs=1e-3)
        start = probe.session.time
        probe.set_meter(False)
        assert probe.session.time - start == pytest.approx(30e-9 + probe.meter_clear_wait, rel=1e-6)
        assert probe.session.voltage("din") == pytest.approx(0.0, abs=1e-3)

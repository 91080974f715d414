import numpy
import pytest

from benches import pattern
from benches import readpath
from benches.readpath import levels_at


class Session:
    def __init__(self):
        self.time = 0.0
        self.points = 0
        self.changes = []

    def advance(self, seconds):
        self.time += seconds

    def set(self, source, value, edge=1e-9):
        self.changes.append((self.time, source, value))

    def voltage(self, node):
        return 0.0


class Probe:
    vdd = 1.8

    def __init__(self):
        self.session = Session()
        self.edges = []

    def start(self):
        return self.session

    def drive(self, pins):
        pass

    def config_clock(self, edges, after=0.0):
        self.edges.append(edges)
        self.session.advance(edges * pattern.CONFIG_PERIOD + after)


def test_levels_at_the_edge_between_sparse_points():
    time = numpy.linspace(0, 100e-9, 11)
    waves = {"rising": time * 1e7, "falling": 1.8 - time * 1e7}
    levels = levels_at(time, waves, 55e-9, ("rising", "falling"))
    assert levels["rising"] == pytest.approx(0.55)
    assert levels["falling"] == pytest.approx(1.25)
    assert levels_at(time, waves, 20e-9, ("rising",))["rising"] == pytest.approx(0.2)


def test_edge_outside_the_run_or_unknown_node_fails():
    time = numpy.linspace(0, 100e-9, 11)
    waves = {"snode": numpy.zeros(11)}
    with pytest.raises(ValueError):
        levels_at(time, waves, 0.0, ("snode",))
    with pytest.raises(ValueError):
        levels_at(time, waves, 200e-9, ("snode",))
    with pytest.raises(KeyError):
        levels_at(time, waves, 50e-9, ("vim",))


def test_write_after_an_opened_row_gets_the_edge_that_closes_the_cuts():
    probe = Probe()
    tester = pattern.Tester(probe)
    tester.write(0, 0, 1)
    tester.write(1, 0, 0)
    tester.configure("read_snm", 3, 6)
    tester.write(4, 6, 0)
    tester.write(3, 6, 1)
    tester.read(2, 1)
    tester.idle()
    tester.write(2, 2, 0)
    tester.read(2, 2)
    tester.write(2, 1, 1)
    assert probe.edges == [2, 2, 4, 3, 2, 4, 2, 2, 4, 3]


def test_read_drops_clk_on_the_first_edge_and_tracks_after_the_last():
    probe = Probe()
    tester = pattern.Tester(probe)
    tester.write(0, 0, 1)
    written = probe.session.time
    assert written == pytest.approx(pattern.CONFIG_PERIOD * 2.5 + pattern.WRITE_HOLD)
    tester.read(0, 0)
    clock = [(time, value) for time, source, value in probe.session.changes if source == "vclk"]
    first_edge = written + pattern.CONFIG_PERIOD / 2
    rising = first_edge + 4 * pattern.CONFIG_PERIOD + pattern.TRACK
    assert clock == [(pytest.approx(first_edge), 0.0), (pytest.approx(rising), 1.8)]
    row, start, decided = tester.reads[0]
    assert (row, start) == (0, pytest.approx(written))
    assert decided == pytest.approx(rising + pattern.DECIDE)


def test_path_nodes_follow_the_netlist():
    schematic = ".subckt comparator a b\n.ends\n.subckt cmp_sampler c d\n.ends\n"
    extracted = ".subckt comparator a b\nX0 a b c sky130_fd_pr__nfet_01v8\n.ends\n"
    assert readpath.path_nodes(schematic)["bp"] == "xdut.xcore.xcmp.xsampler.bp"
    assert readpath.path_nodes(extracted)["bp"] == "xdut.xcore.xcmp.xsampler_bp"
    assert readpath.path_nodes(extracted)["bn"] == "xdut.xcore.xcmp.xsampler_bn"
    assert readpath.path_nodes(extracted)["snode"] == readpath.PATH["snode"]


@pytest.mark.parametrize("text, chosen", [("0", (0,)), ("1", (1,)), ("0.0", (0,)), ("1.0", (1,))])
def test_pattern_runs_the_inverse_that_signoff_names(text, chosen):
    assert pattern.chosen_patterns({"SIGNOFF_INVERSE": text}) == chosen


def test_pattern_runs_both_by_hand():
    assert pattern.chosen_patterns({}) == (0, 1)


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "", "one", "nan"])
def test_pattern_refuses_another_inverse(text):
    with pytest.raises(ValueError, match="SIGNOFF_INVERSE"):
        pattern.chosen_patterns({"SIGNOFF_INVERSE": text})

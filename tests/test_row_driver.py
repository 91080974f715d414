from pathlib import Path

import pytest

from benches import current, macro, settling

SPICE = Path(__file__).resolve().parent.parent / "spice"
MOSFET_LIMIT = 2000


def logical_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits():
    found, name = {}, None
    for path in sorted(SPICE.glob("*.spice")):
        for line in logical_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = {"ports": words[2:], "devices": []}
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name and words[0][0].lower() == "x":
                found[name]["devices"].append(words)
    return found


def mosfets(cells, name):
    count = 0
    for words in cells[name]["devices"]:
        model = [word for word in words if "=" not in word][-1]
        if model.startswith("sky130_fd_pr__"):
            count += model.endswith(("nfet_01v8", "pfet_01v8"))
        else:
            count += mosfets(cells, model)
    return count


def device(cells, cell, name):
    return next(words for words in cells[cell]["devices"] if words[0] == name)


def test_the_wordline_stage_runs_from_the_cell_supply():
    cells = subcircuits()
    driver = cells["row_driver"]
    assert driver["ports"] == "cut frc sns wl ce ceb fe feb se seb wlo vdd vdd_cell vss".split()
    assert device(cells, "row_driver", "xw2p")[1:5] == ["wlo", "wlb", "vdd_cell", "vdd_cell"]
    assert device(cells, "row_driver", "xw2n")[1:5] == ["wlo", "wlb", "vss", "vss"]
    # every other pfet stays on vdd
    others = [words for words in driver["devices"] if "pfet" in " ".join(words) and words[0] != "xw2p"]
    assert len(others) == 7
    assert all(words[3:5] == ["vdd", "vdd"] for words in others)


def test_every_row_driver_takes_both_supplies():
    cells = subcircuits()
    ports = cells["row_driver"]["ports"]
    instances = [words for cell in cells.values() for words in cell["devices"] if words[-1] == "row_driver"]
    assert len(instances) == macro.ROWS + 1
    for words in instances:
        nodes = dict(zip(ports, words[1:-1]))
        assert len(words) - 2 == len(ports)
        assert (nodes["vdd"], nodes["vdd_cell"], nodes["vss"]) == ("vdd", "vdd_cell", "vss")


def test_the_macro_stays_under_its_mosfet_count():
    count = mosfets(subcircuits(), "snm_core")
    assert 1000 < count < MOSFET_LIMIT


def test_a_tied_cell_supply_passes(monkeypatch):
    monkeypatch.delenv("SNM_VDD_CELL", raising=False)
    macro.require_tied_cell_supply(1.8, "current")
    monkeypatch.setenv("SNM_VDD_CELL", "1.8")
    macro.require_tied_cell_supply(1.8, "current")


@pytest.mark.parametrize("bench", [current, settling])
def test_a_bench_at_vdd_refuses_a_lowered_cell_supply(tmp_path, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SNM_VDD_CELL", "1.62")
    monkeypatch.setattr(bench, "run_batch", lambda *args: pytest.fail("ran a simulation"))
    with pytest.raises(RuntimeError, match="SNM_VDD_CELL"):
        bench.main()


def test_the_simulated_probe_refuses_a_lowered_cell_supply(tmp_path, monkeypatch):
    copy = tmp_path / "snm_probe.spice"
    copy.write_text("* stand-in\n")
    monkeypatch.setattr(macro, "probe_file", lambda folder: copy)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SNM_VDD_CELL", "1.62")
    with pytest.raises(RuntimeError, match="SNM_VDD_CELL"):
        macro.simulated_probe(tmp_path)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import comparator_mode  # noqa: E402

HEADER = """* fs_hot
.param MC_MM_SWITCH=0
.include /kit/corners/fs.spice
.option seed=1 reltol=1e-4
.temp 125
.param vdd=1.62
"""


def test_trim_header_moves_to_27_c_and_1_8_v(run_folder, monkeypatch):
    source = run_folder / "header.spice"
    source.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(source))
    settings = comparator_mode.trim_settings(run_folder)
    assert settings["vdd"] == 1.8
    text = (run_folder / "trim_header.spice").read_text()
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert "125" not in text and "1.62" not in text
    assert ".include /kit/corners/fs.spice" in text and "MC_MM_SWITCH=0" in text
    assert settings["header"] == f".include {run_folder / 'trim_header.spice'}"


@pytest.mark.parametrize("text", [HEADER.replace(".temp 125\n", ""), HEADER + ".temp -40\n"])
def test_trim_header_without_one_temperature_fails(run_folder, monkeypatch, text):
    source = run_folder / "header.spice"
    source.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(source))
    with pytest.raises(RuntimeError, match="one .temp line"):
        comparator_mode.trim_settings(run_folder)


def test_trim_without_signoff_runs_at_the_process_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert comparator_mode.trim_settings(Path(".")) == {"vdd": 1.8, "temp": 27.0, "corner": "ss"}

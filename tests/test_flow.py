import shutil

import pytest

from benches import flow
from benches.flow import PLATFORM_PATH, ReportError, count_drc, figures, main, read_slacks, route_violations
from conftest import CASES


def work_folder(base, slack="flow_corner_slack.rpt", drc="flow_route_drc.rpt", log="flow_route.log"):
    reports = base / "reports" / PLATFORM_PATH
    logs = base / "logs" / PLATFORM_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((slack, reports / "6_corner_slack.rpt"), (drc, reports / "5_route_drc.rpt"),
                         (log, logs / "5_2_route.log")):
        if case:
            shutil.copy(CASES / case, target)
    return base


def test_slacks_keep_their_sign():
    slacks = read_slacks(CASES / "flow_corner_slack.rpt")
    assert slacks == {"slow": (-0.1234, 0.6864), "fast": (4.4946, 0.0450)}


@pytest.mark.parametrize("case, message", [
    ("flow_corner_slack_garbled.rpt", "cannot read"),
    ("flow_corner_slack_one_corner.rpt", "no slack for corner fast"),
    ("flow_corner_slack_unconstrained.rpt", "no constrained path"),
    ("no_such_report.rpt", "No such file"),
])
def test_bad_slack_report_fails(case, message):
    with pytest.raises(ReportError, match=message):
        read_slacks(CASES / case)


def test_drc_report_counts_violations(tmp_path):
    assert count_drc(CASES / "flow_route_drc.rpt") == 3
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert count_drc(empty) == 0
    with pytest.raises(ReportError, match=r":8: cannot read 'violation ty'"):
        count_drc(CASES / "flow_route_drc_garbled.rpt")


def test_route_violations_add_the_last_antenna_count(tmp_path):
    work = work_folder(tmp_path)
    reports = work / "reports" / PLATFORM_PATH
    logs = work / "logs" / PLATFORM_PATH
    assert route_violations(reports, logs) == 3 + 1


def test_router_and_report_must_agree(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / PLATFORM_PATH / "5_route_drc.rpt").write_text("")
    with pytest.raises(ReportError, match="3 routing violations, but the DRC report lists 0"):
        figures(work)


def test_route_log_without_antenna_count_fails(tmp_path):
    work = work_folder(tmp_path)
    log = work / "logs" / PLATFORM_PATH / "5_2_route.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "ANT-0002" not in line))
    with pytest.raises(ReportError, match="no antenna violation count"):
        figures(work)


def test_figures_of_a_run(tmp_path):
    assert figures(work_folder(tmp_path)) == {
        "route_violations": 4,
        "setup_slack_slow_ns": -0.1234, "hold_slack_slow_ns": 0.6864,
        "setup_slack_fast_ns": 4.4946, "hold_slack_fast_ns": 0.0450,
    }


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    work_folder(tmp_path / "flow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    assert main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 4" in lines
    assert "setup_slack_slow_ns = -0.1234" in lines
    assert "hold_slack_fast_ns = 0.045" in lines


@pytest.mark.parametrize("missing", ["slack", "drc", "log"])
def test_main_fails_on_a_missing_report(tmp_path, monkeypatch, capsys, missing):
    work_folder(tmp_path / "flow", **{missing: None})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    assert main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "No such file" in captured.err


def test_flow_home_is_required(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "missing"))
    with pytest.raises(ReportError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "flow")


def test_flow_runs_without_the_project_make_job_flags(tmp_path, monkeypatch):
    # under make -j of the project, the flow's make must not join the job server
    (tmp_path / "orfs").mkdir()
    (tmp_path / "orfs" / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setenv("MAKEFLAGS", "-j3 --jobserver-auth=fifo:/tmp/none")
    monkeypatch.setenv("MAKELEVEL", "2")
    seen = {}

    class Done:
        returncode = 0

    def run(command, **options):
        seen.update(options["env"])
        return Done()

    monkeypatch.setattr(flow.subprocess, "run", run)
    flow.run_flow(tmp_path / "work")
    assert "MAKEFLAGS" not in seen and "MAKELEVEL" not in seen
    assert seen["FLOW_HOME"] == str(tmp_path / "orfs")

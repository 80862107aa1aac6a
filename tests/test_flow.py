import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import run  # noqa: E402

CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "flow_finish.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
HOLD_TITLE = "finish report_checks -path_delay min"


def swap_paths(report, title):
    """The report with the two paths of one section in the other order."""
    text = run.section(report, title)
    head, first, second = text.split("Startpoint:")
    return report.replace(text, head + "Startpoint:" + second.rstrip("\n") + "\n\n\nStartpoint:" + first)


def test_known_report():
    assert run.worst_slacks(REPORT) == (2.19, 0.12)


def test_known_route_log_gives_last_iteration():
    assert run.route_violations(ROUTE) == 7


@pytest.mark.parametrize("slow, fast", [("0.31", "0.12"), ("0.05", "0.12")])
@pytest.mark.parametrize("swapped", [False, True])
def test_worse_corner_in_either_order(slow, fast, swapped):
    report = REPORT.replace("0.31   slack (MET)", f"{slow}   slack (MET)")
    report = report.replace("0.12   slack (MET)", f"{fast}   slack (MET)")
    if swapped:
        report = swap_paths(report, HOLD_TITLE)
        assert report.index("Corner: fast") < report.index("Corner: slow")
    assert run.worst_slacks(report)[1] == min(float(slow), float(fast))


def test_setup_worst_in_either_order():
    report = swap_paths(REPORT, "finish report_checks -path_delay max")
    assert run.worst_slacks(report)[0] == 2.19


def test_violated_slack_is_negative():
    report = REPORT.replace("2.19   slack (MET)", "-0.25   slack (VIOLATED)")
    assert run.worst_slacks(report) == (-0.25, 0.12)


def test_violation_under_resolution_is_not_met():
    report = REPORT.replace("0.12   slack (MET)", "-0.00   slack (VIOLATED)")
    assert run.worst_slacks(report)[1] < 0


@pytest.mark.parametrize("line, garbled", [
    ("2.19   slack (MET)", "2.1x   slack (MET)"),
    ("0.12   slack (MET)", "0.12   slack"),
    ("0.12   slack (MET)", "-0.12   slack (MET)"),
    ("Corner: fast\n\nFanout", "\nFanout"),
])
def test_garbled_path_fails(line, garbled):
    assert line in REPORT
    with pytest.raises(run.FlowError):
        run.worst_slacks(REPORT.replace(line, garbled, 1))


@pytest.mark.parametrize("title", [HOLD_TITLE, "finish report_checks -path_delay max", "finish report_power"])
def test_missing_section_fails(title):
    report = REPORT.replace(title, "finish report_skipped")
    with pytest.raises(run.FlowError):
        run.worst_slacks(report)


def test_empty_section_fails():
    text = run.section(REPORT, HOLD_TITLE)
    with pytest.raises(run.FlowError):
        run.worst_slacks(REPORT.replace(text, "No paths found.\n"))


def test_one_corner_loaded_fails():
    report = REPORT.replace("Corner: fast\nGroup", "Group")
    with pytest.raises(run.FlowError):
        run.worst_slacks(report)


@pytest.mark.parametrize("log", [
    ROUTE.replace("Number of violations = 7.", "Number of violations = many."),
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line),
    "",
])
def test_bad_route_log_fails(log):
    with pytest.raises(run.FlowError):
        run.route_violations(log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.read(tmp_path / "6_finish.rpt")


def test_flow_needs_its_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(run.FlowError):
        run.run_flow(tmp_path / "orfs")


def lay_reports(work, report=REPORT, route=ROUTE):
    reports = work / "reports" / run.PLATFORM / run.DESIGN / "base"
    logs = work / "logs" / run.PLATFORM / run.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(report)
    if route is not None:
        (logs / "5_2_route.log").write_text(route)


def test_main_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "run_flow", lay_reports)
    assert run.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 2.19", "hold_slack_ns = 0.12", "route_violations = 7"]


def test_main_without_route_log_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "run_flow", lambda work: lay_reports(work, route=None))
    assert run.main() == 1
    assert " = " not in capsys.readouterr().out


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    fake_home = tmp_path / "orfs_home"
    fake_home.mkdir()
    (fake_home / "Makefile").write_text("finish:\n\texit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(fake_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    assert run.main() == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "exit code" in captured.err

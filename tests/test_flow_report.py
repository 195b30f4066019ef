import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "flow_report", Path(__file__).resolve().parents[1] / "flow" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

RULE = "=" * 74
DASHES = "-" * 74


def section(title, body):
    return f"\n{RULE}\n{title}\n{DASHES}\n{body}\n"


def path_slack(value):
    status = "VIOLATED" if value < 0 else "MET"
    return f"Startpoint: a\nEndpoint: b\n                                  {value:.2f}   slack ({status})\n"


def finish_report(setup, hold):
    return (section("finish report_worst_slack", "worst slack max 9.99")
            + section(report.HOLD_SECTION, "".join(path_slack(value) for value in hold))
            + section(report.SETUP_SECTION, "".join(path_slack(value) for value in setup))
            + section(report.POWER_SECTION, "Corner: slow\nTotal 1e-05\nCorner: fast\nTotal 2e-05"))


def write_run(work, setup=(0.42, 1.5), hold=(0.12,), finish=None, route_drc="", route_metrics=None, layout_drc="0\n"):
    """A finished run as ORFS leaves it, holding only what report.py reads."""
    reports = work / "reports" / report.PLATFORM / report.DESIGN / report.VARIANT
    logs = work / "logs" / report.PLATFORM / report.DESIGN / report.VARIANT
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish if finish is not None else finish_report(setup, hold))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": min(setup), "finish__timing__hold__ws": min(hold)}))
    (reports / "5_route_drc.rpt").write_text(route_drc)
    if route_metrics is None:
        route_metrics = {"detailedroute__route__drc_errors": route_drc.count("violation type:"),
                         "detailedroute__antenna__violating__nets": 0}
    (logs / "5_2_route.json").write_text(json.dumps(route_metrics))
    (reports / "6_drc_count.rpt").write_text(layout_drc)
    return work


def printed(work, capsys):
    assert report.main([str(work)]) == 0
    return capsys.readouterr().out.splitlines()


def failed(work, capsys):
    assert report.main([str(work)]) != 0
    return capsys.readouterr()


def test_clean_run(tmp_path, capsys):
    assert printed(write_run(tmp_path), capsys) == ["slack_ns = 0.1200", "violations = 0"]


@pytest.mark.parametrize("setup, hold, worst", [
    ((0.42,), (0.12,), "0.1200"),
    ((0.12,), (0.42,), "0.1200"),
    ((1.5, 0.31), (0.64, 2.0), "0.3100"),
    ((-0.25, 0.3), (0.05,), "-0.2500"),
    ((0.8,), (-0.07,), "-0.0700"),
])
def test_worst_of_setup_and_hold(tmp_path, capsys, setup, hold, worst):
    assert printed(write_run(tmp_path, setup, hold), capsys)[0] == f"slack_ns = {worst}"


def test_violations_add_up(tmp_path, capsys):
    drc = "violation type: Short\n  srcs: net:a net:b\nviolation type: Metal Spacing\n  srcs: net:c\n"
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    work = write_run(tmp_path, route_drc=drc, route_metrics=metrics, layout_drc="3\n")
    assert printed(work, capsys)[1] == "violations = 6"


@pytest.mark.parametrize("title", [report.SETUP_SECTION, report.HOLD_SECTION, report.POWER_SECTION])
def test_missing_section_fails(tmp_path, capsys, title):
    finish = finish_report((0.42,), (0.12,)).replace(f"\n{title}\n", "\nsomething else\n")
    result = failed(write_run(tmp_path, finish=finish), capsys)
    assert result.out == "" and title in result.err


def test_section_without_paths_fails(tmp_path, capsys):
    finish = finish_report((0.42,), (0.12,)).replace(path_slack(0.12), "No paths found.\n")
    assert failed(write_run(tmp_path, finish=finish), capsys).out == ""


def test_missing_corner_fails(tmp_path, capsys):
    finish = finish_report((0.42,), (0.12,)).replace("Corner: fast", "Corner: typical")
    assert failed(write_run(tmp_path, finish=finish), capsys).out == ""


@pytest.mark.parametrize("line", ["0.1.2   slack (MET)", "nan   slack (MET)", "0.12   slack (MET) 7", "-0.30   slack (MET)"])
def test_garbled_slack_fails(tmp_path, capsys, line):
    finish = finish_report((0.42,), (0.12,)).replace("0.12   slack (MET)", line)
    assert failed(write_run(tmp_path, finish=finish), capsys).out == ""


def test_report_and_metadata_must_agree(tmp_path, capsys):
    work = write_run(tmp_path)
    metrics = work / "logs" / report.PLATFORM / report.DESIGN / report.VARIANT / "6_report.json"
    metrics.write_text(json.dumps({"finish__timing__setup__ws": 0.42, "finish__timing__hold__ws": "0.12"}))
    assert failed(work, capsys).out == ""
    metrics.write_text(json.dumps({"finish__timing__setup__ws": 0.42, "finish__timing__hold__ws": 0.5}))
    assert failed(work, capsys).out == ""
    metrics.write_text(json.dumps({"finish__timing__setup__ws": 0.42, "finish__timing__hold__ws": float("nan")}))
    assert failed(work, capsys).out == ""
    metrics.write_text(json.dumps({"finish__timing__setup__ws": 0.42}))
    assert failed(work, capsys).out == ""


@pytest.mark.parametrize("changes", [
    {"layout_drc": "\n"},
    {"layout_drc": "three\n"},
    {"route_drc": "Tool failed before writing its report\n"},
    {"route_drc": "violation type: Short\n", "route_metrics": {
        "detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}},
    {"route_metrics": {"detailedroute__route__drc_errors": 0}},
    {"route_metrics": {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 1.5}},
])
def test_unreadable_counts_fail(tmp_path, capsys, changes):
    assert failed(write_run(tmp_path, **changes), capsys).out == ""


@pytest.mark.parametrize("name", ["6_finish.rpt", "5_route_drc.rpt", "6_drc_count.rpt"])
def test_missing_report_fails(tmp_path, capsys, name):
    work = write_run(tmp_path)
    (work / "reports" / report.PLATFORM / report.DESIGN / report.VARIANT / name).unlink()
    assert failed(work, capsys).out == ""

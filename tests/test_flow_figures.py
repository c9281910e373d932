import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

# Captured from flow/flow.sh on this logic: the timing session's log and the router's log of the
# routed design. The DRC report holds six violations taken from a run crowded onto met1 and met2.
TIMING = (CASES / "flow_timing.log").read_text()
ROUTE_LOG = (CASES / "flow_route_clean.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


def with_value(text, name, value):
    edited, count = re.subn(rf"^report: {name} = .*$", f"report: {name} = {value}", text, flags=re.M)
    assert count == 1
    return edited


def logged(count):
    return ROUTE_LOG.replace("Number of violations = 0.", f"Number of violations = {count}.")


# TIMING
def test_known_slacks():
    slacks = figures.worst_slacks(TIMING)
    assert slacks["slow"] == pytest.approx(1.0784, abs=1e-4)
    assert slacks["fast"] == pytest.approx(0.3605, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    slacks = figures.worst_slacks(with_value(TIMING, "hold_fast", "-0.0420"))
    assert slacks["fast"] == pytest.approx(-0.0420, abs=1e-4)
    assert slacks["slow"] == pytest.approx(1.0784, abs=1e-4)


@pytest.mark.parametrize("corner", ["slow", "fast"])
@pytest.mark.parametrize("setup, hold", [(0.5, 2.0), (2.0, 0.5)])
def test_worse_of_setup_and_hold(corner, setup, hold):
    text = with_value(with_value(TIMING, f"setup_{corner}", setup), f"hold_{corner}", hold)
    assert figures.worst_slacks(text)[corner] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["untimed_ports", "setup_slow", "hold_slow", "setup_fast", "hold_fast"])
def test_missing_line_fails(name):
    text = re.sub(rf"^report: {name} = .*\n", "", TIMING, flags=re.M)
    with pytest.raises(figures.ReportError, match=name):
        figures.worst_slacks(text)


@pytest.mark.parametrize("value", ["nan", "inf", "slack", "", "1000000000000000019884624838656.0000"])
def test_garbled_slack_fails(value):
    with pytest.raises(figures.ReportError):
        figures.worst_slacks(with_value(TIMING, "setup_slow", value))


def test_garbled_report_line_fails():
    with pytest.raises(figures.ReportError, match="garbled"):
        figures.worst_slacks(TIMING.replace("report: hold_slow = 1.0784", "report: hold_slow 1.0784"))


def test_line_reported_twice_fails():
    with pytest.raises(figures.ReportError, match="twice"):
        figures.worst_slacks(TIMING + "report: hold_fast = 0.5000\n")


def test_untimed_port_fails():
    with pytest.raises(figures.ReportError, match="no constrained path"):
        figures.worst_slacks(with_value(TIMING, "untimed_ports", "1"))


# ROUTING
def test_clean_route():
    assert figures.route_violations("", ROUTE_LOG) == 0


def test_violations_counted():
    assert figures.route_violations(DRC, logged(6)) == 6


def test_last_logged_count_binds():
    earlier = "[INFO DRT-0199]   Number of violations = 41.\n"
    assert figures.route_violations(DRC, earlier + logged(6)) == 6
    with pytest.raises(figures.ReportError, match="lists 6"):
        figures.route_violations(DRC, logged(6) + earlier)


@pytest.mark.parametrize("report, count", [(DRC, 0), ("", 6)])
def test_report_and_log_disagree(report, count):
    with pytest.raises(figures.ReportError, match="router's log"):
        figures.route_violations(report, logged(count))


def test_log_without_count_fails():
    with pytest.raises(figures.ReportError, match="no count"):
        figures.route_violations("", ROUTE_LOG.replace("Number of violations = 0.", ""))


@pytest.mark.parametrize("report", [
    DRC + "Violation count: 6\n",
    "\tsrcs: net:net4\n" + DRC,
    DRC.replace("violation type: Off Grid", "violation type:"),
])
def test_garbled_drc_report_fails(report):
    with pytest.raises(figures.ReportError, match="unparsed"):
        figures.route_violations(report, logged(6))


# COMMAND
def test_figures_printed(tmp_path, capsys):
    drc = tmp_path / "drc.rpt"
    drc.write_text(DRC)
    log = tmp_path / "route.log"
    log.write_text(logged(6))
    timing = str(CASES / "flow_timing.log")
    assert figures.main(["--timing", timing, "--drc", str(drc), "--route-log", str(log)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 1.0784",
        "slack_fast_ns = 0.3605",
        "route_violations = 6",
    ]


@pytest.mark.parametrize("missing", ["--timing", "--drc", "--route-log"])
def test_missing_file_fails(tmp_path, capsys, missing):
    paths = {
        "--timing": str(CASES / "flow_timing.log"),
        "--drc": str(tmp_path / "drc.rpt"),
        "--route-log": str(CASES / "flow_route_clean.log"),
    }
    (tmp_path / "drc.rpt").write_text("")
    paths[missing] = str(tmp_path / "absent")
    assert figures.main([word for pair in paths.items() for word in pair]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "absent" in captured.err

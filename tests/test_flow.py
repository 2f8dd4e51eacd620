#------------------------------------------------------------------------------
# test_flow.py  Figures of the control logic's stock flow
#------------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from gruvic import flow

CASE = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def set_slack(folder, corner, check, value):
    path = folder / f"timing_{corner}.log"
    lines = [f"worst slack {check} {value}" if line.startswith(f"worst slack {check} ") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def set_route(folder, value):
    path = folder / flow.ROUTE_METRICS
    metrics = json.loads(path.read_text())
    metrics[flow.ROUTE_KEY] = value
    path.write_text(json.dumps(metrics))


def test_clean_run(capsys):
    assert flow.main([str(CASE)]) == 0
    assert capsys.readouterr().out == "worst_slack_ns = 0.1105\nroute_violations = 0\n"


def test_worst_of_both_corners_either_way(work):
    set_slack(work, "slow", "min", "-0.2500")
    assert flow.worst_slack(work) == pytest.approx(-0.25)
    set_slack(work, "slow", "min", "0.3000")
    set_slack(work, "fast", "max", "-0.5000")
    assert flow.worst_slack(work) == pytest.approx(-0.5)


def test_setup_and_hold_both_count(work):
    for check, other in (("max", "min"), ("min", "max")):
        for corner in flow.CORNERS:
            set_slack(work, corner, check, "0.9000")
            set_slack(work, corner, other, "2.0000")
        set_slack(work, "fast", check, "0.0400")
        assert flow.worst_slack(work) == pytest.approx(0.04)


def test_route_count(work):
    set_route(work, 3)
    assert flow.route_violations(work) == 3


@pytest.mark.parametrize("name", ["timing_slow.log", "timing_fast.log", str(flow.ROUTE_METRICS)])
def test_missing_result_fails(work, name, capsys):
    (work / name).unlink()
    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("value", ["INF", "1e+30", "-", "0.12.3"])
def test_unreadable_slack_fails(work, value):
    set_slack(work, "fast", "min", value)
    with pytest.raises(flow.FlowError):
        flow.worst_slack(work)


def test_missing_or_repeated_slack_fails(work):
    path = work / "timing_slow.log"
    text = path.read_text()
    path.write_text(text.replace("worst slack max", "worst slack"))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(work)
    path.write_text(text + "worst slack min 0.5\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(work)


def test_timing_error_fails(work):
    path = work / "timing_fast.log"
    path.write_text("[ERROR STA-0100] unsupported object type Port.\n" + path.read_text())
    with pytest.raises(flow.FlowError):
        flow.worst_slack(work)


@pytest.mark.parametrize("value", [None, "0", -1, 1.5, True])
def test_garbled_route_count_fails(work, value):
    set_route(work, value)
    with pytest.raises(flow.FlowError):
        flow.route_violations(work)


def test_garbled_route_metrics_fail(work):
    (work / flow.ROUTE_METRICS).write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError):
        flow.route_violations(work)

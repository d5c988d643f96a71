# ------------------------------------------------------------------------------
# test_logic_reports.py             readers of the logic benches and the flow
# ------------------------------------------------------------------------------

import json
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import flow_report  # noqa: E402
import logicbench  # noqa: E402
import resettest  # noqa: E402


# ------------------------------------------------------------------------------
# Reset test log
# ------------------------------------------------------------------------------

def reset_log(*checkpoints, initial="initial code=xxxxxx cal=x done=x"):
    return ["resettest start", initial, *checkpoints, "resettest end"]


def test_reset_log_counts_unknown_and_floating_bits():
    lines = reset_log("checkpoint in_reset 0 code=100000 cal=1 done=0",
                      "checkpoint settle 3 code=1x0z00 cal=1 done=x",
                      "checkpoint hold 30 code=010011 cal=Z done=1")
    assert resettest.count_unknown(lines) == (4, 3)


def test_reset_log_clean_run_is_zero():
    lines = reset_log("checkpoint hold 30 code=010011 cal=0 done=1")
    assert resettest.count_unknown(lines) == (0, 1)


@pytest.mark.parametrize("lines", [
    [],
    reset_log(),
    reset_log("checkpoint hold 30 code=0100 cal=0 done=1"),
    reset_log("checkpoint hold 30 code=010011 cal=0"),
    reset_log("checkpoint hold 30 code=010011 cal=0 done=1")[:-1],
    reset_log("checkpoint hold 30 code=010011 cal=0 done=1",
              initial="initial code=000000 cal=0 done=0"),
    ["resettest start", "checkpoint hold 30 code=010011 cal=0 done=1", "resettest end"],
])
def test_reset_log_garbled_or_empty_raises(lines):
    with pytest.raises(resettest.ResetTestError):
        resettest.count_unknown(lines)


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------

VIOLATION = """  violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met2
"""


def route_files(tmp_path, metrics, report):
    metrics_path = tmp_path / "5_2_route.json"
    metrics_path.write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    report_path = tmp_path / "5_route_drc.rpt"
    if report is not None:
        report_path.write_text(report)
    return str(metrics_path), str(report_path)


def test_route_violations_known_answer(tmp_path):
    assert flow_report.route_violations(*route_files(
        tmp_path, {flow_report.ROUTE_METRIC: 2}, VIOLATION * 2)) == 2
    assert flow_report.route_violations(*route_files(
        tmp_path, {flow_report.ROUTE_METRIC: 0}, "")) == 0


@pytest.mark.parametrize("metrics,report", [
    ({flow_report.ROUTE_METRIC: 1}, ""),
    ({flow_report.ROUTE_METRIC: 0}, None),
    ({"detailedroute__route__wirelength": 900}, ""),
    ({flow_report.ROUTE_METRIC: "0"}, ""),
    ({flow_report.ROUTE_METRIC: -1}, ""),
    ("{not json", ""),
])
def test_route_violations_garbled_raises(tmp_path, metrics, report):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(*route_files(tmp_path, metrics, report))


def sta_log(corner="slow", unannotated="0", setup="797.52", hold="-0.84", end=True):
    lines = ["Startpoint: trial[2]", f"flow_sta corner {corner}",
             f"flow_sta unannotated_loaded_drivers {unannotated}",
             f"flow_sta setup_slack_ns {setup}", f"flow_sta hold_slack_ns {hold}"]
    return lines + (["flow_sta end"] if end else [])


def test_sta_figures_known_answer():
    assert flow_report.sta_figures(sta_log(), "slow") == (797.52, -0.84)


@pytest.mark.parametrize("lines", [
    [],
    sta_log(end=False),
    sta_log(corner="fast"),
    sta_log(unannotated="3"),
    sta_log(setup="1e+30"),
    sta_log(hold="nan"),
    sta_log(hold="abc"),
    [line for line in sta_log() if "hold" not in line],
])
def test_sta_figures_garbled_raises(lines):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.sta_figures(lines, "slow")


def test_missing_sta_log_raises(tmp_path):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.read_lines(str(tmp_path / "sta_slow.log"))


# ------------------------------------------------------------------------------
# Logic bench waveforms
# ------------------------------------------------------------------------------

def search_waves(release, done_edge, code, stop=40.0):
    """Clock with rising edges on whole microseconds, done and cal set by edge."""
    time = np.arange(0.0, stop, 0.01)
    clock = np.where((time % 1.0) < 0.5, 1.8, 0.0)
    edge = np.floor(release) + done_edge
    waves = {"time": time, "vin": np.full_like(time, 1.8), "clk": clock,
             "done": np.where(time > edge + 0.02, 1.8, 0.0),
             "xdut.cal": np.where(time > edge - 1 + 0.02, 0.0, 1.8),
             "rst_n": np.full_like(time, 1.8)}
    for bit in range(6):
        waves[f"code{bit}"] = np.full_like(time, 1.8 * ((code >> bit) & 1))
    return waves


def check_names(waves, release=1.75, expected=19):
    edges = logicbench.crossings(waves["time"], waves["clk"], waves["vin"] / 2, True)
    results, found = logicbench.check_search(waves, edges, release, 38.0, expected, "search")
    return [name for name, passed in results if not passed], found


def test_crossings_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    threshold = np.full(4, 0.25)
    assert logicbench.crossings(time, signal, threshold, True) == pytest.approx([0.25, 2.25])
    assert logicbench.crossings(time, signal, threshold, False) == pytest.approx([1.75])


def test_search_on_time_passes():
    failed, found = check_names(search_waves(1.75, 25, 19))
    assert failed == [] and found == 19


def test_search_one_edge_early_or_wrong_code_fails():
    failed, _ = check_names(search_waves(1.75, 24, 19))
    assert len(failed) == 2
    failed, found = check_names(search_waves(1.75, 25, 18))
    assert found == 18 and len(failed) == 1


def test_logic_table_missing_or_garbled_raises(tmp_path):
    with pytest.raises(logicbench.BenchError):
        logicbench.read_waveforms(str(tmp_path / "absent.txt"))
    path = tmp_path / "logic.txt"
    path.write_text(" ".join(logicbench.COLUMNS) + "\n" + "0 1 2\n" * 200)
    with pytest.raises(logicbench.BenchError):
        logicbench.read_waveforms(str(path))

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
import tracking_record  # noqa: E402


# ------------------------------------------------------------------------------
# Reset test log
# ------------------------------------------------------------------------------

INITIAL = "initial trim=xxxxxx code=xxxxxx cal=x cmpen=x done=x"


def edge_line(number, rst_n=1, cmp=0, track=0, follow=0, done_in=0, code_in=0,
              trim=32, code=32, cal=1, cmpen=1, done=0):
    def bits(level, width=1):
        return level if isinstance(level, str) else format(level, f"0{width}b")
    return (f"edge {number} rst_n={rst_n} cmp={cmp} track={track} follow={follow} "
            f"done_in={done_in} code_in={bits(code_in, 6)} trim={bits(trim, 6)} "
            f"code={bits(code, 6)} cal={bits(cal)} cmpen={bits(cmpen)} done={bits(done)}")


def search_edges(found, after=6, late=0):
    """Two edges in reset, then a search that keeps `found`, its outputs as the
    architecture states them, with done `late` edges late."""
    lines = [edge_line(1, rst_n=0), edge_line(2, rst_n=0)]
    trim = 32
    for edge in range(1, 25 + after):
        cmp = 0
        if 14 <= edge <= 24 and edge % 2 == 0:
            bit = 5 - (edge - 14) // 2
            cmp = 0 if (found >> bit) & 1 else 1
            trim = trim & ~(1 << bit) if cmp else trim
            if bit:
                trim |= 1 << (bit - 1)
        kept = edge >= 24
        lines.append(edge_line(edge + 2, cmp=cmp, trim=trim, code=found if kept else 32,
                               cal=0 if kept else 1, cmpen=0 if kept else 1,
                               done=1 if edge >= 25 + late else 0))
    return lines


def reset_log(*edges, name="search_19", expect=19, initial=INITIAL):
    return ["resettest start", initial, f"scenario {name} expect={expect}", *edges,
            "resettest end"]


def test_reset_log_search_on_time_passes():
    assert resettest.check_log(reset_log(*search_edges(19)), 8)[:2] == (0, 0)
    assert resettest.check_log(reset_log(*search_edges(42), expect=42), 8)[:2] == (0, 0)


def test_reset_log_done_late_or_wrong_code_fails():
    assert resettest.check_log(reset_log(*search_edges(19, late=1)), 8)[1] == 1
    unknown, errors, notes = resettest.check_log(reset_log(*search_edges(19), expect=18), 8)
    assert (unknown, errors) == (0, 1)
    assert "final code 19, expected 18" in notes[0]


def test_reset_log_counts_unknown_bits_and_their_errors():
    edges = search_edges(19)
    edges[-1] = edge_line(32, trim="0100x1", code=19, cal="z", cmpen=0, done=1)
    unknown, errors, _ = resettest.check_log(reset_log(*edges), 8)
    assert (unknown, errors) == (2, 2)


def test_reset_log_search_never_running_fails():
    edges = [edge_line(number, rst_n=0 if number <= 2 else 1) for number in range(1, 33)]
    unknown, errors, _ = resettest.check_log(reset_log(*edges), 8)
    assert unknown == 0 and errors > 10


@pytest.mark.parametrize("lines", [
    [],
    reset_log(),
    reset_log(edge_line(1)[:-7]),
    reset_log(*search_edges(19))[:-1],
    reset_log(*search_edges(19), initial="initial trim=000000 code=000000 cal=0 cmpen=0 done=0"),
    reset_log(*search_edges(19))[:1] + reset_log(*search_edges(19))[3:],
    reset_log(edge_line(1, rst_n=0), edge_line(2, rst_n=0)),
    ["resettest start", INITIAL, "resettest end"],
])
def test_reset_log_garbled_or_empty_raises(lines):
    with pytest.raises(resettest.ResetTestError):
        resettest.check_log(lines, 8)


def run_reference(period, inputs):
    """Outputs of the reference for each edge's inputs after a release."""
    reference = resettest.Reference(period)
    return [reference.step({"rst_n": 1, "cmp": 0, "track": 0, "follow": 0, "done_in": 0,
                            "code_in": 0, **seen}) for seen in inputs]


def test_reference_tracking_tests_alternate_and_move():
    # search to 0 with cmp high at every decision, then a down slot skipped at
    # code 0 and an up test whose low cmp moves the code to 1
    inputs = [{"track": 1, "cmp": 1 if 14 <= edge <= 24 and edge % 2 == 0 else 0}
              for edge in range(1, 40)]
    outputs = run_reference(4, inputs)
    assert outputs[23]["code"] == 0 and outputs[24]["done"] == 1
    assert [out["cmpen"] for out in outputs[24:33]] == [0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert outputs[32]["trim"] == 1 and outputs[33]["trim"] == 1
    assert outputs[34]["code"] == 1 and outputs[34]["cmpen"] == 0


def test_reference_follower_copies_three_edges_after_leader():
    inputs = [{"follow": 1, "code_in": 23, "done_in": 1 if edge > 20 else 0}
              for edge in range(1, 30)]
    outputs = run_reference(8, inputs)
    assert [out["cmpen"] for out in outputs[2:6]] == [1, 1, 0, 0]
    assert outputs[21]["cal"] == 1 and outputs[22]["cal"] == 0
    assert outputs[22]["code"] == 23 and outputs[22]["done"] == 0 and outputs[23]["done"] == 1


def test_reference_follower_searches_alone_after_256_edges():
    outputs = run_reference(8, [{"follow": 1}] * 272)
    assert outputs[256]["cmpen"] == 0 and outputs[257]["cmpen"] == 1
    assert outputs[268]["cal"] == 1 and outputs[269]["cal"] == 0
    assert outputs[269]["done"] == 0 and outputs[270]["done"] == 1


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


# ------------------------------------------------------------------------------
# Logic bench: thresholds, edge table and mode checks
# ------------------------------------------------------------------------------

def test_threshold_known_answer(tmp_path):
    vbg = np.arange(0.3, 2.3, 0.001)
    ratio = 0.5 * (1 + np.tanh((1.1234 - vbg) / 1e-3))
    path = tmp_path / "threshold.txt"
    np.savetxt(path, np.column_stack([vbg, 1.8 * ratio, vbg, np.full_like(vbg, 1.8)]))
    assert logicbench.threshold_from(str(path)) == pytest.approx(1.1234, abs=1e-4)


@pytest.mark.parametrize("shape", ["twice", "never", "rising"])
def test_threshold_garbled_raises(tmp_path, shape):
    vbg = np.arange(0.3, 2.3, 0.001)
    if shape == "twice":
        high = (vbg < 1.0) | ((vbg > 1.2) & (vbg < 1.3))
    elif shape == "never":
        high = np.ones_like(vbg, dtype=bool)
    else:
        high = vbg > 1.1
    path = tmp_path / "threshold.txt"
    np.savetxt(path, np.column_stack([vbg, 1.8 * high, vbg, np.full_like(vbg, 1.8)]))
    with pytest.raises(logicbench.BenchError):
        logicbench.threshold_from(str(path))
    with pytest.raises(logicbench.BenchError):
        logicbench.threshold_from(str(tmp_path / "absent.txt"))


def test_flip_bit_prefers_two_to_four_steps():
    assert logicbench.flip_bit(18) == (2, 20)
    assert logicbench.flip_bit(19) == (2, 20)
    assert logicbench.flip_bit(0) == (1, 2)
    with pytest.raises(logicbench.BenchError):
        logicbench.flip_bit(63)


def bench_waves(inputs, outputs, supply=1.8):
    """Waves with rising clock edges on whole microseconds, edge k at k + 1 us,
    inputs held before each edge and outputs set 10 ns after it."""
    count = len(inputs)
    time = np.arange(0.0, count + 2.0, 0.01)
    before = np.clip(np.ceil(time - 1.0).astype(int), 1, count) - 1
    after = np.clip(np.floor(time - 1.01).astype(int), 0, count)
    outs = [{"trim": 32, "code": 32, "cal": 1, "cmpen": 1, "done": 0}] + list(outputs)

    def series(values, key, index):
        return np.array([values[i][key] for i in index], dtype=int)

    waves = {"time": time, "vin": np.full_like(time, supply),
             "clk": np.where((time % 1.0) < 0.5, supply, 0.0),
             "vbg": np.full_like(time, 1.1), "vout": np.full_like(time, 1.1)}
    for name, key in (("rst_n", "rst_n"), ("track", "track"), ("follow", "follow"),
                      ("done_in", "done_in"), ("xdut.xlogic.cmp_b", "cmp")):
        waves[name] = supply * series(inputs, key, before)
    for name, key in (("xdut.cal", "cal"), ("xdut.cmpen", "cmpen"), ("done", "done")):
        waves[name] = supply * series(outs, key, after)
    for bit in range(6):
        waves[f"code_in{bit}"] = supply * ((series(inputs, "code_in", before) >> bit) & 1)
        waves[f"code{bit}"] = supply * ((series(outs, "code", after) >> bit) & 1)
        waves[f"xdut.trim{bit}"] = supply * ((series(outs, "trim", after) >> bit) & 1)
    return waves


def scripted(count, period, cmp, **levels):
    """Inputs for `count` edges after release and the reference's outputs."""
    inputs = [{"rst_n": 1, "cmp": cmp(edge), "track": 0, "follow": 0, "done_in": 0,
               "code_in": 0, **levels} for edge in range(1, count + 1)]
    reference = resettest.Reference(period)
    return inputs, [reference.step(seen) for seen in inputs]


def test_edge_table_and_sequence_known_answer():
    inputs, outputs = scripted(40, 8, lambda edge: 1 if edge in (14, 18) else 0)
    waves = bench_waves(inputs, outputs)
    rows = logicbench.edge_table(waves, 1.75)
    assert len(rows) == 40 and rows[0]["number"] == 1
    assert rows[23]["out"] == {"trim": 0b010111, "code": 0b010111, "cal": 0, "cmpen": 0, "done": 0}
    assert rows[13]["seen"]["cmp"] == 1 and rows[14]["seen"]["cmp"] == 0
    assert logicbench.check_sequence(rows, 8, "run")[0][1]


def test_sequence_done_late_fails():
    inputs, outputs = scripted(40, 8, lambda edge: 0)
    outputs[24] = dict(outputs[24], done=0)
    rows = logicbench.edge_table(bench_waves(inputs, outputs), 1.75)
    name, passed = logicbench.check_sequence(rows, 8, "run")[0]
    assert not passed and "1 of 40 edges differ" in name


def saturation_case(code):
    return {"name": "saturation", "expected": code, "period": 4}


def test_saturation_held_at_zero_passes_and_wrap_fails():
    inputs, outputs = scripted(60, 4, lambda edge: 1, track=1)
    assert outputs[-1]["code"] == 0
    results, found = logicbench.check_saturation(bench_waves(inputs, outputs), 0.0,
                                                 saturation_case(0))
    assert found == 0 and all(passed for _, passed in results)

    wrapped = [dict(out, code=63, trim=63) if index == 45 else out
               for index, out in enumerate(outputs)]
    results, _ = logicbench.check_saturation(bench_waves(inputs, wrapped), 0.0,
                                             saturation_case(0))
    assert [passed for _, passed in results] == [False, True, False, False]


def test_saturation_held_at_top_passes():
    inputs, outputs = scripted(60, 4, lambda edge: 0, track=1)
    assert outputs[-1]["code"] == 63
    results, _ = logicbench.check_saturation(bench_waves(inputs, outputs), 0.0,
                                             saturation_case(63))
    assert all(passed for _, passed in results)


def test_follow_copy_edges_known_answer():
    inputs, outputs = scripted(40, 8, lambda edge: 0, follow=1, code_in=23)
    for index in range(20, 40):
        inputs[index]["done_in"] = 1
    reference = resettest.Reference(8)
    outputs = [reference.step(seen) for seen in inputs]
    rows = logicbench.edge_table(bench_waves(inputs, outputs), 1.75)
    assert logicbench.copy_edges(rows) == (3, 4)
    assert logicbench.code_changes(rows) == [(rows[22]["time"], 32, 23)]


# ------------------------------------------------------------------------------
# Tracking record
# ------------------------------------------------------------------------------

def test_ramp_known_answer():
    times, temps = zip(*tracking_record.ramp_points())
    assert temps == (27.0, 27.0, 0.0, 100.0, 0.0)
    assert np.diff(times) == pytest.approx([100e-6, 5.4, 20.0, 20.0])


def test_product_period_is_read_from_the_rtl():
    assert tracking_record.product_period() == 65536


def record_table(path, rows=60, stop=None, header=None, codes=(19, 21)):
    time = np.linspace(0.0, 0.059 if stop is None else stop, rows)
    temp = np.linspace(0.0, 105.0, rows)
    columns = [time, 1.1 + 0.001 * np.sin(time * 100), 1.09 + 0 * time, 1.1 + 0 * time,
               temp, temp + 10]
    for code in codes:
        columns += [np.full(rows, 1.8 * ((code >> bit) & 1)) for bit in range(5, -1, -1)]
    names = header or (["time", "voutl", "voutf", "vbg", "tl", "tf"]
                       + [f"kl{bit}" for bit in range(5, -1, -1)]
                       + [f"kf{bit}" for bit in range(5, -1, -1)])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns))
    return str(path)


def test_record_table_known_answer(tmp_path):
    table = tracking_record.read_table(record_table(tmp_path / "record.txt"), 0.059)
    assert table["code_leader"][0] == 19 and table["code_follower"][-1] == 21
    assert table["temp_follower"][-1] == pytest.approx(115.0)


@pytest.mark.parametrize("kind", ["short", "header", "missing"])
def test_record_table_garbled_raises(tmp_path, kind):
    path = tmp_path / "record.txt"
    if kind == "short":
        record_table(path, stop=0.03)
    elif kind == "header":
        record_table(path, header=["time", "vout"] + ["x"] * 16)
    with pytest.raises(tracking_record.RecordError):
        tracking_record.read_table(str(path), 0.059)


def summary_table(errors_mv, temps, codes):
    errors = np.array(errors_mv) * 1e-3
    count = len(errors)
    return {"time": np.arange(count) * 1e-3, "vbg": np.full(count, 1.1),
            "vout_leader": 1.1 + errors, "temp_leader": np.array(temps, dtype=float),
            "code_leader": np.array(codes)}


def test_summary_worst_in_both_orders_and_rated_range():
    temps = [20, 50, 80, 105]
    first = tracking_record.summarize(summary_table([5, -30, 12, -50], temps, [19, 19, 20, 21]),
                                      "leader", 0.0)
    assert (first["min_mv"], first["min_temp"]) == (pytest.approx(-50), 105)
    assert (first["max_mv"], first["max_temp"]) == (pytest.approx(12), 80)
    assert first["rated_min_mv"] == pytest.approx(-30) and first["moves"] == 2
    assert first["outside"] == 1
    second = tracking_record.summarize(summary_table([12, -50, 5, -30], temps, [21, 21, 21, 21]),
                                       "leader", 0.0)
    assert (second["min_temp"], second["max_temp"]) == (50, 20) and second["moves"] == 0
    late = tracking_record.summarize(summary_table([12, -50, 5, -30], temps, [21] * 4),
                                     "leader", 2e-3)
    assert late["max_mv"] == pytest.approx(5)


def test_record_text_and_refusals(tmp_path):
    summary = {"min_mv": -12.5, "min_temp": 99.0, "max_mv": 14.0, "max_temp": 3.0,
               "rated_min_mv": -12.5, "rated_max_mv": 14.0, "temp_min": 0.0, "temp_max": 100.0,
               "code_min": 15, "code_max": 27, "moves": 24, "outside": 0}
    run = {"track": 1, "cpu_s": 400.0, "warnings_behind": [3.285e-5], "code_leader": 19,
           "code_follower": 19, "leader": summary, "follower": summary}
    record = {"generated_by": "benches/tracking_record.py", "corner": "tt", "vdd": 1.8,
              "vbg": 1.1, "load_a": 1e-3, "transistor_code": 19, "track_period": 65536,
              "clock_hz": 1e6, "rate_k_per_s": 5.0, "cal_temp": 27.0, "follower_offset": 10.0,
              "ramp": tracking_record.ramp_points(), "record_step_s": 1e-3,
              "runs": {"track_low": run, "track_high": run}}
    path = tmp_path / "result.json"
    path.write_text(json.dumps(record))
    out = tmp_path / "tracking.txt"
    tracking_record.write_record(str(path), str(out))
    text = out.read_text()
    assert text.startswith("Generated by make tracking-record")
    assert "-12.5" in text and "+14.0" in text and "at 32.9 us" in text

    del record["runs"]["track_high"]
    path.write_text(json.dumps(record))
    with pytest.raises(tracking_record.RecordError):
        tracking_record.load(str(path))
    record["generated_by"] = "benches/calspread.py"
    path.write_text(json.dumps(record))
    with pytest.raises(tracking_record.RecordError):
        tracking_record.load(str(path))

# ------------------------------------------------------------------------------
# test_spread_stats.py              calibration spread statistics and record
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import calspread  # noqa: E402
import spread_stats as s  # noqa: E402


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_summary_known_answer():
    summary = s.summarize([-45.0, -2.0, 1.0, 4.0, 42.0], [0, 18, 19, 20, 63])
    assert summary["count"] == 5
    assert summary["mean_mv"] == pytest.approx(0.0)
    assert summary["sigma_mv"] == pytest.approx(30.862, abs=1e-3)
    assert summary["min_mv"] == -45.0
    assert summary["max_mv"] == 42.0
    assert summary["outside"] == 2
    assert (summary["code_min"], summary["code_max"]) == (0, 63)
    assert (summary["at_low_end"], summary["at_high_end"]) == (1, 1)


def test_summary_sign_and_order():
    high = s.summarize([5.0, 1.0], [10, 12])
    low = s.summarize([-1.0, -5.0], [12, 10])
    assert high["mean_mv"] == pytest.approx(3.0)
    assert low["mean_mv"] == pytest.approx(-3.0)
    assert (high["min_mv"], high["max_mv"]) == (1.0, 5.0)
    assert (low["min_mv"], low["max_mv"]) == (-5.0, -1.0)
    assert high["outside"] == low["outside"] == 0


def test_summary_limit_is_exclusive():
    assert s.summarize([40.0, -40.0, 40.01], [5, 5, 5])["outside"] == 1


@pytest.mark.parametrize("errors, codes", [
    ([], []),
    ([1.0, 2.0], [3]),
    ([float("nan")], [3]),
    ([1.0], [64]),
])
def test_summary_rejects_bad_input(errors, codes):
    with pytest.raises(s.SpreadError):
        s.summarize(errors, codes)


def test_histogram_bins_and_counts():
    bins = s.histogram([-1.5, -0.2, 0.0, 0.3, 0.9, 2.1])
    assert [low for low, _, _ in bins] == [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert [count for _, _, count in bins] == [1, 1, 3, 0, 1]
    assert all(high - low == 1.0 for low, high, _ in bins)


def test_histogram_rejects_empty():
    with pytest.raises(s.SpreadError):
        s.histogram([])


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record_text():
    errors = [-3.2, -0.4, 0.6, 2.5]
    codes = [18, 19, 19, 20]
    summary = s.summarize(errors, codes)
    summary["failed"] = 0
    block = s.format_corner("tt", "model", summary, s.histogram(errors), s.code_counts(codes))
    return "header line\n\n" + block + "\n"


def test_record_round_trip():
    corners = s.parse_record(record_text())
    tt = corners["tt"]
    assert tt["summary"]["count"] == 4
    assert tt["summary"]["mean_mv"] == pytest.approx(-0.125, abs=0.01)
    assert sum(count for _, _, count in tt["histogram"]) == 4
    assert tt["codes"] == [(18, 1), (19, 2), (20, 1)]


def test_record_rejects_garbled_line():
    text = record_text().replace("  error sigma (mV)", "  error sigma mV")
    with pytest.raises(s.SpreadError):
        s.parse_record(text)


def test_record_rejects_missing_bin():
    lines = record_text().splitlines()
    start = lines.index("  histogram (mV)")
    del lines[start + 1]
    with pytest.raises(s.SpreadError):
        s.parse_record("\n".join(lines))


def test_record_rejects_empty():
    with pytest.raises(s.SpreadError):
        s.parse_record("nothing here\n")


# ------------------------------------------------------------------------------
# Sampling and sample lines
# ------------------------------------------------------------------------------

def test_sigmas_from_the_kit():
    assert calspread.mismatch_sigma(800.0, 1.0) == pytest.approx(1.929e-4, rel=1e-3)
    assert calspread.mismatch_sigma(4.0, 2.0) == pytest.approx(1.929e-3, rel=1e-3)
    assert calspread.geometry_factor(800.0, 1.0) == pytest.approx(1.1208, rel=1e-3)


def test_samples_repeat_and_carry_process_only_at_tt():
    first = calspread.draw_samples(2000, 1, True)
    again = calspread.draw_samples(2000, 1, True)
    local = calspread.draw_samples(2000, 1, False)
    assert (first[0] == again[0]).all()
    assert first[0].std() == pytest.approx(calspread.PROCESS_SIGMA * 1.1208, rel=0.1)
    assert local[1].std() == pytest.approx(1.929e-3, rel=0.1)
    assert 0.0 <= first[2].min() and first[2].max() <= 100.0


def test_sample_lines_count_failures():
    text = ("sample 0 code = 19 error_mv = 2.5\n"
            "sample 1 code = 18 error_mv = \n"
            "sample 2 code = 20 error_mv = -1.25\n")
    found, failed = calspread.read_samples(text, 4)
    assert found == {0: (19, 2.5), 2: (20, -1.25)}
    assert failed == [1, 3]


def test_sample_after_a_failed_point_fails():
    text = ("sample 0 code = 19 error_mv = 2.5\n"
            "op simulation(s) aborted\n"
            "sample 1 code = 18 error_mv = 0.5\n"
            "Warning: Dynamic gmin stepping failed\n"
            "sample 2 code = 20 error_mv = -1.25\n")
    found, failed = calspread.read_samples(text, 3)
    assert sorted(found) == [0, 2]
    assert failed == [1]


# ------------------------------------------------------------------------------
# Record from run results
# ------------------------------------------------------------------------------

def test_record_names_a_missing_corner(tmp_path):
    import json
    import calspread_record

    errors, codes = [-2.0, 1.0, 3.5], [18, 19, 19]
    summary = s.summarize(errors, codes)
    summary["failed"] = 0
    result = {"generated_by": "benches/calspread.py", "corner": "tt", "vdd": 1.8, "seed": 1,
              "process_sampled": True, "process_sigma_v": 0.00633, "pair_geometry_factor": 1.12,
              "m1_geometry_factor": 1.078, "pair_mismatch_sigma_v": 1.93e-4,
              "m1_mismatch_sigma_v": 1.93e-3, "transistor_code": 19, "summary": summary,
              "histogram": s.histogram(errors), "codes": s.code_counts(codes)}
    path = tmp_path / "calspread.json"
    path.write_text(json.dumps(result))
    out = tmp_path / "calspread.txt"
    calspread_record.write_record([str(path)], str(out), ["tt", "ff_hot"])
    text = out.read_text()
    assert "No result at ff_hot" in text
    assert s.parse_record(text)["tt"]["summary"]["count"] == 3

    path.write_text(json.dumps(dict(result, generated_by="something else")))
    with pytest.raises(s.SpreadError):
        calspread_record.write_record([str(path)], str(out))

# ------------------------------------------------------------------------------
# test_tracking_measure.py          known answers for the tracking figures
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import test_spectrum as ts  # noqa: E402
import tracking_measure as tm  # noqa: E402
from vitreg_measure import MeasureError  # noqa: E402

US = 1e-6
VIN = 1.8
STEP = 50e-9
STOP = 360 * US
TEST_STARTS = [(26 + 16 * k) * US for k in range(21)]


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------

def bump(t, start, height):
    """Output move of one test: up in 2 us, flat for 4 us, back in 2 us."""
    return height * np.interp(t, np.array([0, 2, 6, 8]) * US + start, [0, 1, 1, 0])


def run(moves=(-0.4e-3, 0.6e-3, -0.5e-3, 0.7e-3), levels=(1.102, 1.118, 1.1025),
        vbg_points=((0, 1.1), (100, 1.1), (104, 1.132), (230, 1.132), (234, 1.1), (360, 1.1)),
        code_changes=((108, 20), (252, 19)), glitch=True, tests=TEST_STARTS, neighbour=1):
    t = np.arange(0, STOP + STEP / 2, STEP)
    times, values = zip(*vbg_points)
    vbg = np.interp(t, np.array(times) * US, values)

    code = np.full(len(t), 19)
    for when, value in code_changes:
        code[t >= when * US] = value
    if glitch:
        # pins of one change land a sample apart, showing 23 on the way
        index = int(np.searchsorted(t, 108 * US))
        code[index] = 23

    vout = np.where(t < 108 * US, levels[0], np.where(t < 252 * US, levels[1], levels[2]))
    cmpen = np.zeros(len(t), dtype=bool)
    trim = code.copy()
    for number, start in enumerate(tests):
        direction = -1 if number % 2 == 0 else 1
        during = (t >= start) & (t < start + 2 * US)
        cmpen[during] = True
        trim[during] = code[np.searchsorted(t, start) - 1] + direction * neighbour
        height = moves[number] if number < len(moves) else direction * 5e-3
        vout = vout + bump(t, start, height)
    cmpen[t < 8 * US] = True

    # the comparator kicks the pin, never the source, as cmpen switches
    kicks = np.zeros(len(t))
    kicks[np.diff(cmpen.astype(int), prepend=0) != 0] = 10e-3
    vref = np.full(len(t), 1.1029) + 0.016 * (trim - code)
    table = {"time": t, "vout": vout, "xdut.xcore.vref": vref, "vbg": vbg + kicks, "vbgsrc": vbg, "vin": np.full(len(t), VIN),
             "done": np.where(t >= 10 * US, VIN, 0.0), "xdut.cmpen": cmpen * VIN}
    for bit in range(6):
        table[f"code{bit}"] = ((code >> bit) & 1) * VIN
        table[f"xdut.trim{bit}"] = ((trim >> bit) & 1) * VIN
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_figures_of_a_known_run():
    figures = tm.tracking_figures(run())
    assert figures["track_error_mv"] == pytest.approx(-14.0, abs=1e-6)
    assert figures["test_move_mv"] == pytest.approx(0.7, abs=1e-6)
    assert figures["test_move_down_mv"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["hold_moves"] == 0
    assert figures["tests"] == 21
    assert figures["trim_step_mv"] == pytest.approx(16.0, abs=1e-6)
    assert figures["code_steps_up"] == 1
    assert figures["code_steps_down"] == 1
    assert [figures[f"hold{n}_code"] for n in (1, 2, 3)] == [19, 20, 19]
    assert figures["hold1_error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["hold3_error_mv"] == pytest.approx(2.5, abs=1e-6)


def test_worst_test_move_in_both_orders():
    down_first = tm.tracking_figures(run(moves=(-0.9e-3, 0.6e-3, -0.5e-3, 0.7e-3)))
    up_last = tm.tracking_figures(run(moves=(-0.4e-3, 0.6e-3, -0.5e-3, 0.9e-3)))
    assert down_first["test_move_mv"] == pytest.approx(-0.9, abs=1e-6)
    assert up_last["test_move_mv"] == pytest.approx(0.9, abs=1e-6)


def test_worst_track_error_in_both_orders():
    late = tm.tracking_figures(run(levels=(1.102, 1.118, 1.080)))
    early = tm.tracking_figures(run(levels=(1.125, 1.118, 1.1025)))
    assert late["track_error_mv"] == pytest.approx(-20.0, abs=1e-6)
    assert early["track_error_mv"] == pytest.approx(25.0, abs=1e-6)


def test_late_code_move_is_counted():
    figures = tm.tracking_figures(run(code_changes=((108, 20), (200, 21), (252, 19))))
    assert figures["hold_moves"] == 1
    assert figures["code_steps_up"] == 2
    assert figures["code_steps_down"] == 2


def test_early_code_move_is_not_counted():
    figures = tm.tracking_figures(run(code_changes=((108, 20), (120, 21), (252, 19))))
    assert figures["hold_moves"] == 0


def test_code_glitch_is_not_a_move():
    code = np.array([19] * 4 + [23] + [20] * 4)
    assert tm.changes(np.arange(len(code)) * 50e-9, code) == [(pytest.approx(250e-9), 19, 20)]


def test_tests_outside_the_still_hold_are_left_out():
    # the tests after the first hold carry 5 mV moves and must not be picked
    figures = tm.tracking_figures(run())
    assert abs(figures["test_move_mv"]) < 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "tracking.txt", run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tm.main()
    printed = capsys.readouterr().out
    assert "test_move_mv = 0.7" in printed
    assert "hold_moves = 0" in printed


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_no_test_fails():
    with pytest.raises(MeasureError):
        tm.tracking_figures(run(tests=[]))


def test_no_hold_fails():
    ramp = ((0, 1.1), (360, 1.3))
    with pytest.raises(MeasureError):
        tm.tracking_figures(run(vbg_points=ramp))


def test_one_way_move_fails():
    up_only = ((0, 1.1), (100, 1.1), (104, 1.132), (360, 1.132))
    with pytest.raises(MeasureError):
        tm.tracking_figures(run(vbg_points=up_only))


def test_test_code_that_is_no_neighbour_fails():
    with pytest.raises(MeasureError):
        tm.tracking_figures(run(neighbour=2))


def test_missing_column_fails():
    table = run()
    del table["xdut.cmpen"]
    with pytest.raises(MeasureError):
        tm.tracking_figures(table)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        tm.main()


def test_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "tracking.txt").write_text("time vout vbg\n0 1.1 1.1\n1e-6 1.1 abc\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        tm.main()


# ------------------------------------------------------------------------------
# Line spectrum of the product's tests
# ------------------------------------------------------------------------------

def rectangle(height, width=2 * US, window=14 * US):
    times = np.arange(0, window + ts.GRID / 2, ts.GRID)
    return times, np.where(times < width, height, 0.0), 38 * US


def test_alternating_rectangles_give_odd_lines():
    period = 65536 / 1e6
    down, up = rectangle(-1e-3), rectangle(1e-3)
    for number in (131, 1311):
        frequency = number / (2 * period)
        expected = np.sqrt(2) * 1e-3 * 2 * US * abs(np.sinc(frequency * 2 * US)) / period
        # the sampled edge takes half a grid step off the 2 us width
        assert ts.line(down, up, number, period) == pytest.approx(expected, rel=5e-3)
        assert ts.line(down, up, number + 1, period) < expected * 1e-3


def test_tail_carries_the_area():
    times = np.arange(0, 14 * US + ts.GRID / 2, ts.GRID)
    tau = 38 * US
    move = 1e-3 * np.exp(-times / tau)
    assert abs(ts.transform(times, move, tau, 1.0)) == pytest.approx(1e-3 * tau, rel=1e-4)


def test_tail_constant_from_the_reference_area():
    t = np.arange(-5 * US, 20 * US, 10e-9)
    vref = np.where((t >= 0) & (t < 2 * US), 1.116, 1.1)
    tau = 20 * US
    vout = 1.1 + np.where(t >= 0, 1e-3 * np.exp(-t / tau), 0.0)
    times, move, found = ts.measured_pulse(t, vout, vref, 0.0)
    # the move's whole area, window and tail, equals the 32 nVs of the reference
    area = ts.trapezoid(move, times) + move[-1] * found
    assert area == pytest.approx(16e-3 * 2 * US, rel=1e-2)


def test_spectrum_of_the_known_run():
    figures = ts.spectrum(rectangle(-1e-3), rectangle(1e-3))
    assert figures["line_spacing_hz"] == pytest.approx(1e6 / 65536 / 2)
    assert figures["line_1k_nv"] == pytest.approx(
        np.sqrt(2) * 1e-3 * 2 * US * 1e6 / 65536 * 1e9, rel=1e-2)


def test_spectrum_needs_both_tests():
    with pytest.raises(MeasureError):
        ts.pulses_from_run(run(tests=TEST_STARTS[:1]))


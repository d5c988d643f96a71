# ------------------------------------------------------------------------------
# test_measure.py                   known answers for the bench measurements
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import vitreg_measure as m  # noqa: E402


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


# ------------------------------------------------------------------------------
# Table reader
# ------------------------------------------------------------------------------

def test_reader_pairs_complex_columns(tmp_path):
    path = write_table(tmp_path / "t.txt", ["frequency", "v(a)", "v(a)", "x"],
                       [[1, 0.5, -0.5, 3], [2, 1, 2, 4]])
    table = m.read_table(path)
    assert table["v(a)"][1] == 1 + 2j
    assert table["x"][0] == 3


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_table(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("text", [
    "time vout\n0 1\n1 abc\n",
    "time vout\n0 1\n1 2 3\n",
    "time vout\n",
    "time vout\n0 nan\n1 1\n",
    "",
])
def test_reader_fails_on_garbled_table(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(m.MeasureError):
        m.read_table(str(path))


def test_missing_column_fails():
    with pytest.raises(m.MeasureError):
        m.column({"time": np.zeros(3)}, "vout")


@pytest.mark.parametrize("text,value", [("10u", 1e-5), ("1m", 1e-3), ("1meg", 1e6), ("1.62", 1.62), ("2e-3", 2e-3),
                                        ("1T", 1e12), ("55k", 5.5e4)])
def test_spice_number(text, value):
    assert m.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1x", "1.6.2"])
def test_spice_number_fails_on_garbled_text(text):
    with pytest.raises(m.MeasureError):
        m.spice_number(text)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_ramp_t0():
    assert m.ramp_t0(10e-6, 1.80) == pytest.approx(9e-6)
    assert m.ramp_t0(1e-3, 1.62) == pytest.approx(1e-3)


def exponential(tau, start, t_end=200e-6, rising=True):
    t = np.linspace(0, t_end, 40001)
    step = np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    return t, (1e-5 * step if rising else 1e-5 * (2 - step))


def test_settle_of_exponential_known_answer():
    tau, start, t0 = 5e-6, 10e-6, 12e-6
    t, y = exponential(tau, start)
    expected = start + tau * math.log(100) - t0
    assert m.settle_time(t, y, t0, final=1e-5) == pytest.approx(expected, rel=1e-3)


def test_settle_of_falling_approach():
    tau, start, t0 = 5e-6, 10e-6, 12e-6
    t, y = exponential(tau, start, rising=False)
    expected = start + tau * math.log(100) - t0
    assert m.settle_time(t, y, t0, final=1e-5) == pytest.approx(expected, rel=1e-3)


def test_settle_before_t0_is_zero():
    t, y = exponential(1e-6, 1e-6)
    assert m.settle_time(t, y, t0=50e-6, final=1e-5) == 0.0


def test_settle_fails_when_waveform_ends_outside_band():
    t = np.linspace(0, 1e-5, 101)
    y = np.where(t < 9.95e-6, 1.0, 2.0)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, y, 0.0, final=1.0)


# ------------------------------------------------------------------------------
# Start-up bench
# ------------------------------------------------------------------------------

def startup_table(done_at, settle_at, vout_final=1.12, code=22, vdd=1.8):
    t = np.linspace(0, 70e-6, 70001)
    done = np.where(t > done_at, vdd, 0.0)
    vout = vout_final * (1 - np.exp(-np.clip(t - settle_at, 0, None) / 1e-7))
    vout = np.where(t > settle_at, vout, 0.5)
    table = {"time": t, "vout": vout, "done": done,
             "iin": np.full_like(t, 1.3e-3), "iload": np.full_like(t, 1.0e-3)}
    for bit in range(6):
        table[f"code{bit}"] = np.full_like(t, vdd if code >> bit & 1 else 0.0)
    return table


def test_startup_takes_done_when_later():
    figures = m.startup_figures(startup_table(35e-6, 20e-6), 1.8, 1.10, 10e-6)
    assert figures["settle_us"] == pytest.approx(35 - 9, abs=0.01)


def test_startup_takes_output_when_later():
    figures = m.startup_figures(startup_table(20e-6, 40e-6), 1.8, 1.10, 10e-6)
    assert figures["settle_us"] == pytest.approx(40 + 0.1 * math.log(100) - 9, abs=0.05)


def test_startup_step_when_filter_opens():
    table = startup_table(35e-6, 20e-6, vout_final=1.12)
    table["vout"] = np.where(table["time"] < 35.5e-6, 1.115, 1.12)
    figures = m.startup_figures(table, 1.8, 1.10, 10e-6)
    assert figures["done_step_mv"] == pytest.approx(5.0, abs=0.05)


def test_startup_error_current_and_code():
    figures = m.startup_figures(startup_table(35e-6, 20e-6, vout_final=1.12, code=22), 1.8, 1.10, 10e-6)
    assert figures["vout_error_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["iq_ua"] == pytest.approx(300.0, abs=0.01)
    assert figures["code"] == 22


def test_startup_fails_without_done():
    table = startup_table(35e-6, 20e-6)
    table["done"] = np.zeros_like(table["time"])
    with pytest.raises(m.MeasureError):
        m.startup_figures(table, 1.8, 1.10, 10e-6)


# ------------------------------------------------------------------------------
# Light-load start-up bench
# ------------------------------------------------------------------------------

def sliding_table(offset, slope, done_at=35e-6, steady=1.10, vdd=1.8, t_end=160e-6):
    """Output `offset` above `steady` at done, then sliding down at `slope`
    (V/s) until it reaches steady, as the bleed alone discharges it."""
    t = np.linspace(0, t_end, 160001)
    vout = np.where(t < done_at, steady + offset,
                    np.maximum(steady, steady + offset - slope * (t - done_at)))
    return {"time": t, "vout": vout, "done": np.where(t > done_at, vdd, 0.0)}


def test_light_start_reads_the_slide_against_the_steady_output():
    table = sliding_table(offset=0.030, slope=400.0)
    figures = m.startup_light_figures(table, 1.10, 1.8, 10e-6)
    # 30 mV down to the 11 mV band at 0.4 mV/us: 47.5 us after done
    assert figures["settle_us"] == pytest.approx(35 + 47.5 - 9, abs=0.01)
    assert figures["end_offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_light_start_takes_done_when_the_output_is_already_there():
    table = sliding_table(offset=0.004, slope=400.0, done_at=30e-6)
    assert m.startup_light_figures(table, 1.10, 1.8, 10e-6)["settle_us"] == pytest.approx(21.0, abs=0.01)


def test_light_start_offset_sign():
    table = sliding_table(offset=0.004, slope=0.0)
    assert m.startup_light_figures(table, 1.10, 1.8, 10e-6)["end_offset_mv"] == pytest.approx(4.0, abs=1e-6)
    table["vout"] = 2 * 1.10 - table["vout"]
    assert m.startup_light_figures(table, 1.10, 1.8, 10e-6)["end_offset_mv"] == pytest.approx(-4.0, abs=1e-6)


def test_light_start_fails_when_the_run_ends_outside_the_band():
    table = sliding_table(offset=0.200, slope=400.0)
    with pytest.raises(m.MeasureError):
        m.startup_light_figures(table, 1.10, 1.8, 10e-6)


@pytest.mark.parametrize("steady", [0.0, 2.5, -1.1])
def test_light_start_fails_on_an_unregulated_steady_output(steady):
    with pytest.raises(m.MeasureError):
        m.startup_light_figures(sliding_table(offset=0.0, slope=0.0), steady, 1.8, 10e-6)


def test_light_start_fails_without_done():
    table = sliding_table(offset=0.0, slope=0.0)
    table["done"] = np.zeros_like(table["time"])
    with pytest.raises(m.MeasureError):
        m.startup_light_figures(table, 1.10, 1.8, 10e-6)


# ------------------------------------------------------------------------------
# Bias start-up bench
# ------------------------------------------------------------------------------

def bias_table(loop_start, tail_start):
    t, loop = exponential(1e-6, loop_start)
    _, tail = exponential(1e-6, tail_start)
    return {"time": t, "iloop": loop, "itail": tail}


@pytest.mark.parametrize("loop_start,tail_start", [(10e-6, 14e-6), (14e-6, 10e-6)])
def test_bias_start_takes_the_later_current(loop_start, tail_start):
    figures = m.bias_start_figures(bias_table(loop_start, tail_start), 1.8, 10e-6,
                                   {"iloop": 1e-5, "itail": 1e-5})
    expected = 14e-6 + 1e-6 * math.log(100) - 9e-6
    assert figures["start_us"] == pytest.approx(expected * 1e6, rel=1e-3)


def test_bias_start_fails_on_dead_bias():
    # Stuck loop: flat leakage from the end of a 1 ms ramp, at the slow corner.
    t = np.linspace(0, 1.1e-3, 11001)
    leakage = np.where(t < 1e-3, 2e-12 * t / 1e-3, 2e-12)
    table = {"time": t, "iloop": leakage, "itail": exponential(1e-6, 1e-4, 1.1e-3)[1][:len(t)]}
    with pytest.raises(m.MeasureError, match="not started"):
        m.bias_start_figures(table, 1.62, 1e-3, {"iloop": 1e-5, "itail": 1e-5})


# ------------------------------------------------------------------------------
# Load step, loop, supply rejection, noise
# ------------------------------------------------------------------------------

def test_undershoot_known_dip():
    t = np.linspace(0, 40e-6, 40001)
    vout = 1.10 - 0.050 * np.exp(-((t - 21e-6) / 0.3e-6) ** 2)
    assert m.undershoot_figures({"time": t, "vout": vout}, 20e-6)["undershoot_mv"] == pytest.approx(50, abs=0.1)


def two_pole_loop(gain, pole1, pole2):
    f = np.logspace(0, 9, 2000)
    s = 2j * np.pi * f
    loop = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    return f, loop


def test_phase_margin_of_two_pole_loop():
    f, loop = two_pole_loop(1000, 1e3, 1e6)
    vfb = np.ones_like(loop)
    gate = -30 / (1 + 1j * f / 1e6)
    table = {"frequency": f, "vout": -loop * vfb, "fb": vfb, "gate": gate}
    figures = m.loop_figures(table)
    magnitude = np.abs(loop)
    crossing = f[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["crossover_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["gate_pole_mhz"] == pytest.approx(1.0, rel=0.01)


def test_phase_margin_sign_of_feedback_matters():
    f, loop = two_pole_loop(1000, 1e3, 1e6)
    vfb = np.ones_like(loop)
    with pytest.raises(m.MeasureError):
        m.loop_figures({"frequency": f, "vout": loop * vfb, "fb": vfb, "gate": vfb})


def test_psrr_known_ratio():
    f = np.logspace(3, 8, 51)
    table = {"frequency": f, "vout": np.full(len(f), 0.1 + 0j), "vin": np.ones(len(f), dtype=complex)}
    assert m.psrr_figures(table)["psrr_1m_db"] == pytest.approx(20.0, abs=1e-6)


def test_noise_flat_density():
    f = np.logspace(3, 7, 401)
    figures = m.noise_figures({"frequency": f, "onoise_spectrum": np.full(len(f), 20e-9)})
    assert figures["vn_100k_nv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["vn_int_uv"] == pytest.approx(20e-9 * math.sqrt(990e3) * 1e6, rel=1e-3)


def test_noise_fails_outside_band():
    f = np.logspace(5, 7, 101)
    with pytest.raises(m.MeasureError):
        m.noise_figures({"frequency": f, "onoise_spectrum": np.full(len(f), 20e-9)})


# ------------------------------------------------------------------------------
# Load release
# ------------------------------------------------------------------------------

def release_table(knots, t_end=400e-6, step=0.1e-6):
    """Piecewise-linear output through (time, volts) knots, held at both ends."""
    t = np.arange(0.0, t_end + step / 2, step)
    times, volts = zip(*knots)
    return {"time": t, "vout": np.interp(t, times, volts)}


def test_release_known_answer():
    # 60 mV rise in 1 us, back at 0.4 mV/us to a final value 2 mV above the
    # level before the release; the 10 mV band is entered at 141 us.
    table = release_table([(20e-6, 1.100), (21e-6, 1.160), (166e-6, 1.102)])
    figures = m.release_figures(table, 20e-6)
    assert figures["overshoot_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["release_us"] == pytest.approx(121.0, abs=0.01)


def test_release_counts_a_dip_below_the_band():
    # After reaching its final value the output dips 14 mV below it and
    # leaves the band again until 211.43 us.
    table = release_table([(20e-6, 1.100), (21e-6, 1.160), (166e-6, 1.102),
                           (200e-6, 1.088), (240e-6, 1.102)])
    figures = m.release_figures(table, 20e-6)
    assert figures["release_us"] == pytest.approx(200 + 4 / 0.35 - 20, abs=0.01)


@pytest.mark.parametrize("first,second", [(0.050, 0.030), (0.030, 0.050)])
def test_release_takes_the_highest_rise_and_the_last_exit(first, second):
    table = release_table([(20e-6, 1.100), (21e-6, 1.100 + first), (60e-6, 1.100),
                           (100e-6, 1.100), (101e-6, 1.100 + second), (140e-6, 1.100)])
    figures = m.release_figures(table, 20e-6)
    assert figures["overshoot_mv"] == pytest.approx(50.0, abs=0.01)
    exit_time = 101e-6 + 39e-6 * (second - 0.010) / second
    assert figures["release_us"] == pytest.approx((exit_time - 20e-6) * 1e6, abs=0.01)


def test_release_with_a_dip_only_reads_no_overshoot():
    table = release_table([(20e-6, 1.100), (21e-6, 1.080), (60e-6, 1.100)])
    figures = m.release_figures(table, 20e-6)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["release_us"] == pytest.approx(1 + 39 * 0.5, abs=0.01)


def test_release_fails_when_still_moving():
    # Falling at 0.4 mV/us until the end of the run: no final value
    table = release_table([(20e-6, 1.100), (21e-6, 1.160), (400e-6, 1.0084)])
    with pytest.raises(m.MeasureError, match="still moves"):
        m.release_figures(table, 20e-6)


def test_release_fails_without_the_edge():
    table = release_table([(20e-6, 1.100), (21e-6, 1.160), (166e-6, 1.102)])
    late = {name: values[table["time"] > 30e-6] for name, values in table.items()}
    with pytest.raises(m.MeasureError):
        m.release_figures(late, 20e-6)
    with pytest.raises(m.MeasureError):
        m.release_figures({"time": table["time"]}, 20e-6)


def test_release_bench_reads_its_table(tmp_path, monkeypatch, capsys):
    table = release_table([(20e-6, 1.100), (21e-6, 1.160), (166e-6, 1.102)])
    write_table(tmp_path / "release.txt", ["time", "vout"],
                np.column_stack([table["time"], table["vout"]]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    m.main(["vitreg_measure.py", "release"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["release_us"]) == pytest.approx(121.0, abs=0.01)
    assert float(printed["overshoot_mv"]) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("text", ["", "time vout\n0 1.1\n1e-6 garbled\n", "time\n0\n1e-6\n2e-6\n"])
def test_release_bench_fails_on_missing_or_garbled_table(tmp_path, monkeypatch, text):
    if text:
        (tmp_path / "release.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(m.MeasureError):
        m.main(["vitreg_measure.py", "release"])

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vitreg_measure.py                 figures from the benches' ngspice tables
# ------------------------------------------------------------------------------
"""Measurements of the vitreg benches.

Each bench writes one table with ngspice's wrdata (wr_singlescale and
wr_vecnames set) into its run folder, and `python3 benches/vitreg_measure.py
BENCH` prints the bench's figures as 'name = value'. Any missing, empty or
unreadable table, and any waveform that does not show the event being
measured, is an error and exits non-zero.
"""

import math
import os
import re
import sys

import numpy as np
from scipy.integrate import trapezoid

VDD_MIN = 1.62

# Conducting currents of the Vth/R loop (read through R at its typical value)
# and of the tail generator's output unit, as the biasstart bench reads them
# once settled at each corner. The crossed corners of make crossings take
# theirs from the settled end of a 1 ms ramp.
BIAS_CURRENTS = {
    "tt":           {"iloop": 9.91e-6,  "itail": 9.54e-6},
    "ss_cold":      {"iloop": 10.23e-6, "itail": 7.77e-6},
    "ff_hot":       {"iloop": 9.43e-6,  "itail": 13.30e-6},
    "ss_hot":       {"iloop": 9.64e-6,  "itail": 10.0e-6},
    "ss_cold_high": {"iloop": 10.3e-6,  "itail": 7.85e-6},
    "ff_hot_low":   {"iloop": 9.39e-6,  "itail": 13.4e-6},
    "ff_cold_low":  {"iloop": 9.91e-6,  "itail": 10.5e-6},
    "ss_low_rc":    {"iloop": 10.7e-6,  "itail": 10.6e-6},
    "ff_high_rc":   {"iloop": 8.82e-6,  "itail": 9.91e-6},
}


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table reader
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata table by name; a repeated name is a complex pair."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0]
    rows = lines[1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"table has no column {name}")
    return table[name]


# ------------------------------------------------------------------------------
# Time-domain helpers
# ------------------------------------------------------------------------------

def ramp_t0(tramp, vdd):
    """Instant the input ramp reaches 1.62 V, computed from the ramp."""
    if tramp <= 0 or vdd <= 0:
        raise MeasureError("ramp time and supply must be positive")
    return tramp * min(1.0, VDD_MIN / vdd)


def final_value(t, y, window):
    """Mean over the last `window` seconds."""
    mask = t >= t[-1] - window
    if np.count_nonzero(mask) < 2:
        raise MeasureError("too few samples in the final window")
    return float(trapezoid(y[mask], t[mask]) / (t[mask][-1] - t[mask][0]))


def rising_crossing(t, y, level, after=0.0):
    """First upward crossing of `level` after `after`, interpolated."""
    above = y >= level
    for index in range(1, len(t)):
        if t[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            y0, y1 = y[index - 1], y[index]
            return float(t[index - 1] + (level - y0) * (t[index] - t[index - 1]) / (y1 - y0))
    raise MeasureError(f"no rising crossing of {level:g} after {after:g} s")


def settle_time(t, y, t0, band=0.01, final=None, window=None):
    """max(0, last exit from the band around the final value - t0), in s."""
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    if final is None:
        final = final_value(t, y, window if window else 0.02 * (t[-1] - t[0]))
    limit = abs(final) * band
    if limit == 0:
        raise MeasureError("final value is zero, so the band is empty")
    outside = np.abs(y - final) > limit
    if outside[-1]:
        raise MeasureError("waveform ends outside its band")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    y0, y1 = y[last] - final, y[last + 1] - final
    edge = math.copysign(limit, y0)
    exit_time = t[last] + (edge - y0) * (t[last + 1] - t[last]) / (y1 - y0)
    return max(0.0, float(exit_time) - t0)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def start_settle(t, vout, done, vdd, t0, final):
    """Later of done's rise and the output's last exit from 1% of `final`,
    after t0, and done's rise itself, in s."""
    done_time = rising_crossing(t, done, vdd / 2, after=t0)
    vout_settle = settle_time(t, vout, t0, band=0.01, final=final)
    return max(done_time - t0, vout_settle), done_time


def startup_figures(table, vdd, vbg, tramp, window=2e-6):
    """Start-up time, output error, quiescent current and code."""
    t = column(table, "time")
    vout = column(table, "vout")
    t0 = ramp_t0(tramp, vdd)

    vout_final = final_value(t, vout, window)
    settle, done_time = start_settle(t, vout, column(table, "done"), vdd, t0, vout_final)

    iin = final_value(t, column(table, "iin"), window)
    iload = final_value(t, column(table, "iload"), window)

    return {
        "settle_us": settle * 1e6,
        "done_step_mv": (vout_final - float(np.interp(done_time, t, vout))) * 1e3,
        "vout_error_mv": (vout_final - vbg) * 1e3,
        "iq_ua": (iin - iload) * 1e6,
        "code": kept_code(table, vdd),
    }


def kept_code(table, vdd):
    """Code on the pins code0 to code5 at the end of the run."""
    code = 0
    for bit in range(6):
        if column(table, f"code{bit}")[-1] > vdd / 2:
            code |= 1 << bit
    return code


def startup_light_figures(table, steady, vdd, tramp):
    """Start-up time against `steady`, the output at the kept code and load
    from an operating point, and the distance of the run's end from it.

    A run's own end does not serve as final here, because with a light load
    the output may still slide towards its level there.
    """
    t = column(table, "time")
    vout = column(table, "vout")
    if not 0.5 < steady < vdd:
        raise MeasureError(f"steady output {steady:g} V is not a regulated level")
    offset = float(vout[-1]) - steady
    if abs(offset) > 0.01 * steady:
        raise MeasureError(f"output ends {offset * 1e3:+.1f} mV from its steady {steady:.4f} V, "
                           "outside 1%: it settles after the end of the run")
    settle, _ = start_settle(t, vout, column(table, "done"), vdd, ramp_t0(tramp, vdd), steady)
    return {"settle_us": settle * 1e6, "end_offset_mv": offset * 1e3}


def bias_start_figures(table, vdd, tramp, expected, tolerance=0.3):
    """Later start of the Vth/R loop and the tail generator, in us.

    A current that ends away from its conducting value (a loop stuck at its
    zero-current state ends at leakage, which is flat and settles at once)
    is an error, never a start time.
    """
    t = column(table, "time")
    t0 = ramp_t0(tramp, vdd)
    window = 0.02 * (t[-1] - t0)
    start = 0.0
    for name, nominal in expected.items():
        current = column(table, name)
        final = final_value(t, current, window)
        if abs(final - nominal) > tolerance * abs(nominal):
            raise MeasureError(
                f"{name} ends at {final:.3e} A, not within {tolerance:.0%} of {nominal:.3e} A: not started")
        start = max(start, settle_time(t, current, t0, band=0.01, final=final))
    return {"start_us": start * 1e6}


def undershoot_figures(table, tstep):
    """Output dip below its level just before the load step, in mV."""
    t = column(table, "time")
    vout = column(table, "vout")
    before = (t >= tstep - 0.5e-6) & (t < tstep)
    after = t >= tstep
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasureError("table does not span the load step")
    level = final_value(t[before], vout[before], 0.5e-6)
    return {"undershoot_mv": (level - float(vout[after].min())) * 1e3}


def release_figures(table, trelease, band=10e-3, window=20e-6):
    """Recovery after the load is released at `trelease`: the time until the
    output stays within `band` of its final value (us), and its largest rise
    above the level just before the release (mV).

    The final value is the mean over the last `window`. An output that still
    moves by more than a tenth of the band there has no known final value,
    so the run was too short and that is an error.
    """
    t = column(table, "time")
    vout = column(table, "vout")
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    before = (t >= trelease - 0.5e-6) & (t < trelease)
    after = t >= trelease
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasureError("table does not span the release")
    level = final_value(t[before], vout[before], 0.5e-6)

    final = final_value(t, vout, window)
    tail = vout[t >= t[-1] - window]
    if tail.max() - tail.min() > band / 10:
        raise MeasureError("output still moves at the end of the run")

    outside = np.abs(vout - final) > band
    outside[~after] = False
    if not outside.any():
        recovery = 0.0
    else:
        last = int(np.nonzero(outside)[0][-1])
        y0, y1 = vout[last] - final, vout[last + 1] - final
        edge = math.copysign(band, y0)
        exit_time = t[last] + (edge - y0) * (t[last + 1] - t[last]) / (y1 - y0)
        recovery = max(0.0, float(exit_time) - trelease)

    return {
        "release_us": recovery * 1e6,
        "overshoot_mv": (float(vout[after].max()) - level) * 1e3,
    }


def loop_figures(table):
    """Phase margin and crossover of L = -v(out)/v(fb) from a broken loop,
    and the gate pole, where v(gate)/v(fb) falls 3 dB below its value at a
    tenth of the crossover frequency."""
    f = np.real(column(table, "frequency"))
    gain = -column(table, "vout") / column(table, "fb")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one")
    index = int(below[0])
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("loop gain is not negative feedback at the lowest frequency")

    lf0, lf1 = np.log10(f[index - 1]), np.log10(f[index])
    lm0, lm1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = lm0 / (lm0 - lm1)
    crossover = 10 ** (lf0 + share * (lf1 - lf0))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])

    gate_db = 20 * np.log10(np.abs(column(table, "gate") / column(table, "fb")))
    start = int(np.searchsorted(f, crossover / 10))
    if start == 0:
        raise MeasureError("table starts above a tenth of the crossover")
    gate_db = gate_db - gate_db[start]
    falling = np.nonzero(gate_db[start:] < -3.0)[0]
    if len(falling) == 0:
        raise MeasureError("gate response never falls 3 dB")
    edge = start + int(falling[0])
    gate_pole = 10 ** np.interp(-3.0, [gate_db[edge], gate_db[edge - 1]],
                                [np.log10(f[edge]), np.log10(f[edge - 1])])
    return {
        "pm_deg": 180.0 + math.degrees(phase_at),
        "gate_pole_mhz": gate_pole / 1e6,
        "crossover_mhz": crossover / 1e6,
        "dc_gain_db": 20 * math.log10(magnitude[0]),
    }


def psrr_figures(table, at=1e6):
    """Rejection of input ripple, -20 log |v(out)/v(in)| at `at`, in dB."""
    f = np.real(column(table, "frequency"))
    ratio = np.abs(column(table, "vout") / column(table, "vin"))
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"table does not reach {at:g} Hz")
    level = np.interp(np.log10(at), np.log10(f), 20 * np.log10(ratio))
    return {"psrr_1m_db": -float(level)}


def noise_figures(table, at=1e5, band=(1e4, 1e6)):
    """Output noise density at `at` (nV/rtHz) and integrated in `band` (uVrms)."""
    f = np.real(column(table, "frequency"))
    density = np.real(column(table, "onoise_spectrum"))
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if not (f[0] <= band[0] and band[1] <= f[-1] and f[0] <= at <= f[-1]):
        raise MeasureError("table does not span the noise band")
    spot = 10 ** np.interp(np.log10(at), np.log10(f), np.log10(density))

    mask = (f >= band[0]) & (f <= band[1])
    total = math.sqrt(trapezoid(density[mask] ** 2, f[mask]))
    return {"vn_100k_nv": spot * 1e9, "vn_int_uv": total * 1e6}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9,
            "t": 1e12}


def spice_number(text):
    """A SPICE number such as 10u, 1m, 1meg or 1.62."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\s*", text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return spice_number(value)


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: vitreg_measure.py BENCH")
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, f"{bench}.txt"))

    if bench == "startup":
        figures = startup_figures(table, environment("vdd"), environment("vbg"), 10e-6)
    elif bench == "biasstart":
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in BIAS_CURRENTS:
            raise MeasureError(f"no conducting bias currents are stated for corner '{corner}'")
        figures = bias_start_figures(table, environment("vdd"), environment("tramp"),
                                     BIAS_CURRENTS[corner], tolerance=0.3)
    elif bench == "loadstep":
        figures = undershoot_figures(table, tstep=20e-6)
    elif bench == "release":
        figures = release_figures(table, trelease=20e-6)
    elif bench == "loop":
        figures = loop_figures(table)
    elif bench == "psrr":
        figures = psrr_figures(table)
    elif bench == "noise":
        figures = noise_figures(table)
    else:
        raise MeasureError(f"unknown bench {bench}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_spectrum.py                  output lines of the product's tracking tests
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tracking_measure as tm  # noqa: E402
from vitreg_measure import MeasureError, column, read_table  # noqa: E402

CLOCK = 1e6
TRACK_PERIOD = 65536
WINDOW = 14e-6
TREND = 3e-6
GRID = 10e-9
FREQUENCIES = (1e3, 1e4, 1e5, 1e6)
NEIGHBOURS = 2


# ------------------------------------------------------------------------------
# One test
# ------------------------------------------------------------------------------

def measured_pulse(t, vout, vref, start, window=WINDOW, trend=TREND):
    """Output move of one test on a uniform grid, and the time constant of
    the tail that carries it past the window.

    The bench's next test comes before the output has recovered, so the tail
    is an exponential from the window's end whose area makes the whole move's
    area equal to that of the reference's excursion (unity gain at DC).
    """
    before = (t >= start - trend) & (t < start)
    if np.count_nonzero(before) < 3:
        raise MeasureError(f"too few points before the test at {start * 1e6:.2f} us")
    slope, offset = np.polyfit(t[before] - start, vout[before], 1)

    times = np.arange(0, window + GRID / 2, GRID)
    if start + window > t[-1]:
        raise MeasureError(f"the run ends inside the test at {start * 1e6:.2f} us")
    move = np.interp(start + times, t, vout) - (offset + slope * times)
    reference = np.interp(start + times, t, vref) - float(vref[np.searchsorted(t, start) - 1])

    remainder = trapezoid(reference, times) - trapezoid(move, times)
    if move[-1] == 0 or remainder / move[-1] <= 0:
        raise MeasureError(f"the test at {start * 1e6:.2f} us leaves no tail of its own sign")
    return times, move, remainder / move[-1]


def transform(times, move, tau, frequency):
    """Fourier transform of the move with its exponential tail, in V/Hz."""
    omega = 2 * np.pi * frequency
    inside = trapezoid(move * np.exp(-1j * omega * times), times)
    tail = move[-1] * np.exp(-1j * omega * times[-1]) * tau / (1 + 1j * omega * tau)
    return inside + tail


# ------------------------------------------------------------------------------
# Periodic train
# ------------------------------------------------------------------------------

def line(down, up, number, period):
    """RMS of line `number` of a train of a down test and an up test, each
    every 2 `period` and offset by one `period`."""
    frequency = number / (2 * period)
    total = (transform(*down, frequency)
             + transform(*up, frequency) * np.exp(-1j * np.pi * number))
    return np.sqrt(2) * abs(total) / (2 * period)


def spectrum(down, up, period=TRACK_PERIOD / CLOCK, frequencies=FREQUENCIES):
    """Largest line near each frequency and the density of the lines there."""
    spacing = 1 / (2 * period)
    figures = {}
    for frequency in frequencies:
        centre = int(round(frequency / spacing))
        levels = np.array([line(down, up, number, period)
                           for number in range(centre - NEIGHBOURS, centre + NEIGHBOURS + 1)])
        label = f"{frequency / 1e3:g}k" if frequency < 1e6 else f"{frequency / 1e6:g}meg"
        figures[f"line_{label}_nv"] = float(levels.max()) * 1e9
        figures[f"density_{label}_nv_rthz"] = float(np.sqrt(np.mean(levels ** 2) / spacing)) * 1e9
    figures["line_spacing_hz"] = spacing
    return figures


# ------------------------------------------------------------------------------
# From the tracking bench
# ------------------------------------------------------------------------------

def pulses_from_run(table):
    """The last down test and the last up test of the still hold."""
    t = column(table, "time")
    vout = column(table, "vout")
    vref = column(table, "xdut.xcore.vref")
    done = tm.rising_edges(t, tm.logic(table, "done"), after=t[0])
    if not done:
        raise MeasureError("done never rises")
    holds = tm.find_holds(t, column(table, "vbgsrc"), done[0])
    if not holds:
        raise MeasureError("no hold after done")
    tests = tm.find_tests(t, tm.logic(table, "xdut.cmpen"), tm.word(table, "xdut.trim"),
                          tm.word(table, "code"), after=done[0])

    chosen = {}
    for start, _, direction, moved in tests:
        if not moved and holds[0][0] <= start and start + WINDOW <= holds[0][1]:
            chosen[direction] = start
    if set(chosen) != {-1, 1}:
        raise MeasureError("the still hold lacks a down test or an up test")
    return (measured_pulse(t, vout, vref, chosen[-1]), measured_pulse(t, vout, vref, chosen[1]))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    down, up = pulses_from_run(read_table(os.path.join(folder, "tracking.txt")))
    figures = spectrum(down, up)
    for name, pulse in (("down", down), ("up", up)):
        times, move, tau = pulse
        figures[f"{name}_peak_mv"] = tm.signed_extreme(move) * 1e3
        figures[f"{name}_tail_us"] = tau * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tracking_measure.py               figures of the tracking bench
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from vitreg_measure import MeasureError, column, read_table  # noqa: E402

BITS = 6
GLITCH = 100e-9
STILL_WINDOW = 1e-6
STILL_RANGE = 0.5e-3
MIN_HOLD = 10e-6
MOVE_WINDOW = 12e-6


# ------------------------------------------------------------------------------
# Logic levels
# ------------------------------------------------------------------------------

def logic(table, name):
    """A pin read against half the input supply at each point."""
    return column(table, name) > column(table, "vin") / 2


def word(table, prefix):
    value = np.zeros(len(column(table, "time")), dtype=int)
    for bit in range(BITS):
        value |= logic(table, f"{prefix}{bit}").astype(int) << bit
    return value


def changes(t, value, glitch=GLITCH):
    """(time, old, new) for each change of a word held longer than `glitch`.

    Pins of one word switch a few ns apart, so the codes seen in between are
    dropped rather than counted as moves.
    """
    edges = np.nonzero(np.diff(value))[0] + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((t[edges], [np.inf]))
    held = [(t[start], value[start]) for start, end in zip(starts, ends)
            if end - t[start] >= glitch]
    found = []
    for (_, old), (when, new) in zip(held, held[1:]):
        if new != old:
            found.append((float(when), int(old), int(new)))
    return found


def rising_edges(t, level, after):
    index = np.nonzero(level[1:] & ~level[:-1])[0] + 1
    return [float(t[i]) for i in index if t[i] > after]


# ------------------------------------------------------------------------------
# Holds and tests
# ------------------------------------------------------------------------------

def find_holds(t, source, start, window=STILL_WINDOW, limit=STILL_RANGE, shortest=MIN_HOLD):
    """(begin, end) of each interval after `start` in which the vbg source is
    still, so that it spans less than `limit` within `window` either side.

    The source is read ahead of its resistor, because the comparator kicks
    the vbg pin by several mV for a few ns whenever cmpen switches.
    """
    low = np.searchsorted(t, t - window)
    high = np.searchsorted(t, t + window, side="right")
    still = np.array([np.ptp(source[a:b]) < limit for a, b in zip(low, high)])
    still &= t >= start

    holds = []
    index = 0
    while index < len(t):
        if not still[index]:
            index += 1
            continue
        first = index
        while index < len(t) and still[index]:
            index += 1
        begin, end = float(t[first]), float(t[index - 1])
        if end - begin >= shortest:
            holds.append((begin, end))
    return holds


def find_tests(t, cmpen, trim, code, after):
    """(start, end, direction, moved) of each test, direction -1 or +1."""
    tests = []
    falls = np.nonzero(~cmpen[1:] & cmpen[:-1])[0] + 1
    for start in rising_edges(t, cmpen, after):
        later = [t[i] for i in falls if t[i] > start]
        if not later:
            raise MeasureError(f"test at {start * 1e6:.2f} us does not end")
        end = float(later[0])
        middle = np.searchsorted(t, (start + end) / 2)
        before = int(code[max(np.searchsorted(t, start) - 1, 0)])
        direction = int(trim[middle]) - before
        if direction not in (-1, 1):
            raise MeasureError(
                f"test at {start * 1e6:.2f} us drives {int(trim[middle])} with the code at {before}")
        settled = min(np.searchsorted(t, end + 0.5e-6), len(t) - 1)
        moved = int(code[settled]) != before
        tests.append((start, end, direction, moved))
    return tests


def signed_extreme(values):
    return float(values[np.argmax(np.abs(values))])


def output_moves(t, vout, tests, hold, window=MOVE_WINDOW):
    """Signed output move of each test that starts and settles in `hold` and
    leaves the code, against the output at its start."""
    begin, end = hold
    starts = [test[0] for test in tests]
    moves = []
    for index, (start, _, direction, moved) in enumerate(tests):
        if moved or start < begin or start + window > end:
            continue
        stop = start + window
        if index + 1 < len(starts):
            stop = min(stop, starts[index + 1])
        mask = (t >= start) & (t <= stop)
        if np.count_nonzero(mask) < 2:
            raise MeasureError(f"too few points after the test at {start * 1e6:.2f} us")
        base = float(np.interp(start, t, vout))
        moves.append((direction, signed_extreme(vout[mask] - base)))
    return moves


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def tracking_figures(table):
    t = column(table, "time")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not increasing")
    vout = column(table, "vout")
    vbg = column(table, "vbg")
    code = word(table, "code")
    trim = word(table, "xdut.trim")
    cmpen = logic(table, "xdut.cmpen")

    done = rising_edges(t, logic(table, "done"), after=t[0])
    if not done:
        raise MeasureError("done never rises")
    done_time = done[0]

    source = column(table, "vbgsrc")
    holds = find_holds(t, source, done_time)
    if not holds:
        raise MeasureError("no hold after done")
    levels = [float(np.interp(end, t, source)) for _, end in holds]
    shifts = np.diff(levels)
    if not (np.any(shifts > STILL_RANGE) and np.any(shifts < -STILL_RANGE)):
        raise MeasureError("vbg does not move both up and down between holds")

    tests = find_tests(t, cmpen, trim, code, after=done_time)
    moves = output_moves(t, vout, tests, holds[0])
    if not moves:
        raise MeasureError("no test that left the code while vbg was still")

    vref = column(table, "xdut.xcore.vref")
    steps = []
    for start, end, _, moved in tests:
        if holds[0][0] <= start and end <= holds[0][1] and not moved:
            before = float(vref[np.searchsorted(t, start) - 1])
            steps.append(abs(float(np.interp((start + end) / 2, t, vref)) - before))

    code_moves = [change for change in changes(t, code) if change[0] > done_time]
    errors = [float(np.interp(end, t, vout - vbg)) for _, end in holds]
    late_moves = sum(1 for when, _, _ in code_moves
                     for begin, end in holds if (begin + end) / 2 <= when <= end)

    figures = {
        "track_error_mv": signed_extreme(np.array(errors)) * 1e3,
        "test_move_mv": signed_extreme(np.array([move for _, move in moves])) * 1e3,
        "hold_moves": late_moves,
        "tests": len(tests),
        "trim_step_mv": float(np.mean(steps)) * 1e3,
        "code_steps_up": sum(new - old for _, old, new in code_moves if new > old),
        "code_steps_down": sum(old - new for _, old, new in code_moves if new < old),
    }
    for direction, name in ((-1, "down"), (1, "up")):
        seen = [move for sign, move in moves if sign == direction]
        if seen:
            figures[f"test_move_{name}_mv"] = signed_extreme(np.array(seen)) * 1e3
    for number, (_, end) in enumerate(holds, start=1):
        figures[f"hold{number}_code"] = int(code[np.searchsorted(t, end)])
        figures[f"hold{number}_error_mv"] = errors[number - 1] * 1e3
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = tracking_figures(read_table(os.path.join(folder, "tracking.txt")))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

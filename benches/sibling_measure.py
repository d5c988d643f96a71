#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sibling_measure.py                figures of the two-regulator benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vitreg_measure import (  # noqa: E402
    MeasureError, column, environment, final_value, ramp_t0, read_table, rising_crossing)

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "vitreg_cal.sv")
TESTBENCH = os.path.join(ROOT, "benches", "vitreg_cal_pair_tb.sv")
TOP = "vitreg_cal_pair_tb"

TRAMP = 10e-6
LOW = 0.2
HIGH = 0.8

# The reference filter (40 us and more) is still charging at the end of the
# run, so the settled output is the final output plus what the filter still
# has to move, vref - vflt. That holds only once vref and the amplifier's
# offset (vout - vflt) are both still.
WINDOW = 2e-6
STILL_MV = 0.5

# Pins are read 100 ns before each rising clock edge and outputs 400 ns after
# it, clear of the 5 ns clock edges and of reset edges placed a quarter
# period before a clock edge.
INPUT_LEAD = 100e-9
OUTPUT_LAG = 400e-9

COPIES = ("first", "second")
INPUT_PINS = ("rst_n", "cmp", "track", "follow", "done_in") + tuple(f"code_in{bit}" for bit in range(5, -1, -1))
OUTPUT_PINS = (("done", "cal", "cmpen") + tuple(f"code{bit}" for bit in range(5, -1, -1))
               + tuple(f"trim{bit}" for bit in range(5, -1, -1)))


# ------------------------------------------------------------------------------
# Logic levels
# ------------------------------------------------------------------------------

def logic_bit(level, vdd, name):
    """0 or 1 from a pin voltage; a level between 20% and 80% of vdd is unread."""
    if level <= LOW * vdd:
        return 0
    if level >= HIGH * vdd:
        return 1
    raise MeasureError(f"{name} at {level:.3f} V is neither low nor high")


def read_code(table, prefix, vdd, index=-1):
    """Code on pins PREFIX5..PREFIX0 at one sample of the table."""
    code = 0
    for bit in range(6):
        name = f"{prefix}{bit}"
        code |= logic_bit(float(column(table, name)[index]), vdd, name) << bit
    return code


def stays_high(t, level, after, vdd, name):
    """Error unless `level` stays above vdd/2 from `after` to the end."""
    mask = t >= after
    if not np.any(mask) or float(level[mask].min()) < vdd / 2:
        raise MeasureError(f"{name} falls again after rising")


# ------------------------------------------------------------------------------
# Sibling bench
# ------------------------------------------------------------------------------

def output_error(t, vout, vref, vflt, vbg, done, label, window=WINDOW):
    """Worst output error from done on, the settled error and the filter's
    remaining move, in V.

    The worst is the larger in magnitude of the error seen from done to the
    end and the settled error, because the output ends on the filter's
    exponential towards the latter.
    """
    if t[-1] - window < done:
        raise MeasureError(f"the run ends less than {window * 1e6:g} us after the {label}'s done")
    final = t >= t[-1] - window
    for name, level in (("vref", vref), ("vout - vflt", vout - vflt)):
        if float(np.ptp(level[final])) > STILL_MV * 1e-3:
            raise MeasureError(f"the {label}'s {name} still moves in the final {window * 1e6:g} us")

    lag = final_value(t, vref - vflt, window)
    settled = final_value(t, vout, window) + lag - vbg
    seen = vout[t >= done] - vbg
    worst = float(seen[np.argmax(np.abs(seen))])
    if abs(settled) > abs(worst):
        worst = settled
    return worst, settled, lag


def sibling_figures(table, vdd, vbg, tramp=TRAMP, window=WINDOW):
    """Follower's output error, its done after the leader's, and both codes."""
    t = column(table, "time")
    t0 = ramp_t0(tramp, vdd)

    leader_done = rising_crossing(t, column(table, "ldone"), vdd / 2, after=t0)
    follower_done = rising_crossing(t, column(table, "fdone"), vdd / 2, after=t0)
    stays_high(t, column(table, "ldone"), leader_done + 10e-9, vdd, "the leader's done")
    stays_high(t, column(table, "fdone"), follower_done + 10e-9, vdd, "the follower's done")

    figures = {}
    for copy, label, done in (("first", "leader", leader_done), ("second", "follower", follower_done)):
        worst, settled, lag = output_error(
            t, column(table, f"vout_{copy}"), column(table, f"xdut.x{copy}_core.vref"),
            column(table, f"xdut.x{copy}_core.vflt"), vbg, done, label, window)
        figures[f"{label}_error_mv"] = worst * 1e3
        figures[f"{label}_settled_mv"] = settled * 1e3
        figures[f"{label}_lag_mv"] = lag * 1e3

    figures["follower_delay_us"] = (follower_done - leader_done) * 1e6
    figures["leader_code"] = read_code(table, "lcode", vdd)
    figures["follower_code"] = read_code(table, "fcode", vdd)
    return figures


# ------------------------------------------------------------------------------
# Pair sequence bench
# ------------------------------------------------------------------------------

def rising_edges(t, level, threshold):
    """Times of every upward crossing of `threshold`, interpolated."""
    above = level >= threshold
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    y0, y1 = level[index], level[index + 1]
    return t[index] + (threshold - y0) * (t[index + 1] - t[index]) / (y1 - y0)


def sample(t, level, at):
    """Level at time `at`, from the last table row at or before it."""
    index = int(np.searchsorted(t, at, side="right")) - 1
    if index < 0:
        raise MeasureError(f"no sample before {at:g} s")
    return float(level[index])


def edge_vectors(table, vdd):
    """One line per rising clock edge: each copy's inputs just before the
    edge and its outputs after it, as bit strings in the order of INPUT_PINS
    and OUTPUT_PINS, first copy first."""
    t = column(table, "time")
    edges = rising_edges(t, column(table, "clk"), vdd / 2)
    edges = edges[edges + OUTPUT_LAG <= t[-1]]
    if len(edges) == 0:
        raise MeasureError("no clock edge in the run")
    lines = []
    for edge in edges:
        fields = []
        for copy in COPIES:
            for pins, at in ((INPUT_PINS, edge - INPUT_LEAD), (OUTPUT_PINS, edge + OUTPUT_LAG)):
                bits = ""
                for pin in pins:
                    name = f"{copy}_{pin}"
                    level = sample(t, column(table, name), at)
                    bits += str(logic_bit(level, vdd, f"{name} at {at * 1e6:.3f} us"))
                fields.append(bits)
        lines.append(" ".join(fields))
    return lines


def scenario_check(lines):
    """Error unless the run shows the leader's done, the follower's done after
    it, and a reset of the leader while the follower is done.

    Returns the edge indices (from 0) of the two done rises and of the reset.
    """
    def bit(line, copy, pins, pin):
        fields = line.split()
        offset = COPIES.index(copy) * 2 + (0 if pins is INPUT_PINS else 1)
        return fields[offset][pins.index(pin)] == "1"

    leader_done = follower_done = leader_reset = None
    for index, line in enumerate(lines):
        if leader_done is None and bit(line, "first", OUTPUT_PINS, "done"):
            leader_done = index
        if follower_done is None and bit(line, "second", OUTPUT_PINS, "done"):
            follower_done = index
        if (follower_done is not None and leader_reset is None
                and not bit(line, "first", INPUT_PINS, "rst_n")):
            leader_reset = index
    if leader_done is None or follower_done is None:
        raise MeasureError("the run shows no done of the leader or of the follower")
    if follower_done <= leader_done:
        raise MeasureError("the follower's done rises before the leader's")
    if leader_reset is None:
        raise MeasureError("the leader is not reset after the follower's done")
    if not bit(lines[-1], "second", OUTPUT_PINS, "done"):
        raise MeasureError("the follower's done is low at the end of the run")
    return leader_done, follower_done, leader_reset


REPORT = re.compile(r"^(edges|first_errors|second_errors) = (\d+)$")


def replay_counts(output):
    """Edges and each copy's errors from the testbench's log."""
    counts = {}
    ended = False
    for raw in output.splitlines():
        line = raw.strip()
        if line == "replay end":
            ended = True
        match = REPORT.match(line)
        if match:
            if match.group(1) in counts:
                raise MeasureError(f"{match.group(1)} printed twice")
            counts[match.group(1)] = int(match.group(2))
    if not ended:
        raise MeasureError("the testbench did not run to its end")
    for name in ("edges", "first_errors", "second_errors"):
        if name not in counts:
            raise MeasureError(f"the testbench printed no {name}")
    if counts["edges"] == 0:
        raise MeasureError("the testbench replayed no edge")
    return counts


def replay(lines, work):
    """Run the RTL on the sampled inputs in Icarus; return its counts and log."""
    vectors = os.path.join(work, "pairseq_vectors.txt")
    with open(vectors, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    image = os.path.join(work, "vitreg_cal_pair_tb.vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", image, RTL, TESTBENCH],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", image, f"+vectors={vectors}"],
                         capture_output=True, text=True, cwd=work)
    if run.returncode != 0:
        raise MeasureError(f"vvp failed:\n{run.stdout}{run.stderr}")
    counts = replay_counts(run.stdout)
    if counts["edges"] != len(lines):
        raise MeasureError(f"the testbench replayed {counts['edges']} of {len(lines)} edges")
    return counts, run.stdout


def pairseq_figures(table, vdd, work):
    lines = edge_vectors(table, vdd)
    leader_done, follower_done, leader_reset = scenario_check(lines)
    counts, log = replay(lines, work)
    with open(os.path.join(work, "pairseq_replay.log"), "w") as handle:
        handle.write(log)
    return {
        "sequence_errors": counts["first_errors"] + counts["second_errors"],
        "first_errors": counts["first_errors"],
        "second_errors": counts["second_errors"],
        "edges": counts["edges"],
        "follower_done_edges": follower_done - leader_done,
        "leader_reset_edge": leader_reset,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    bench = argv[1] if len(argv) > 1 else "sibling"
    if len(argv) > 2 or bench not in ("sibling", "pairseq"):
        raise MeasureError("usage: sibling_measure.py [pairseq]")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, f"{bench}.txt"))
    vdd = environment("vdd")

    if bench == "sibling":
        figures = sibling_figures(table, vdd, environment("vbg"))
    else:
        figures = pairseq_figures(table, vdd, folder)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

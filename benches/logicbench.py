#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logicbench.py                     calibration logic around the core model
# ------------------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import model_params  # noqa: E402
import resettest  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORE_MODEL = os.path.join(ROOT, "model", "vitreg_core_model.spice")
LOGIC = os.path.join(ROOT, "spice", "vitreg_logic.spice")
LOGIC_TRACK = os.path.join(ROOT, "build", "cosim_track", "vitreg_logic.spice")
REGULATOR = os.path.join(ROOT, "spice", "vitreg.spice")

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# One case is drawn in each of eight equal strata of the trim range, and one
# more lies three steps beyond each end of it, where the search must end on
# code 0 or 63. Three steps is more than the M1 offset moves the top code.
SEED = 1
STRATA = 8
TARGET_LOW = 0.0
TARGET_HIGH = 63.0
TARGET_ENDS = (-3.0, 66.0)
DVTH_M1_SPREAD = 0.020
ATTEMPTS = 5

# A draw is replaced when the comparator output lies more than 2% of the
# supply away from both rails at any trial of the search, because its
# decision there turns on the threshold of the input buffer rather than on
# the model.
DECISION_MARGIN = 0.02

RESET_CODE = 32
SEARCH_EDGES = 25
PRODUCT_PERIOD = 65536
PARALLEL_RUNS = 2

# Mode cases sit on the drawn case whose code lies nearest this one.
MODE_CODE = 24

# Seeded noise on vbg stands for the comparator's offset and noise in the
# window-edge case. Its sigma is four times the comparator's systematic
# offset (below 0.5 mV), and the tracking margin there is half a step.
NOISE_SEED = 7
NOISE_SIGMA = 2.0e-3
NOISE_TESTS = 12

# A vbg pulse of this height flips one search decision.
FLIP_PULSE = 0.3

# ------------------------------------------------------------------------------
# Transient timing (us)
# ------------------------------------------------------------------------------

# Times count from t0, where the supply ramp passes 1.62 V and the clock
# starts. Clock edges fall on whole microseconds after t0, and every reset
# edge lies a quarter period before a clock edge. The mid-search reset comes
# after edge 16 of the second search in even-numbered cases and after edge 17
# in odd ones, because Verilator starts `second` at 0 and one slot alone
# cannot show it left out of reset.
RAMP_US = 10.0
RELEASE_FIRST = 1.75
RESET_SECOND = 34.75
RELEASE_SECOND = 36.75
RESET_MIDDLE = 52.75
RESET_LENGTH = 2.0
STOP = 87.0
SETTLE_US = 0.2

# The transient's step is capped at 100 ns, not at its 10 ns print step,
# which halves the run time. Every clock edge is still a breakpoint.
MAX_STEP = 0.1

# Per-edge samples: inputs just before a rising clock edge, outputs half a
# period after it. Scripted inputs change at falling edges.
INPUT_LEAD = 0.1
OUTPUT_DELAY = 0.5


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(folder, name, text):
    """Run one deck with the model loaded and return its whole output."""
    return model_params.run_ngspice(folder, name, text, osdi=True)


def printed(output, name):
    values = re.findall(rf"^{name}\s*=\s*({model_params.NUMBER})\s*$", output, flags=re.MULTILINE)
    if not values:
        raise BenchError(f"nothing printed for {name}")
    return [float(value) for value in values]


def settings_from_environment():
    settings = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_VBG"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set; the bench runs under signoff")
        settings[key] = os.environ[key]
    settings["vdd"] = float(settings["SIGNOFF_VDD"])
    settings["vbg"] = float(settings["SIGNOFF_VBG"])
    return settings


# ------------------------------------------------------------------------------
# Expected code on the model's operating points
# ------------------------------------------------------------------------------

def static_deck(settings, parameters, title, dvth_pair, dvth_m1, control):
    return f"""* vitreg logic bench: {title}
{model_params.corner_lines(settings['SIGNOFF_HEADER'])}
.include {parameters}
.param dvth_pair = {dvth_pair:.9g}
.param dvth_m1   = {dvth_m1:.9g}
.param code      = {RESET_CODE}
.include {CORE_MODEL}

vsupply vin    0 {{vdd}}
vbgsrc  vbgsrc 0 {{vbg}}
rbgsrc  vbgsrc vbg 1k
vcode5  code5  0 {{vdd*(floor(code/32)-2*floor(code/64))}}
vcode4  code4  0 {{vdd*(floor(code/16)-2*floor(code/32))}}
vcode3  code3  0 {{vdd*(floor(code/8)-2*floor(code/16))}}
vcode2  code2  0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vcode1  code1  0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vcode0  code0  0 {{vdd*(code-2*floor(code/2))}}
vcal    cal    0 {{vdd}}
vcmpen  cmpen  0 {{vdd}}
vdone   done   0 0

xdut vin 0 vbg vout vout code5 code4 code3 code2 code1 code0 cal cmpen done cmp vitreg_core
rload vout 0 1.1k

.control
{control}
.endc
.end
"""


# The logic's search, with each trial's comparator level printed
SEARCH = model_params.search_control(
    after_op='  let ratio = v(cmp)/v(vin)\n  echo "trial_ratio = $&ratio"\n'
) + 'echo "expected_code = $trial"\n'

# Output at codes 0 and 31 with no offset and with 10 mV on the pair. The
# output can't follow the reference to the top code, which lies above the
# supply.
SLOPES = """alterparam code = 0
reset
op
let out = v(vout)
echo "vout_low = $&out"
alterparam code = 31
reset
op
let out = v(vout)
echo "vout_mid = $&out"
alterparam code = 0
alterparam dvth_pair = 0.01
reset
op
let out = v(vout)
echo "vout_pair = $&out"
"""


def expected_code(settings, parameters, folder, dvth_pair, dvth_m1):
    deck = static_deck(settings, parameters, "expected code", dvth_pair, dvth_m1, SEARCH)
    output = run_ngspice(folder, "expected", deck)
    ratios = printed(output, "trial_ratio")
    code = printed(output, "expected_code")[-1]
    if len(ratios) != 6 or not 0 <= code <= 63 or code != int(code):
        raise BenchError(f"{folder}: model search gave {len(ratios)} trials and code {code}")
    undecided = any(DECISION_MARGIN < ratio < 1 - DECISION_MARGIN for ratio in ratios)
    return int(code), undecided


def draw_cases(settings, parameters, work):
    """Offsets whose expected codes cover the trim range, as (dvth_pair, dvth_m1, code)."""
    output = run_ngspice(os.path.join(work, "slopes"), "slopes",
                         static_deck(settings, parameters, "output against code and pair offset",
                                     0.0, 0.0, SLOPES))
    low = printed(output, "vout_low")[-1]
    middle = printed(output, "vout_mid")[-1]
    pair = printed(output, "vout_pair")[-1]
    step = (middle - low) / 31
    per_volt = (pair - low) / 0.01
    if step <= 0 or per_volt <= 0:
        raise BenchError(f"model output does not rise with code ({step:g} V) or pair offset")

    rng = np.random.default_rng(SEED)
    width = (TARGET_HIGH - TARGET_LOW) / STRATA
    ranges = [(TARGET_LOW + stratum * width, TARGET_LOW + (stratum + 1) * width)
              for stratum in range(STRATA)]
    ranges += [(end, end) for end in TARGET_ENDS]
    cases = []
    for stratum, (low_target, high_target) in enumerate(ranges):
        for attempt in range(ATTEMPTS):
            target = rng.uniform(low_target, high_target)
            dvth_m1 = rng.uniform(-DVTH_M1_SPREAD, DVTH_M1_SPREAD)
            dvth_pair = (settings["vbg"] - low - target * step) / per_volt
            folder = os.path.join(work, f"expected_{stratum}_{attempt}")
            code, undecided = expected_code(settings, parameters, folder, dvth_pair, dvth_m1)
            if not undecided:
                cases.append((dvth_pair, dvth_m1, code))
                break
        else:
            raise BenchError(f"no decided draw in stratum {stratum} after {ATTEMPTS} attempts")

    codes = sorted(case[2] for case in cases)
    if codes[0] != 0 or codes[-1] != 63 or len(set(codes)) < STRATA:
        raise BenchError(f"expected codes {codes} do not cover the trim range")
    return cases


# ------------------------------------------------------------------------------
# Comparator thresholds on the model
# ------------------------------------------------------------------------------

# vbg at which the comparator flips, swept at each code with cal high (the
# search's reference) and with cal low (the tracking tests' reference, half
# step inserted)
THRESHOLD_SWEEP = "dc vbgsrc 0.3 2.3 0.001"


def threshold_control(codes, vdd):
    lines = []
    for cal in (1, 0):
        for code in codes:
            lines += [f"alterparam code = {code}", "reset", f"alter vcal dc = {vdd * cal:.6g}",
                      THRESHOLD_SWEEP, f"wrdata threshold_{cal}_{code}.txt v(cmp) v(vin)"]
    return "\n".join(lines) + "\n"


def threshold_from(path):
    """vbg where cmp falls through half the supply, from one sweep table."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no sweep table")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if data.shape[0] < 10 or data.shape[1] < 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: empty or garbled sweep")
    vbg, ratio = data[:, 0], data[:, 1] / data[:, 3]
    high = ratio > 0.5
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    if index.size != 1 or np.any(~high[:-1] & high[1:]):
        raise BenchError(f"{path}: cmp does not fall exactly once over the sweep")
    i = index[0]
    return float(vbg[i] + (0.5 - ratio[i]) / (ratio[i + 1] - ratio[i]) * (vbg[i + 1] - vbg[i]))


def thresholds(settings, parameters, folder, dvth_pair, dvth_m1, codes):
    """{(cal, code): vbg threshold} for the codes given."""
    codes = sorted(set(codes))
    deck = static_deck(settings, parameters, "comparator thresholds", dvth_pair, dvth_m1,
                       threshold_control(codes, settings["vdd"]))
    run_ngspice(folder, "thresholds", deck)
    found = {}
    for cal in (1, 0):
        for code in codes:
            found[(cal, code)] = threshold_from(os.path.join(folder, f"threshold_{cal}_{code}.txt"))
    for code in codes[:-1]:
        if not found[(1, code)] < found[(0, code)] < found[(1, code + 1)]:
            raise BenchError(f"thresholds at code {code} are out of order: {found}")
    return found


# ------------------------------------------------------------------------------
# Transient with the logic
# ------------------------------------------------------------------------------

def start_time(vdd):
    return RAMP_US * min(1.0, 1.62 / vdd)


def edge_time(release, number):
    """Time of the rising clock edge `number` after a release at `release`."""
    return np.floor(release) + number


def steps(events, t0, scale=1.0):
    """PWL text for a level that starts at events[0][1] and moves to each
    further level at its time (us after t0) in 10 ns."""
    level = events[0][1] * scale
    points = [f"0 {level:.6g}"]
    for time, new in events[1:]:
        points += [f"{t0 + time:.4f}u {level:.6g}", f"{t0 + time + 0.01:.4f}u {new * scale:.6g}"]
        level = new * scale
    return " ".join(points)


def leader_sources(leader, t0, vdd):
    """Sources of done_in and code_in from (time, done_in, code_in) events."""
    lines = [f"vdonein  ndonein  0 pwl({steps([(t, d) for t, d, _ in leader], t0, vdd)})",
             "rdonein  ndonein  done_in 1k"]
    for bit in range(5, -1, -1):
        events = [(t, (code >> bit) & 1) for t, _, code in leader]
        lines += [f"vcodein{bit} ncodein{bit} 0 pwl({steps(events, t0, vdd)})",
                  f"rcodein{bit} ncodein{bit} code_in{bit} 1k"]
    return "\n".join(lines)


SAVED = (["vin", "clk", "rst_n", "track", "follow", "done_in"]
         + [f"code_in{bit}" for bit in range(5, -1, -1)]
         + ["xdut.xlogic.cmp_b", "xdut.cal", "xdut.cmpen", "done"]
         + [f"code{bit}" for bit in range(5, -1, -1)]
         + [f"xdut.trim{bit}" for bit in range(5, -1, -1)]
         + ["vbg", "vout"])
COLUMNS = ["time"] + SAVED


def transient_deck(settings, parameters, logic, case):
    vdd = settings["vdd"]
    t0 = start_time(vdd)
    points = [(0.0, 0)]
    for time, level in case["resets"]:
        points += [(t0 + time, 1 - level), (t0 + time + 0.01, level)]
    reset = " ".join(f"{time:.4f}u {'{vdd}' if level else 0}" for time, level in points)
    if case.get("vbg"):
        vbg = f"pwl({steps(case['vbg'], t0)})"
    else:
        vbg = "{vbg}"
    leader = case.get("leader") or [(0.0, 0, 0)]
    saved = " ".join(SAVED)
    return f"""* vitreg logic bench: {case['name']}
.include {settings['SIGNOFF_HEADER']}
.include {parameters}
.param dvth_pair = {case['dvth_pair']:.9g}
.param dvth_m1   = {case['dvth_m1']:.9g}
.include {CORE_MODEL}
.include {logic}
.include {REGULATOR}

* Supply ramp, reference input, resets and the 1 MHz clock, each through a
* source resistance
vsupply vsupply 0     pwl(0 0 {RAMP_US}u {{vdd}})
rsupply vsupply vin   0.2
vbgsrc  vbgsrc  0     {vbg}
rbgsrc  vbgsrc  vbg   1k
vpor    npor    0     pwl({reset})
rpor    npor    rst_n 1k
vclk    nclk    0     pulse(0 {{vdd}} {t0:.4f}u 5n 5n 495n 1u)
rclk    nclk    clk   1k

* Mode pins and the leader's pins
vtrack  track   0     {'{vdd}' if case.get('track') else 0}
vfollow follow  0     {'{vdd}' if case.get('follow') else 0}
{leader_sources(leader, t0, vdd)}

xdut vin 0 vbg vout clk rst_n track follow code_in5 code_in4 code_in3 code_in2
+    code_in1 code_in0 done_in code5 code4 code3 code2 code1 code0 done vitreg

* 1 mA load and the sibling inputs on code and done
rload  vout  0 1.1k
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
cdone  done  0 20f

.control
save {saved}
tran 10n {t0 + case['stop']:.4f}u 0 {MAX_STEP * 1000:g}n
set wr_singlescale
set wr_vecnames
wrdata logic.txt {saved}
.endc
.end
"""


def logic_copy(work, source, library):
    """A logic level with $ROOT written out, as signoff does for decks."""
    if not os.path.isfile(source):
        raise BenchError(f"{source} is missing, run make cosim")
    with open(source) as handle:
        text = handle.read()
    if f"$ROOT/{library}" not in text:
        raise BenchError(f"{source} no longer names $ROOT/{library}")
    if not os.path.isfile(os.path.join(ROOT, library)):
        raise BenchError(f"{library} is missing, run make cosim")
    path = os.path.join(work, os.path.basename(os.path.dirname(library)) + "_logic.spice")
    with open(path, "w") as handle:
        handle.write(text.replace("$ROOT", ROOT))
    return path


def short_period():
    """TRACK_PERIOD of the short-period build, from its generated logic level."""
    if not os.path.isfile(LOGIC_TRACK):
        raise BenchError(f"{LOGIC_TRACK} is missing, run make cosim")
    with open(LOGIC_TRACK) as handle:
        match = re.search(r"TRACK_PERIOD = (\d+)", handle.read())
    if not match:
        raise BenchError(f"{LOGIC_TRACK} names no TRACK_PERIOD")
    return int(match.group(1))


# ------------------------------------------------------------------------------
# Waveform checks
# ------------------------------------------------------------------------------

def read_waveforms(path):
    """Columns of the transient table by name, time in microseconds."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no table")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}")
    if [name.lower() for name in header] != COLUMNS:
        raise BenchError(f"{path}: columns {header}")
    if data.shape[0] < 100 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: empty or garbled table")
    waves = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    waves["time"] = waves["time"] * 1e6
    return waves


def crossings(time, signal, threshold, rising):
    """Times where signal crosses threshold in one direction, interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold[index] - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(waves, name, when, low=0.1, high=0.9):
    """Logic level of one signal at one time, None if between the limits."""
    value = np.interp(when, waves["time"], waves[name])
    supply = np.interp(when, waves["time"], waves["vin"])
    if value > high * supply:
        return 1
    if value < low * supply:
        return 0
    return None


def bus_at(waves, prefix, when):
    bits = [level_at(waves, f"{prefix}{bit}", when) for bit in range(5, -1, -1)]
    if None in bits:
        return None
    return int("".join(str(bit) for bit in bits), 2)


def code_at(waves, when):
    return bus_at(waves, "code", when)


def edge_count(edges, start, stop):
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def first_after(times, start):
    later = times[times > start]
    return later[0] if later.size else None


def clock_edges(waves):
    return crossings(waves["time"], waves["clk"], waves["vin"] / 2, True)


def edge_table(waves, start, stop=None):
    """Inputs before and outputs after every rising clock edge from start to
    stop, the count of edges since start in 'number'. cmp is read after the
    logic's input buffer, at the bridge's thresholds."""
    edges = clock_edges(waves)
    last = waves["time"][-1] if stop is None else stop
    rows = []
    for number, edge in enumerate(edges[(edges > start) & (edges + OUTPUT_DELAY < last)], 1):
        before, after = edge - INPUT_LEAD, edge + OUTPUT_DELAY
        seen = {"rst_n": level_at(waves, "rst_n", before),
                "cmp": level_at(waves, "xdut.xlogic.cmp_b", before, 0.4, 0.6),
                "track": level_at(waves, "track", before),
                "follow": level_at(waves, "follow", before),
                "done_in": level_at(waves, "done_in", before),
                "code_in": bus_at(waves, "code_in", before)}
        out = {"trim": bus_at(waves, "xdut.trim", after), "code": code_at(waves, after),
               "cal": level_at(waves, "xdut.cal", after),
               "cmpen": level_at(waves, "xdut.cmpen", after),
               "done": level_at(waves, "done", after)}
        rows.append({"time": edge, "number": number, "seen": seen, "out": out})
    return rows


def check_sequence(rows, period, label):
    """Every edge's outputs against the logic's sequence, driven by the
    inputs that the logic saw."""
    reference = resettest.Reference(period)
    differing = 0
    first = ""
    for row in rows:
        seen = dict(row["seen"])
        unknown = [name for name, level in seen.items() if level is None]
        for name in unknown:
            seen[name] = 0
        expected = reference.step(seen)
        wrong = [name for name in expected if row["out"][name] != expected[name]]
        if unknown or wrong:
            differing += 1
            if not first:
                first = (f", first at {row['time']:.1f} us: unknown {unknown}, "
                         f"read {row['out']}, expected {expected}")
    return [(f"{label}: outputs follow the logic's sequence on every edge "
             f"({differing} of {len(rows)} edges differ{first})", differing == 0 and len(rows) > 0)]


def after_done(rows):
    """Rows after the first edge that shows done high."""
    for index, row in enumerate(rows):
        if row["out"]["done"] == 1:
            return rows[index + 1:]
    return []


def tests_in(rows):
    """(first row index, trim) of every tracking test: cmpen rising after done."""
    found = []
    previous = 0
    for index, row in enumerate(rows):
        if row["out"]["cmpen"] == 1 and previous == 0:
            found.append((index, row["out"]["trim"]))
        previous = row["out"]["cmpen"]
    return found


def code_changes(rows):
    codes = [row["out"]["code"] for row in rows]
    return [(rows[i]["time"], codes[i - 1], codes[i]) for i in range(1, len(codes))
            if codes[i] != codes[i - 1]]


def check_search(waves, edges, release, end, expected, label):
    """Checks of one search from a release of rst_n to the next reset or the
    end of the run, as (name, passed) pairs, and the code read at its end."""
    time = waves["time"]
    half = waves["vin"] / 2
    done_rise = first_after(crossings(time, waves["done"], half, True), release)
    cal_fall = first_after(crossings(time, waves["xdut.cal"], half, False), release)
    results = []

    rose = done_rise is not None and done_rise < end
    results.append((f"{label}: done rises on clock edge {SEARCH_EDGES} after release",
                    rose and edge_count(edges, release, done_rise) == SEARCH_EDGES))
    fell = cal_fall is not None and cal_fall < end
    results.append((f"{label}: cal falls one edge before done",
                    fell and edge_count(edges, release, cal_fall) == SEARCH_EDGES - 1))

    if not rose:
        results.append((f"{label}: code {expected} found", False))
        results.append((f"{label}: code, cal and done hold until the next reset", False))
        return results, None

    found = code_at(waves, end - SETTLE_US)
    results.append((f"{label}: code {expected} found (read {found})", found == expected))

    window = (time > done_rise + SETTLE_US) & (time < end - SETTLE_US / 2)
    held = np.count_nonzero(window) > 10
    for name in ("code5", "code4", "code3", "code2", "code1", "code0", "done", "xdut.cal"):
        above = waves[name][window] > half[window]
        held = held and bool(np.all(above == above[0]))
    held = held and level_at(waves, "done", end - SETTLE_US) == 1
    held = held and level_at(waves, "xdut.cal", end - SETTLE_US) == 0
    results.append((f"{label}: code, cal and done hold until the next reset", held))
    return results, found


def check_reset(waves, assert_time, release, label):
    """Reset state while rst_n is held low."""
    when = (assert_time + release) / 2
    state = (code_at(waves, when), level_at(waves, "xdut.cal", when), level_at(waves, "done", when))
    return [(f"{label}: reset code {RESET_CODE}, cal high, done low (read {state})",
             state == (RESET_CODE, 1, 0))]


# ------------------------------------------------------------------------------
# Case checks
# ------------------------------------------------------------------------------

def check_drawn(waves, t0, case):
    """Search, reset after done, reset in mid-search after an even or odd
    edge, search again."""
    expected = case["expected"]
    middle = case["middle"]
    edges = clock_edges(waves)
    if edge_count(edges, t0 + RELEASE_FIRST, t0 + STOP) < 3 * SEARCH_EDGES:
        raise BenchError("the clock did not reach the logic")

    results = []
    first, _ = check_search(waves, edges, t0 + RELEASE_FIRST, t0 + RESET_SECOND, expected,
                            "first search")
    results += first
    results += check_reset(waves, t0 + RESET_SECOND, t0 + RELEASE_SECOND, "reset after done")

    before = t0 + middle - SETTLE_US
    slot = edge_count(edges, t0 + RELEASE_SECOND, t0 + middle)
    searching = (level_at(waves, "xdut.cal", before) == 1 and level_at(waves, "done", before) == 0)
    results.append((f"second search under way when reset again after its edge {slot}", searching))
    release = t0 + middle + RESET_LENGTH
    results += check_reset(waves, t0 + middle, release, "reset in mid-search")

    last, found = check_search(waves, edges, release, t0 + STOP, expected,
                               "search after mid-search reset")
    results += last
    results += check_sequence(edge_table(waves, t0 + RELEASE_FIRST), PRODUCT_PERIOD, "whole run")
    return results, found


def final_code(rows):
    return rows[-1]["out"]["code"] if rows else None


def check_track_moves(waves, t0, case):
    rows = edge_table(waves, t0 + RELEASE_FIRST)
    code = case["expected"]
    held = after_done(rows)
    changes = [(old, new) for _, old, new in code_changes(held)]
    results = [(f"search keeps code {code} (read {code_at(waves, t0 + 30)})",
                code_at(waves, t0 + 30) == code),
               (f"one step up after vbg rises, one down after it falls (moves {changes})",
                changes == [(code, code + 1), (code + 1, code)])]
    results += check_sequence(rows, case["period"], "tracking")
    return results, final_code(rows)


def check_saturation(waves, t0, case):
    rows = edge_table(waves, t0 + RELEASE_FIRST)
    code = case["expected"]
    held = after_done(rows)
    tests = tests_in(held)
    wrapped = 63 - code
    trims = sorted({trim for _, trim in tests if trim is not None})
    results = [(f"code {code} kept on every edge after done",
                bool(held) and all(row["out"]["code"] == code for row in held)),
               (f"tests only towards the range (trims {trims}), none to {wrapped}",
                len(tests) >= 2 and trims == [code + (1 if code == 0 else -1)]),
               (f"trim never {wrapped}", all(row["out"]["trim"] != wrapped for row in held))]
    results += check_sequence(rows, case["period"], "tracking at the end of the range")
    return results, final_code(rows)


def check_noise(waves, t0, case):
    rows = edge_table(waves, t0 + RELEASE_FIRST)
    held = after_done(rows)
    tests = tests_in(held)
    changes = code_changes(held)
    results = [(f"at least {NOISE_TESTS} tests after done ({len(tests)} run)",
                len(tests) >= NOISE_TESTS),
               (f"no code change after done ({len(changes)} seen)", bool(held) and not changes)]
    results += check_sequence(rows, case["period"], "tracking with noise")
    return results, final_code(rows)


def check_flip(waves, t0, case):
    rows = edge_table(waves, t0 + RELEASE_FIRST)
    code, wrong = case["expected"], case["flipped"]
    held = after_done(rows)
    changes = [(old, new) for _, old, new in code_changes(held)]
    kept = held[0]["out"]["code"] if held else None
    results = [(f"flipped decision keeps code {wrong} (read {kept})", kept == wrong),
               (f"tracking walks down one step at a time to {code} (moves {changes})",
                changes == [(value, value - 1) for value in range(wrong, code, -1)]),
               (f"code {code} at the end (read {final_code(rows)})", final_code(rows) == code)]
    results += check_sequence(rows, case["period"], "healing")
    return results, final_code(rows)


def copy_edges(rows):
    """Edges, counted from the first edge that sees done_in high, at which cal
    falls and done rises."""
    seen = next((row["number"] for row in rows if row["seen"]["done_in"] == 1), None)
    cal = next((row["number"] for row in rows if row["out"]["cal"] == 0), None)
    done = next((row["number"] for row in rows if row["out"]["done"] == 1), None)
    if None in (seen, cal, done):
        return None
    return cal - seen + 1, done - seen + 1


def check_follow(waves, t0, case):
    rows = edge_table(waves, t0 + RELEASE_FIRST)
    kept = case["kept"]
    held = after_done(rows)
    codes = [row["out"]["code"] for row in held]
    order = [code for index, code in enumerate(codes) if index == 0 or code != codes[index - 1]]
    results = [(f"copy 3 edges and done 4 edges after the leader's done (read {copy_edges(rows)})",
                copy_edges(rows) == (3, 4)),
               (f"kept codes {kept} followed in order (read {order})", order == kept),
               (f"one-edge code {case['glitch']} never copied", case["glitch"] not in codes),
               (f"code held while the leader is reset or powered down "
                f"(last {final_code(rows)})", final_code(rows) == kept[-1])]
    results += check_sequence(rows, case["period"], "follower")
    return results, final_code(rows)


def check_timeout(waves, t0, case):
    rows = edge_table(waves, t0 + RELEASE_FIRST)

    def first(name, level):
        return next((row["number"] for row in rows if row["out"][name] == level), None)

    cmpen_low = first("cmpen", 0)
    rise = next((row["number"] for row in rows
                 if cmpen_low and row["number"] > cmpen_low and row["out"]["cmpen"] == 1), None)
    edges = (rise, first("cal", 0), first("done", 1))
    results = [(f"own search: cmpen, cal and done on edges 258, 270, 271 (read {edges})",
                edges == (258, 270, 271)),
               (f"code {case['expected']} found (read {final_code(rows)})",
                final_code(rows) == case["expected"])]
    results += check_sequence(rows, case["period"], "follower alone")
    return results, final_code(rows)


def check_follow_track(waves, t0, case):
    rows = edge_table(waves, t0 + RELEASE_FIRST)
    code, copied = case["expected"], case["kept"][0]
    held = after_done(rows)
    changes = [(old, new) for _, old, new in code_changes(held)]
    first = held[0]["out"]["code"] if held else None
    results = [(f"leader's code {copied} copied once (read {first})", first == copied),
               (f"then own tracking down to {code} (moves {changes})",
                changes == [(value, value - 1) for value in range(copied, code, -1)]),
               (f"leader's later code {case['kept'][1]} not copied",
                all(row["out"]["code"] != case["kept"][1] for row in held))]
    results += check_sequence(rows, case["period"], "follower with tracking")
    return results, final_code(rows)


CHECKS = {"drawn": check_drawn, "track_moves": check_track_moves, "saturation": check_saturation,
          "noise": check_noise, "flip": check_flip, "follow": check_follow,
          "timeout": check_timeout, "follow_track": check_follow_track}


# ------------------------------------------------------------------------------
# Mode cases
# ------------------------------------------------------------------------------

def flip_bit(code):
    """A zero bit of code whose wrong keeping costs two to four steps, or
    the fewest steps where none does, and the code that results."""
    options = [(2 ** bit - code % 2 ** bit, bit) for bit in range(6) if not (code >> bit) & 1]
    if not options:
        raise BenchError(f"code {code} has no bit to flip")
    error, bit = min(options, key=lambda option: (not 2 <= option[0] <= 4, option[0]))
    return bit, code + error


def mode_cases(settings, parameters, work, drawn, period):
    """Tracking and follow cases around the drawn case nearest MODE_CODE and
    the two cases at the ends of the range."""
    dvth_pair, dvth_m1, code = min(drawn, key=lambda case: abs(case[2] - MODE_CODE))
    if not 2 <= code <= 58:
        raise BenchError(f"no drawn case lies inside the range for the mode cases ({code})")
    levels = thresholds(settings, parameters, os.path.join(work, "thresholds"), dvth_pair,
                        dvth_m1, [code - 1, code, code + 1, code + 2])

    # vbg levels: the centre of the search's step, two tracking windows, the
    # search's own edge, and a quarter step above it, where tracking from
    # above comes to rest on the code
    centre = 0.5 * (levels[(1, code)] + levels[(1, code + 1)])
    above = 0.5 * (levels[(0, code + 1)] + levels[(0, code + 2)])
    below = 0.5 * (levels[(0, code - 1)] + levels[(0, code)])
    edge = levels[(1, code)]
    rest = 0.5 * (levels[(1, code)] + levels[(0, code)])
    common = {"dvth_pair": dvth_pair, "dvth_m1": dvth_m1, "resets": [(RELEASE_FIRST, 1)]}
    cases = []

    cases.append({**common, "name": "track_moves", "kind": "track_moves", "expected": code,
                  "period": period, "track": 1, "stop": 96.0,
                  "vbg": [(0.0, centre), (30.0, above), (62.0, below)]})

    ends = {case[2]: case for case in drawn}
    for end in (0, 63):
        pair, m1, _ = ends[end]
        cases.append({"name": f"saturation_{end}", "kind": "saturation", "expected": end,
                      "dvth_pair": pair, "dvth_m1": m1, "resets": [(RELEASE_FIRST, 1)],
                      "period": period, "track": 1, "stop": 112.0})

    stop = RELEASE_FIRST + SEARCH_EDGES + period * NOISE_TESTS + 6
    rng = np.random.default_rng(NOISE_SEED)
    noise = [(0.0, edge)] + [(k + 0.5, edge + NOISE_SIGMA * rng.standard_normal())
                             for k in range(int(stop))]
    cases.append({**common, "name": "noise_at_window_edge", "kind": "noise", "expected": None,
                  "period": period, "track": 1, "stop": stop, "vbg": noise})

    bit, wrong = flip_bit(code)
    decision = edge_time(RELEASE_FIRST, 14 + 2 * (5 - bit))
    moves = wrong - code
    cases.append({**common, "name": f"flip_bit_{bit}", "kind": "flip", "expected": code,
                  "flipped": wrong, "period": period, "track": 1,
                  "stop": RELEASE_FIRST + SEARCH_EDGES + period * (1 + 2 * moves) + 20,
                  "vbg": [(0.0, rest), (decision - 0.8, rest + FLIP_PULSE), (decision + 0.2, rest)]})

    kept = [code - 3, code - 2, code + 4, code + 2]
    glitch = (code + 21) % 64
    leader = [(0.0, 0, RESET_CODE), (20.5, 0, kept[0]), (21.5, 1, kept[0]), (33.5, 1, kept[1]),
              (43.5, 1, glitch), (44.5, 1, kept[2]), (55.5, 0, RESET_CODE), (75.5, 0, kept[3]),
              (76.5, 1, kept[3]), (88.5, 0, 0)]
    cases.append({**common, "name": "follow_leader", "kind": "follow", "expected": kept[-1],
                  "kept": kept, "glitch": glitch, "period": PRODUCT_PERIOD, "follow": 1,
                  "stop": 100.0, "leader": leader})

    cases.append({**common, "name": "follow_no_leader", "kind": "timeout", "expected": code,
                  "period": PRODUCT_PERIOD, "follow": 1, "stop": 278.0})

    kept = [code + 2, code + 5]
    leader = [(0.0, 0, RESET_CODE), (10.5, 0, kept[0]), (11.5, 1, kept[0]), (40.5, 1, kept[1])]
    cases.append({**common, "name": "follow_track", "kind": "follow_track", "expected": code,
                  "kept": kept, "period": period, "track": 1, "follow": 1, "stop": 86.0,
                  "leader": leader, "vbg": [(0.0, rest)]})
    return cases


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run_case(settings, parameters, logics, work, case):
    folder = os.path.join(work, f"case_{case['name']}")
    logic = logics[case["period"]]
    run_ngspice(folder, "logic", transient_deck(settings, parameters, logic, case))
    waves = read_waveforms(os.path.join(folder, "logic.txt"))
    return CHECKS[case["kind"]](waves, start_time(settings["vdd"]), case)


def drawn_cases(drawn):
    cases = []
    for number, (dvth_pair, dvth_m1, code) in enumerate(drawn):
        middle = RESET_MIDDLE + number % 2
        cases.append({"name": f"drawn_{number}", "kind": "drawn", "expected": code,
                      "dvth_pair": dvth_pair, "dvth_m1": dvth_m1, "middle": middle,
                      "period": PRODUCT_PERIOD, "stop": STOP,
                      "resets": [(RELEASE_FIRST, 1), (RESET_SECOND, 0), (RELEASE_SECOND, 1),
                                 (middle, 0), (middle + RESET_LENGTH, 1)]})
    return cases


def main():
    settings = settings_from_environment()
    work = os.path.abspath(settings["SIGNOFF_DIR"])

    derived = model_params.derive(os.path.join(work, "params"))
    parameters = os.path.join(work, "params", "model_params.spice")
    print(f"logicbench: model parameters derived at this corner, transistor code {derived['code']}")

    period = short_period()
    logics = {PRODUCT_PERIOD: logic_copy(work, LOGIC, "build/cosim/vitreg_cal_cosim.so"),
              period: logic_copy(work, LOGIC_TRACK, "build/cosim_track/vitreg_cal_cosim.so")}
    drawn = draw_cases(settings, parameters, work)
    cases = drawn_cases(drawn) + mode_cases(settings, parameters, work, drawn, period)

    # longest runs first, so that the two workers finish together
    order = sorted(range(len(cases)), key=lambda index: -cases[index]["stop"])
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {index: pool.submit(run_case, settings, parameters, logics, work, cases[index])
                   for index in order}
        outcomes = [futures[index].result() for index in range(len(cases))]

    failures = 0
    checks = 0
    for case, (results, found) in zip(cases, outcomes):
        failed = [name for name, passed in results if not passed]
        checks += len(results)
        failures += len(failed)
        print(f"logicbench: {case['name']} dvth_pair {case['dvth_pair'] * 1e3:+.1f} mV "
              f"dvth_m1 {case['dvth_m1'] * 1e3:+.1f} mV expected {case['expected']} "
              f"found {found}, {len(results) - len(failed)} of {len(results)} checks pass")
        for name in failed:
            print(f"logicbench: {case['name']} failed: {name}")
    if not cases or checks == 0:
        raise BenchError("no case ran")
    print(f"logicbench: {checks} checks")
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_params.ModelError, OSError) as error:
        print(f"logicbench: {error}", file=sys.stderr)
        sys.exit(1)

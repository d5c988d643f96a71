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

import model_params  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORE_MODEL = os.path.join(ROOT, "model", "vitreg_core_model.spice")
LOGIC = os.path.join(ROOT, "spice", "vitreg_logic.spice")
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
PARALLEL_RUNS = 2

# ------------------------------------------------------------------------------
# Transient timing (us)
# ------------------------------------------------------------------------------

# Times count from t0, where the supply ramp passes 1.62 V and the clock
# starts. Clock edges fall on whole microseconds after t0, and every reset
# edge lies a quarter period before a clock edge.
RAMP_US = 10.0
RELEASE_FIRST = 1.75
RESET_SECOND = 34.75
RELEASE_SECOND = 36.75
RESET_MIDDLE = 52.75
RELEASE_MIDDLE = 54.75
STOP = 86.0
SETTLE_US = 0.2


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
# Transient with the logic
# ------------------------------------------------------------------------------

def start_time(vdd):
    return RAMP_US * min(1.0, 1.62 / vdd)


def transient_deck(settings, parameters, logic, dvth_pair, dvth_m1):
    t0 = start_time(settings["vdd"])
    points = [(0.0, 0)]
    for time, level in ((RELEASE_FIRST, 1), (RESET_SECOND, 0), (RELEASE_SECOND, 1),
                        (RESET_MIDDLE, 0), (RELEASE_MIDDLE, 1)):
        points += [(t0 + time, 1 - level), (t0 + time + 0.01, level)]
    reset = " ".join(f"{time:.4f}u {'{vdd}' if level else 0}" for time, level in points)
    return f"""* vitreg logic bench: transient
.include {settings['SIGNOFF_HEADER']}
.include {parameters}
.param dvth_pair = {dvth_pair:.9g}
.param dvth_m1   = {dvth_m1:.9g}
.include {CORE_MODEL}
.include {logic}
.include {REGULATOR}

* Supply ramp, reference input, resets and the 1 MHz clock, each through a
* source resistance
vsupply vsupply 0     pwl(0 0 {RAMP_US}u {{vdd}})
rsupply vsupply vin   0.2
vbgsrc  vbgsrc  0     {{vbg}}
rbgsrc  vbgsrc  vbg   1k
vpor    npor    0     pwl({reset})
rpor    npor    rst_n 1k
vclk    nclk    0     pulse(0 {{vdd}} {t0:.4f}u 5n 5n 495n 1u)
rclk    nclk    clk   1k

* Leader pins unused: track and follow low, code_in and done_in low
xdut vin 0 vbg vout clk rst_n 0 0 0 0 0 0 0 0 0
+    code5 code4 code3 code2 code1 code0 done vitreg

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
save vin clk rst_n done xdut.cal code5 code4 code3 code2 code1 code0
tran 10n {t0 + STOP:.4f}u
set wr_singlescale
set wr_vecnames
wrdata logic.txt vin clk rst_n done xdut.cal code5 code4 code3 code2 code1 code0
.endc
.end
"""


def logic_copy(work):
    """spice/vitreg_logic.spice with $ROOT written out, as signoff does for decks."""
    with open(LOGIC) as handle:
        text = handle.read()
    if "$ROOT/build/cosim/" not in text:
        raise BenchError(f"{LOGIC} no longer names the d_cosim library under $ROOT")
    library = os.path.join(ROOT, "build", "cosim", "vitreg_cal_cosim.so")
    if not os.path.isfile(library):
        raise BenchError(f"{library} is missing, run make cosim")
    path = os.path.join(work, "vitreg_logic.spice")
    with open(path, "w") as handle:
        handle.write(text.replace("$ROOT", ROOT))
    return path


# ------------------------------------------------------------------------------
# Waveform checks
# ------------------------------------------------------------------------------

COLUMNS = ["time", "vin", "clk", "rst_n", "done", "xdut.cal",
           "code5", "code4", "code3", "code2", "code1", "code0"]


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


def level_at(waves, name, when):
    """Logic level of one signal at one time, None if between the rails."""
    value = np.interp(when, waves["time"], waves[name])
    supply = np.interp(when, waves["time"], waves["vin"])
    if value > 0.9 * supply:
        return 1
    if value < 0.1 * supply:
        return 0
    return None


def code_at(waves, when):
    bits = [level_at(waves, f"code{bit}", when) for bit in range(5, -1, -1)]
    if None in bits:
        return None
    return int("".join(str(bit) for bit in bits), 2)


def edge_count(edges, start, stop):
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def first_after(times, start):
    later = times[times > start]
    return later[0] if later.size else None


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


def check_case(waves, t0, expected):
    time = waves["time"]
    edges = crossings(time, waves["clk"], waves["vin"] / 2, True)
    if edge_count(edges, t0 + RELEASE_FIRST, t0 + STOP) < 3 * SEARCH_EDGES:
        raise BenchError("the clock did not reach the logic")

    results = []
    first, _ = check_search(waves, edges, t0 + RELEASE_FIRST, t0 + RESET_SECOND, expected,
                            "first search")
    results += first
    results += check_reset(waves, t0 + RESET_SECOND, t0 + RELEASE_SECOND, "reset after done")

    before = t0 + RESET_MIDDLE - SETTLE_US
    searching = (level_at(waves, "xdut.cal", before) == 1 and level_at(waves, "done", before) == 0)
    results.append(("second search under way when reset again", searching))
    results += check_reset(waves, t0 + RESET_MIDDLE, t0 + RELEASE_MIDDLE, "reset in mid-search")

    last, found = check_search(waves, edges, t0 + RELEASE_MIDDLE, t0 + STOP, expected,
                               "search after mid-search reset")
    results += last
    return results, found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run_case(settings, parameters, logic, work, number, case):
    dvth_pair, dvth_m1, expected = case
    folder = os.path.join(work, f"case_{number}")
    run_ngspice(folder, "logic", transient_deck(settings, parameters, logic, dvth_pair, dvth_m1))
    waves = read_waveforms(os.path.join(folder, "logic.txt"))
    return check_case(waves, start_time(settings["vdd"]), expected)


def main():
    settings = settings_from_environment()
    work = os.path.abspath(settings["SIGNOFF_DIR"])

    derived = model_params.derive(os.path.join(work, "params"))
    parameters = os.path.join(work, "params", "model_params.spice")
    print(f"logicbench: model parameters derived at this corner, transistor code {derived['code']}")

    cases = draw_cases(settings, parameters, work)
    logic = logic_copy(work)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(run_case, settings, parameters, logic, work, number, case)
                   for number, case in enumerate(cases)]
        outcomes = [future.result() for future in futures]

    failures = 0
    checks = 0
    for number, (case, (results, found)) in enumerate(zip(cases, outcomes)):
        dvth_pair, dvth_m1, expected = case
        failed = [name for name, passed in results if not passed]
        checks += len(results)
        failures += len(failed)
        print(f"logicbench: case {number} dvth_pair {dvth_pair * 1e3:+.1f} mV "
              f"dvth_m1 {dvth_m1 * 1e3:+.1f} mV expected {expected} found {found}, "
              f"{len(results) - len(failed)} of {len(results)} checks pass")
        for name in failed:
            print(f"logicbench: case {number} failed: {name}")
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

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calspread.py                      calibration spread on the regulator model
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import model_params
import spread_stats

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORE_MODEL = "model/vitreg_core_model.spice"
OSDI = "build/model/vitreg.osdi"

SAMPLES = 500
SEED = 1
TEMP_LOW = 0.0
TEMP_HIGH = 100.0
LOAD = "1m"

# ------------------------------------------------------------------------------
# Threshold spread of nfet_01v8_lvt in the kit
# ------------------------------------------------------------------------------

# The ss and ff corners move the lvt threshold by 19 mV, taken here as three
# sigma of the process. The kit's commented Monte Carlo block lists 6 mV.
CORNER_SHIFT = 0.019
PROCESS_SIGMA = CORNER_SHIFT / 3
MISMATCH_CONSTANT = 5.456e-3

PAIR = {"w": 800.0, "l": 1.0}
M1 = {"w": 4.0, "l": 2.0}


def geometry_factor(w, l):
    """Scaling of the corner shift with size, as the kit's delvto applies it."""
    return (0.020 * 8 / l + 0.980) * (0.017 * 7 / w + 0.983) * (0.0007 * 56 / (w * l) + 0.9993)


def mismatch_sigma(w, l):
    return MISMATCH_CONSTANT / math.sqrt(w * l)


def draw_samples(count, seed, process):
    """Offsets of the pair (common to both devices) and of M1, and temperatures."""
    rng = np.random.default_rng(seed)
    shift = rng.standard_normal(count) * PROCESS_SIGMA * (1.0 if process else 0.0)
    pair_a = rng.standard_normal(count) * mismatch_sigma(**PAIR)
    pair_b = rng.standard_normal(count) * mismatch_sigma(**PAIR)
    m1 = rng.standard_normal(count) * mismatch_sigma(**M1)
    temps = rng.uniform(TEMP_LOW, TEMP_HIGH, count)
    dvth_pair = shift * geometry_factor(**PAIR) + 0.5 * (pair_a + pair_b)
    dvth_m1 = shift * geometry_factor(**M1) + m1
    return dvth_pair, dvth_m1, temps


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def model_fixture(folder):
    """The core fixture's drivers around a copy of the model's core file,
    without the fixture's own search."""
    core = os.path.join(folder, os.path.basename(CORE_MODEL))
    shutil.copyfile(os.path.join(ROOT, CORE_MODEL), core)
    return model_params.core_fixture(folder, core, search=False, name="fixture_model.inc")


# Each operating point starts from an empty plot, so a failed one leaves no
# stale vout behind and its sample line comes out garbled.
SAMPLE_SEARCH = model_params.search_control(before_op="  option temp = {temp:.4f}\n  destroy all\n")
SAMPLE = """
* sample {index}
alterparam dvth_pair = {dvth_pair:.6e}
alterparam dvth_m1 = {dvth_m1:.6e}
alterparam calon = 1
""" + SAMPLE_SEARCH + """alterparam code = $trial
alterparam calon = 0
reset
option temp = {temp:.4f}
destroy all
op
let error = (v(vout) - v(vbg)) * 1000
echo "sample {index} code = $trial error_mv = $&error"
"""


def spread_deck(settings, fixture, params, samples):
    blocks = [SAMPLE.format(index=i, dvth_pair=p, dvth_m1=m, temp=t)
              for i, (p, m, t) in enumerate(zip(*samples))]
    return f"""* vitreg calibration spread on the model
.param vdd = {settings['vdd']:.10g}
.param vbg = {settings['vbg']:.10g}
.include {params}
.include {fixture}

.param iload = {LOAD}
vtie  vout fb 0
rload vout 0 {{1.1/iload}}

.control
{''.join(blocks)}
.endc
.end
"""


SAMPLE_LINE = re.compile(r"^sample (\d+) code = (\d+) error_mv = (\S+)$")
FAILURE = re.compile(r"^error|simulation\(s\) aborted|no convergence|iteration limit|"
                     r"is not available|timestep too small", re.IGNORECASE)


def read_samples(text, count):
    """Code and error of every sample. A sample fails when its line is missing
    or garbled, or when ngspice reported a failure since the previous one."""
    found = {}
    troubled = False
    for line in text.splitlines():
        line = line.strip()
        if FAILURE.search(line):
            troubled = True
            continue
        match = SAMPLE_LINE.match(line)
        if not match:
            continue
        clean = not troubled
        troubled = False
        try:
            error = float(match.group(3))
        except ValueError:
            continue
        if clean and math.isfinite(error):
            found[int(match.group(1))] = (int(match.group(2)), error)
    failed = [index for index in range(count) if index not in found]
    return found, failed


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(settings):
    folder = os.path.abspath(settings["dir"])

    # Copy the compiled model and its core file before the parameters are
    # derived, so that a rebuild during the run can't pair these parameters
    # with another version of the model.
    spread_dir = os.path.join(folder, "spread")
    os.makedirs(spread_dir, exist_ok=True)
    if not os.path.isfile(os.path.join(ROOT, OSDI)):
        raise RuntimeError(f"{OSDI} is missing, run make model")
    osdi = os.path.join(spread_dir, "vitreg.osdi")
    shutil.copyfile(os.path.join(ROOT, OSDI), osdi)
    fixture = model_fixture(spread_dir)

    # Model parameters at this corner
    params_dir = os.path.join(folder, "params")
    derived = model_params.derive(params_dir)
    params = os.path.join(params_dir, "model_params.spice")

    # At tt the samples carry the process spread as well. The other corners
    # already hold their process shift, so their samples carry mismatch only.
    process = settings["corner"] == "tt"
    samples = draw_samples(SAMPLES, SEED, process)

    with open(os.path.join(spread_dir, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n")
    deck = os.path.join(spread_dir, "spread.sp")
    with open(deck, "w") as handle:
        handle.write(spread_deck(settings, fixture, params, samples))
    result = subprocess.run(["ngspice", "-b", deck], cwd=spread_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(spread_dir, "spread.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode}, see {spread_dir}/spread.log")

    found, failed = read_samples(output, SAMPLES)
    if not found:
        raise RuntimeError(f"no sample finished, see {spread_dir}/spread.log")
    indices = sorted(found)
    codes = [found[i][0] for i in indices]
    errors = [found[i][1] for i in indices]
    summary = spread_stats.summarize(errors, codes)
    summary["failed"] = len(failed)

    record = {
        "generated_by": "benches/calspread.py",
        "corner": settings["corner"],
        "vdd": settings["vdd"],
        "vbg": settings["vbg"],
        "load": LOAD,
        "seed": SEED,
        "process_sampled": process,
        "process_sigma_v": PROCESS_SIGMA if process else 0.0,
        "pair_mismatch_sigma_v": mismatch_sigma(**PAIR),
        "m1_mismatch_sigma_v": mismatch_sigma(**M1),
        "pair_geometry_factor": geometry_factor(**PAIR),
        "m1_geometry_factor": geometry_factor(**M1),
        "transistor_code": derived["code"],
        "summary": summary,
        "histogram": spread_stats.histogram(errors),
        "codes": spread_stats.code_counts(codes),
        "failed_samples": failed,
        "samples": [{"index": i, "dvth_pair": float(samples[0][i]), "dvth_m1": float(samples[1][i]),
                     "temp": float(samples[2][i]), "code": found[i][0], "error_mv": found[i][1]}
                    for i in indices],
    }
    with open(os.path.join(folder, "calspread.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    for key in ("count", "failed", "mean_mv", "sigma_mv", "min_mv", "max_mv", "outside",
                "code_min", "code_max", "at_low_end", "at_high_end"):
        print(f"spread_{key} = {summary[key]:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(run(model_params.run_settings()))
    except (RuntimeError, model_params.ModelError, spread_stats.SpreadError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tracking_record.py                tracking over a temperature ramp, model
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import model_params  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORE_MODEL = os.path.join(ROOT, "model", "vitreg_core_model.spice")
PAIR_LIBRARY = os.path.join(ROOT, "build", "cosim_pair", "vitreg_cal_pair_cosim.so")
RTL = os.path.join(ROOT, "rtl", "vitreg_cal.sv")

# ------------------------------------------------------------------------------
# Ramp and run settings
# ------------------------------------------------------------------------------

# The leader calibrates at 27 C with the follower 10 K hotter. Both then move
# to 0 C and ramp to 100 C and back at 5 K/s. A move needs up to two test
# periods (131 ms at 1 MHz), in which the output drifts 1.3 mV at this rate.
CAL_TEMP = 27.0
FOLLOWER_OFFSET = 10.0
TEMP_LOW = 0.0
TEMP_HIGH = 100.0
RATE = 5.0
HOLD = 100e-6
RELEASE = 4.75e-6
CLOCK = 1.0e6
LOAD = 1.0e-3
WINDOW_MV = 40.0

# Recorded on a 1 ms grid. The step is capped at 10 us, because with a 1 ms
# cap a trial run stopped after 240 us with no error printed. The table's
# last time is checked for the same reason.
RECORD_STEP = 1.0e-3
MAX_STEP = 10.0e-6
PLOT_STEP = 10.0e-3

RUNS = (("track_low", 0), ("track_high", 1))
REGULATORS = ("leader", "follower")
BEHIND = "XSPICE time is behind vtime"
COLUMNS = (["time", "vout_leader", "vout_follower", "vbg", "temp_leader", "temp_follower"]
           + [f"kl{bit}" for bit in range(5, -1, -1)] + [f"kf{bit}" for bit in range(5, -1, -1)])


class RecordError(Exception):
    pass


def ramp_points():
    """(time, leader temperature) corners of the ramp."""
    points = [(0.0, CAL_TEMP), (HOLD, CAL_TEMP)]
    for target in (TEMP_LOW, TEMP_HIGH, TEMP_LOW):
        time, temp = points[-1]
        points.append((time + abs(target - temp) / RATE, target))
    return points


def product_period():
    """TRACK_PERIOD's default in the RTL, which the pair library is built with."""
    with open(RTL) as handle:
        match = re.search(r"parameter\s+int\s+unsigned\s+TRACK_PERIOD\s*=\s*(\d+)", handle.read())
    if not match:
        raise RecordError(f"{RTL} gives no TRACK_PERIOD default")
    return int(match.group(1))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def record_deck(settings, parameters, core, track):
    ramp = " ".join(f"{time:.9g} {temp:g}" for time, temp in ramp_points())
    stop = ramp_points()[-1][0]
    return f"""* vitreg tracking record, track {'high' if track else 'low'}
.temp {CAL_TEMP:g}
.param vdd = {settings['vdd']:.10g}
.param vbg = {settings['vbg']:.10g}
.include {parameters}
.include {core}
.option interp

* Supply, reference input, reset and the leader's die temperature; the
* follower's die is {FOLLOWER_OFFSET:g} K hotter
vsupply vin    0 {{vdd}}
vbgsrc  vbg    0 {{vbg}}
vtemp   tl     0 pwl({ramp})
btemp   tf     0 v=v(tl)+{FOLLOWER_OFFSET:g}
vreset  nreset 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 1e-8:.6g} {{vdd}})
vtrack  ntrack 0 {{vdd*{track}}}
vfollow nfollow 0 {{vdd}}
vlow    nlow   0 0

xleader   vin 0 vbg voutl voutl tl5 tl4 tl3 tl2 tl1 tl0 call cmpenl donel cmpl tl
+         vitreg_core_thermal
xfollower vin 0 vbg voutf voutf tf5 tf4 tf3 tf2 tf1 tf0 calf cmpenf donef cmpf tf
+         vitreg_core_thermal
rloadl voutl 0 {1.1 / LOAD:g}
rloadf voutf 0 {1.1 / LOAD:g}

* Logic of both regulators in one d_cosim instance, the leader first. The
* follower's code_in and done_in are the leader's code and done.
aclock clockctl clk clock
vclock clockctl 0 0.5
aadc [nreset cmpl ntrack nlow nfollow cmpf] [reset cmpl_d track low follow cmpf_d] adc
alogic [reset cmpl_d clk track low low low low low low low low
+       reset cmpf_d clk track follow donel_d codel5 codel4 codel3 codel2 codel1 codel0]
+      [donel_d call_d cmpenl_d codel5 codel4 codel3 codel2 codel1 codel0
+       tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d
+       donef_d calf_d cmpenf_d codef5 codef4 codef3 codef2 codef1 codef0
+       tf5_d tf4_d tf3_d tf2_d tf1_d tf0_d] pair
adac [donel_d call_d cmpenl_d tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d
+     donef_d calf_d cmpenf_d tf5_d tf4_d tf3_d tf2_d tf1_d tf0_d
+     codel5 codel4 codel3 codel2 codel1 codel0 codef5 codef4 codef3 codef2 codef1 codef0]
+    [donel call cmpenl tl5 tl4 tl3 tl2 tl1 tl0 donef calf cmpenf tf5 tf4 tf3 tf2 tf1 tf0
+     kl5 kl4 kl3 kl2 kl1 kl0 kf5 kf4 kf3 kf2 kf1 kf0] dac

.model clock d_osc      (cntl_array=[0 1] freq_array=[{CLOCK:g} {CLOCK:g}] duty_cycle=0.5
+                       init_phase=180 rise_delay=1e-9 fall_delay=1e-9)
.model adc   adc_bridge in_low={{0.4*vdd}} in_high={{0.6*vdd}}
.model dac   dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}}
.model pair  d_cosim    simulation="{PAIR_LIBRARY}"

.control
save voutl voutf vbg tl tf kl5 kl4 kl3 kl2 kl1 kl0 kf5 kf4 kf3 kf2 kf1 kf0
tran {RECORD_STEP:g} {stop:.9g} 0 {MAX_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata record.txt voutl voutf vbg tl tf kl5 kl4 kl3 kl2 kl1 kl0 kf5 kf4 kf3 kf2 kf1 kf0
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_timed(folder, deck):
    """Run ngspice on one deck; its whole output and its CPU seconds."""
    log = os.path.join(folder, "record.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        output = handle.read()
    if process.returncode != 0:
        raise RecordError(f"ngspice exited {process.returncode}, see {log}")
    for line in output.splitlines():
        lower = line.strip().lower()
        if lower.startswith("error") or any(mark in lower for mark in model_params.ERROR_MARKS):
            raise RecordError(f"{line.strip()} (see {log})")
    return output, usage.ru_utime + usage.ru_stime


def read_table(path, stop):
    """Columns of the record table by name, codes as integers."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no table")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: {error}")
    names = [name.lower() for name in header]
    expected = ["time", "voutl", "voutf", "vbg", "tl", "tf"] + COLUMNS[6:]
    if names != expected:
        raise RecordError(f"{path}: columns {header}")
    if data.shape[0] < 10 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: empty or garbled table")
    if data[-1, 0] < stop - 1.5 * RECORD_STEP:
        raise RecordError(f"{path}: the run ends at {data[-1, 0]:g} s of {stop:g} s")
    table = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    supply = np.max(data[:, 6:])
    for prefix, name in (("kl", "code_leader"), ("kf", "code_follower")):
        bits = [(table[f"{prefix}{bit}"] > 0.5 * supply).astype(int) for bit in range(6)]
        table[name] = sum(bit << index for index, bit in enumerate(bits))
    return table


def summarize(table, regulator, start):
    """Worst output minus vbg after start, over the run and over the
    regulator's own die at 0 to 100 C, with where they occur."""
    after = table["time"] >= start
    error = (table[f"vout_{regulator}"] - table["vbg"])[after] * 1e3
    temp = table[f"temp_{regulator}"][after]
    code = table[f"code_{regulator}"][after]
    if error.size == 0:
        raise RecordError("no samples after calibration")
    rated = (temp >= TEMP_LOW) & (temp <= TEMP_HIGH)
    low, high = int(np.argmin(error)), int(np.argmax(error))
    return {"min_mv": float(error[low]), "min_temp": float(temp[low]),
            "max_mv": float(error[high]), "max_temp": float(temp[high]),
            "rated_min_mv": float(np.min(error[rated])), "rated_max_mv": float(np.max(error[rated])),
            "temp_min": float(np.min(temp)), "temp_max": float(np.max(temp)),
            "code_min": int(np.min(code)), "code_max": int(np.max(code)),
            "moves": int(np.count_nonzero(np.diff(code))),
            "outside": int(np.count_nonzero(np.abs(error) > WINDOW_MV))}


def run_one(folder, settings, parameters, core, name, track):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "record.sp")
    with open(deck, "w") as handle:
        handle.write(record_deck(settings, parameters, core, track))
    output, cpu = run_timed(folder, deck)
    behind = [float(time) for time in re.findall(BEHIND + r":\s*XSPICE\s+(\S+)", output)]
    stop = ramp_points()[-1][0]
    table = read_table(os.path.join(folder, "record.txt"), stop)

    calibrated = table["time"] >= HOLD
    first = int(np.argmax(calibrated))
    result = {"track": track, "cpu_s": cpu, "warnings_behind": behind,
              "code_leader": int(table["code_leader"][first]),
              "code_follower": int(table["code_follower"][first])}
    for regulator in REGULATORS:
        result[regulator] = summarize(table, regulator, HOLD)

    # series for the plot
    pick = np.arange(first, len(table["time"]), max(1, int(round(PLOT_STEP / RECORD_STEP))))
    result["series"] = {"time": table["time"][pick].tolist(),
                        "temp_leader": table["temp_leader"][pick].tolist()}
    for regulator in REGULATORS:
        result["series"][f"error_{regulator}"] = (
            (table[f"vout_{regulator}"] - table["vbg"])[pick] * 1e3).tolist()
        result["series"][f"code_{regulator}"] = table[f"code_{regulator}"][pick].tolist()
    return name, result


def run():
    settings = model_params.run_settings()
    folder = os.path.abspath(settings["dir"])
    if not os.path.isfile(PAIR_LIBRARY):
        raise RecordError(f"{PAIR_LIBRARY} is missing, run make cosim")

    # The compiled model and its core file are copied first, so that a
    # rebuild during the run can't pair these parameters with another model.
    if not os.path.isfile(model_params.OSDI):
        raise RecordError(f"{model_params.OSDI} is missing, run make model")
    shared = os.path.join(folder, "model")
    os.makedirs(shared, exist_ok=True)
    osdi = os.path.join(shared, "vitreg.osdi")
    shutil.copyfile(model_params.OSDI, osdi)
    core = os.path.join(shared, os.path.basename(CORE_MODEL))
    shutil.copyfile(CORE_MODEL, core)

    derived = model_params.derive(os.path.join(folder, "params"))
    parameters = os.path.join(folder, "params", "model_params.spice")

    jobs = []
    for name, track in RUNS:
        run_folder = os.path.join(folder, name)
        os.makedirs(run_folder, exist_ok=True)
        with open(os.path.join(run_folder, ".spiceinit"), "w") as handle:
            handle.write(f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n")
        jobs.append((run_folder, name, track))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run_one, run_folder, settings, parameters, core, name, track)
                   for run_folder, name, track in jobs]
        results = dict(future.result() for future in futures)

    record = {"generated_by": "benches/tracking_record.py", "corner": settings["corner"],
              "vdd": settings["vdd"], "vbg": settings["vbg"], "load_a": LOAD,
              "transistor_code": derived["code"], "track_period": product_period(),
              "clock_hz": CLOCK, "rate_k_per_s": RATE, "cal_temp": CAL_TEMP,
              "follower_offset": FOLLOWER_OFFSET, "ramp": ramp_points(),
              "record_step_s": RECORD_STEP, "runs": results}
    with open(os.path.join(folder, "tracking_record.json"), "w") as handle:
        json.dump(record, handle)

    for name, result in results.items():
        print(f"{name}_leader_code = {result['code_leader']}")
        print(f"{name}_follower_code = {result['code_follower']}")
        print(f"{name}_cpu_s = {result['cpu_s']:.1f}")
        for regulator in REGULATORS:
            summary = result[regulator]
            print(f"{name}_{regulator}_min_mv = {summary['min_mv']:.2f}")
            print(f"{name}_{regulator}_max_mv = {summary['max_mv']:.2f}")
    return 0


# ------------------------------------------------------------------------------
# Record and plot
# ------------------------------------------------------------------------------

def load(path):
    with open(path) as handle:
        record = json.load(handle)
    if record.get("generated_by") != "benches/tracking_record.py":
        raise RecordError(f"{path} is not a tracking record result")
    missing = [name for name, _ in RUNS if name not in record.get("runs", {})]
    if missing:
        raise RecordError(f"{path} has no run {', '.join(missing)}")
    return record


def write_record(path, out):
    record = load(path)
    ramp = record["ramp"]
    lines = [
        "Generated by make tracking-record from benches/tracking_record.toml "
        "(benches/tracking_record.py); do not edit. Misses are included.",
        "",
        f"Two regulator cores as the Verilog-A model, their parameters from block runs at "
        f"{record['corner']} (transistor",
        f"code {record['transistor_code']}), and both copies of the RTL in one d_cosim instance "
        f"with TRACK_PERIOD = {record['track_period']} and a",
        f"{record['clock_hz'] / 1e6:g} MHz clock. The follower has follow high, and its code_in "
        f"and done_in are the leader's pins.",
        f"The leader's die is held at {record['cal_temp']:g} C for the calibration, then moved "
        f"to {ramp[2][1]:g} C, ramped to {ramp[3][1]:g} C",
        f"and back at {record['rate_k_per_s']:g} K/s ({ramp[-1][0]:.1f} s). The follower's die "
        f"is {record['follower_offset']:g} K hotter throughout. Both regulators",
        f"have track low in one run and track high in the other, with vin {record['vdd']:g} V, "
        f"vbg {record['vbg']:g} V and {record['load_a'] * 1e3:g} mA each.",
        "The logic's pins connect through ideal adc and dac bridges and the clock is a d_osc",
        "source, in place of the kit's buffer cells, so that tens of millions of clock edges",
        f"take minutes. The output is recorded every {record['record_step_s'] * 1e3:g} ms, so "
        "the 1 mV moves of single",
        "tests are not sampled. The error is vout minus vbg after the calibration, and 'rated' "
        "is the worst",
        "over the regulator's own die at 0 to 100 C.",
        "",
    ]
    header = (f"{'run':<11} {'regulator':<9} {'code':>4} {'codes':>7} {'moves':>5} "
              f"{'min mV':>8} {'at C':>6} {'max mV':>8} {'at C':>6} "
              f"{'rated min':>9} {'rated max':>9} {'outside 40 mV':>13}")
    lines += [header, "-" * len(header)]
    for name, _ in RUNS:
        result = record["runs"][name]
        for regulator in REGULATORS:
            summary = result[regulator]
            code = result[f"code_{regulator}"]
            lines.append(
                f"{name:<11} {regulator:<9} {code:>4} "
                f"{summary['code_min']:>3}-{summary['code_max']:<3} {summary['moves']:>5} "
                f"{summary['min_mv']:>+8.1f} {summary['min_temp']:>6.1f} "
                f"{summary['max_mv']:>+8.1f} {summary['max_temp']:>6.1f} "
                f"{summary['rated_min_mv']:>+9.1f} {summary['rated_max_mv']:>+9.1f} "
                f"{summary['outside']:>13}")
    lines.append("")
    lines.append("'outside 40 mV' counts the recorded samples beyond the window.")
    for name, _ in RUNS:
        result = record["runs"][name]
        times = ", ".join(f"{time * 1e6:.1f} us" for time in result["warnings_behind"])
        warned = f"d_cosim printed '{BEHIND}' at {times}" if times else "no d_cosim warning"
        lines.append(f"Run {name}: {result['cpu_s']:.0f} s of CPU, {warned}.")
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def plot_record(path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = load(path)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    for axis, (name, _) in zip(axes, RUNS):
        series = record["runs"][name]["series"]
        for regulator in REGULATORS:
            axis.plot(series["time"], series[f"error_{regulator}"], linewidth=0.9,
                      label=regulator)
        for edge in (-WINDOW_MV, WINDOW_MV):
            axis.axhline(edge, color="black", linewidth=0.7, linestyle="--")
        axis.set_ylabel("vout - vbg (mV)")
        axis.set_title(name.replace("_", " "), fontsize=9)
        axis.legend(fontsize=8, loc="lower left")
        temps = axis.twinx()
        temps.plot(series["time"], series["temp_leader"], color="grey", linewidth=0.7)
        temps.set_ylabel("leader die (C)", fontsize=8)
    axes[-1].set_xlabel("time (s)")
    figure.suptitle("vitreg tracking over temperature, model", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, pil_kwargs={"optimize": True})


def main(argv):
    parser = argparse.ArgumentParser(description="tracking over a temperature ramp")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run")
    record = commands.add_parser("record")
    record.add_argument("result")
    record.add_argument("out")
    plot = commands.add_parser("plot")
    plot.add_argument("result")
    plot.add_argument("out")
    args = parser.parse_args(argv)
    if args.command == "run":
        return run()
    if args.command == "record":
        write_record(args.result, args.out)
    else:
        plot_record(args.result, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordError, model_params.ModelError, OSError, ValueError, KeyError) as error:
        print(f"tracking_record: {error}", file=sys.stderr)
        sys.exit(1)

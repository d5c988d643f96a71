#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py                    model against transistors at three loads
# ------------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import model_params as mp  # noqa: E402
import vitreg_measure as vm  # noqa: E402

# Each comparison runs at its row's load, with the model's parameters derived
# from block runs at that load.
PSRR_LOAD = 5.0e-3
NOISE_LOAD = 1.0e-3
LIGHT_LOAD = 1.0e-4


def psrr_table(folder):
    return vm.read_table(os.path.join(folder, "psrr.txt"))


def psrr_at(table, frequency):
    return vm.psrr_figures(table, at=frequency)["psrr_1m_db"]


def bench_pair(settings, folder, bench, load, measure):
    """Derive the parameters at `load`, run `bench` on the transistors and on
    the model, and return both figures."""
    parameters = os.path.join(folder, f"parameters_{bench}")
    mp.derive(parameters, load)
    transistors = os.path.join(folder, f"{bench}_transistors")
    mp.run_ngspice(transistors, bench, mp.bench_deck(settings, bench, load, transistors))
    model = os.path.join(folder, f"{bench}_model")
    deck = mp.bench_deck(settings, bench, load, model,
                         parameters=os.path.join(parameters, "model_params.spice"))
    mp.run_ngspice(model, bench, deck, osdi=True)
    return measure(transistors), measure(model)


def noise_at(folder):
    return vm.noise_figures(vm.read_table(os.path.join(folder, "noise.txt")))["vn_100k_nv"]


def margin_of(folder):
    return vm.loop_figures(vm.read_table(os.path.join(folder, "loop.txt")))["pm_deg"]


def rejection(settings, folder):
    """Supply rejection at 5 mA. The parameters' first run is the transistor
    core in the psrr bench's circuit, which also gives the transistors' PSRR."""
    parameters = os.path.join(folder, "parameters")
    derived = mp.derive(parameters, PSRR_LOAD)
    model = os.path.join(folder, "model")
    os.makedirs(model, exist_ok=True)
    deck = mp.model_psrr_deck(settings, model, os.path.join(parameters, "model_params.spice"),
                              load=PSRR_LOAD)
    printed = mp.run_deck(model, "psrr", deck, osdi=True)
    model_code = mp.read_code(os.path.join(model, "psrr.log"))
    model_vout = mp.take_real(printed, "v(vout)")
    transistor_table, model_table = psrr_table(parameters), psrr_table(model)
    psrr = {}
    for name, frequency in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7)):
        psrr[name] = (psrr_at(transistor_table, frequency), psrr_at(model_table, frequency))

    print(f"transistor_psrr_db = {psrr['1m'][0]:.4f}")
    print(f"transistor_code = {derived['code']}")
    print(f"model_code = {model_code}")
    print(f"model_vout_mv = {model_vout * 1e3:.3f}")
    print(f"psrr_db = {psrr['1m'][1]:.4f}")
    print(f"psrr_delta_db = {psrr['1m'][1] - psrr['1m'][0]:.4f}")
    for name in ("100k", "10m"):
        print(f"psrr_{name}_transistor_db = {psrr[name][0]:.4f}")
        print(f"psrr_{name}_db = {psrr[name][1]:.4f}")
        print(f"psrr_{name}_delta_db = {psrr[name][1] - psrr[name][0]:.4f}")


def loads(settings, folder):
    """Noise at 1 mA and the phase margin at 0.1 mA."""
    noise = bench_pair(settings, folder, "noise", NOISE_LOAD, noise_at)
    margin = bench_pair(settings, folder, "loop", LIGHT_LOAD, margin_of)
    print(f"noise_transistor_nv = {noise[0]:.4f}")
    print(f"noise_nv = {noise[1]:.4f}")
    print(f"noise_delta_db = {20 * math.log10(noise[1] / noise[0]):.4f}")
    print(f"pm_light_transistor_deg = {margin[0]:.3f}")
    print(f"pm_light_deg = {margin[1]:.3f}")
    print(f"pm_light_delta_deg = {margin[1] - margin[0]:.3f}")


COMPARISONS = {"psrr": rejection, "loads": loads}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMPARISONS:
        raise mp.ModelError(f"usage: model_bench.py {{{'|'.join(COMPARISONS)}}}")
    settings = mp.environment()
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    COMPARISONS[argv[0]](settings, folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (mp.ModelError, vm.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

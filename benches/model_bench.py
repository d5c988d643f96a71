#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py                    model against transistors on PSRR
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import model_params as mp  # noqa: E402
import vitreg_measure as vm  # noqa: E402


def psrr_from(folder, table):
    return vm.psrr_figures(vm.read_table(os.path.join(folder, table)))["psrr_1m_db"]


def main():
    settings = mp.environment()
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))

    # Parameters from the block runs. Their first run is the transistor core
    # in the psrr bench's circuit, which also gives the transistors' PSRR.
    parameters = os.path.join(folder, "parameters")
    derived = mp.derive(parameters)
    transistor_psrr = psrr_from(parameters, "psrr.txt")

    # Model in the same fixture
    model = os.path.join(folder, "model")
    os.makedirs(model, exist_ok=True)
    deck = mp.model_psrr_deck(settings, model, os.path.join(parameters, "model_params.spice"))
    printed = mp.run_deck(model, "psrr", deck, osdi=True)
    model_code = mp.read_code(os.path.join(model, "psrr.log"))
    model_psrr = psrr_from(model, "psrr.txt")
    model_vout = mp.take_real(printed, "v(vout)")

    print(f"transistor_psrr_db = {transistor_psrr:.4f}")
    print(f"transistor_code = {derived['code']}")
    print(f"model_code = {model_code}")
    print(f"model_vout_mv = {model_vout * 1e3:.3f}")
    print(f"psrr_db = {model_psrr:.4f}")
    print(f"psrr_delta_db = {model_psrr - transistor_psrr:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (mp.ModelError, vm.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

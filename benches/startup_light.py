#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_light.py                  light-load start-up against the steady output
# ------------------------------------------------------------------------------
"""Start-up of the whole regulator at the load rload, judged against an
operating point of the core at the kept code and the same load."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import logicbench  # noqa: E402
import model_params  # noqa: E402
import vitreg_measure  # noqa: E402

ROOT = logicbench.ROOT
START_DECK = os.path.join(ROOT, "benches", "startup_light.sp")
STEADY_DECK = os.path.join(ROOT, "benches", "startup_steady.sp")
LOGIC_INCLUDE = ".include spice/vitreg_logic.spice"
COSIM = "build/cosim/vitreg_cal_cosim.so"
TSTOP_LINE = ".param tstop = 160u"
CODE_LINE = ".param code = 32"


class BenchError(Exception):
    pass


def deck_text(path, settings, extra, replace=None):
    """A bench deck after its title line with the corner's header, the cell
    netlists and `extra` lines in front."""
    with open(path) as handle:
        title, body = handle.read().split("\n", 1)
    for old, new in (replace or {}).items():
        if old not in body:
            raise BenchError(f"{path} no longer holds '{old}'")
        body = body.replace(old, new)
    return "\n".join([title, f".include {settings['header']}", f".include {settings['netlist']}",
                      *extra, body])


def main():
    settings = model_params.environment()
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    rload = os.environ.get("SIGNOFF_RLOAD")
    if not rload:
        raise BenchError("SIGNOFF_RLOAD is not set")
    vitreg_measure.spice_number(rload)

    logic = logicbench.logic_copy(folder, os.path.join(ROOT, "spice", "vitreg_logic.spice"), COSIM)
    replace = {LOGIC_INCLUDE: f".include {logic}"}
    tstop = os.environ.get("SIGNOFF_TSTOP")
    if tstop:
        replace[TSTOP_LINE] = f".param tstop = {vitreg_measure.spice_number(tstop):g}"
    start = deck_text(START_DECK, settings, [f".param rload = {rload}"], replace)
    model_params.run_ngspice(folder, "startup_light", start)
    table = vitreg_measure.read_table(os.path.join(folder, "startup_light.txt"))
    code = vitreg_measure.kept_code(table, settings["vdd"])

    steady = deck_text(STEADY_DECK, settings, [f".param rload = {rload}"],
                       {CODE_LINE: f".param code = {code}"})
    # A DC solution that fails falls back to a transient one without an
    # error, which would set final from an unsettled circuit.
    output = model_params.run_ngspice(folder, "startup_steady", steady)
    if "transient op" in output.lower():
        raise BenchError("the steady operating point found no DC solution")
    vout_steady = model_params.take_real(model_params.parse_printed(output), "vout_steady")

    figures = vitreg_measure.startup_light_figures(table, vout_steady, settings["vdd"], 10e-6)
    figures["code"] = code
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logicbench.BenchError, model_params.ModelError, vitreg_measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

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
START_DECK = os.path.join(ROOT, "benches", "startup.sp")
STEADY_DECK = os.path.join(ROOT, "benches", "startup_steady.sp")
COSIM = "build/cosim/vitreg_cal_cosim.so"
TSTOP = "160u"

FIXTURE_INCLUDE = ".include benches/core_fixture.inc"


def start_lines(logic, tstop):
    """The startup bench's lines that set its title, logic, load, run and table."""
    return {
        "* vitreg startup: power-up calibration with the logic acting, 1 mA load":
            "* vitreg startup_light: power-up calibration with the logic acting, load rload",
        ".include spice/vitreg_logic.spice": f".include {logic}",
        "rload   nload   0    1.1k": "rload   nload   0    {rload}",
        "tran 10n 70u": f"tran 10n {tstop:g}",
        "wrdata startup.txt": "wrdata startup_light.txt",
    }


def fixture_lines(code):
    """The core fixture's lines that set the code and cal."""
    return {".param code  = 32": f".param code  = {code}", ".param calon = 1": ".param calon = 0"}


class BenchError(Exception):
    pass


def replaced(text, lines, source):
    """`text` with each line of `lines` replaced, every one of which it must hold."""
    for old, new in lines.items():
        if old not in text:
            raise BenchError(f"{source} no longer holds '{old}'")
        text = text.replace(old, new)
    return text


def deck_text(path, settings, extra, lines=None):
    """A bench deck after its title line with the corner's header, the cell
    netlists and `extra` lines in front."""
    with open(path) as handle:
        text = replaced(handle.read(), lines or {}, path)
    title, body = text.split("\n", 1)
    return "\n".join([title, f".include {settings['header']}", f".include {settings['netlist']}",
                      *extra, body])


def steady_fixture(folder, code):
    """The core fixture without its search, at the kept code with cal low."""
    path = model_params.core_fixture(folder, model_params.CORE_NETLIST, search=False,
                                     name="steady_fixture.inc")
    with open(path) as handle:
        text = replaced(handle.read(), fixture_lines(code), model_params.CORE_FIXTURE)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    settings = model_params.environment()
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    rload = os.environ.get("SIGNOFF_RLOAD")
    if not rload:
        raise BenchError("SIGNOFF_RLOAD is not set")
    vitreg_measure.spice_number(rload)

    logic = logicbench.logic_copy(folder, os.path.join(ROOT, "spice", "vitreg_logic.spice"), COSIM)
    tstop = vitreg_measure.spice_number(os.environ.get("SIGNOFF_TSTOP") or TSTOP)
    start = deck_text(START_DECK, settings, [f".param rload = {rload}"], start_lines(logic, tstop))
    model_params.run_ngspice(folder, "startup_light", start)
    table = vitreg_measure.read_table(os.path.join(folder, "startup_light.txt"))
    code = vitreg_measure.kept_code(table, settings["vdd"])

    fixture = steady_fixture(folder, code)
    steady = deck_text(STEADY_DECK, settings, [f".param rload = {rload}"],
                       {FIXTURE_INCLUDE: f".include {fixture}"})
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

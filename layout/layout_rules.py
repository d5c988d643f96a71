# ------------------------------------------------------------------------------
# layout_rules.py                   antenna and MIM-edge checks of drawn cells
# ------------------------------------------------------------------------------
"""Own layout rules of a drawn cell: Magic's antenna check and capm.10.

    python3 layout/layout_rules.py CELL --mag build/layout --work build/layout_rules/CELL
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

MIM_LAYER = (89, 44)
EDGE_LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "li1":   (67, 20),
    "met1":  (68, 20),
}


class RuleError(Exception):
    """A check that could not run or whose report could not be read."""


# ------------------------------------------------------------------------------
# Antenna check
# ------------------------------------------------------------------------------

ANTENNA_SCRIPT = """\
crashbackups stop
drc off
snap internal
load {cell} -dereference
select top cell
expand
extract do local
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
"""

SECTION_START  = "Running antenna checks."
SECTION_END    = "antennacheck finished."
ANTENNA_LINES = [
    ("cell",      re.compile(r"^Cell: \S+$")),
    ("violation", re.compile(r"^Antenna violation detected at plane (\S+)$")),
    ("ratio",     re.compile(r"^Effective antenna ratio ([0-9.eE+-]+) > limit ([0-9.eE+-]+)$")),
    ("rect",      re.compile(r"^(Gate|Antenna) rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)$")),
]


def parse_antenna_log(text):
    """Violations as (cell, plane, ratio, limit), from Magic's console output."""
    lines = [line.strip() for line in text.splitlines()]
    if SECTION_START not in lines:
        raise RuleError("antennacheck did not start")
    start = lines.index(SECTION_START) + 1
    if SECTION_END not in lines[start:]:
        raise RuleError("antennacheck did not finish")
    end = lines.index(SECTION_END, start)

    violations = []
    cell = None
    pending = None
    for line in lines[start:end]:
        if not line:
            continue
        for kind, pattern in ANTENNA_LINES:
            match = pattern.match(line)
            if match:
                break
        else:
            raise RuleError(f"unparsed antennacheck line: {line!r}")

        if kind == "cell":
            cell = line.split(":", 1)[1].strip()
        elif kind == "violation":
            if pending is not None:
                raise RuleError(f"violation on {pending[0]} without a ratio")
            pending = (cell, match.group(1))
        elif kind == "ratio":
            if pending is None:
                raise RuleError(f"ratio without a violation: {line!r}")
            violations.append((*pending, float(match.group(1)), float(match.group(2))))
            pending = None
    if pending is not None:
        raise RuleError(f"violation on {pending[0]} without a ratio")
    return violations


def magic_command(pdk_root):
    rcfile = os.path.join(pdk_root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(rcfile):
        raise RuleError(f"no Magic rc file at {rcfile}")
    if shutil.which("magic") is None:
        raise RuleError("magic is not on the path")
    return ["magic", "-dnull", "-noconsole", "-rcfile", rcfile]


def run_magic(command, work, name, script):
    with open(os.path.join(work, f"{name}.tcl"), "w") as handle:
        handle.write(script)
    result = subprocess.run(command + [f"{name}.tcl"], cwd=work, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise RuleError(f"magic exited with {result.returncode}, see {work}/{name}.log")
    return result.stdout


def prepare(mag, cell, work):
    if not os.path.isfile(os.path.join(mag, f"{cell}.mag")):
        raise RuleError(f"no {cell}.mag in {mag}")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    for name in os.listdir(mag):
        if name.endswith(".mag"):
            shutil.copy(os.path.join(mag, name), work)


# ------------------------------------------------------------------------------
# MIM edge check (capm.10)
# ------------------------------------------------------------------------------

def straddling(layout, cell_name):
    """Merged shapes of each edge layer that lie partly inside and partly
    outside a cap_mim_m3_1 shape, and the number of MIM shapes."""
    import klayout.db as db

    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"no cell {cell_name} in the layout")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    mim = region(MIM_LAYER)
    found = {}
    total = 0
    for name, layer in EDGE_LAYERS.items():
        shapes = region(layer)
        total += shapes.count()
        found[name] = list(shapes.overlapping(mim).not_inside(mim).each())
    if total == 0:
        raise RuleError(f"{cell_name} holds no shape of {', '.join(EDGE_LAYERS)}")
    return found, mim.count()


def check_mim_edges(gds, cell_name, expect_mim=True):
    import klayout.db as db

    if not os.path.isfile(gds):
        raise RuleError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS {gds}: {error}") from error
    found, mim_count = straddling(layout, cell_name)
    if expect_mim and mim_count == 0:
        raise RuleError(f"{cell_name} holds no cap_mim_m3_1 shape")
    if not expect_mim and mim_count:
        raise RuleError(f"{cell_name} holds {mim_count} cap_mim_m3_1 shapes, listed as having none")
    return found, mim_count, layout.dbu


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--mag", required=True, help="folder of the cell's .mag files")
    parser.add_argument("--work", required=True, help="scratch folder, emptied first")
    parser.add_argument("--no-mim", action="store_true", help="the cell holds no MIM")
    args = parser.parse_args(argv)

    failed = False
    try:
        command = magic_command(os.environ.get("PDK_ROOT", "/opt/pdk"))
        prepare(args.mag, args.cell, args.work)

        # Antenna ratios on a fresh extraction
        log = run_magic(command, args.work, "antenna", ANTENNA_SCRIPT.format(cell=args.cell))
        violations = parse_antenna_log(log)
        print(f"antenna {args.cell}: violations={len(violations)}")
        for cell, plane, ratio, limit in violations:
            print(f"  {cell}: {plane} ratio {ratio:g} > {limit:g}")
        failed |= bool(violations)

        # MIM edges on the GDS that Magic writes
        run_magic(command, args.work, "gds", f"load {args.cell}\ngds write {args.cell}.gds\nquit -noprompt\n")
        gds = os.path.join(args.work, f"{args.cell}.gds")
        found, mim_count, dbu = check_mim_edges(gds, args.cell, not args.no_mim)
        counts = " ".join(f"{name}={len(shapes)}" for name, shapes in found.items())
        print(f"mimedge {args.cell}: mim={mim_count} {counts}")
        for name, shapes in found.items():
            for polygon in shapes[:5]:
                box = polygon.bbox()
                print(f"  {name} at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to "
                      f"({box.right * dbu:.2f}, {box.top * dbu:.2f}) um")
        failed |= any(found.values())
    except (RuleError, ImportError, OSError) as error:
        print(f"layout rules {args.cell}: cannot run: {error}")
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

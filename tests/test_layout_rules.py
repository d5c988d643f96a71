# ------------------------------------------------------------------------------
# test_layout_rules.py              antenna log reader and MIM-edge check
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import layout_rules
from layout_rules import RuleError, check_mim_edges, parse_antenna_log

# ------------------------------------------------------------------------------
# Antenna log
# ------------------------------------------------------------------------------

HEADER = """Extracting vitreg_ref into vitreg_ref.ext:
Reading extract file.
Building flattened netlist.
Running antenna checks.
"""

VIOLATION = """Cell: {cell}
Antenna violation detected at plane metal3
Effective antenna ratio {ratio} > limit 400
Gate rect (8436 2924) to (8466 3008)
Antenna rect (11714 0) to (11834 200)
"""

FINISHED = "antennacheck finished.\n"


def test_antenna_violations_counted():
    log = HEADER + VIOLATION.format(cell="mi5n", ratio=924.367) \
        + VIOLATION.format(cell="mi0n", ratio=964.606) + FINISHED
    violations = parse_antenna_log(log)
    assert [v[0] for v in violations] == ["mi5n", "mi0n"]
    assert violations[1][2] == pytest.approx(964.606)
    assert violations[1][3] == 400


def test_antenna_clean_log():
    assert parse_antenna_log(HEADER + FINISHED) == []


def test_antenna_check_that_never_ran_fails():
    with pytest.raises(RuleError):
        parse_antenna_log("Reading extract file.\n")


def test_antenna_check_cut_short_fails():
    with pytest.raises(RuleError):
        parse_antenna_log(HEADER + VIOLATION.format(cell="mi5n", ratio=924.0))


def test_antenna_garbled_line_fails():
    with pytest.raises(RuleError):
        parse_antenna_log(HEADER + "Error: net code5 has no gate\n" + FINISHED)


def test_antenna_violation_without_ratio_fails():
    text = VIOLATION.format(cell="mi5n", ratio=924.0).splitlines()
    del text[2]
    with pytest.raises(RuleError):
        parse_antenna_log(HEADER + "\n".join(text) + "\n" + FINISHED)


# ------------------------------------------------------------------------------
# MIM edges
# ------------------------------------------------------------------------------

def box(layout, cell, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def write_layout(path, shapes, mim=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    if mim:
        box(layout, top, layout_rules.MIM_LAYER, 0, 0, 30, 30)
    for name, where, coordinates in shapes:
        cell = top if where == "top" else child
        box(layout, cell, layout_rules.EDGE_LAYERS[name], *coordinates)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(20, 20))))
    layout.write(str(path))
    return str(path)


def counts(found):
    return {name: len(shapes) for name, shapes in found.items()}


def test_straddling_shape_caught(tmp_path):
    gds = write_layout(tmp_path / "a.gds", [
        ("poly", "top", (25, 10, 35, 12)),
        ("li1",  "top", (5, 5, 10, 10)),
        ("met1", "top", (40, 0, 45, 5)),
    ])
    found, mim_count, _ = check_mim_edges(gds, "top")
    assert mim_count == 1
    assert counts(found) == {"nwell": 0, "diff": 0, "tap": 0, "poly": 1, "li1": 0, "met1": 0}


def test_shapes_inside_and_outside_pass(tmp_path):
    gds = write_layout(tmp_path / "b.gds", [
        ("diff",  "top", (1, 1, 29, 29)),
        ("nwell", "top", (30, 0, 40, 30)),
        ("met1",  "top", (-10, -10, -5, -5)),
    ])
    found, _, _ = check_mim_edges(gds, "top")
    assert not any(found.values())


def test_straddling_shape_in_a_subcell_caught(tmp_path):
    # placed at (20, 20), so the tap runs from (25, 25) across the corner
    gds = write_layout(tmp_path / "c.gds", [
        ("tap", "child", (5, 5, 15, 15)),
        ("li1", "child", (-15, -15, -10, -10)),
    ])
    found, _, _ = check_mim_edges(gds, "top")
    assert counts(found)["tap"] == 1
    assert counts(found)["li1"] == 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuleError):
        check_mim_edges(str(tmp_path / "none.gds"), "top")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RuleError):
        check_mim_edges(str(path), "top")


def test_missing_cell_fails(tmp_path):
    gds = write_layout(tmp_path / "d.gds", [("poly", "top", (1, 1, 2, 2))])
    with pytest.raises(RuleError):
        check_mim_edges(gds, "nocell")


def test_cell_without_mim_fails_unless_listed(tmp_path):
    gds = write_layout(tmp_path / "e.gds", [("poly", "top", (1, 1, 2, 2))], mim=False)
    with pytest.raises(RuleError):
        check_mim_edges(gds, "top")
    found, mim_count, _ = check_mim_edges(gds, "top", expect_mim=False)
    assert mim_count == 0 and not any(found.values())


def test_cell_listed_without_mim_that_has_one_fails(tmp_path):
    gds = write_layout(tmp_path / "f.gds", [("poly", "top", (1, 1, 2, 2))])
    with pytest.raises(RuleError):
        check_mim_edges(gds, "top", expect_mim=False)


def test_empty_cell_fails(tmp_path):
    gds = write_layout(tmp_path / "g.gds", [])
    with pytest.raises(RuleError):
        check_mim_edges(gds, "top")


def test_command_without_layout_cannot_run(tmp_path):
    status = layout_rules.main(["vitreg_ref", "--mag", str(tmp_path / "none"),
                                "--work", str(tmp_path / "work")])
    assert status == 2

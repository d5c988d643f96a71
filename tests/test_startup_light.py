# ------------------------------------------------------------------------------
# test_startup_light.py             code read-back and deck assembly
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import startup_light as bench  # noqa: E402


def pins(code, vdd=1.8, last_code=None):
    """Code pins that hold `code` at the end of the run."""
    table = {"time": np.array([0.0, 1e-6])}
    for bit in range(6):
        first = vdd if (last_code if last_code is not None else code) >> bit & 1 else 0.0
        table[f"code{bit}"] = np.array([first, vdd if code >> bit & 1 else 0.0])
    return table


@pytest.mark.parametrize("code", [0, 1, 19, 32, 38, 63])
def test_kept_code_from_the_last_sample(code):
    assert bench.vitreg_measure.kept_code(pins(code, last_code=63 - code), 1.8) == code


def test_kept_code_threshold_follows_the_supply():
    table = pins(0)
    table["code0"][-1] = 0.85
    assert bench.vitreg_measure.kept_code(table, 1.62) == 1
    assert bench.vitreg_measure.kept_code(table, 1.98) == 0


def test_kept_code_fails_on_a_missing_pin():
    table = pins(19)
    del table["code3"]
    with pytest.raises(bench.vitreg_measure.MeasureError):
        bench.vitreg_measure.kept_code(table, 1.8)


def test_deck_replaces_lines_and_keeps_its_title_first(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title line\n.param code = 32\nrload vout 0 {rload}\n.end\n")
    settings = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}
    text = bench.deck_text(str(deck), settings, [".param rload = 55k"],
                           {"* title line": "* new title", ".param code = 32": ".param code = 19"})
    lines = text.splitlines()
    assert lines[:4] == ["* new title", ".include /run/header.spice", ".include /run/cells.spice",
                         ".param rload = 55k"]
    assert ".param code = 19" in lines and ".param code = 32" not in lines


def test_deck_fails_when_a_replaced_line_is_gone(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title line\n.param code = 16\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.deck_text(str(deck), {"header": "h", "netlist": "n"}, [], {".param code = 32": ".param code = 19"})


def test_start_deck_is_the_startup_bench_at_rload():
    with open(bench.START_DECK) as handle:
        text = bench.replaced(handle.read(), bench.start_lines("/run/logic.spice", 1.6e-4), "startup.sp")
    assert "rload   nload   0    {rload}" in text and "1.1k" not in text
    assert "tran 10n 0.00016" in text and "wrdata startup_light.txt" in text
    assert ".include /run/logic.spice" in text


def test_steady_fixture_holds_the_kept_code_without_search(tmp_path):
    path = bench.steady_fixture(str(tmp_path), 19)
    with open(path) as handle:
        text = handle.read()
    assert ".param code  = 19" in text and ".param calon = 0" in text
    assert ".control" not in text


def test_steady_deck_includes_the_fixture():
    with open(bench.STEADY_DECK) as handle:
        assert bench.FIXTURE_INCLUDE in handle.read()

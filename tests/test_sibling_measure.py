# ------------------------------------------------------------------------------
# test_sibling_measure.py           known answers for the two-regulator benches
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sibling_measure as s  # noqa: E402

VDD = 1.8
VBG = 1.1
T0 = 9e-6


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def step(t, at, low=0.0, high=VDD, rise=5e-9):
    return low + (high - low) * np.clip((t - at) / rise, 0, 1)


# ------------------------------------------------------------------------------
# Sibling bench
# ------------------------------------------------------------------------------

FILTER_TAU = 40e-6
VREF = 1.25


def sibling_columns(leader_done=35e-6, follower_done=39e-6, leader_code=19,
                    follower_code=19, leader_error=2.2e-3, follower_error=12.3e-3,
                    leader_lag=0.0, follower_lag=0.0, stop=46e-6):
    """Outputs that settle on vbg + error, still short of it by `lag` times
    the filter's exponential from done on; vflt lags vref by as much."""
    t = np.linspace(0, stop, 4601)
    columns = {"time": t}
    for copy, error, lag, done in (("first", leader_error, leader_lag, leader_done),
                                   ("second", follower_error, follower_lag, follower_done)):
        remaining = lag * np.exp(-np.clip(t - done, 0, None) / FILTER_TAU)
        columns[f"vout_{copy}"] = VBG + error - remaining
        columns[f"xdut.x{copy}_core.vref"] = np.full_like(t, VREF)
        columns[f"xdut.x{copy}_core.vflt"] = VREF - remaining
    columns["ldone"] = step(t, leader_done)
    columns["fdone"] = step(t, follower_done)
    for prefix, code, at in (("lcode", leader_code, leader_done - 1e-6),
                             ("fcode", follower_code, follower_done - 1e-6)):
        for bit in range(6):
            level = VDD if (code >> bit) & 1 else 0.0
            columns[f"{prefix}{bit}"] = step(t, at, 0.0, level)
    return columns


def test_sibling_known_answer():
    figures = s.sibling_figures(sibling_columns(), VDD, VBG)
    assert figures["follower_error_mv"] == pytest.approx(12.3, abs=0.01)
    assert figures["follower_settled_mv"] == pytest.approx(12.3, abs=0.01)
    assert figures["leader_error_mv"] == pytest.approx(2.2, abs=0.01)
    assert figures["follower_delay_us"] == pytest.approx(4.0, abs=0.01)
    assert figures["leader_code"] == 19
    assert figures["follower_code"] == 19


def test_sibling_settled_adds_the_filter_lag():
    # 10 mV still to come 6 us after done: the output ends near -6.6 mV and
    # settles on +2 mV, and at done it was -8 mV.
    figures = s.sibling_figures(sibling_columns(follower_error=2e-3, follower_lag=10e-3), VDD, VBG)
    remaining = 10 * np.exp(-6 / 40)
    assert figures["follower_settled_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["follower_lag_mv"] == pytest.approx(remaining, rel=0.03)
    assert figures["follower_error_mv"] == pytest.approx(-8.0, abs=0.02)


def test_sibling_worst_of_seen_and_settled_both_orders():
    seen_worse = s.sibling_figures(sibling_columns(follower_error=-3e-3, follower_lag=-20e-3), VDD, VBG)
    assert seen_worse["follower_error_mv"] == pytest.approx(17.0, abs=0.02)
    settled_worse = s.sibling_figures(sibling_columns(follower_error=12e-3, follower_lag=8e-3), VDD, VBG)
    assert settled_worse["follower_error_mv"] == pytest.approx(12.0, abs=0.02)
    assert settled_worse["follower_settled_mv"] == pytest.approx(12.0, abs=0.02)


def test_sibling_fails_while_vref_moves():
    columns = sibling_columns()
    t = columns["time"]
    columns["xdut.xsecond_core.vref"] = VREF + 1e-3 * (t - 39e-6) / 1e-6
    with pytest.raises(s.MeasureError):
        s.sibling_figures(columns, VDD, VBG)


def test_sibling_fails_while_amplifier_slews():
    columns = sibling_columns()
    t = columns["time"]
    columns["vout_second"] = columns["vout_second"] - 20e-3 * np.exp(-(t - 39e-6) / 3e-6)
    with pytest.raises(s.MeasureError):
        s.sibling_figures(columns, VDD, VBG)


def test_sibling_codes_read_in_bit_order():
    # 19 is 010011; its bits reversed would read 50.
    figures = s.sibling_figures(sibling_columns(leader_code=19, follower_code=44), VDD, VBG)
    assert figures["leader_code"] == 19
    assert figures["follower_code"] == 44


def test_sibling_error_sign():
    figures = s.sibling_figures(sibling_columns(follower_error=-7.5e-3), VDD, VBG)
    assert figures["follower_error_mv"] == pytest.approx(-7.5, abs=0.01)


def test_sibling_delay_both_orders():
    late = s.sibling_figures(sibling_columns(35e-6, 39e-6), VDD, VBG)
    early = s.sibling_figures(sibling_columns(39e-6, 35e-6), VDD, VBG)
    assert late["follower_delay_us"] == pytest.approx(4.0, abs=0.01)
    assert early["follower_delay_us"] == pytest.approx(-4.0, abs=0.01)


def test_sibling_fails_without_follower_done():
    columns = sibling_columns()
    columns["fdone"] = np.zeros_like(columns["time"])
    with pytest.raises(s.MeasureError):
        s.sibling_figures(columns, VDD, VBG)


def test_sibling_fails_when_done_falls_again():
    columns = sibling_columns()
    columns["fdone"] = columns["fdone"] - step(columns["time"], 42e-6, 0.0, VDD)
    with pytest.raises(s.MeasureError):
        s.sibling_figures(columns, VDD, VBG)


def test_sibling_fails_on_unread_code():
    columns = sibling_columns()
    columns["fcode3"] = np.full_like(columns["time"], VDD / 2)
    with pytest.raises(s.MeasureError):
        s.sibling_figures(columns, VDD, VBG)


def test_sibling_fails_on_missing_code_column():
    columns = sibling_columns()
    del columns["lcode2"]
    with pytest.raises(s.MeasureError):
        s.sibling_figures(columns, VDD, VBG)


def test_sibling_fails_when_run_ends_early():
    with pytest.raises(s.MeasureError):
        s.sibling_figures(sibling_columns(stop=40.5e-6), VDD, VBG)


def test_sibling_fails_on_missing_filter_column():
    columns = sibling_columns()
    del columns["xdut.xfirst_core.vflt"]
    with pytest.raises(s.MeasureError):
        s.sibling_figures(columns, VDD, VBG)


def run_main(monkeypatch, folder, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VBG", str(VBG))
    s.main(argv)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "sibling.txt", sibling_columns())
    run_main(monkeypatch, tmp_path, ["sibling_measure.py"])
    out = capsys.readouterr().out
    assert "follower_error_mv = 12.3" in out
    assert "follower_delay_us = 4" in out


def test_main_fails_on_missing_table(tmp_path, monkeypatch):
    with pytest.raises(s.MeasureError):
        run_main(monkeypatch, tmp_path, ["sibling_measure.py"])


def test_main_fails_on_garbled_table(tmp_path, monkeypatch):
    (tmp_path / "sibling.txt").write_text("time vout_first\n0 1.1\n1e-6 x\n")
    with pytest.raises(s.MeasureError):
        run_main(monkeypatch, tmp_path, ["sibling_measure.py"])


def test_main_fails_on_unknown_bench(tmp_path, monkeypatch):
    with pytest.raises(s.MeasureError):
        run_main(monkeypatch, tmp_path, ["sibling_measure.py", "startup"])


# ------------------------------------------------------------------------------
# Pair sequence: expected edges
# ------------------------------------------------------------------------------

RESET_CODE = 32


def leader_search(found, reset_edges=3, edges=40):
    """Leader's inputs and outputs per edge for a search that keeps `found`,
    its edges as the architecture states them (decisions on edges 14 to 24
    after release, cal low on 24, done on 25)."""
    rows = []
    trim, code, cal, cmpen, done = RESET_CODE, RESET_CODE, 1, 1, 0
    for edge in range(1, edges + 1):
        k = edge - reset_edges
        cmp = 0
        if k >= 14 and k <= 24 and k % 2 == 0:
            bit = 5 - (k - 14) // 2
            cmp = 0 if (found >> bit) & 1 else 1
            if cmp:
                trim &= ~(1 << bit)
            if bit:
                trim |= 1 << (bit - 1)
            else:
                code, cal, cmpen = trim, 0, 0
        if k == 25:
            done = 1
        inputs = {"rst_n": int(k >= 1), "cmp": cmp, "track": 0, "follow": 0,
                  "done_in": 0, "code_in": 0}
        outputs = {"done": done, "cal": cal, "cmpen": cmpen, "code": code, "trim": trim}
        rows.append((inputs, outputs))
    return rows


def follower_rows(leader, reset_edges=3):
    """Follower on the leader's pins: cmpen low on edge 5 after release, the
    trim on the leader's kept code once two synchronised samples agree (2 edges
    after the leader's done edge), the copy 3 edges after it and its own done
    one later."""
    rows = []
    trim, code, cal, cmpen, done = RESET_CODE, RESET_CODE, 1, 1, 0
    leader_done_edge = next(index for index, (_, out) in enumerate(leader) if out["done"])
    for index in range(len(leader)):
        k = index + 1 - reset_edges
        previous = leader[index - 1][1] if index else {"done": 0, "code": 0}
        if k == 5:
            cmpen = 0
        if index == leader_done_edge + 2:
            trim = leader[leader_done_edge][1]["code"]
        if index == leader_done_edge + 3:
            code = trim = leader[leader_done_edge][1]["code"]
            cal = 0
        if index == leader_done_edge + 4:
            done = 1
        inputs = {"rst_n": int(k >= 1), "cmp": 0, "track": 0, "follow": 1,
                  "done_in": previous["done"], "code_in": previous["code"]}
        outputs = {"done": done, "cal": cal, "cmpen": cmpen, "code": code, "trim": trim}
        rows.append((inputs, outputs))
    return rows


def bits(values, order):
    text = ""
    for name in order:
        width = 6 if name in ("code_in", "code", "trim") else 1
        text += format(values[name], f"0{width}b")
    return text


INPUT_ORDER = ("rst_n", "cmp", "track", "follow", "done_in", "code_in")
OUTPUT_ORDER = ("done", "cal", "cmpen", "code", "trim")


def vector_lines(found=19):
    leader = leader_search(found)
    follower = follower_rows(leader)
    return [" ".join((bits(li, INPUT_ORDER), bits(lo, OUTPUT_ORDER),
                      bits(fi, INPUT_ORDER), bits(fo, OUTPUT_ORDER)))
            for (li, lo), (fi, fo) in zip(leader, follower)]


def test_expected_edges_match_architecture():
    # edge k after release is row k + 2
    leader = leader_search(19)
    assert leader[25][1]["code"] == RESET_CODE
    assert leader[26][1]["code"] == 19
    assert (leader[26][1]["done"], leader[27][1]["done"]) == (0, 1)
    follower = follower_rows(leader)
    assert (follower[29][1]["trim"], follower[29][1]["code"]) == (19, RESET_CODE)
    assert (follower[30][1]["code"], follower[30][1]["done"]) == (19, 0)
    assert follower[31][1]["done"] == 1
    assert len(vector_lines()[0].split()) == 4
    assert [len(field) for field in vector_lines()[0].split()] == [11, 15, 11, 15]


# ------------------------------------------------------------------------------
# Pair sequence: replay in Icarus
# ------------------------------------------------------------------------------

def flip(line, field, position):
    fields = line.split()
    text = fields[field]
    fields[field] = text[:position] + ("0" if text[position] == "1" else "1") + text[position + 1:]
    return " ".join(fields)


def test_replay_of_expected_sequence_is_clean(tmp_path):
    counts, _ = s.replay(vector_lines(19), str(tmp_path))
    assert counts == {"edges": 40, "first_errors": 0, "second_errors": 0}


def test_replay_shows_each_copy_apart(tmp_path):
    lines = vector_lines(19)
    # the follower's done missing on its first edge, or the leader's code
    # bit 0 missing on its first edge
    second_wrong = list(lines)
    second_wrong[31] = flip(lines[31], 3, 0)
    counts, _ = s.replay(second_wrong, str(tmp_path))
    assert (counts["first_errors"], counts["second_errors"]) == (0, 1)

    first_wrong = list(lines)
    first_wrong[26] = flip(lines[26], 1, 8)
    counts, _ = s.replay(first_wrong, str(tmp_path))
    assert (counts["first_errors"], counts["second_errors"]) == (1, 0)


def test_replay_catches_wrong_search_input(tmp_path):
    # cmp high at the bit 0 decision of the leader keeps 18, not 19
    lines = vector_lines(19)
    lines[26] = flip(lines[26], 0, 1)
    counts, _ = s.replay(lines, str(tmp_path))
    assert counts["first_errors"] > 0


def test_replay_fails_on_garbled_vector(tmp_path):
    lines = vector_lines(19)
    lines[10] = "0101 x"
    with pytest.raises(s.MeasureError):
        s.replay(lines, str(tmp_path))


@pytest.mark.parametrize("log", [
    "edges = 4\nfirst_errors = 0\nsecond_errors = 0\n",
    "edges = 4\nfirst_errors = 0\nreplay end\n",
    "edges = 0\nfirst_errors = 0\nsecond_errors = 0\nreplay end\n",
    "edges = 4\nedges = 4\nfirst_errors = 0\nsecond_errors = 0\nreplay end\n",
    "",
])
def test_replay_log_must_be_whole(log):
    with pytest.raises(s.MeasureError):
        s.replay_counts(log)


def test_replay_log_counts():
    log = "second edge 3: expected 1, RTL 0\nedges = 7\nfirst_errors = 2\nsecond_errors = 5\nreplay end\n"
    assert s.replay_counts(log) == {"edges": 7, "first_errors": 2, "second_errors": 5}


# ------------------------------------------------------------------------------
# Pair sequence: sampling the deck
# ------------------------------------------------------------------------------

def pin_columns(lines, period=1e-6, points=50):
    """A deck's table that shows `lines`: inputs held from 0.5 us before each
    edge, outputs from 0.2 us after it."""
    count = len(lines)
    t = np.linspace(0, (count + 1) * period, (count + 1) * points + 1)
    edges = period * (np.arange(count) + 1)
    columns = {"time": t, "clk": np.zeros_like(t)}
    for edge in edges:
        columns["clk"] = np.maximum(columns["clk"], step(t, edge) - step(t, edge + period / 2))
    for copy_index, copy in enumerate(s.COPIES):
        for field, pins, offset in ((copy_index * 2, s.INPUT_PINS, -0.5 * period),
                                    (copy_index * 2 + 1, s.OUTPUT_PINS, 0.2 * period)):
            for position, pin in enumerate(pins):
                level = np.zeros_like(t)
                for index, line in enumerate(lines):
                    value = VDD * int(line.split()[field][position])
                    level = np.where(t >= edges[index] + offset, value, level)
                columns[f"{copy}_{pin}"] = level
    return columns


def with_leader_reset(lines, at):
    """The leader's rst_n low from edge `at` on, its outputs reset."""
    changed = []
    for index, line in enumerate(lines):
        fields = line.split()
        if index >= at:
            fields[0] = "0" + fields[0][1:]
            fields[1] = "0" + "11" + "100000" + "100000"
        changed.append(" ".join(fields))
    return changed


def test_edge_vectors_read_back_the_lines():
    lines = vector_lines(19)
    assert s.edge_vectors(pin_columns(lines), VDD) == lines


def test_scenario_needs_leader_reset():
    lines = vector_lines(19)
    with pytest.raises(s.MeasureError):
        s.scenario_check(lines)
    assert s.scenario_check(with_leader_reset(lines, 35)) == (27, 31, 35)


def test_scenario_fails_without_follower():
    lines = [" ".join(line.split()[:3] + ["0" * 15]) for line in vector_lines(19)]
    with pytest.raises(s.MeasureError):
        s.scenario_check(with_leader_reset(lines, 35))


def test_edge_vectors_fail_without_clock():
    columns = pin_columns(vector_lines(19))
    columns["clk"] = np.zeros_like(columns["time"])
    with pytest.raises(s.MeasureError):
        s.edge_vectors(columns, VDD)


def test_edge_vectors_fail_on_unread_pin():
    columns = pin_columns(vector_lines(19))
    columns["second_cmp"] = np.full_like(columns["time"], VDD / 2)
    with pytest.raises(s.MeasureError):
        s.edge_vectors(columns, VDD)

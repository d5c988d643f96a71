# ------------------------------------------------------------------------------
# test_model_params.py              known answers for the model's derivations
# ------------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import model_params as mp  # noqa: E402


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_printed_real_and_complex_values():
    text = "v(vout) = 1.1016662984e+00\nv(gate) = 3.0e-02,-8.5e-03\nNote: text\n"
    values = mp.parse_printed(text)
    assert values["v(vout)"] == pytest.approx(1.1016662984)
    assert values["v(gate)"] == complex(0.03, -0.0085)


def test_missing_value_raises():
    with pytest.raises(mp.ModelError):
        mp.take({"v(vout)": 1.1}, "v(gate)")


def test_garbled_value_is_not_read():
    values = mp.parse_printed("v(vout) = 1.10.3\nv(gate) = nan\n")
    with pytest.raises(mp.ModelError):
        mp.take(values, "v(vout)")
    with pytest.raises(mp.ModelError):
        mp.take(values, "v(gate)")


def test_points_split_by_marker(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("v(a) = 9\npoint low\nv(a) = 1\npoint high\nv(a) = 2\n")
    points = mp.points_from_log(str(log))
    assert points["low"]["v(a)"] == 1
    assert points["high"]["v(a)"] == 2
    with pytest.raises(mp.ModelError):
        mp.block(points, "mid")


def test_calibrated_code_read_and_checked(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim_code = 19\ncalibrated_code = 19\n")
    assert mp.read_code(str(log)) == 19
    log.write_text("no code here\n")
    with pytest.raises(mp.ModelError):
        mp.read_code(str(log))
    log.write_text("calibrated_code = 64\n")
    with pytest.raises(mp.ModelError):
        mp.read_code(str(log))


# ------------------------------------------------------------------------------
# Derivations
# ------------------------------------------------------------------------------

def test_square_law_through_operating_point():
    vth, k_factor = mp.square_law(current=100e-6, gm=1e-3, vsg=0.9)
    assert vth == pytest.approx(0.7)
    assert k_factor * (0.9 - vth) ** 2 == pytest.approx(100e-6)
    assert 2 * k_factor * (0.9 - vth) == pytest.approx(1e-3)


def test_square_law_refuses_no_current():
    with pytest.raises(mp.ModelError):
        mp.square_law(current=0.0, gm=1e-3, vsg=0.9)


def test_pass_terms_give_gm_and_gds():
    vth, k_factor, lambda_pass = mp.pass_terms(current=5e-3, gm=66e-3, gds=1.2e-3, vsg=1.0)
    overdrive = 1.0 - vth
    assert k_factor * overdrive ** 2 == pytest.approx(5e-3)
    assert 2 * k_factor * overdrive == pytest.approx(66e-3)
    assert k_factor * overdrive ** 2 * lambda_pass == pytest.approx(1.2e-3)


def test_quadratic_temperature_terms():
    # v(T) = 0.6 - 2e-3 dT + 1e-5 dT^2 at -25, 0, +25
    points = [0.6 - 2e-3 * t + 1e-5 * t * t for t in (-25, 0, 25)]
    first, second = mp.quadratic(25, *points)
    assert first == pytest.approx(-2e-3)
    assert second == pytest.approx(1e-5)


def test_trim_terms_known_segment():
    # V(trim) = 0.6 * 0.025 * (2.2 + code + 0.5 (1 - cal))
    def trim(code, cal):
        return 0.6 * 0.025 * (2.2 + code + 0.5 * (1 - cal))

    gain, fixed, half = mp.trim_terms(trim(0, 0), trim(32, 0), trim(19, 0), trim(19, 1), 19, 0.6)
    assert gain == pytest.approx(0.025)
    assert fixed == pytest.approx(2.2)
    assert half == pytest.approx(0.5)


def test_trim_terms_refuse_falling_segment():
    with pytest.raises(mp.ModelError):
        mp.trim_terms(0.5, 0.1, 0.3, 0.29, 19, 0.6)


def test_environment_must_be_complete(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VBG"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(mp.ModelError):
        mp.environment()
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VBG", "1.1")
    with pytest.raises(mp.ModelError):
        mp.environment()


def test_offset_copy_finds_m1_and_pair(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt vitreg_ref vin gnd",
        "X1 kick sense gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=2",
        "X2 vref vref mid mid sky130_fd_pr__nfet_01v8_lvt w=20 l=1",
        "X3 trim mid mid trim sky130_fd_pr__nfet_01v8_lvt w=20 l=1",
        "X4 diode kick sense gnd sky130_fd_pr__nfet_01v8_lvt w=16 l=1",
        ".ends",
    ]) + "\n")
    text = open(mp.offset_netlist(str(tmp_path), str(netlist))).read()
    assert "X1 kick sense_dvth gnd gnd" in text
    assert "X2 vref vref_dvth mid mid" in text
    assert "X3 trim mid_dvth mid trim" in text
    assert "X4 diode kick sense gnd" in text
    assert "vdvthm1 sense sense_dvth" in text


def test_offset_copy_refuses_netlist_without_m1(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vitreg_ref vin gnd\nR1 a b 1k\n.ends\n")
    with pytest.raises(mp.ModelError):
        mp.offset_netlist(str(tmp_path), str(netlist))


def test_derive_writes_every_parameter(tmp_path):
    parameters = {"vgs1": 0.642, "k_pass": 0.215}
    mp.write_parameters(str(tmp_path), parameters, 19, {"temp": 27.0, "vdd": 1.8})
    text = (tmp_path / "model_params.spice").read_text()
    assert ".param m_vgs1" in text and ".param m_k_pass" in text
    assert ".param dvth_pair = 0" in text
    assert "generated by model/model_params.py" in text
    assert math.isclose(float(text.split("m_vgs1")[1].split("=")[1].split()[0]), 0.642)


# ------------------------------------------------------------------------------
# Noise fits and frequency terms
# ------------------------------------------------------------------------------

def test_white_and_flicker_recovered():
    frequency = [1e3 * 10 ** (k / 10) for k in range(31)]
    power = [4e-16 + 2e-11 / f for f in frequency]
    white, flicker = mp.white_and_flicker(frequency, power, 1e3, 1e6)
    assert white == pytest.approx(4e-16, rel=1e-6)
    assert flicker == pytest.approx(2e-11, rel=1e-6)


def test_white_and_flicker_never_negative():
    frequency = [1e3, 1e4, 1e5, 1e6]
    rising = [1e-16, 2e-16, 4e-16, 8e-16]
    white, flicker = mp.white_and_flicker(frequency, rising, 1e3, 1e6)
    assert white > 0 and flicker == 0
    with pytest.raises(mp.ModelError):
        mp.white_and_flicker(frequency, rising, 2e6, 1e7)


def test_supply_path_recovered():
    g, c, tau = 0.0115, 3.5e-8, 4.0e-8
    omega = 2 * math.pi * 1e6
    high = g + 1j * omega * c / (1 + 1j * omega * tau)
    assert mp.supply_path(complex(g, 1e-6), high) == pytest.approx((g, c, tau), rel=1e-9)
    # A lagging path is not a capacitance to vin.
    with pytest.raises(mp.ModelError):
        mp.supply_path(complex(g, 0), g - 0.01j)


def test_low_pass_tau_recovered_and_zero_without_pole():
    tau = 2.0e-6

    def response(frequency):
        return -1.3e-3 / (1 + 2j * math.pi * frequency * tau)

    assert mp.low_pass_tau(response(1e6), response(mp.TAIL_FREQUENCY)) == pytest.approx(tau, rel=1e-9)
    assert mp.low_pass_tau(-1.3e-3, -1.3e-3) == 0.0
    with pytest.raises(mp.ModelError):
        mp.low_pass_tau(0.0, -1.3e-3)


def test_noise_table_read_and_refused(tmp_path):
    table = tmp_path / "noise.txt"
    table.write_text("frequency onoise_spectrum\n1e3 2e-8\n1e4 1e-8\n1e5 9e-9\n")
    frequency, density = mp.read_spectrum(str(table), "onoise_spectrum")
    assert list(frequency) == [1e3, 1e4, 1e5] and density[0] == 2e-8
    with pytest.raises(mp.ModelError):
        mp.read_spectrum(str(table), "inoise_spectrum")
    table.write_text("frequency onoise_spectrum\n1e3 2e-8\n1e4 x\n1e5 9e-9\n")
    with pytest.raises(mp.ModelError):
        mp.read_spectrum(str(table), "onoise_spectrum")
    with pytest.raises(mp.ModelError):
        mp.read_spectrum(str(tmp_path / "missing.txt"), "onoise_spectrum")


def test_bench_deck_at_load_on_both_cores(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.lib models tt\n.param vdd = 1.8\n")
    settings = {"header": str(header), "netlist": str(tmp_path / "cells.spice")}
    transistors = mp.bench_deck(settings, "loop", 1e-4, str(tmp_path / "t"))
    assert ".param iload = 0.0001" in transistors and "xdut.xamp.tail" in transistors
    model = mp.bench_deck(settings, "loop", 1e-4, str(tmp_path / "m"), parameters="p.spice")
    assert ".include p.spice" in model and ".lib" not in model
    assert "xdut.xamp" not in model and "n.xdut.ncore#gate" in model


# ------------------------------------------------------------------------------
# Output sinks of the search
# ------------------------------------------------------------------------------

def test_sink_currents_from_held_output():
    i_search, i_last = mp.sink_currents(idle=2.0e-6, last=-36.0e-6, search=-188.0e-6)
    assert i_search == pytest.approx(152.0e-6)
    assert i_last == pytest.approx(38.0e-6)


@pytest.mark.parametrize("idle,last,search", [(2.0e-6, 2.0e-6, -150.0e-6), (2.0e-6, -36.0e-6, -36.0e-6),
                                              (-36.0e-6, 2.0e-6, -150.0e-6)])
def test_sink_currents_fail_when_a_sink_draws_nothing(idle, last, search):
    with pytest.raises(mp.ModelError):
        mp.sink_currents(idle, last, search)

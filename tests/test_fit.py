# ============================================================================
# test_fit.py    tests of the HOLIS model fit
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import fit  # noqa: E402

FREQUENCY = np.logspace(2, 8, 121)
S = 2j * math.pi * FREQUENCY


def relative(value, expected):
    return abs(value / expected - 1)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_complex_table_pairs_columns(tmp_path):
    path = write(tmp_path / "ac.txt",
                 " frequency v(a) v(a) i(b) i(b)\n"
                 " 1e3 1.0 -2.0 3e-6 4e-6\n"
                 " 1e4 0.5 -1.0 1e-6 2e-6\n")
    frequency, table = fit.read_complex_table(path)
    assert list(frequency) == [1e3, 1e4]
    assert table["v(a)"][0] == 1.0 - 2.0j
    assert table["i(b)"][1] == 1e-6 + 2e-6j


@pytest.mark.parametrize("text", [
    " frequency v(a) v(b)\n 1e3 1 2\n 1e4 1 2\n",
    " frequency v(a) v(a) v(b)\n 1e3 1 2 3\n 1e4 1 2 3\n",
    " frequency v(a) v(a)\n 1e3 1 2\n 1e4 1\n",
    " frequency v(a) v(a)\n 1e3 1 2\n 1e4 1 x\n",
    " frequency v(a) v(a)\n 1e4 1 2\n 1e3 1 2\n",
    " frequency v(a) v(a)\n 1e3 1 2\n",
])
def test_complex_table_refuses_garbled_files(tmp_path, text):
    with pytest.raises(fit.FitError):
        fit.read_complex_table(write(tmp_path / "ac.txt", text))


def test_complex_table_refuses_missing_file(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_complex_table(tmp_path / "none.txt")


def test_value_far_from_any_sample_fails():
    with pytest.raises(fit.FitError):
        fit.at(np.array([1e3, 1e5]), np.array([1.0, 2.0]), 1e4)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

CORE = {"gm1": 0.7e-3, "r1": 1.5e6, "c1": 0.25e-12, "gm2": 0.9e-3, "r2": 60e3,
        "c2": 0.12e-12, "cc": 1.0e-12, "rfold": 6e3, "tau1": 1.5e-9}


def core_responses(p):
    # C_c from OUT to the fold node, whose current the cascode puts into X
    branch = S * p["cc"] / (1 + S * p["rfold"] * p["cc"])
    admittance = np.empty((len(S), 2, 2), complex)
    admittance[:, 0, 0] = 1 / p["r1"] + S * p["c1"]
    admittance[:, 0, 1] = -branch
    admittance[:, 1, 0] = p["gm2"]
    admittance[:, 1, 1] = 1 / p["r2"] + S * p["c2"] + branch
    impedance = np.linalg.inv(admittance)
    stage_one = -p["gm1"] / (1 + S * p["tau1"])
    from_input = (impedance[:, 0, 0] * stage_one, impedance[:, 1, 0] * stage_one)
    into_x = (impedance[:, 0, 0], impedance[:, 1, 0])
    into_out = (impedance[:, 0, 1], impedance[:, 1, 1])
    return from_input, into_x, into_out


def test_core_elements_come_back():
    params = fit.fit_core(FREQUENCY, *core_responses(CORE))
    for name, expected in CORE.items():
        assert relative(params[name], expected) < 0.01, name


def test_core_keeps_its_two_nodes_apart():
    swapped = dict(CORE, c1=CORE["c2"], c2=CORE["c1"], r1=CORE["r2"] * 20, r2=CORE["r1"] / 20)
    params = fit.fit_core(FREQUENCY, *core_responses(swapped))
    assert relative(params["c1"], CORE["c2"]) < 0.01
    assert relative(params["c2"], CORE["c1"]) < 0.01
    assert relative(params["r1"], CORE["r2"] * 20) < 0.01


def test_core_with_the_compensation_current_reversed_fails():
    from_input, into_x, into_out = core_responses(dict(CORE, cc=-CORE["cc"]))
    with pytest.raises(fit.FitError):
        fit.fit_core(FREQUENCY, from_input, into_x, into_out)


def test_core_with_the_input_sign_reversed_fails():
    from_input, into_x, into_out = core_responses(CORE)
    reversed_input = (-from_input[0], -from_input[1])
    with pytest.raises(fit.FitError):
        fit.fit_core(FREQUENCY, reversed_input, into_x, into_out)


def test_input_capacitance():
    assert relative(fit.input_capacitance(FREQUENCY, S * 0.31e-12 + 1e-9), 0.31e-12) < 1e-6
    with pytest.raises(fit.FitError):
        fit.input_capacitance(FREQUENCY, -S * 0.31e-12)


# ----------------------------------------------------------------------------
# Feedback network
# ----------------------------------------------------------------------------

NETWORK = {"rf": 200e3, "cf": 0.3e-12, "rsw": 1.0e3, "cnode": 50e-15, "cco": 40e-15, "cin": 17e-15}


def network_responses(p):
    branch = 1 / p["rf"] + S * p["cf"]
    node_load = 1 / p["rsw"] + S * p["cnode"]
    node_co = (1 / p["rsw"]) / (node_load + branch)
    from_co = {"co": S * p["cco"] + (1 - node_co) / p["rsw"], "iin": node_co * branch, "node": node_co}
    node_iin = branch / (branch + node_load)
    from_iin = {"iin": S * p["cin"] + (1 - node_iin) * branch, "node": node_iin}
    return from_co, from_iin


def test_network_elements_come_back():
    params = fit.fit_network(FREQUENCY, *network_responses(NETWORK))
    for name in ("rf", "cf", "rsw", "cin"):
        assert relative(params[name], NETWORK[name]) < 0.01, name
    assert relative(params["cco"], NETWORK["cco"] + NETWORK["cnode"]) < 0.01
    assert "cnode" not in params


@pytest.mark.parametrize("cnode, cco", [(50e-15, 5e-15), (5e-15, 50e-15)])
def test_network_ground_capacitance_lands_on_co(cnode, cco):
    params = fit.fit_network(FREQUENCY, *network_responses(dict(NETWORK, cnode=cnode, cco=cco)))
    assert relative(params["cco"], cnode + cco) < 0.01
    assert relative(params["cf"], NETWORK["cf"]) < 0.01


def test_network_with_coupling_from_co_to_iin():
    """8 fF straight from CO to IIN, as the drawn network's idle branch gives."""
    from_co, from_iin = network_responses(NETWORK)
    direct = S * 8e-15
    from_co = dict(from_co, co=from_co["co"] + direct, iin=from_co["iin"] + direct)
    from_iin = dict(from_iin, iin=from_iin["iin"] + direct)
    params = fit.fit_network(FREQUENCY, from_co, from_iin)
    assert relative(params["cf"], NETWORK["cf"] + 8e-15) < 0.01
    assert relative(params["cco"], NETWORK["cco"] + NETWORK["cnode"]) < 0.02
    assert relative(params["cin"], NETWORK["cin"]) < 0.05


def test_network_with_no_path_fails():
    from_co, from_iin = network_responses(NETWORK)
    from_co["co"] = S * 1e-15
    with pytest.raises(fit.FitError):
        fit.fit_network(FREQUENCY, from_co, from_iin)
    with pytest.raises(fit.FitError):
        fit.fit_network(FREQUENCY, {"co": from_co["co"]}, from_iin)


def test_idle_branch():
    rf, cf, off = 20e3, 0.9e-12, 30e-15
    branch = 1 / rf + S * cf
    node = branch / (branch + S * off)
    found_off, through = fit.idle_branch(FREQUENCY, node, rf, cf)
    assert relative(found_off, off) < 0.01
    assert relative(through, off * cf / (off + cf)) < 0.05


def test_sense_resistance():
    node = np.full(len(FREQUENCY), 14e3, complex)
    assert relative(fit.sense_resistance(FREQUENCY, node + 1.5e3, node), 1.5e3) < 1e-9
    with pytest.raises(fit.FitError):
        fit.sense_resistance(FREQUENCY, node, node + 1.5e3)


# ----------------------------------------------------------------------------
# Buffer, noise and swing
# ----------------------------------------------------------------------------

def test_buffer_poles_and_zero_come_back():
    gain, a1, b1, b2 = 0.999, 6.5e-9, 13e-9, 2.9e-17
    response = gain * (1 + a1 * S) / (1 + b1 * S + b2 * S ** 2)
    params = fit.fit_buffer(FREQUENCY, response)
    assert relative(params["buffer_gain"], gain) < 1e-6
    assert relative(params["buffer_a1"], a1) < 0.01
    assert relative(params["buffer_b1"], b1) < 0.01
    assert relative(params["buffer_b2"], b2) < 0.01


def test_buffer_with_a_right_half_plane_zero():
    response = 1.0 * (1 - 1.4e-9 * S) / (1 + 6.6e-9 * S + 2.4e-18 * S ** 2)
    params = fit.fit_buffer(FREQUENCY, response)
    assert relative(params["buffer_a1"], -1.4e-9) < 0.01
    assert relative(params["buffer_b1"], 6.6e-9) < 0.01


def test_buffer_with_one_pole_in_the_band_has_no_b2():
    gain, a1, b1 = 1.0, -1.2e-9, 7.4e-9
    response = gain * (1 + a1 * S) / (1 + b1 * S)
    params = fit.fit_buffer(FREQUENCY, response)
    assert params["buffer_b2"] == 0.0
    assert relative(params["buffer_b1"], b1) < 0.01
    assert relative(params["buffer_a1"], a1) < 0.01


def test_buffer_with_a_large_negative_b2_fails():
    # b2 = -0.3 b1^2 is no small error on one pole, so the fit must not fall back
    b1 = 7.4e-9
    response = 1.0 / (1 + b1 * S - 0.3 * b1 ** 2 * S ** 2)
    with pytest.raises(fit.FitError):
        fit.fit_buffer(FREQUENCY, response)


def test_buffer_that_is_not_a_follower_fails():
    with pytest.raises(fit.FitError):
        fit.fit_buffer(FREQUENCY, 2.0 / (1 + 1e-8 * S))
    with pytest.raises(fit.FitError):
        fit.fit_buffer(FREQUENCY, 1.0 / (1 - 1e-8 * S))


def test_power_down():
    params = fit.power_down({"standby_a": 1.6e-9, "standby_ohm": 815.0, "other": 1.0})
    assert params == {"standby_current": 1.6e-9, "standby_resistance": 815.0}


@pytest.mark.parametrize("figures", [{"standby_a": 1.6e-9}, {"standby_a": -1e-12, "standby_ohm": 815.0},
                                     {"standby_a": 1.6e-9, "standby_ohm": 0.0},
                                     {"standby_a": float("nan"), "standby_ohm": 815.0},
                                     {"standby_a": 1.6e-9, "standby_ohm": float("inf")}])
def test_power_down_refuses_garbled_figures(figures):
    with pytest.raises(fit.FitError):
        fit.power_down(figures)


def test_noise_white_and_flicker():
    white, flicker = 2.5e-16, 1.8e-11
    density = np.sqrt(white + flicker / FREQUENCY)
    found_white, found_flicker = fit.fit_noise(FREQUENCY, density)
    assert relative(found_white, white) < 1e-6
    assert relative(found_flicker, flicker) < 1e-6


def test_noise_without_samples_fails():
    with pytest.raises(fit.FitError):
        fit.fit_noise([1e7, 2e7], [1e-8, 1e-8])


def test_swing_ends_in_either_order():
    assert fit.swing_ends([0.8, 1.7, 0.01]) == (0.01, 1.7)
    assert fit.swing_ends([0.01, 1.7, 0.8]) == (0.01, 1.7)
    with pytest.raises(fit.FitError):
        fit.swing_ends([0.1, float("nan"), 0.2])


# ----------------------------------------------------------------------------
# Loop, wires and card
# ----------------------------------------------------------------------------

LOOP = dict(CORE, cin_core=0.3e-12, cin_network=20e-15, rsense=500.0, cin_buffer=0.13e-12,
            rf_high=200e3, cf_high=0.3e-12, rsw_high=1e3, cco_high=40e-15,
            rf_low=20e3, cf_low=0.9e-12, rsw_low=0.15e3, cco_low=100e-15)


def dc_gain(elements, source, probe):
    """Voltage at probe per ampere into source, by nodal analysis of the resistors and VCCSs."""
    nodes = sorted({node for element in elements for node in element[1:-1]
                    if isinstance(node, str) and node != "0"})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))

    def stamp(row, column, value):
        if row != "0" and column != "0":
            matrix[index[row], index[column]] += value

    for element in elements:
        if element[0] == "R":
            _, a, b, ohms = element
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                stamp(row, column, sign / ohms)
        elif element[0] == "G":
            _, plus, minus, control_plus, control_minus, gm = element
            for row, column, sign in ((plus, control_plus, 1), (plus, control_minus, -1),
                                      (minus, control_plus, -1), (minus, control_minus, 1)):
                stamp(row, column, sign * gm)
    current = np.zeros(len(nodes))
    current[index[source]] = 1.0
    return np.linalg.solve(matrix, current)[index[probe]]


@pytest.mark.parametrize("range_name, rf, tau1", [("high", 200e3, 1.5e-9), ("low", 20e3, 1.5e-9), ("high", 200e3, 0.0)])
def test_closed_loop_holds_the_transimpedance(range_name, rf, tau1):
    # Current into IIN pulls the output down by R_F, since drawn current raises it.
    elements = fit.closed_loop_elements(dict(LOOP, tau1=tau1), range_name)
    assert relative(-dc_gain(elements, "iin", "sense"), rf) < 0.01


def test_cascade_multiplies_denominators():
    # (1 + 2s + 3s^2)(1 + 5s + 7s^2) = 1 + 7s + 20s^2 + ...
    assert fit.cascade((2.0, 3.0), (5.0, 7.0)) == (7.0, 20.0)
    assert fit.cascade((5.0, 7.0), (2.0, 3.0)) == (7.0, 20.0)


def test_wire_capacitance(tmp_path):
    path = write(tmp_path / "wiring.spice", "* generated\n.subckt holis_top_wiring vdd vss iin en\n"
                 "cground_iin iin vss 5.000f\ncground_en en vss 20.0f\nciin_en iin en 0.200f\n"
                 ".ends holis_top_wiring\nc1 a b 1p\n")
    wires = fit.wire_capacitance(path)
    assert wires["iin"] == pytest.approx(5.2e-15, rel=1e-12)
    assert wires["en"] == pytest.approx(20.2e-15, rel=1e-12)
    assert "a" not in wires
    with pytest.raises(fit.FitError):
        fit.wire_capacitance(tmp_path / "none.spice")
    garbled = write(tmp_path / "garbled.spice", ".subckt holis_top_wiring iin vss\ncground_iin iin 5f\n.ends\n")
    with pytest.raises(fit.FitError):
        fit.wire_capacitance(garbled)
    other = write(tmp_path / "other.spice", ".subckt holis_top iin vss\nc1 iin vss 5f\n.ends\n")
    with pytest.raises(fit.FitError):
        fit.wire_capacitance(other)


def test_model_card():
    assert fit.model_card("m", {"r1": 1.5e6, "gm1": 7e-4}) == ".model m holis gm1=0.0007 r1=1.5e+06\n"

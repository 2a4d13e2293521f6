# ============================================================================
# test_net_caps.py    known-answer tests of the wiring capacitance sums
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import net_caps  # noqa: E402
from net_caps import NetlistError  # noqa: E402

NETLIST = """\
* two wiring capacitors and a device
.subckt holis_core vdd vss inp inn out
X0 fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
Cw0 inp tail 3e-15
Cw1 inn tail 1.2e-14
C2 inp out 4f
.ends
"""


def totals_of(lines):
    found, _ = net_caps.capacitors(lines)
    return net_caps.net_totals(found)


def test_sums_each_net_in_femtofarads():
    totals = totals_of(NETLIST.splitlines())
    assert totals["inp"] == pytest.approx(7.0)
    assert totals["inn"] == pytest.approx(12.0)
    assert totals["tail"] == pytest.approx(15.0)
    assert totals["out"] == pytest.approx(4.0)
    assert "fold_n" not in totals


# A 10 um square MIM has 40 um of perimeter, so 19.2 fF of plate edge.
MIM = "X5 fold_p out sky130_fd_pr__cap_mim_m3_1 l=10 w=10"


def test_mim_plate_edge_is_left_out():
    found, left_out = net_caps.capacitors([MIM, "C0 fold_p out 1.82e-14", "C1 out fold_p 1f",
                                           "C2 fold_p vss 3f"])
    totals = net_caps.net_totals(found)
    assert totals["fold_p"] == pytest.approx(3.0)
    assert "out" not in totals
    assert left_out == {frozenset(("fold_p", "out")): pytest.approx(19.2)}


@pytest.mark.parametrize("lines", [[MIM, "C0 fold_p out 5e-14"], ["C0 out fold_p 5e-14", MIM]])
def test_coupling_beyond_the_plate_edge_is_wiring(lines):
    """A shield on one plate net under the other's plate adds to the edge."""
    found, left_out = net_caps.capacitors(lines)
    totals = net_caps.net_totals(found)
    assert totals["out"] == pytest.approx(30.8)
    assert totals["fold_p"] == pytest.approx(30.8)
    assert left_out[frozenset(("fold_p", "out"))] == pytest.approx(19.2)


def test_edges_of_parallel_squares_add_up():
    squares = [f"X{index} sink_right out sky130_fd_pr__cap_mim_m3_1 w=28 l=28" for index in range(3)]
    found, left_out = net_caps.capacitors(squares + ["C0 sink_right out 170f"])
    assert left_out[frozenset(("sink_right", "out"))] == pytest.approx(3 * 0.48 * 112)
    assert net_caps.net_totals(found)["out"] == pytest.approx(170 - 3 * 0.48 * 112)


def test_mim_without_sizes_fails():
    with pytest.raises(NetlistError):
        net_caps.capacitors(["X5 fold_p out sky130_fd_pr__cap_mim_m3_1", "C0 fold_p out 1f"])


def test_report_without_a_coupled_decoder_net():
    rows = net_caps.report("holis_feedback", {"iin": 15.0}, {"fh": 0.2})
    assert ("any decoder net to iin", 0.5, 0.0, "within") in rows


def test_matching_is_the_same_in_both_orders():
    totals = {"inp": 7.0, "inn": 12.0}
    assert net_caps.mismatch(totals, "inp", "inn") == pytest.approx(5.0)
    assert net_caps.mismatch(totals, "inn", "inp") == pytest.approx(5.0)


def test_report_marks_a_net_over_its_budget():
    rows = {row[0]: row for row in net_caps.report("holis_core", {"inp": 10.5, "inn": 9.5, "out": 29.0})}
    assert rows["inp"][3] == "over"
    assert rows["inn"][3] == "within"
    assert rows["out"][3] == "within"
    assert rows["inp - inn"][2] == pytest.approx(1.0)
    assert rows["x"][2] == 0.0


def test_coupling_to_the_victim_in_either_order():
    lines = ["C0 iin range_bar 0.3f", "C1 low_gate_n iin 0.7f", "C2 fh vss 2f", "C3 iin low_gate_n 0.1f"]
    coupled = net_caps.coupling(net_caps.capacitors(lines)[0], "iin")
    assert coupled == pytest.approx({"range_bar": 0.3, "low_gate_n": 0.8})


def test_report_marks_a_decoder_net_coupled_over_its_limit():
    totals = {"iin": 39.0, "fh": 120.0, "fl": 20.0}
    rows = {row[0]: row for row in net_caps.report("holis_feedback", totals,
                                                    {"low_gate_n": 0.8, "range_bar": 0.3, "sense": 5.0,
                                                     "high_tap9": 3.0})}
    assert rows["iin"][3] == "within"
    assert rows["fh"][3] == "over"
    assert rows["low_gate_n to iin"][3] == "over"
    assert rows["range_bar to iin"][3] == "within"
    assert "sense to iin" not in rows
    assert "high_tap9 to iin" not in rows


def test_feedback_report_without_coupling_fails():
    with pytest.raises(NetlistError):
        net_caps.report("holis_feedback", {"iin": 1.0})


def test_unknown_cell_fails():
    with pytest.raises(NetlistError):
        net_caps.report("nokit_cell", {"inp": 1.0})


@pytest.mark.parametrize("line", ["Cw0 inp tail", "Cw0 inp tail 3e-15x", "Cw0 inp tail -3e-15"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(NetlistError):
        net_caps.capacitors([line])


def test_netlist_without_capacitors_fails():
    with pytest.raises(NetlistError):
        net_caps.capacitors(["X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        net_caps.main("holis_core", tmp_path / "missing.spice")

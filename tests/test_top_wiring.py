# ============================================================================
# test_top_wiring.py    known-answer tests of the macro wiring generator
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import top_wiring  # noqa: E402
from net_caps import NetlistError  # noqa: E402

# One leaf, xleaf, whose ports a_in and a_en are the top's iin and en.
TOP = """\
.subckt small vdd vss iin en
xleaf vdd vss iin en leaf
.ends
"""

LEAF = """\
.subckt leaf vdd vss a_in a_en
X0 a a_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a_in vss 6f
C1 a vss 4e-15
C2 a_in a 1f
.ends
"""

# The macro adds 4 fF from iin to ground, 0.3 fF from iin to en, 5 fF
# from en to ground and 1 fF from iin to the leaf's inner net a.
MACRO = """\
.subckt small vdd vss iin en
X0 xleaf_a iin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 iin vss 1e-14
C1 iin en 3e-16
C2 en vss 5e-15
C3 iin xleaf_a 2e-15
C4 xleaf_a vss 4e-15
.ends
"""


def write(path, text):
    path.write_text(text)
    return str(path)


def build(tmp_path, macro=MACRO, leaf=LEAF, top=TOP):
    return top_wiring.wiring(write(tmp_path / "top.spice", top), write(tmp_path / "macro.spice", macro),
                             [write(tmp_path / "leaf.spice", leaf)])


def test_known_answer(tmp_path):
    nets, ground, coupled, left_out = build(tmp_path)
    assert nets == ["vdd", "vss", "iin", "en"]
    assert ground["iin"] == pytest.approx(5.0)
    assert ground["en"] == pytest.approx(5.0)
    assert coupled == {("iin", "en"): pytest.approx(0.3)}
    assert left_out == pytest.approx(0.0)


def test_coupling_kept_between_the_right_ports(tmp_path):
    nets, ground, coupled, left_out = build(tmp_path)
    text = top_wiring.subcircuit(nets, ground, coupled, left_out, ["macro.spice"])
    lines = [line.split() for line in text.splitlines() if line[:1] == "c"]
    assert ["ciin_en", "iin", "en", "0.300f"] in lines
    assert ["cground_iin", "iin", "vss", "5.000f"] in lines
    assert ["cground_en", "en", "vss", "5.000f"] in lines
    assert len(lines) == 3
    assert text.splitlines()[9] == ".subckt holis_top_wiring vdd vss iin en"


def test_swapped_leaf_ports_move_the_answer(tmp_path):
    swapped = TOP.replace("xleaf vdd vss iin en leaf", "xleaf vdd vss en iin leaf")
    _, ground, _, _ = build(tmp_path, top=swapped)
    assert ground["iin"] != pytest.approx(5.0)
    assert ground["en"] != pytest.approx(5.0)


def test_doubled_leaf_is_seen(tmp_path):
    doubled = LEAF.replace("C0 a_in vss 6f", "C0 a_in vss 12f")
    nets, ground, coupled, left_out = build(tmp_path, leaf=doubled)
    assert ground["iin"] == pytest.approx(-1.0)
    with pytest.raises(NetlistError):
        top_wiring.subcircuit(nets, ground, coupled, left_out, ["macro.spice"])


def test_inner_changes_left_out(tmp_path):
    shielded = MACRO.replace("C4 xleaf_a vss 4e-15", "C4 xleaf_a vss 3e-15")
    _, ground, _, left_out = build(tmp_path, macro=shielded)
    assert left_out == pytest.approx(-1.0)
    assert ground["iin"] == pytest.approx(5.0)


def test_report_in_both_orders():
    ground = {"iin": 5.0, "out": 10.0}
    for key in (("iin", "en"), ("en", "iin")):
        rows = {row[0]: row for row in top_wiring.report(ground, {key: 0.3})}
        assert rows["en to iin"][2] == pytest.approx(0.3)
        assert rows["en to iin"][3] == "over"
        assert rows["iin"][2] == pytest.approx(5.3)
        assert rows["range to iin"][2] == 0.0
    rows = {row[0]: row for row in top_wiring.report({"out": 31.0, "iin": 19.0}, {})}
    assert rows["out"][3] == "over"
    assert rows["iin"][3] == "within"


@pytest.mark.parametrize("macro", [
    MACRO.replace("C1 iin en 3e-16", "C1 iin en"),
    MACRO.replace("C1 iin en 3e-16", "C1 iin en 3x"),
    MACRO.replace(".subckt small vdd vss iin en\n", ""),
    ".subckt small vdd vss iin en\n.ends\n",
])
def test_garbled_macro_fails(tmp_path, macro):
    with pytest.raises(NetlistError):
        build(tmp_path, macro=macro)


def test_missing_files_fail(tmp_path):
    top = write(tmp_path / "top.spice", TOP)
    macro = write(tmp_path / "macro.spice", MACRO)
    with pytest.raises(NetlistError):
        top_wiring.wiring(top, str(tmp_path / "none.spice"), [write(tmp_path / "leaf.spice", LEAF)])
    with pytest.raises(NetlistError):
        top_wiring.wiring(top, macro, [str(tmp_path / "none.spice")])
    with pytest.raises(NetlistError):
        top_wiring.wiring(top, macro, [])


def test_leaf_with_wrong_port_count_fails(tmp_path):
    with pytest.raises(NetlistError):
        build(tmp_path, top=TOP.replace("xleaf vdd vss iin en leaf", "xleaf vdd vss iin leaf"))

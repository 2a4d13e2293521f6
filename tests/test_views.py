# ============================================================================
# test_views.py    symbol pins and bench-side top against holis_top
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from post import joined_lines as joined  # noqa: E402
LEAVES = ("xbias", "xcore", "xfeedback", "xbuffer")
CHOP_LEAVES = ("xbias", "xclock", "xcore", "xfeedback", "xbuffer")


def symbol_pins(text):
    """Pin names of an xschem symbol in the order they are written."""
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            match = re.search(r"\bname=(\S+?)[\s}]", line)
            if not match:
                raise ValueError(f"pin without a name: {line}")
            pins.append(match.group(1))
    if not pins:
        raise ValueError("no pin in the symbol")
    return pins


def subckt_ports(text, name):
    for line in joined(text):
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise ValueError(f"no .subckt {name}")


def pin_mismatch(pins, ports):
    """What differs between a symbol's pins and a subcircuit's ports, or ''."""
    missing = [port for port in ports if port not in pins]
    extra = [pin for pin in pins if pin not in ports]
    if missing or extra:
        return f"missing {missing}, extra {extra}"
    if pins != ports:
        return f"order {pins} against {ports}"
    return ""


def instance_lines(text, names):
    """Each named instance line with its whitespace collapsed."""
    lines = {}
    for line in joined(text):
        fields = line.split()
        if fields and fields[0] in names:
            lines[fields[0]] = " ".join(fields)
    return lines


# ----------------------------------------------------------------------------
# The views themselves
# ----------------------------------------------------------------------------

def test_symbol_pins_follow_the_subcircuit():
    pins = symbol_pins((ROOT / "symbols" / "holis_top.sym").read_text())
    ports = subckt_ports((ROOT / "circuits" / "holis_top.spice").read_text(), "holis_top")
    assert pin_mismatch(pins, ports) == ""


def test_bench_top_has_the_integrators_leaves():
    top = instance_lines((ROOT / "circuits" / "holis_top.spice").read_text(), LEAVES)
    wired = instance_lines((ROOT / "benches" / "holis_top_wired.spice").read_text(), LEAVES)
    assert set(top) == set(LEAVES)
    assert wired == top
    ports = subckt_ports((ROOT / "circuits" / "holis_top.spice").read_text(), "holis_top")
    assert subckt_ports((ROOT / "benches" / "holis_top_wired.spice").read_text(), "holis_top_wired") == ports


@pytest.mark.parametrize("top", ["holis_top", "holis_chop_top"])
def test_wiring_instance_matches_its_subcircuit(top):
    wiring = subckt_ports((ROOT / "benches" / f"{top}_wiring.spice").read_text(), f"{top}_wiring")
    wired = (ROOT / "benches" / f"{top}_wired.spice").read_text()
    line = next(line.split() for line in joined(wired) if line.startswith("xwiring"))
    assert line[1:-1] == wiring
    assert line[-1] == f"{top}_wiring"


def test_chopped_bench_top_has_the_integrators_leaves():
    top = instance_lines((ROOT / "circuits" / "holis_chop_top.spice").read_text(), CHOP_LEAVES)
    wired = instance_lines((ROOT / "benches" / "holis_chop_top_wired.spice").read_text(), CHOP_LEAVES)
    assert set(top) == set(CHOP_LEAVES)
    assert wired == top
    ports = subckt_ports((ROOT / "circuits" / "holis_chop_top.spice").read_text(), "holis_chop_top")
    assert ports == ["vdd", "vss", "iin", "vref", "ibias", "range", "en", "chop", "out"]
    assert subckt_ports((ROOT / "benches" / "holis_chop_top_wired.spice").read_text(), "holis_chop_top_wired") == ports


def test_continuation_lines_are_read():
    text = ".subckt small a b\n+ c d\nxone a b\n+ c leaf\n.ends\n"
    assert subckt_ports(text, "small") == ["a", "b", "c", "d"]
    assert instance_lines(text, ("xone",)) == {"xone": "xone a b c leaf"}


# ----------------------------------------------------------------------------
# The comparisons
# ----------------------------------------------------------------------------

PORTS = ["vdd", "vss", "iin", "out"]


@pytest.mark.parametrize("pins", [
    ["vdd", "vss", "iin"],
    ["vdd", "vss", "iin", "out", "en"],
    ["vdd", "vss", "out", "iin"],
    ["vss", "vdd", "iin", "out"],
])
def test_pin_mismatch_is_found(pins):
    assert pin_mismatch(pins, PORTS) != ""
    assert pin_mismatch(PORTS, pins) != ""


def test_pin_names_read_in_order():
    text = "v {}\nB 5 0 0 1 1 {name=b dir=in}\nL 4 0 0 1 1 {}\nB 5 0 0 1 1 {name=a}\n"
    assert symbol_pins(text) == ["b", "a"]
    with pytest.raises(ValueError):
        symbol_pins("v {}\nL 4 0 0 1 1 {}\n")
    with pytest.raises(ValueError):
        symbol_pins("B 5 0 0 1 1 {dir=in}\n")


def test_instance_lines_differ_on_a_swapped_net():
    top = "xcore vdd vss vref iin core_out holis_core\n"
    assert instance_lines(top, LEAVES) != instance_lines(top.replace("vref iin", "iin vref"), LEAVES)
    assert instance_lines(top, LEAVES) == instance_lines(top.replace(" ", "   "), LEAVES)
    with pytest.raises(ValueError):
        subckt_ports(top, "holis_top")

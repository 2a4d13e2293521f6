# ============================================================================
# test_views.py    symbol pins and bench-side top against holis_top
# ============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("xbias", "xcore", "xfeedback", "xbuffer")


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
    for line in text.splitlines():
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
    for line in text.splitlines():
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


def test_wiring_instance_matches_its_subcircuit():
    wiring = subckt_ports((ROOT / "benches" / "holis_top_wiring.spice").read_text(), "holis_top_wiring")
    wired = (ROOT / "benches" / "holis_top_wired.spice").read_text()
    line = next(line.split() for line in wired.splitlines() if line.startswith("xwiring"))
    assert line[1:-1] == wiring
    assert line[-1] == "holis_top_wiring"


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

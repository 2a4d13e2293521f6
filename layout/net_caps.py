# ============================================================================
# net_caps.py    extracted wiring capacitance against the plan's limits
# ============================================================================

import sys

# Wiring capacitance per net in fF, matched pairs with their largest
# difference, and nets that may couple at most a given amount to one victim.
# Coupling nets are named by prefix.
LIMITS = {
    "holis_core": {
        "nets": {"inp": 10, "inn": 10, "x": 15, "mirror": 15,
                 "fold_p": 25, "fold_n": 25, "src_p": 25, "src_n": 25,
                 "tail": 200, "out": 30},
        "matched": [("inp", "inn", 2), ("fold_p", "fold_n", 5)],
    },
    "holis_feedback": {
        "nets": {"iin": 40, "fh": 100, "fl": 100},
        "coupled": ("iin", ("range", "en", "high_gate", "high_select", "high_en", "low_gate",
                            "low_select", "low_en", "nand_mid", "nor_mid"), 0.5),
    },
    "holis_buffer": {
        "nets": {"inp": 20, "out": 40},
    },
    "holis_bias": {
        "nets": {},
    },
}

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}

# plate-edge coupling of cap_mim_m3_1, measured on the drawn core
EDGE_FF_PER_UM = 0.48


class NetlistError(ValueError):
    pass


def farads(text):
    try:
        return float(text)
    except ValueError:
        pass
    if text and text[-1].lower() in SUFFIX:
        try:
            return float(text[:-1]) * SUFFIX[text[-1].lower()]
        except ValueError:
            pass
    raise NetlistError(f"unreadable capacitance {text!r}")


def mim_edges(lines):
    """Plate-edge coupling in fF that each pair of MIM plate nets may carry.

    Magic extracts the coupling between a MIM capacitor's two plates at
    their edge as a capacitor between the plate nets, EDGE_FF_PER_UM times
    the perimeter (HOLIS architecture, section 12).
    """
    edges = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if line[:1] not in ("X", "x") or len(fields) < 4 or "cap_mim" not in fields[3]:
            continue
        sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        try:
            perimeter = 2 * (float(sizes["w"]) + float(sizes["l"]))
        except (KeyError, ValueError):
            raise NetlistError(f"line {number}: MIM capacitor without w and l") from None
        pair = frozenset(fields[1:3])
        edges[pair] = edges.get(pair, 0.0) + EDGE_FF_PER_UM * perimeter
    return edges


def capacitor_lines(lines):
    """(first net, second net, fF) of each capacitor line of a netlist."""
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"line {number}: capacitor without two nets and a value")
        value = farads(fields[3]) * 1e15
        if value < 0:
            raise NetlistError(f"line {number}: negative capacitance")
        yield fields[1], fields[2], value


def capacitors(lines):
    """Wiring capacitors of a netlist as (first net, second net, fF), and what was left out.

    Between the two plate nets of a MIM capacitor, up to the capacitor's own
    edge coupling is left out, since it belongs to the capacitor; anything
    beyond that, such as a shield under a plate, is wiring. The second
    value maps each such pair to the fF left out.
    """
    lines = list(lines)
    edges = mim_edges(lines)
    between = {}
    found = []
    for first, second, value in capacitor_lines(lines):
        pair = frozenset((first, second))
        if pair in edges:
            between[pair] = between.get(pair, 0.0) + value
        else:
            found.append((first, second, value))
    if not found and not between:
        raise NetlistError("no capacitor in the netlist")
    left_out = {}
    for pair, value in between.items():
        left_out[pair] = min(value, edges[pair])
        if value > edges[pair]:
            first, second = sorted(pair)
            found.append((first, second, value - edges[pair]))
    return found, left_out


def net_totals(found):
    """Sum each net's wiring capacitors, in fF."""
    totals = {}
    for first, second, value in found:
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def coupling(found, victim):
    """Capacitance in fF from every other net to the victim."""
    coupled = {}
    for first, second, value in found:
        if victim in (first, second) and first != second:
            other = second if first == victim else first
            coupled[other] = coupled.get(other, 0.0) + value
    return coupled


def mismatch(totals, first, second):
    return abs(totals.get(first, 0.0) - totals.get(second, 0.0))


def report(cell, totals, coupled=None):
    """Rows of (item, limit, extracted, verdict) for one block."""
    if cell not in LIMITS:
        raise NetlistError(f"no limits for cell {cell!r}")
    limits = LIMITS[cell]
    rows = []
    for net, limit in limits["nets"].items():
        value = totals.get(net, 0.0)
        rows.append((net, limit, value, "over" if value > limit else "within"))
    for first, second, limit in limits.get("matched", []):
        value = mismatch(totals, first, second)
        rows.append((f"{first} - {second}", limit, value, "over" if value > limit else "within"))
    if "coupled" in limits:
        victim, prefixes, limit = limits["coupled"]
        if coupled is None:
            raise NetlistError(f"{cell}: coupling to {victim} not given")
        aggressors = [(net, value) for net, value in sorted(coupled.items()) if net.startswith(prefixes)]
        for net, value in aggressors:
            rows.append((f"{net} to {victim}", limit, value, "over" if value > limit else "within"))
        if not aggressors:
            rows.append((f"any decoder net to {victim}", limit, 0.0, "within"))
    return rows


def main(cell, path):
    with open(path) as netlist:
        found, left_out = capacitors(netlist)
    totals = net_totals(found)
    coupled = None
    if "coupled" in LIMITS.get(cell, {}):
        coupled = coupling(found, LIMITS[cell]["coupled"][0])
    print(f"{'net':24s} {'limit_fF':>9s} {'extracted_fF':>13s}")
    for net, limit, value, status in report(cell, totals, coupled):
        print(f"{net:24s} {limit:9.1f} {value:13.2f}  {status}")
    for pair, value in sorted(left_out.items(), key=lambda item: sorted(item[0])):
        print(f"left out as MIM plate-edge coupling: {' - '.join(sorted(pair))} {value:.2f} fF")
    print("all nets, largest first:")
    for net, value in sorted(totals.items(), key=lambda item: -item[1])[:12]:
        print(f"  {net:22s} {value:10.2f}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

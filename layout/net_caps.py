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


def capacitors(lines, plate_coupling=None):
    """Each wiring capacitor of a netlist as (first net, second net, fF).

    Coupling between the two plates of a MIM capacitor, which Magic extracts
    at the plate edge, belongs to the capacitor and is left out. When a dict
    is given as plate_coupling, it collects what was left out, per pair.
    """
    lines = list(lines)
    plates = set()
    for line in lines:
        fields = line.split()
        if line[:1] in ("X", "x") and len(fields) >= 4 and "cap_mim" in fields[3]:
            plates.add(frozenset(fields[1:3]))
    found = []
    any_capacitor = False
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"line {number}: capacitor without two nets and a value")
        value = farads(fields[3]) * 1e15
        if value < 0:
            raise NetlistError(f"line {number}: negative capacitance")
        any_capacitor = True
        pair = frozenset(fields[1:3])
        if pair not in plates:
            found.append((fields[1], fields[2], value))
        elif plate_coupling is not None:
            plate_coupling[pair] = plate_coupling.get(pair, 0.0) + value
    if not any_capacitor:
        raise NetlistError("no capacitor in the netlist")
    return found


def net_totals(lines):
    """Sum each net's wiring capacitors, in fF, over the lines of a netlist."""
    totals = {}
    for first, second, value in capacitors(lines):
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def coupling(lines, victim):
    """Capacitance in fF from every other net to the victim."""
    found = {}
    for first, second, value in capacitors(lines):
        if victim in (first, second) and first != second:
            other = second if first == victim else first
            found[other] = found.get(other, 0.0) + value
    return found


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
        lines = netlist.readlines()
    totals = net_totals(lines)
    coupled = None
    if "coupled" in LIMITS.get(cell, {}):
        coupled = coupling(lines, LIMITS[cell]["coupled"][0])
    print(f"{'net':24s} {'limit_fF':>9s} {'extracted_fF':>13s}")
    for net, limit, value, status in report(cell, totals, coupled):
        print(f"{net:24s} {limit:9.1f} {value:13.2f}  {status}")
    plate_coupling = {}
    capacitors(lines, plate_coupling)
    for pair, value in sorted(plate_coupling.items(), key=lambda item: sorted(item[0])):
        print(f"left out, between the plates of a MIM: {' - '.join(sorted(pair))} {value:.2f} fF")
    print("all nets, largest first:")
    for net, value in sorted(totals.items(), key=lambda item: -item[1])[:12]:
        print(f"  {net:22s} {value:10.2f}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

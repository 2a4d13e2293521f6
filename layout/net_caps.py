# ============================================================================
# net_caps.py    extracted wiring capacitance of the core against its budget
# ============================================================================

import sys

# added capacitance per net in fF, and the matched pairs with their limit
BUDGET_FF = {
    "inp": 10, "inn": 10, "x": 15, "mirror": 15,
    "fold_p": 25, "fold_n": 25, "src_p": 25, "src_n": 25,
    "tail": 200, "out": 30,
}
MATCHED_FF = [("inp", "inn", 2), ("fold_p", "fold_n", 5)]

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


def net_totals(lines):
    """Sum each net's wiring capacitors, in fF, over the lines of a netlist.

    Coupling between the two plates of a MIM capacitor, which Magic extracts
    at the plate edge, belongs to the capacitor and is left out.
    """
    lines = list(lines)
    plates = set()
    for line in lines:
        fields = line.split()
        if line[:1] in ("X", "x") and len(fields) >= 4 and "cap_mim" in fields[3]:
            plates.add(frozenset(fields[1:3]))
    totals = {}
    found = False
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"line {number}: capacitor without two nets and a value")
        value = farads(fields[3]) * 1e15
        if value < 0:
            raise NetlistError(f"line {number}: negative capacitance")
        found = True
        if frozenset(fields[1:3]) in plates:
            continue
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not found:
        raise NetlistError("no capacitor in the netlist")
    return totals


def mismatch(totals, first, second):
    return abs(totals.get(first, 0.0) - totals.get(second, 0.0))


def report(totals):
    rows = []
    for net, limit in BUDGET_FF.items():
        value = totals.get(net, 0.0)
        rows.append((net, limit, value, "over" if value > limit else "within"))
    for first, second, limit in MATCHED_FF:
        value = mismatch(totals, first, second)
        rows.append((f"{first} - {second}", limit, value, "over" if value > limit else "within"))
    return rows


def main(path):
    with open(path) as netlist:
        totals = net_totals(netlist)
    print(f"{'net':16s} {'budget_fF':>10s} {'extracted_fF':>13s}")
    for net, limit, value, status in report(totals):
        print(f"{net:16s} {limit:10.0f} {value:13.1f}  {status}")


if __name__ == "__main__":
    main(sys.argv[1])

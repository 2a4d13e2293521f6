# ============================================================================
# top_wiring.py    macro wiring capacitance as a bench subcircuit
# ============================================================================

import os
import sys

from net_caps import NetlistError, capacitor_lines

GROUND = "vss"
ROUNDING_FF = 0.01                 # smaller differences are extraction noise

# Top-level wiring limits in fF (HOLIS architecture, section 13), and the
# nets that may couple at most a given amount to one victim
LIMITS = {"iin": 20, "core_out": 20, "sense": 20, "out": 30,
          "bias_p": 50, "bias_pc": 50, "bias_nc": 50, "bias_n": 50}
COUPLED = ("iin", ("range", "en", "out"), 0.2)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subckt_line(lines, what):
    for line in lines:
        fields = line.split()
        if fields[:1] == [".subckt"] or fields[:1] == [".SUBCKT"]:
            if len(fields) < 3:
                raise NetlistError(f"{what}: .subckt line without ports")
            return fields[1], fields[2:]
    raise NetlistError(f"{what}: no .subckt line")


def read_capacitors(lines, what):
    """Cell, ports and capacitance between each unordered pair of nets, in fF."""
    lines = list(lines)
    cell, ports = subckt_line(lines, what)
    pairs = {}
    try:
        for first, second, value in capacitor_lines(lines):
            pair = frozenset((first, second))
            pairs[pair] = pairs.get(pair, 0.0) + value
    except NetlistError as error:
        raise NetlistError(f"{what} {error}") from None
    if not pairs:
        raise NetlistError(f"{what}: no capacitor")
    return cell, ports, pairs


def read_instances(lines, what):
    """Ports of the top subcircuit and its instances as (name, cell, nets)."""
    lines = list(lines)
    _, ports = subckt_line(lines, what)
    instances = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1] in ("x", "X"):
            instances.append((fields[0], fields[-1], fields[1:-1]))
    if not instances:
        raise NetlistError(f"{what}: no instance")
    return ports, instances


def top_nets(ports, instances):
    """Ports first, then the inner nets in the order they appear."""
    nets = list(ports)
    for _, _, connected in instances:
        for net in connected:
            if net not in nets:
                nets.append(net)
    return nets


# ----------------------------------------------------------------------------
# Macro less its leaves
# ----------------------------------------------------------------------------

def leaf_net(instance, leaf_ports, connected, net):
    """A leaf net's name in the flattened macro (x1/n becomes x1_n)."""
    if net in leaf_ports:
        return connected[leaf_ports.index(net)]
    return f"{instance}_{net}"


def added_capacitance(macro, instances, leaves):
    """Capacitance of each pair in the macro beyond the leaves' own, in fF."""
    added = dict(macro)
    for name, cell, connected in instances:
        if cell not in leaves:
            raise NetlistError(f"no extracted netlist of {cell}")
        leaf_ports, pairs = leaves[cell]
        if len(leaf_ports) != len(connected):
            raise NetlistError(f"{name}: {len(connected)} nets for the {len(leaf_ports)} ports of {cell}")
        for pair, value in pairs.items():
            first, second = (sorted(pair) * 2)[:2]
            moved = frozenset(leaf_net(name, leaf_ports, connected, net) for net in (first, second))
            added[moved] = added.get(moved, 0.0) - value
    return added


def split(added, nets):
    """Ground capacitance of each net, coupling between nets, and what was left out.

    A pair of two top-level nets stays a coupling capacitor (or a capacitor
    to ground when one of them is VSS). A top-level net's coupling to a net
    inside a leaf has no port here, so it is lumped to ground. Pairs inside
    the leaves are left out and summed.
    """
    ground, coupled, left_out = {}, {}, 0.0
    for pair, value in added.items():
        members = sorted(pair)
        outer = [net for net in members if net in nets]
        if len(members) == 1:
            continue
        if len(outer) == 2 and GROUND in outer:
            net = outer[0] if outer[1] == GROUND else outer[1]
            ground[net] = ground.get(net, 0.0) + value
        elif len(outer) == 2:
            key = tuple(sorted(outer, key=nets.index))
            coupled[key] = coupled.get(key, 0.0) + value
        elif len(outer) == 1 and outer[0] != GROUND:
            ground[outer[0]] = ground.get(outer[0], 0.0) + value
        else:
            left_out += value
    return ground, coupled, left_out


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------

def subcircuit(nets, ground, coupled, left_out, sources):
    """Text of holis_top_wiring; fails on a capacitance that is negative."""
    for name, value in list(ground.items()) + [(" - ".join(key), value) for key, value in coupled.items()]:
        if value < -ROUNDING_FF:
            raise NetlistError(f"{name}: the macro has {-value:.3f} fF less than its leaves")
    lines = [
        "* " + "=" * 76,
        "* holis_top_wiring.spice    extracted top-level wiring of the macro",
        "* " + "=" * 76,
        "* Generated by layout/top_wiring.py (make top-wiring); do not edit.",
        f"* From {', '.join(sources)}.",
        "* Each value is the extracted macro's capacitance less the four leaves'",
        "* own. Coupling to nets inside a leaf is lumped to ground; changes",
        f"* between nets inside the leaves ({left_out:.2f} fF in all) are left out.",
        "",
        f".subckt holis_top_wiring {' '.join(nets)}",
    ]
    for net in nets:
        value = ground.get(net, 0.0)
        if net != GROUND and value >= ROUNDING_FF:
            lines.append(f"{'cground_' + net:20s} {net:10s} {GROUND:10s} {value:.3f}f")
    for (first, second), value in sorted(coupled.items(), key=lambda item: (nets.index(item[0][0]), nets.index(item[0][1]))):
        if value >= ROUNDING_FF:
            lines.append(f"{'c' + first + '_' + second:20s} {first:10s} {second:10s} {value:.3f}f")
    lines += [".ends holis_top_wiring", ""]
    return "\n".join(lines)


def net_totals(ground, coupled):
    """Each net's top-level wiring in fF: to ground plus every coupling."""
    totals = dict(ground)
    for pair, value in coupled.items():
        for net in pair:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def report(ground, coupled):
    """Rows of (item, limit, extracted, verdict) against the plan's limits."""
    totals = net_totals(ground, coupled)
    rows = []
    for net, limit in LIMITS.items():
        value = totals.get(net, 0.0)
        rows.append((net, limit, value, "over" if value > limit else "within"))
    victim, aggressors, limit = COUPLED
    for net in aggressors:
        value = coupled.get((victim, net), 0.0) + coupled.get((net, victim), 0.0)
        rows.append((f"{net} to {victim}", limit, value, "over" if value > limit else "within"))
    return rows


def read(path, reader):
    if not os.path.isfile(path):
        raise NetlistError(f"no file {path}")
    with open(path) as stream:
        return reader(stream, os.path.basename(path))


def wiring(schematic, macro_path, leaf_paths):
    """Nets, ground capacitance, coupling and what was left out, from the files."""
    ports, instances = read(schematic, read_instances)
    nets = top_nets(ports, instances)
    _, _, macro = read(macro_path, read_capacitors)
    leaves = {}
    for path in leaf_paths:
        cell, ports, pairs = read(path, read_capacitors)
        leaves[cell] = (ports, pairs)
    return (nets,) + split(added_capacitance(macro, instances, leaves), nets)


def main(arguments):
    if arguments[:1] == ["--report"]:
        if len(arguments) < 4:
            raise NetlistError("usage: top_wiring.py --report SCHEMATIC MACRO LEAF...")
        _, ground, coupled, _ = wiring(arguments[1], arguments[2], arguments[3:])
        print(f"{'net':24s} {'limit_fF':>9s} {'extracted_fF':>13s}")
        for item, limit, value, status in report(ground, coupled):
            print(f"{item:24s} {limit:9.1f} {value:13.3f}  {status}")
        return
    if len(arguments) < 4:
        raise NetlistError("usage: top_wiring.py SCHEMATIC MACRO LEAF... OUTPUT")
    schematic, macro_path, leaf_paths, output = arguments[0], arguments[1], arguments[2:-1], arguments[-1]
    nets, ground, coupled, left_out = wiring(schematic, macro_path, leaf_paths)
    sources = [os.path.relpath(path) for path in [macro_path] + list(leaf_paths)]
    text = subcircuit(nets, ground, coupled, left_out, sources)
    with open(output, "w") as stream:
        stream.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError) as error:
        sys.exit(f"top_wiring: {error}")

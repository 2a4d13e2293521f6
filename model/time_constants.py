# ============================================================================
# time_constants.py    zero-value time constants of a linear circuit
# ============================================================================

import math
import numbers

import numpy as np

GROUND = "0"
ARITY = {"R": 4, "C": 4, "G": 6}


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------

def _check(elements):
    """Validate the element tuples and return the non-ground nodes in order of appearance."""
    nodes = []
    for number, element in enumerate(elements):
        kind = element[0] if isinstance(element, tuple) and element else None
        size = ARITY.get(kind)
        if size is None or len(element) not in (size, size + (kind == "C")):
            raise ValueError(f"element {number}: not an R, C or G tuple: {element!r}")
        terminals, value = element[1:size - 1], element[size - 1]
        if not all(isinstance(node, str) for node in terminals):
            raise ValueError(f"element {number}: node names must be strings")
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"element {number}: value is not a finite number")
        if kind != "G" and (value <= 0 or terminals[0] == terminals[1]):
            raise ValueError(f"element {number}: {kind} must be positive and between two nodes")
        nodes += [node for node in dict.fromkeys(terminals) if node != GROUND and node not in nodes]
    return nodes


def _check_dc_paths(elements, nodes):
    # A VCCS sensing its own output port is a conductance (diode-connected device)
    links = [element[1:3] for element in elements
             if element[0] == "R" or (element[0] == "G" and set(element[1:3]) == set(element[3:5]))]
    reached = {GROUND}
    grown = True
    while grown:
        grown = False
        for a, b in links:
            if (a in reached) != (b in reached):
                reached.update((a, b))
                grown = True
    floating = [node for node in nodes if node not in reached]
    if floating:
        raise ValueError(f"no DC path to ground from node {', '.join(floating)}")


def _network(elements):
    """Conductance and capacitance matrices, capacitor port incidences, values and labels."""
    elements = list(elements)
    nodes = _check(elements)
    _check_dc_paths(elements, nodes)
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    capacitance = np.zeros((len(nodes), len(nodes)))

    def stamp(matrix, row_plus, row_minus, column_plus, column_minus, value):
        for row, row_sign in ((row_plus, 1), (row_minus, -1)):
            for column, column_sign in ((column_plus, 1), (column_minus, -1)):
                if row != GROUND and column != GROUND:
                    matrix[index[row], index[column]] += row_sign * column_sign * value

    ports, values, labels = [], [], []
    for element in elements:
        kind, a, b = element[:3]
        if kind == "R":
            stamp(conductance, a, b, a, b, 1.0 / element[3])
        elif kind == "G":
            stamp(conductance, a, b, element[3], element[4], element[5])
        else:
            stamp(capacitance, a, b, a, b, element[3])
            ports.append([(node == a) - (node == b) for node in nodes])
            values.append(float(element[3]))
            labels.append(element[4] if len(element) == 5 else len(labels))
    ports = np.array(ports, float).reshape(len(values), len(nodes)).T
    return conductance, capacitance, ports, values, labels


def _solve(matrix, rhs):
    try:
        return np.linalg.solve(matrix, rhs)
    except np.linalg.LinAlgError:
        raise ValueError("singular network, a node or group of nodes has no DC path to ground") from None


def _port_resistances(matrix, ports):
    voltages = _solve(matrix, np.vstack([ports, np.zeros((len(matrix) - len(ports), ports.shape[1]))]))
    return np.einsum("ij,ij->j", ports, voltages[:len(ports)])


# ----------------------------------------------------------------------------
# Zero-value time constants
# ----------------------------------------------------------------------------

def open_circuit_resistances(elements):
    """Resistance at each capacitor port with every other capacitor open, in element order."""
    conductance, _, ports, _, _ = _network(elements)
    return [float(value) for value in _port_resistances(conductance, ports)]


def zero_value_coefficients(elements):
    """b1 and b2 of the denominator from open- and short-circuit time constants.

    b1 is the sum of the open-circuit time constants, as in the notes on
    open-circuit time-constant analysis after Gray and Meyer, chapter 7. b2
    sums, over every pair, one capacitor's open-circuit time constant times
    the other's with the first one shorted.
    """
    conductance, _, ports, values, labels = _network(elements)
    opens = _port_resistances(conductance, ports)
    constants = opens * np.array(values)
    size, count = len(conductance), len(values)

    # Short capacitor i exactly with a zero-volt source row. A large conductance would
    # only approximate the short and would worsen the conditioning of the solve.
    b2 = 0.0
    for i in range(count - 1):
        # A port with zero resistance makes the bordered matrix singular, and adds nothing
        if constants[i] == 0:
            continue
        bordered = np.zeros((size + 1, size + 1))
        bordered[:size, :size] = conductance
        bordered[:size, size] = ports[:, i]
        bordered[size, :size] = ports[:, i]
        shorted = _port_resistances(bordered, ports[:, i + 1:])
        b2 += float(constants[i] * np.dot(shorted, values[i + 1:]))

    breakdown = [(label, float(resistance), float(tau)) for label, resistance, tau in zip(labels, opens, constants)]
    return float(np.sum(constants)), b2, breakdown


# ----------------------------------------------------------------------------
# Exact coefficients and bandwidth
# ----------------------------------------------------------------------------

def exact_coefficients(elements):
    """b1 and b2 of det(G + sC) / det(G), from the invariants of G^-1 C."""
    conductance, capacitance, _, _, _ = _network(elements)
    product = _solve(conductance, capacitance)
    b1 = float(np.trace(product))
    return b1, float((b1 ** 2 - np.trace(product @ product)) / 2)


def bandwidth_estimates(b1, b2):
    """Dominant-pole, two-coefficient and exact -3 dB frequencies of 1 + b1 s + b2 s^2.

    The exact figure is the root of (1 - b2 w^2)^2 + (b1 w)^2 = 2, taken as
    w^2 = 2 / (d + sqrt(d^2 + 4 b2^2)) with d = b1^2 - 2 b2. That is the
    usual closed form with its numerator rationalised, so it keeps its
    precision when b2 is small and gives 1/b1 at b2 = 0.
    """
    for name, value in (("b1", b1), ("b2", b2)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if not b1 > 0:
        raise ValueError(f"b1 must be positive, got {b1}")
    if b2 < 0:
        raise ValueError(f"b2 must not be negative, got {b2}")
    spread = b1 ** 2 - 2 * b2

    # At or below zero the poles are complex with Q above 0.707 and the estimate means nothing
    two_coefficient = 1 / (2 * math.pi * math.sqrt(spread)) if spread > 0 else None

    omega = math.sqrt(2 / (spread + math.hypot(spread, 2 * b2)))
    return {"dominant_hz": 1 / (2 * math.pi * b1), "two_coefficient_hz": two_coefficient,
            "exact_hz": omega / (2 * math.pi)}

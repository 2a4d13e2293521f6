# ============================================================================
# fit.py    HOLIS model parameters from block simulations
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

# The wrdata reader of the benches serves the fit too
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError, read_rows  # noqa: E402


class FitError(Exception):
    pass


# Frequencies at which each block's small-signal values are read. Conductances
# and transconductances are flat well into the megahertz range, and the
# capacitances are read where their admittance stands clear of the
# conductances beside them.
LOW_HZ = 1e3
MID_HZ = 1e6
PHASE_HZ = 10e6

# The buffer is fitted up to four times the low range's bandwidth, above
# which its own resonance near 100 MHz no longer matters to the loop.
BUFFER_TOP_HZ = 40e6

# Largest -b2 / b1^2 that the buffer fit reads as one pole in its band
NEGLIGIBLE_B2 = 0.1


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_complex_table(path):
    """Read an ngspice wrdata file of complex vectors (wr_vecnames, wr_singlescale)."""
    try:
        header, data = read_rows(path)
    except MeasureError as error:
        raise FitError(str(error)) from None
    if len(header) < 3 or len(header) % 2 != 1:
        raise FitError(f"{path}: header is not a scale and pairs of columns")
    names = header[1::2]
    if names != header[2::2]:
        raise FitError(f"{path}: real and imaginary columns do not pair up")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequency must rise")
    table = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    return frequency, table


def column(table, name):
    if name not in table:
        raise FitError(f"no column {name}")
    return table[name]


def at(frequency, values, point):
    """Value at the sample nearest to point on a log scale, which must lie within 10 %."""
    index = int(np.argmin(np.abs(np.log(frequency / point))))
    if abs(frequency[index] / point - 1) > 0.1:
        raise FitError(f"no sample near {point:g} Hz")
    return values[index]


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def fit_core(frequency, from_input, into_x, into_out):
    """Two-stage core from its responses to the input voltage and to currents into X and OUT.

    Each argument is a pair (v_x, v_out) of complex arrays. The currents into
    X and OUT give the two-node impedance matrix, whose inverse holds every
    element. C_c returns from OUT to the source of the folding cascode, a
    node held near ground by the cascode's R_fold = 1/g_m, and the cascode
    carries the capacitor's current up into X without letting X drive it
    back. So Y11 = 1/R_1 + sC_1, -Y12 = sC_c / (1 + sC_c R_fold),
    Y22 + Y12 = 1/R_2 + sC_2 and Y21 = g_m2. The input response, times that
    matrix, is the first stage's current into X per volt.
    """
    def y_at(point):
        z = np.array([[at(frequency, into_x[0], point), at(frequency, into_out[0], point)],
                      [at(frequency, into_x[1], point), at(frequency, into_out[1], point)]])
        return np.linalg.inv(z)

    def stage_one(point):
        drive = np.array([at(frequency, from_input[0], point), at(frequency, from_input[1], point)])
        return (y_at(point) @ drive)[0]

    omega = 2 * math.pi * MID_HZ
    low, mid = y_at(LOW_HZ), y_at(MID_HZ)
    node_x_low, node_out_low = low[0, 0], low[1, 1] + low[0, 1]
    node_x_mid, node_out_mid = mid[0, 0], mid[1, 1] + mid[0, 1]
    compensation = 1 / -mid[0, 1]

    # The input raises OUT through a falling X, so its current into X is negative.
    gm1_low = -stage_one(LOW_HZ)
    gm1_fast = -stage_one(PHASE_HZ)
    tau_first = max(-math.atan2(gm1_fast.imag, gm1_fast.real), 0.0) / (2 * math.pi * PHASE_HZ)

    params = {
        "gm1":    gm1_low.real,
        "r1":     1 / node_x_low.real,
        "c1":     node_x_mid.imag / omega,
        "gm2":    low[1, 0].real,
        "r2":     1 / node_out_low.real,
        "c2":     node_out_mid.imag / omega,
        "cc":     -1 / (omega * compensation.imag),
        "rfold":  compensation.real,
        "tau1":   tau_first,
    }
    for name in ("gm1", "r1", "gm2", "r2", "cc", "rfold"):
        if not params[name] > 0:
            raise FitError(f"core: {name} = {params[name]:g} is not positive")
    for name in ("c1", "c2"):
        if params[name] < 0:
            raise FitError(f"core: {name} = {params[name]:g} is negative")
    return params


def input_capacitance(frequency, current, voltage=1.0):
    """Capacitance from the imaginary part of an admittance at the middle frequency."""
    admittance = at(frequency, current, MID_HZ) / voltage
    capacitance = admittance.imag / (2 * math.pi * MID_HZ)
    if capacitance <= 0:
        raise FitError(f"input capacitance {capacitance:g} F is not positive")
    return capacitance


# ----------------------------------------------------------------------------
# Feedback network
# ----------------------------------------------------------------------------

def fit_network(frequency, from_co, from_iin):
    """One range of the feedback network, as CO -R_sw- F -(R_F || C_F)- IIN with C at CO, F and IIN.

    from_co holds, with CO driven by 1 V and IIN held: "co" the current into
    the network at CO, "iin" the current that reaches IIN, and "node" the
    voltage of F. from_iin holds, with IIN driven by 1 V and CO held: "iin"
    the current into the network at IIN and "node" the voltage of F.
    """
    into_co, reach_iin, node = (column(from_co, name) for name in ("co", "iin", "node"))
    total = at(frequency, into_co, LOW_HZ).real
    share = at(frequency, node, LOW_HZ).real
    if not total > 0 or not 0 < share < 1:
        raise FitError(f"network: no resistive path (conductance {total:g} S, divider {share:g})")
    rf = share / total
    rsw = (1 - share) / total

    # C_F from the current through R_F || C_F per volt across it
    omega = 2 * math.pi * MID_HZ
    node_mid = at(frequency, node, MID_HZ)
    reach_mid = at(frequency, reach_iin, MID_HZ)
    branch = reach_mid / node_mid
    cf = branch.imag / omega

    # F and CO against ground, fitted as one at CO. The drawn network
    # couples CO to IIN through the idle branch, and F's share, taken from
    # the divider with IIN driven, then carries that coupling times
    # R_F / R_sw. R_sw C is under 0.1 ns, so the split does not matter.
    cco = (at(frequency, into_co, MID_HZ) - reach_mid).imag / omega

    node_back = at(frequency, column(from_iin, "node"), MID_HZ)
    into_iin = at(frequency, column(from_iin, "iin"), MID_HZ)
    cin = (into_iin - (1 - node_back) * branch).imag / omega

    params = {"rf": rf, "cf": cf, "rsw": rsw, "cco": cco, "cin": cin}
    for name, value in params.items():
        if value <= 0:
            raise FitError(f"network: {name} = {value:g} is not positive")
    return params


def idle_branch(frequency, voltage, rf, cf):
    """Node capacitance of the unselected branch, and the capacitance it adds to IIN.

    voltage is the branch node's response to IIN driven by 1 V. The node is
    loaded only by its open switches, so R_F || C_F and that load divide.
    """
    omega = 2 * math.pi * MID_HZ
    node = at(frequency, voltage, MID_HZ)
    branch = 1 / rf + 1j * omega * cf
    off = (branch * (1 - node) / node).imag / omega
    through = (branch * (1 - node)).imag / omega
    if off <= 0 or through <= 0:
        raise FitError(f"idle branch: node {off:g} F and load {through:g} F must be positive")
    return off, through


def sense_resistance(frequency, sense, node):
    """Sense switch from the drop across it per ampere into SENSE.

    The force switch is left out of the reading, because with its DC current
    its resistance seen from F differs from that seen from CO.
    """
    rsense = at(frequency, sense - node, LOW_HZ).real
    if not rsense > 0:
        raise FitError(f"sense switch {rsense:g} Ohm is not positive")
    return rsense


def series(first, second):
    return first * second / (first + second)


# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------

def fit_buffer(frequency, gain, top=BUFFER_TOP_HZ):
    """A, a1, b1 and b2 of A (1 + a1 s) / (1 + b1 s + b2 s^2), fitted from MID_HZ to top.

    H (1 + b1 s + b2 s^2) - A a1 s = A is linear in the three coefficients,
    so they come from one least-squares solve, each sample weighed by 1/|s|
    so that every decade counts the same.
    """
    dc = at(frequency, gain, LOW_HZ)
    if abs(dc.imag) > 1e-3 * abs(dc) or not 0.5 < dc.real < 1.5:
        raise FitError(f"buffer: DC gain {dc} is not near one")
    band = (frequency >= MID_HZ) & (frequency <= top)
    if np.count_nonzero(band) < 6:
        raise FitError("buffer: fewer than six samples in the fit band")
    s = 2j * math.pi * frequency[band]
    response = gain[band]
    weight = 1 / np.abs(s)
    target = (dc.real - response) * weight

    def solve(columns):
        matrix = np.column_stack(columns) * weight[:, None]
        return np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                               np.concatenate([target.real, target.imag]), rcond=None)[0]

    b1, b2, a1 = solve([response * s, response * s ** 2, -dc.real * s])

    # A well-damped buffer whose second pole lies above the band gives b2 at
    # or just below zero. Its response is then one pole and a zero. Only a
    # b2 term worth under a tenth of the b1 term at 1/b1 is taken for that;
    # a larger negative b2 is a shape that no stable pair of poles gives.
    if b1 > 0 and -NEGLIGIBLE_B2 * b1 ** 2 < b2 <= 0:
        b1, a1 = solve([response * s, -dc.real * s])
        b2 = 0.0
    if not (b1 > 0 and b2 >= 0):
        raise FitError(f"buffer: b1 {b1:g} and b2 {b2:g} give no stable pair of poles")
    return {"buffer_gain": dc.real, "buffer_a1": float(a1), "buffer_b1": float(b1), "buffer_b2": float(b2)}


# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------

def power_down(figures):
    """Standby supply current and OUT pull-down from the printed standby_a and standby_ohm."""
    for name in ("standby_a", "standby_ohm"):
        if name not in figures:
            raise FitError(f"power-down: no figure {name}")
    current, resistance = figures["standby_a"], figures["standby_ohm"]
    if not 0 <= current < math.inf:
        raise FitError(f"power-down: standby current {current:g} A is negative or not finite")
    if not 0 < resistance < math.inf:
        raise FitError(f"power-down: pull-down {resistance:g} Ohm is not positive")
    return {"standby_current": current, "standby_resistance": resistance}


# ----------------------------------------------------------------------------
# Noise and swing
# ----------------------------------------------------------------------------

def fit_noise(frequency, density, low=10.0, high=1e6):
    """White level (V^2/Hz) and flicker coefficient (V^2) of S = white + flicker / f.

    The fit is a least-squares one on S relative to itself, so each decade
    weighs the same.
    """
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise FitError("noise: fewer than four samples in the fit band")
    matrix = np.column_stack([np.ones(np.count_nonzero(band)), 1 / frequency[band]]) / power[band, None]
    white, flicker = np.linalg.lstsq(matrix, np.ones(np.count_nonzero(band)), rcond=None)[0]
    if white <= 0 or flicker < 0:
        raise FitError(f"noise: white {white:g} and flicker {flicker:g} do not fit the spectrum")
    return white, flicker


def swing_ends(output):
    output = np.asarray(output, float)
    if len(output) < 3 or not np.all(np.isfinite(output)):
        raise FitError("swing: no sweep")
    return float(output.min()), float(output.max())


# ----------------------------------------------------------------------------
# Wire estimates and the model card
# ----------------------------------------------------------------------------

def wire_capacitance(path):
    """Capacitance on each net of the holis_top_wiring subcircuit, in F.

    Every capacitor counts on both of its nets, because the model holds
    each net's load to ground and no coupling between nets.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12}
    wires = {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if fields[:2] == [".subckt", "holis_top_wiring"]:
            inside = True
            continue
        if not inside or not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".ends":
            break
        match = re.match(r"^([0-9.]+(?:e-?[0-9]+)?)([afp])$", fields[3] if len(fields) == 4 else "", re.I)
        if fields[0][:1].lower() != "c" or not match:
            raise FitError(f"{path} line {number}: not a capacitor of two nets and a value")
        value = float(match.group(1)) * scale[match.group(2).lower()]
        for net in fields[1:3]:
            wires[net.lower()] = wires.get(net.lower(), 0.0) + value
    if not inside:
        raise FitError(f"{path}: no subcircuit holis_top_wiring")
    return wires


def closed_loop_elements(params, range_name, sense_capacitance=3e-12, source_resistance=10e6):
    """Small-signal elements of the transimpedance loop in one range, for the time-constant sums.

    The buffer is left out, because it sits outside the loop and its own b1
    and b2 combine with the loop's as a product of denominators.
    """
    suffix = "_" + range_name
    if params["tau1"] > 0:
        lag = [("G", "0", "first", "iin", "0", 1.0),
               ("R", "first", "0", 1.0),
               ("C", "first", "0", params["tau1"], "lag")]
        control = "first"
    else:
        lag, control = [], "iin"
    return [
        ("R", "iin", "0", source_resistance),
        ("C", "iin", "0", sense_capacitance + params["cin_core"] + params["cin_network"], "c_in"),
        *lag,
        ("G", "0", "x", control, "0", params["gm1"]),
        ("R", "x", "0", params["r1"]),
        ("C", "x", "0", params["c1"], "c_1"),
        ("C", "co", "fold", params["cc"], "c_c"),
        ("R", "fold", "0", params["rfold"]),
        ("G", "0", "x", "fold", "0", 1 / params["rfold"]),
        ("G", "co", "0", "x", "0", params["gm2"]),
        ("R", "co", "0", params["r2"]),
        ("C", "co", "0", params["c2"] + params["cco" + suffix], "c_2"),
        ("R", "co", "node", params["rsw" + suffix]),
        ("R", "node", "iin", params["rf" + suffix]),
        ("C", "node", "iin", params["cf" + suffix], "c_f"),
        ("R", "node", "sense", params["rsense"]),
        ("C", "sense", "0", params["cin_buffer"], "c_buffer"),
    ]


def cascade(first, second):
    """b1 and b2 of the product of two denominators, each given as (b1, b2)."""
    return first[0] + second[0], first[1] + second[1] + first[0] * second[0]


def model_card(name, params):
    values = " ".join(f"{key}={value:.6g}" for key, value in sorted(params.items()))
    return f".model {name} holis {values}\n"

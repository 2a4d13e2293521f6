#!/usr/bin/env python3
# ============================================================================
# fit_model.py    HOLIS model fit and closed-loop comparison
# ============================================================================

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, bandwidth_3db, column, read_table, read_totals, run_ngspice  # noqa: E402
from model import fit  # noqa: E402
from model.time_constants import bandwidth_estimates, zero_value_coefficients  # noqa: E402

RANGES = {"high": 0, "low": 1}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_deck(folder, fragment, extra=(), replace=None):
    """Write the fragment as a deck under the corner's header and cells, and run it.

    The deck runs in its own folder, so the fragment's includes are taken
    from the project's root.
    """
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / "model" / fragment).read_text().splitlines()
    lines = [f".include {ROOT / line.split()[1]}" if line.startswith(".include ") else line for line in lines]
    body = "\n".join(lines[1:])
    for old, new in (replace or {}).items():
        if old not in body:
            raise BenchError(f"{fragment}: no line '{old}' to replace")
        body = body.replace(old, new)
    deck = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            *extra, body]
    path = folder / fragment
    path.write_text("\n".join(deck) + "\n")
    run_ngspice(path)
    return folder


def spectrum(path):
    table = read_table(path)
    return next(iter(table.values())), column(table, "inoise_spectrum")


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------

def fit_blocks(run):
    params = {}

    # core
    folder = run_deck(run / "core", "core.sp")
    scales, responses = [], []
    for name in ("core_input.txt", "core_x.txt", "core_out.txt"):
        scale, table = fit.read_complex_table(folder / name)
        if scales and (len(scale) != len(scales[0]) or any(abs(scale / scales[0] - 1) > 1e-9)):
            raise BenchError(f"{name}: frequencies differ from core_input.txt")
        scales.append(scale)
        responses.append((fit.column(table, "v(xcore.x)"), fit.column(table, "v(out)")))
    params.update(fit.fit_core(scales[0], *responses))
    scale, table = fit.read_complex_table(folder / "core_inn.txt")
    params["cin_core"] = fit.input_capacitance(scale, -fit.column(table, "i(vinn)"))
    swing = read_table(folder / "core_swing.txt")
    params["swing_low"], params["swing_high"] = fit.swing_ends(column(swing, "v(out)"))
    params["core_white"], params["core_flicker"] = fit.fit_noise(*spectrum(folder / "core_noise.txt"))
    supply = read_totals(folder / "core_current.txt")["core_a"]

    # feedback network, one range at a time
    nodes = {"high": "v(xfeedback.fh)", "low": "v(xfeedback.fl)"}
    idle, cin_network = {}, {}
    for name, level in RANGES.items():
        folder = run_deck(run / f"feedback_{name}", "feedback.sp",
                          replace={".param range_level = 0": f".param range_level = {level}"})
        other = "low" if name == "high" else "high"
        frequency, driven_co = fit.read_complex_table(folder / "feedback_co.txt")
        _, driven_iin = fit.read_complex_table(folder / "feedback_iin.txt")
        from_co = {"co": -fit.column(driven_co, "i(vco)"), "iin": fit.column(driven_co, "i(viin)"),
                   "node": fit.column(driven_co, nodes[name])}
        from_iin = {"iin": -fit.column(driven_iin, "i(viin)"), "node": fit.column(driven_iin, nodes[name])}
        network = fit.fit_network(frequency, from_co, from_iin)
        for key in ("rf", "cf", "rsw", "cco"):
            params[f"{key}_{name}"] = network[key]
        cin_network[name] = network["cin"]
        idle[other] = (frequency, fit.column(driven_iin, nodes[other]))
        if name == "high":
            scale, sense = fit.read_complex_table(folder / "feedback_sense.txt")
            params["rsense"] = fit.sense_resistance(scale, fit.column(sense, "v(sense)"),
                                                    fit.column(sense, nodes[name]))

    # The unselected branch hangs on IIN through its own R_F and C_F, which
    # the model holds as elements, so its share is taken out of each range's
    # IIN capacitance before the two are averaged.
    through = {}
    for name in RANGES:
        params[f"coff_{name}"], through[name] = fit.idle_branch(
            *idle[name], params[f"rf_{name}"], params[f"cf_{name}"])
    params["cin_network"] = (cin_network["high"] - through["low"] + cin_network["low"] - through["high"]) / 2

    # buffer
    folder = run_deck(run / "buffer", "buffer.sp")
    frequency, table = fit.read_complex_table(folder / "buffer_ac.txt")
    params.update(fit.fit_buffer(frequency, fit.column(table, "v(out)")))
    params["cin_buffer"] = fit.input_capacitance(frequency, -fit.column(table, "i(vin)"))
    params["buffer_white"], params["buffer_flicker"] = fit.fit_noise(*spectrum(folder / "buffer_noise.txt"))
    currents = read_totals(folder / "buffer_current.txt")
    supply += currents["buffer_a"] + currents["bias_a"]
    params["supply_current"] = supply

    # power-down
    folder = run_deck(run / "standby", "standby.sp")
    params.update(fit.power_down(read_totals(folder / "standby.txt")))

    # extracted top-level wiring
    wires = fit.wire_capacitance(ROOT / "benches" / "holis_top_wiring.spice")
    for net in ("iin", "core_out", "sense"):
        if net not in wires:
            raise BenchError(f"holis_top_wiring.spice: no capacitance on {net}")
    params["cin_network"] += wires["iin"]
    params["c2"] += wires["core_out"]
    params["cin_buffer"] += wires["sense"]
    return params


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def closed_loop(folder, dut_lines):
    run_deck(folder, "loop.sp", extra=dut_lines)
    figures = {}
    for name in RANGES:
        table = read_table(folder / f"loop_ac_{name}.txt")
        figures[f"bw_{name}_mhz"] = bandwidth_3db(next(iter(table.values())), column(table, "gain_db")) / 1e6
    figures["noise_na"] = read_totals(folder / "loop_noise.txt")["inoise_total"] * 1e9
    swing = column(read_table(folder / "loop_swing.txt"), "v(out)")
    figures["swing_low_v"], figures["swing_high_v"] = fit.swing_ends(swing)
    return figures


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    params = fit_blocks(run)
    card = fit.model_card("holis_fitted", params)
    (run / "holis_fitted.model").write_text(card)

    model = closed_loop(run / "loop_model", [card.rstrip(),
                        "nholis vdd 0 iin vref ibias range en out holis_fitted"])
    transistors = closed_loop(run / "loop_transistors", [
        f".include {ROOT / 'benches' / 'holis_top_wiring.spice'}",
        f".include {ROOT / 'benches' / 'holis_top_wired.spice'}",
        "xtop vdd 0 iin vref ibias range en out holis_top_wired"])

    # fitted parameters
    print(f"gm1_ms = {params['gm1'] * 1e3:.4g}")
    print(f"gm2_ms = {params['gm2'] * 1e3:.4g}")
    print(f"r1_mohm = {params['r1'] / 1e6:.4g}")
    print(f"r2_kohm = {params['r2'] / 1e3:.4g}")
    print(f"c1_ff = {params['c1'] * 1e15:.4g}")
    print(f"c2_ff = {params['c2'] * 1e15:.4g}")
    print(f"cc_ff = {params['cc'] * 1e15:.4g}")
    print(f"rfold_kohm = {params['rfold'] / 1e3:.4g}")
    print(f"cin_core_ff = {params['cin_core'] * 1e15:.4g}")
    for name in RANGES:
        print(f"rf_{name}_kohm = {params[f'rf_{name}'] / 1e3:.5g}")
        print(f"cf_{name}_ff = {params[f'cf_{name}'] * 1e15:.4g}")
        print(f"rsw_{name}_kohm = {params[f'rsw_{name}'] / 1e3:.4g}")
    print(f"buffer_a1_ns = {params['buffer_a1'] * 1e9:.4g}")
    print(f"buffer_b1_ns = {params['buffer_b1'] * 1e9:.4g}")
    print(f"buffer_b2_ns2 = {params['buffer_b2'] * 1e18:.4g}")
    print(f"standby_current_ua = {params['standby_current'] * 1e6:.4g}")
    print(f"standby_resistance_kohm = {params['standby_resistance'] / 1e3:.4g}")

    # pole budget
    for name in RANGES:
        loop_b1, loop_b2, breakdown = zero_value_coefficients(fit.closed_loop_elements(params, name))
        b1, b2 = fit.cascade((loop_b1, loop_b2), (params["buffer_b1"], params["buffer_b2"]))
        estimates = bandwidth_estimates(b1, b2)
        measured = transistors[f"bw_{name}_mhz"]
        print(f"zvtc_b1_{name}_ns = {b1 * 1e9:.4g}")
        print(f"zvtc_b2_{name}_ns2 = {b2 * 1e18:.4g}")
        for label, _, tau in breakdown:
            print(f"tau_{label}_{name}_ns = {tau * 1e9:.4g}")
        dominant = estimates["dominant_hz"] / 1e6
        print(f"zvtc_dominant_{name}_mhz = {dominant:.4g}")
        print(f"zvtc_dominant_error_{name}_pct = {(dominant / measured - 1) * 100:.3g}")
        if estimates["two_coefficient_hz"] is None:
            print(f"zvtc two-coefficient estimate, {name} range: none, b1^2 is under 2 b2")
        else:
            two = estimates["two_coefficient_hz"] / 1e6
            print(f"zvtc_two_coefficient_{name}_mhz = {two:.4g}")
            print(f"zvtc_two_coefficient_error_{name}_pct = {(two / measured - 1) * 100:.3g}")
        exact = estimates["exact_hz"] / 1e6
        print(f"zvtc_exact_{name}_mhz = {exact:.4g}")
        print(f"zvtc_exact_error_{name}_pct = {(exact / measured - 1) * 100:.3g}")

    # model against transistors
    for key, value in transistors.items():
        print(f"transistor_{key} = {value:.5g}")
        print(f"model_{key} = {model[key]:.5g}")
    for name in RANGES:
        error = abs(model[f"bw_{name}_mhz"] / transistors[f"bw_{name}_mhz"] - 1) * 100
        print(f"bw_error_{name}_pct = {error:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, MeasureError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ============================================================================
# post.py    figures of the HOLIS benches from their waveform files
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, bandwidth_3db, column, edges, injection_loop_gain, largest_rise,  # noqa: E402
                     level_before, line_fit, overshoot_pct, phase_margin, read_table, read_totals, settling_time, value_at)

FULL_SCALE = {"high": 3e-6, "low": 30e-6}
SWING = 0.6
SETTLE_SHARE = 0.005
OVERSHOOT_LIMIT_PCT = 10
SENSE_PF = 3
RIPPLE_LIMIT_PCT = 2 * SETTLE_SHARE * 100
NOISE_PARTS = ("rbody", "rhead")


def first_column(table):
    return next(iter(table.values()))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def joined_lines(text):
    """Lines of a netlist with each + continuation joined to its line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_lines(text, name):
    """Split fields of each line inside one subcircuit of a netlist, continuations joined."""
    inside = False
    for line in joined_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
        elif keyword == ".ends":
            inside = False
        elif inside:
            yield fields


def subcircuit_devices(text, name):
    """(instance, nets and parameters) of each device line in one subcircuit of a netlist."""
    return [(fields[0].lower(), fields[1:]) for fields in subcircuit_lines(text, name)
            if fields[0][0] in ("x", "X")]


def high_resistor_units(text):
    """Instances of holis_feedback's 200 kOhm chain, walked from fh to iin.

    The extracted network renumbers its devices and names the taps after
    their place, so the chain is found as the run of resistors from fh to
    iin whose inner nodes join two resistors and nothing else.
    """
    resistors = [(instance, fields[0], fields[1])
                 for instance, fields in subcircuit_devices(text, "holis_feedback")
                 if len(fields) >= 3 and any("res_high_po" in field for field in fields)]
    nodes = {}
    for instance, first, second in resistors:
        for node in (first, second):
            nodes.setdefault(node, []).append((instance, first, second))
    units = []
    node = "fh"
    while node != "iin":
        onward = [device for device in nodes.get(node, []) if device[0] not in units]
        if len(onward) != 1 or (node != "fh" and len(nodes[node]) != 2):
            raise MeasureError(f"noise: the 200 kOhm resistor does not run as one chain at {node}")
        instance, first, second = onward[0]
        units.append(instance)
        node = second if node == first else first
    if len(units) != 10:
        raise MeasureError(f"noise: found {len(units)} units of the 200 kOhm resistor, not 10")
    return units


def noise(folder, totals_name="noise_totals.txt"):
    totals = read_totals(folder / totals_name)
    if "inoise_total" not in totals:
        raise MeasureError("noise: no inoise_total")
    total = totals["inoise_total"]
    units = high_resistor_units((folder / "cells.spice").read_text())

    # Every body and head element of the 200 kOhm resistor, without the thermal and flicker splits
    prefixes = tuple(f"inoise_total_r.xtop.xfeedback.{unit}." for unit in units)
    resistor_squared = sum(value ** 2 for name, value in totals.items()
                           if name.startswith(prefixes) and name.rsplit(".", 1)[-1] in NOISE_PARTS)
    if resistor_squared <= 0:
        raise MeasureError("noise: no noise from the 200 kOhm resistor")
    if total <= 0:
        raise MeasureError("noise: total is not positive")
    return {"input_na": total * 1e9,
            "resistor_na": math.sqrt(resistor_squared) * 1e9,
            "resistor_share_pct": resistor_squared / total ** 2 * 100}


def transfer(folder):
    figures = {}
    for name, full_scale in FULL_SCALE.items():
        table = read_table(folder / f"transfer_{name}.txt")
        current = first_column(table)
        out = column(table, "v(out)")
        slope, _, residual = line_fit(current, out, 0.0, full_scale)
        sense_error = column(table, "v(iin)") - column(table, "v(vref)")
        figures[f"gain_{name}_kohm"] = slope / 1e3
        figures[f"inl_{name}_pct"] = residual / SWING * 100
        figures[f"iin_error_{name}_mv"] = value_at(current, sense_error, full_scale) * 1e3
    return figures


def ac(folder):
    figures = {}
    for name in FULL_SCALE:
        table = read_table(folder / f"ac_{name}.txt")
        figures[f"bw_{name}_mhz"] = bandwidth_3db(first_column(table), column(table, "gain_db")) / 1e6
    return figures


def peaking(folder):
    """Largest rise with frequency at the core output and in the buffer's own gain, each range."""
    figures = {}
    for part in ("core", "buffer"):
        worst = None
        for name in FULL_SCALE:
            table = read_table(folder / f"peaking_{name}.txt")
            rise = largest_rise(first_column(table), column(table, f"{part}_db"))
            figures[f"{part}_rise_{name}_db"] = rise
            worst = rise if worst is None else max(worst, rise)
        figures[f"{part}_rise_db"] = worst
    return figures


def step_edges(path):
    """Time, OUT and the rising and falling input edges of one step run."""
    table = read_table(path)
    time = first_column(table)
    out = column(table, "v(out)")
    drive = column(table, "input")
    found = edges(time, drive, (drive.min() + drive.max()) / 2)
    if len(found) != 2 or found[0][1] != 1 or found[1][1] != -1:
        raise MeasureError(f"{path.name}: expected one rising then one falling input edge, found {found}")
    (rise, _), (fall, _) = found
    return time, out, rise, fall


def step_overshoot(path):
    """Overshoot of the rising and the falling edge of one step run, in %."""
    time, out, rise, fall = step_edges(path)
    span = 0.1 * (fall - rise)
    low = level_before(time, out, rise, span)
    high = level_before(time, out, fall, span)
    return {"rise": overshoot_pct(time, out, rise, fall, low, high),
            "fall": overshoot_pct(time, out, fall, time[-1], high, low)}


def step(folder):
    figures = {}
    for name in FULL_SCALE:
        overshoot = step_overshoot(folder / f"step_{name}.txt")
        for edge, value in overshoot.items():
            figures[f"overshoot_{name}_{edge}_pct"] = value
        figures[f"overshoot_{name}_pct"] = max(overshoot.values())
    return figures


def passing_span(points, anchor, limit):
    """Smallest and largest x of the unbroken run of (x, y) points around anchor with y <= limit."""
    if not points:
        raise MeasureError("no points")
    for x, y in points:
        if not (np.isfinite(x) and np.isfinite(y)):
            raise MeasureError(f"point ({x}, {y}) is not finite")
    ordered = sorted(points)
    grid = [x for x, _ in ordered]
    if len(set(grid)) != len(grid):
        raise MeasureError("a grid value is repeated")
    if anchor not in grid:
        raise MeasureError(f"{anchor:g} is not on the grid")
    index = grid.index(anchor)
    if ordered[index][1] > limit:
        raise MeasureError(f"{ordered[index][1]:.3g} at {anchor:g} is over the limit of {limit:g}")

    low = index
    while low > 0 and ordered[low - 1][1] <= limit:
        low -= 1
    high = index
    while high < len(ordered) - 1 and ordered[high + 1][1] <= limit:
        high += 1
    return ordered[low][0], ordered[high][0]


def step_ripple(path):
    """Peak-to-peak of OUT over the last tenth of both levels of one step run, in % of the step.

    A loop that breaks into a limit cycle late in a level can stay under the
    overshoot limit, so the sense-node grid also asks that OUT has settled.
    """
    time, out, rise, fall = step_edges(path)
    span = 0.1 * (fall - rise)
    height = abs(level_before(time, out, fall, span) - level_before(time, out, rise, span))
    if height == 0:
        raise MeasureError(f"{path.name}: step of zero height")
    ripple = 0.0
    for stop, span in ((fall, span), (time[-1], 0.1 * (time[-1] - fall))):
        inside = (time >= stop - span) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{path.name}: fewer than two points before {stop:g} s")
        ripple = max(ripple, float(np.ptp(out[inside])))
    return ripple / height * 100


def grid_label(picofarads):
    return f"{picofarads:g}".replace(".", "p")


def sense_cap(folder):
    """Both ends of the sense-node capacitance around 3 pF with overshoot and ripple within their limits."""
    figures = {}
    score = {}
    for name in FULL_SCALE:
        paths = sorted(folder.glob(f"sense_{name}_*.txt"))
        if not paths:
            raise MeasureError(f"sense_cap: no runs of the {name} range")
        score[name] = {}
        for path in paths:
            text = path.stem.rsplit("_", 1)[1]
            try:
                picofarads = float(text)
            except ValueError:
                raise MeasureError(f"sense_cap: {path.name} does not name a capacitance") from None
            overshoot = max(step_overshoot(path).values())
            ripple = step_ripple(path)
            figures[f"overshoot_{name}_{grid_label(picofarads)}pf_pct"] = overshoot
            figures[f"ripple_{name}_{grid_label(picofarads)}pf_pct"] = ripple
            score[name][picofarads] = max(overshoot / OVERSHOOT_LIMIT_PCT, ripple / RIPPLE_LIMIT_PCT)
    if set(score["high"]) != set(score["low"]):
        raise MeasureError("sense_cap: the two ranges ran different capacitances")

    # Each point is scored as the larger of overshoot and ripple against its own limit
    try:
        for name in FULL_SCALE:
            ends = passing_span(list(score[name].items()), SENSE_PF, 1.0)
            figures[f"smallest_{name}_pf"], figures[f"largest_{name}_pf"] = ends
        worst = [(picofarads, max(score[name][picofarads] for name in FULL_SCALE)) for picofarads in score["high"]]
        figures["smallest_pf"], figures["largest_pf"] = passing_span(worst, SENSE_PF, 1.0)
    except MeasureError as error:
        raise MeasureError(f"sense_cap: {error} (overshoot over {OVERSHOOT_LIMIT_PCT} % "
                           f"or ripple over {RIPPLE_LIMIT_PCT} %)") from None
    figures["grid_bottom_pf"] = min(score["high"])
    figures["grid_top_pf"] = max(score["high"])
    return figures


def range_change(folder):
    table = read_table(folder / "range.txt")
    time = first_column(table)
    signal = column(table, "v(out)") - column(table, "v(vref)")
    control = column(table, "v(range)")
    found = edges(time, control, (control.min() + control.max()) / 2)
    if len(found) != 2 or found[0][1] != 1 or found[1][1] != -1:
        raise MeasureError(f"range: expected RANGE to rise then fall, found {found}")
    (to_low, _), (to_high, _) = found
    figures = {}
    for name, start, stop in (("low", to_low, to_high), ("high", to_high, time[-1])):
        final = level_before(time, signal, stop, 0.02 * (stop - start))
        figures[f"settle_to_{name}_us"] = settling_time(time, signal, start, stop, final,
                                                         SETTLE_SHARE * abs(final)) * 1e6
    figures["settle_us"] = max(figures["settle_to_low_us"], figures["settle_to_high_us"])
    return figures


def wakeup(path, pattern):
    """Settling of OUT after the last EN edge, which must rise, and its final level.

    pattern is the expected sequence of EN edges, +1 rising and -1 falling.
    """
    table = read_table(path)
    time = first_column(table)
    out = column(table, "v(out)")
    enable = column(table, "v(en)")
    found = edges(time, enable, (enable.min() + enable.max()) / 2)
    if [direction for _, direction in found] != list(pattern) or pattern[-1] != 1:
        raise MeasureError(f"{path.name}: expected EN edges {pattern}, found {found}")
    rise = found[-1][0]
    final = level_before(time, out, time[-1], 0.1 * (time[-1] - rise))
    return settling_time(time, out, rise, time[-1], final, SETTLE_SHARE * abs(final)), final


def standby(folder):
    settle, final = wakeup(folder / "standby.txt", (1,))
    return {"wakeup_us": settle * 1e6, "out_final_v": final}


def enable_toggle(folder):
    figures = {}
    for name in ("high", "low", "range"):
        settle, final = wakeup(folder / f"enable_{name}.txt", (-1, 1))
        figures[f"wakeup_{name}_us"] = settle * 1e6
        figures[f"out_final_{name}_v"] = final
    return figures


def loop_margin(path):
    """Phase margin, crossover and lowest-frequency gain of a double-injection run."""
    table = read_table(path)
    quantities = [column(table, f"{run}_{kind}_re") + 1j * column(table, f"{run}_{kind}_im")
                  for run in ("voltage", "current") for kind in ("v", "i")]
    gain = injection_loop_gain(*quantities)
    magnitude_db = 20 * np.log10(np.abs(gain))
    margin, crossover = phase_margin(first_column(table), magnitude_db, np.degrees(np.angle(gain)))
    return margin, crossover, float(np.abs(gain[0]))


def loop(folder):
    figures = {}
    for name in FULL_SCALE:
        margin, crossover, _ = loop_margin(folder / f"loop_{name}.txt")
        figures[f"phase_margin_{name}_deg"] = margin
        figures[f"crossover_{name}_mhz"] = crossover / 1e6
    return figures


def buffer_loop(folder):
    figures = {}
    worst = None
    for name in ("low", "high"):
        margin, crossover, low_frequency_gain = loop_margin(folder / f"buffer_loop_{name}.txt")
        figures[f"phase_margin_{name}_input_deg"] = margin
        figures[f"loop_gain_{name}_input"] = low_frequency_gain
        if worst is None or margin < worst[0]:
            worst = (margin, crossover)
    figures["phase_margin_deg"] = worst[0]
    figures["unity_gain_mhz"] = worst[1] / 1e6
    return figures


BENCHES = {"noise": noise, "transfer": transfer, "ac": ac, "step": step, "range": range_change, "loop": loop,
           "buffer_loop": buffer_loop, "standby": standby, "enable_toggle": enable_toggle,
           "peaking": peaking, "sense_cap": sense_cap}


def main(argv, benches=BENCHES):
    script = Path(argv[0]).name
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {script} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](Path(folder))
    except MeasureError as error:
        print(f"{script} {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ============================================================================
# transimpedance.py    transimpedance at the corners and against temperature
# ============================================================================

import os
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS      = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
SWEEP_CORNER = "tt"
ANCHOR_C     = 27.0
RANGES       = (("high", "200 kΩ range"), ("low", "20 kΩ range"))
COLOURS      = {"high": "tab:blue", "low": "tab:orange"}
FIGURE_SIZE  = (6.0, 4.5)
DPI          = 100

# res_high_po is defined in the kit's continuous model set, in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice.
# Only its body model (rbody_model) carries tc1, tc2 and tnom; the contact
# heads have no temperature coefficient.
KIT_MODELS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
RESISTOR   = "sky130_fd_pr__res_high_po"


# ----------------------------------------------------------------------------
# Kit temperature coefficients
# ----------------------------------------------------------------------------

def parameter_value(text, params, path):
    """A number, or a {name} that a .param line of the same file sets to a number."""
    text = text.strip()
    found = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
    if found:
        if found.group(1) not in params:
            raise MeasureError(f"{path}: no .param {found.group(1)}")
        text = params[found.group(1)]
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{path}: {text} is not a number") from None


def body_coefficients(path):
    """tc1, tc2 and tnom of the body model of res_high_po in a kit model file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()

    params = {}
    for line in post.joined_lines(text):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+|\{[^}]*\})", line[len(".param"):]):
                params[name] = value

    for fields in post.subcircuit_lines(text, RESISTOR):
        if fields[0].lower() == ".model" and len(fields) > 1 and fields[1] == "rbody_model":
            values = dict(re.findall(r"\b(tc1|tc2|tnom)\s*=\s*(\{[^}]*\}|[^\s{}]+)", " ".join(fields)))
            missing = [name for name in ("tc1", "tc2", "tnom") if name not in values]
            if missing:
                raise MeasureError(f"{path}: rbody_model of {RESISTOR} has no {', '.join(missing)}")
            return tuple(parameter_value(values[name], params, path) for name in ("tc1", "tc2", "tnom"))
    raise MeasureError(f"{path}: no rbody_model in {RESISTOR}")


def predicted(temperatures, anchor_value, coefficients, anchor_c=ANCHOR_C):
    """Resistance that tc1 and tc2 give at each temperature, scaled to anchor_value at anchor_c."""
    tc1, tc2, tnom = coefficients

    def factor(temperature):
        return 1 + tc1 * (temperature - tnom) + tc2 * (temperature - tnom) ** 2
    return anchor_value * factor(np.asarray(temperatures, float)) / factor(anchor_c)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_temperature(folder):
    """The temperature that a run's deck sets, from its .temp line."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    found = re.findall(r"^\.temp\s+(\S+)\s*$", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"{deck}: {len(found)} .temp lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{deck}: .temp {found[0]} is not a number") from None


def run_case(folder):
    """The one corner folder of a transfer run, which --at names after its point."""
    base = Path(folder) / "spec" / "transfer"
    cases = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if len(cases) != 1:
        raise MeasureError(f"{base}: {len(cases)} runs, expected one")
    return cases[0]


def gains(folder):
    figures = post.transfer(folder)
    return {name: figures[f"gain_{name}_kohm"] for name, _ in RANGES}


def corner_table(runs):
    """Transimpedance of both ranges at each corner, in kOhm."""
    table = {}
    for corner in CORNERS:
        case = run_case(Path(runs) / f"corner_{corner}")
        if case.name != corner:
            raise MeasureError(f"{case}: run at {case.name}, expected {corner}")
        table[corner] = gains(case)
    return table


def temperature_table(runs):
    """Transimpedance of both ranges against the deck's temperature, in kOhm, rising."""
    folders = sorted(Path(runs).glob("temp_*"))
    if len(folders) < 3:
        raise MeasureError(f"{runs}: {len(folders)} temperature runs, expected at least three")
    rows = []
    for folder in folders:
        try:
            wanted = float(folder.name[len("temp_"):])
        except ValueError:
            raise MeasureError(f"{folder}: does not name a temperature") from None
        case = run_case(folder)
        if not case.name.startswith(f"{SWEEP_CORNER}_"):
            raise MeasureError(f"{case}: not a run at {SWEEP_CORNER}")
        temperature = deck_temperature(case)
        if abs(temperature - wanted) > 1e-6:
            raise MeasureError(f"{case}: the deck runs at {temperature:g} C, not the {wanted:g} C asked for")
        rows.append((temperature, gains(case), case))
    rows.sort(key=lambda row: row[0])
    temperatures = [row[0] for row in rows]
    if len(set(temperatures)) != len(temperatures):
        raise MeasureError(f"{runs}: a temperature is run twice")
    if ANCHOR_C not in temperatures:
        raise MeasureError(f"{runs}: no run at {ANCHOR_C:g} C to scale the kit's prediction to")
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(corners, rows, coefficients):
    lines = ["Transimpedance at the sign-off corners (kOhm)", "",
             f"{'corner':<10}{'200 kOhm':>12}{'20 kOhm':>12}"]
    for corner, value in corners.items():
        lines.append(f"{corner:<10}{value['high']:>12.3f}{value['low']:>12.4f}")

    tc1, tc2, tnom = coefficients
    temperatures = [row[0] for row in rows]
    anchor = temperatures.index(ANCHOR_C)
    lines += ["", f"Transimpedance against temperature at {SWEEP_CORNER} (kOhm), with the res_high_po body "
              f"prediction (tc1 = {tc1:g}, tc2 = {tc2:g}, about {tnom:g} C) scaled at {ANCHOR_C:g} C", "",
              f"{'temp (C)':<10}{'200 kOhm':>12}{'predicted':>12}{'20 kOhm':>12}{'predicted':>12}"]
    expected = {name: predicted(temperatures, rows[anchor][1][name], coefficients) for name, _ in RANGES}
    for index, (temperature, value, _) in enumerate(rows):
        lines.append(f"{temperature:<10g}{value['high']:>12.3f}{expected['high'][index]:>12.3f}"
                     f"{value['low']:>12.4f}{expected['low'][index]:>12.4f}")
    return "\n".join(lines) + "\n"


def draw(rows, coefficients, path, source):
    temperatures = np.array([row[0] for row in rows])
    anchor = list(temperatures).index(ANCHOR_C)
    fine = np.linspace(temperatures[0], temperatures[-1], 200)
    tc1, tc2, tnom = coefficients

    figure, axes = plt.subplots(2, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True)
    for axis, (name, label) in zip(axes, RANGES):
        values = np.array([row[1][name] for row in rows])
        colour = COLOURS[name]
        axis.plot(temperatures, values, "o-", color=colour, markersize=4, label=f"{label}, transistors")
        axis.plot(fine, predicted(fine, values[anchor], coefficients), "--", color="0.3", linewidth=0.9,
                  label=f"res_high_po body, tc1 = {tc1:.3g}/K, tc2 = {tc2:.3g}/K² about {tnom:g} °C")
        axis.set_ylabel("kΩ")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_title(f"Transimpedance against temperature at {SWEEP_CORNER}, "
                      f"prediction scaled at {ANCHOR_C:g} °C", fontsize=9)
    axes[-1].set_xlabel("Temperature (°C)")
    figure.text(0.01, 0.01, textwrap.fill(source, 150), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Generated by make transimpedance from the runs {source}"})
    plt.close(figure)


def sweep_caption(rows, config, root):
    """One caption for the temperature runs, which must agree in every cell's view."""
    options = f" --at temp={','.join(f'{row[0]:g}' for row in rows)}"
    captions = {plots.caption("transfer", row[2], config, root, options) for row in rows}
    if len(captions) != 1:
        raise MeasureError("the temperature runs differ in date or in the views of their cells")
    return captions.pop()


def main(argv, root=ROOT):
    if len(argv) not in (4, 5):
        print("usage: transimpedance.py RUNS DOC TABLE [CONFIG]", file=sys.stderr)
        return 2
    runs, doc, table = Path(argv[1]), Path(argv[2]), Path(argv[3])
    config = argv[4] if len(argv) == 5 else plots.CONFIG
    if not doc.is_dir():
        print(f"transimpedance.py: {doc}: no such folder", file=sys.stderr)
        return 2
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("transimpedance.py: PDK_ROOT is not set", file=sys.stderr)
        return 2

    try:
        coefficients = body_coefficients(Path(kit) / KIT_MODELS)
        corners = corner_table(runs)
        rows = temperature_table(runs)
        source = sweep_caption(rows, config, root)
    except MeasureError as error:
        print(f"transimpedance.py: {error}", file=sys.stderr)
        return 1

    text = report(corners, rows, coefficients)
    table.write_text(text)
    print(text, end="")
    draw(rows, coefficients, doc / "transimpedance_temperature.png", source)
    print(f"wrote {table} and {doc / 'transimpedance_temperature.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

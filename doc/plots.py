#!/usr/bin/env python3
# ============================================================================
# plots.py    datasheet curves from the typical-corner benches
# ============================================================================

import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
from measure import MeasureError, bandwidth_3db, read_table  # noqa: E402

CONFIG      = "signoff/holis.toml"
CORNER      = "tt"
SAMPLES     = 30
FIGURE_SIZE = (6.0, 3.5)
DPI         = 100
RANGES      = (("high", "200 kΩ range"), ("low", "20 kΩ range"))
COLOURS     = {"high": "tab:blue", "low": "tab:orange"}
OFFSET_BIN  = 0.5
SUPPLY_BAND = (1e3, 100e6)


def run_command(bench, config=CONFIG):
    return f"signoff sim {config} {bench} --corner {CORNER}"


def run_folder(runs, bench):
    folder = Path(runs) / bench / "spec" / bench / CORNER
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder, run `{run_command(bench)} --out {Path(runs) / bench}`")
    return folder


# ----------------------------------------------------------------------------
# Views of the cells
# ----------------------------------------------------------------------------

def read_config(path, root, seen=()):
    """A sign-off configuration with its includes, as (library keys, cell entries)."""
    path = Path(path)
    if path in seen:
        raise MeasureError(f"{path}: included twice")
    try:
        with open(root / path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None

    library = config.get("library", {})
    cells = config.get("cell", [])
    if not isinstance(library, dict) or not isinstance(cells, list) \
            or not all(isinstance(cell, dict) and isinstance(cell.get("name"), str) for cell in cells):
        raise MeasureError(f"{path}: [library] or [[cell]] is not a table with names")
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_library, more_cells = read_config(include, root, seen + (path,))
        common = set(library) & set(more_library)
        if common:
            raise MeasureError(f"{path}: [library] {', '.join(sorted(common))} set again in {include}")
        library = {**library, **more_library}
        cells = cells + more_cells
    return library, cells


def cell_views(config, root=ROOT):
    """Each cell of a configuration in its order, with True where it has a layout key."""
    library, entries = read_config(config, root)
    names = library.get("cells", [])
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise MeasureError(f"{config}: [library] cells is not a list of names")
    names = names + [entry["name"] for entry in entries if entry["name"] not in names]
    if not names:
        raise MeasureError(f"{config}: no cells")

    views = {}
    for name in names:
        layout = library.get("layout", "")
        for entry in entries:
            if entry["name"] == name and "layout" in entry:
                layout = entry["layout"]
        if not isinstance(layout, str):
            raise MeasureError(f"{config}: the layout of {name} is not a path")
        views[name] = layout != ""
    return views


def simulated_views(path):
    """Each cell of a run's cells.spice, with True where the run used its extracted layout."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    # Each cell's .subckt follows a heading line that names it, with the extractor for a layout
    views = {}
    lines = [line.strip() for line in path.read_text().splitlines()]
    for heading, line in zip(lines, lines[1:]):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        found = re.fullmatch(rf"\* {re.escape(fields[1])}(, extracted by Magic)?", heading)
        if found:
            views[fields[1]] = found.group(1) is not None
    if not views:
        raise MeasureError(f"{path}: names no cell")
    return views


def english_list(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def caption(bench, folder, config=CONFIG, root=ROOT, options=""):
    """The run of one figure, its date and the view of each cell as that run simulated it."""
    configured = cell_views(config, root)
    simulated = simulated_views(folder / "cells.spice")
    missing = [name for name in configured if name not in simulated]
    if missing:
        raise MeasureError(f"{folder}: the run has no {', '.join(missing)}")
    undrawn = [name for name in configured if simulated[name] and not configured[name]]
    if undrawn:
        raise MeasureError(f"{folder}: {', '.join(undrawn)} extracted without a layout in {config}, "
                           "so the run used another configuration")

    # A cell with a layout in the configuration but simulated as its schematic marks a --schematic run
    command = run_command(bench, config) + options
    if any(configured[name] and not simulated[name] for name in configured):
        command += " --schematic"
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    date = datetime.date.fromtimestamp(log.stat().st_mtime).isoformat()
    parts = []
    for view, wanted in (("extracted", True), ("schematic", False)):
        names = [name for name in configured if simulated[name] == wanted]
        if names:
            parts.append(f"{english_list(names)} {view}")
    return f"{command}, {date}, {', '.join(parts)}"


# ----------------------------------------------------------------------------
# Offset samples
# ----------------------------------------------------------------------------

def spread(values):
    """Mean and sample standard deviation, as the sign-off statistic takes them."""
    values = np.asarray(values, float)
    if len(values) < 2:
        raise MeasureError("fewer than two samples")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def printed_value(path, name):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(matches) != 1:
        raise MeasureError(f"{path}: {name} printed {len(matches)} times, expected once")
    try:
        value = float(matches[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {matches[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


def offset_folders(runs):
    base = Path(runs) / "offset" / "spec"
    folders = sorted(base.glob(f"offset/{CORNER}_sample_*"))
    if len(folders) != SAMPLES:
        raise MeasureError(f"{base / 'offset'}: {len(folders)} sample runs at {CORNER}, expected {SAMPLES}")
    return folders


def offset_samples(runs):
    """Offset in mV of every mismatch sample at the typical corner, for each range."""
    folders = offset_folders(runs)
    samples = {}
    for name, _ in RANGES:
        samples[name] = np.array([printed_value(folder / "run.log", f"{name}_mv") for folder in folders])
    return samples


def offset_bins(values, width):
    low = math.floor(min(values) / width) * width
    high = math.ceil(max(values) / width) * width
    if high - low < width:
        high = low + width
    return np.arange(low, high + width / 2, width)


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

def supply_points(freq, gain_db):
    """VDD to OUT gain at 10 kHz and 1 MHz, and its highest value over SUPPLY_BAND."""
    freq = np.asarray(freq, float)
    gain_db = np.asarray(gain_db, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    if freq[0] > SUPPLY_BAND[0] or freq[-1] < SUPPLY_BAND[1]:
        raise MeasureError("sweep does not cover 1 kHz to 100 MHz")
    log_freq = np.log10(freq)
    inside = (freq >= SUPPLY_BAND[0]) & (freq <= SUPPLY_BAND[1])
    return (float(np.interp(4.0, log_freq, gain_db)), float(np.interp(6.0, log_freq, gain_db)),
            float(np.max(gain_db[inside])))


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_columns(path, *names):
    """The sweep or time column of a wrdata file, then the named columns."""
    table = read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return [post.first_column(table)] + [table[name] for name in names]


def load(runs, config=CONFIG, root=ROOT):
    data = {}
    data["caption"] = {bench: caption(bench, run_folder(runs, bench), config, root)
                       for bench in ("ac", "noise", "step", "range", "supply")}
    data["caption"]["offset"] = caption("offset", offset_folders(runs)[0], config, root)

    folder = run_folder(runs, "ac")
    data["ac"] = {}
    for name, _ in RANGES:
        freq, gain = read_columns(folder / f"ac_{name}.txt", "gain_db")
        data["ac"][name] = (freq, gain, bandwidth_3db(freq, gain))

    folder = run_folder(runs, "noise")
    freq, density = read_columns(folder / "noise_density.txt", "inoise_spectrum")
    if np.any(density <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{folder / 'noise_density.txt'}: density not positive or frequency not rising")
    data["noise"] = (freq, density, post.noise(folder)["input_na"])

    folder = run_folder(runs, "step")
    overshoot = post.step(folder)
    data["step"] = {}
    for name, _ in RANGES:
        time, out = read_columns(folder / f"step_{name}.txt", "v(out)")
        data["step"][name] = (time, out, overshoot[f"overshoot_{name}_pct"])

    folder = run_folder(runs, "range")
    time, out, control = read_columns(folder / "range.txt", "v(out)", "v(range)")
    data["range"] = (time, out, control, post.range_change(folder))

    data["offset"] = offset_samples(runs)

    folder = run_folder(runs, "supply")
    data["supply"] = {}
    for name, _ in RANGES:
        freq, out_db = read_columns(folder / f"supply_{name}.txt", "out_db")
        data["supply"][name] = (freq, out_db, supply_points(freq, out_db))
    return data


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure(rows=1, heights=None):
    return plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                        gridspec_kw={"height_ratios": heights} if heights else None)


def save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Generated by make plots from the run {source}"})
    plt.close(figure)


def draw_ac(data, path, source):
    figure, axes = new_figure()
    for name, label in RANGES:
        freq, gain, bandwidth = data[name]
        colour = COLOURS[name]
        axes.semilogx(freq, gain, color=colour, label=label)
        axes.plot(bandwidth, gain[0] - 3, "o", color=colour, markersize=4)
        axes.annotate(f"{bandwidth / 1e6:.2f} MHz", (bandwidth, gain[0] - 3), textcoords="offset points",
                      xytext=(-4, -12), ha="right", fontsize=8, color=colour)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|OUT / IIN| (dBΩ)")
    axes.set_title("Closed-loop gain into 2 pF, -3 dB points marked", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, path, source)


def draw_noise(data, path, source):
    freq, density, total_na = data
    figure, axes = new_figure()
    axes.loglog(freq, density * 1e12, color=COLOURS["high"])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (pA/√Hz)")
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axes.tick_params(axis="y", which="minor", labelsize=8)
    axes.set_title(f"Input-referred noise current, 200 kΩ range, {total_na:.3f} nA rms from 1 kHz to 1 MHz",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, path, source)


def draw_step(data, path, source):
    figure, axes = new_figure()
    for name, label in RANGES:
        time, out, overshoot = data[name]
        axes.plot(time * 1e6, out, color=COLOURS[name], label=f"{label}, overshoot {overshoot:.2f} %")
    axes.set_xlabel("Time (µs)")
    axes.set_ylabel("OUT (V)")
    axes.set_title("Half-scale input step (1.5 µA and 15 µA) into 2 pF", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="center right")
    save(figure, path, source)


def draw_range(data, path, source):
    time, out, control, settling = data
    figure, (top, bottom) = new_figure(2, heights=(3, 1))
    top.plot(time * 1e6, out, color=COLOURS["high"])
    top.set_ylabel("OUT (V)")
    top.set_title("Range change at 3 µA input", fontsize=9)
    top.text(0.4, 0.55, f"settles to 0.5 % in {settling['settle_to_low_us']:.2f} µs (to 20 kΩ)\n"
             f"and {settling['settle_to_high_us']:.2f} µs (to 200 kΩ)",
             transform=top.transAxes, ha="center", va="center", fontsize=8)
    top.grid(True, linewidth=0.3)
    bottom.plot(time * 1e6, control, color="0.3")
    bottom.set_ylabel("RANGE (V)")
    bottom.set_xlabel("Time (µs)")
    bottom.grid(True, linewidth=0.3)
    save(figure, path, source)


def draw_offset(data, path, source):
    figure, axes = new_figure()
    bins = offset_bins(np.concatenate(list(data.values())), OFFSET_BIN)
    labels = []
    for name, label in RANGES:
        mean, sigma = spread(data[name])
        labels.append(f"{label}, mean {mean:.2f} mV, σ {sigma:.2f} mV")
    axes.hist([data[name] for name, _ in RANGES], bins=bins, label=labels,
              color=[COLOURS[name] for name, _ in RANGES])
    axes.set_xlabel("OUT - VREF at zero input (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Offset over {SAMPLES} fixed-seed mismatch samples at {CORNER}", fontsize=9)
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_ylim(0, axes.get_ylim()[1] * 1.35)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path, source)


def draw_supply(data, path, source):
    figure, axes = new_figure()
    for name, label in RANGES:
        freq, out_db, (at_10k, at_1m, peak) = data[name]
        axes.semilogx(freq, out_db, color=COLOURS[name],
                      label=f"{label}: {at_10k:.1f} dB at 10 kHz, {at_1m:.1f} dB at 1 MHz, peak {peak:+.1f} dB")
    axes.plot([1e4], [-60], "v", color="0.3", markersize=5)
    axes.plot([1e6], [-30], "v", color="0.3", markersize=5)
    axes.axhline(-3, color="0.3", linewidth=0.6, linestyle="--")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|OUT / VDD| (dB)")
    axes.set_title("Supply to output at 1.5 µA input, limits marked", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, path, source)


FIGURES = (("ac_response.png", "ac", draw_ac),
           ("noise_density.png", "noise", draw_noise),
           ("step_response.png", "step", draw_step),
           ("range_change.png", "range", draw_range),
           ("offset_histogram.png", "offset", draw_offset),
           ("supply_rejection.png", "supply", draw_supply))


def main(argv, root=ROOT):
    if len(argv) not in (3, 4):
        print("usage: plots.py RUNS DOC [CONFIG]", file=sys.stderr)
        return 2
    runs, doc = Path(argv[1]), Path(argv[2])
    config = argv[3] if len(argv) == 4 else CONFIG
    if not doc.is_dir():
        print(f"plots.py: {doc}: no such folder", file=sys.stderr)
        return 2

    # Every input is read before the first figure is drawn, to avoid leaving a partial set behind
    try:
        data = load(runs, config, root)
    except MeasureError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    for file_name, bench, draw in FIGURES:
        draw(data[bench], doc / file_name, data["caption"][bench])
        print(f"wrote {doc / file_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

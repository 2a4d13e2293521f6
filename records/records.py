#!/usr/bin/env python3
# ============================================================================
# records.py    model records and doc/records.rst
# ============================================================================

import math
import re
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
import numpy as np  # noqa: E402

RECORDS = Path(__file__).resolve().parent
ROOT = RECORDS.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, column, line_fit, read_table, read_totals, run_ngspice, value_at  # noqa: E402
from post import FULL_SCALE, SWING  # noqa: E402

CONFIG        = "signoff/holis.toml"
CORNER        = "tt"
FIT_RUN       = f"signoff sim {CONFIG} model --corner {CORNER}"
OSDI          = ROOT / "build" / "holis.osdi"
LIMITS        = ROOT / "signoff" / "holis.limits.toml"
RANGE_LABELS  = {"high": "200 kOhm", "low": "20 kOhm"}
SEGMENT       = 1e-3
FEWEST        = 300
OVERRANGE     = 1.1
NOISE_POINTS  = (10.0, 1e3, 1e5, 1e6, 1e7, 1e8)
AGREEMENT_PCT = 1.0
SUFFIXES      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
                 "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER        = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)

FIGURE_SIZE   = (6.0, 3.5)
DPI           = 100
COLOURS       = {"high": "tab:blue", "low": "tab:orange"}


class RecordError(Exception):
    pass


def usable(result):
    return None if "failure" in result else result


def fitted_card_path(runs):
    return Path(runs) / "fit" / "spec" / "model" / CORNER / "holis_fitted.model"


def source_of(deck):
    return f"records/{deck}.sp on the fitted card of {FIT_RUN}"


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_card(path):
    """Parameters of the one '.model NAME holis ...' line of a fitted card."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasureError(f"{path}: {len(lines)} lines, expected one .model line")
    fields = lines[0].split()
    if len(fields) < 4 or fields[0].lower() != ".model" or fields[2].lower() != "holis":
        raise MeasureError(f"{path}: not a '.model NAME holis' line")
    params = {}
    for field in fields[3:]:
        name, equals, text = field.partition("=")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: '{field}' is not a name=number pair") from None
        if not equals or not name or not math.isfinite(value):
            raise MeasureError(f"{path}: '{field}' is not a name=number pair")
        params[name.lower()] = value
    for name in ("rf_high", "rf_low"):
        if params.get(name, 0) <= 0:
            raise MeasureError(f"{path}: no positive {name}")
    return params


def printed_values(path):
    """The 'name = number' lines of a command log, other lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found:
            continue
        try:
            values[found.group(1)] = float(found.group(2))
        except ValueError:
            raise MeasureError(f"{path}: {found.group(1)} = {found.group(2)} is not a number") from None
    return values


def spice_number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise MeasureError(f"'{text}' is not a SPICE number")
    value = float(found.group(1))
    if found.group(2):
        value *= SUFFIXES[found.group(2).lower()]
    return value


def pwl_points(deck, source):
    """Times and values of the PWL of one source in a deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")

    # join continuation lines, skipping comments between them
    cards = []
    for line in deck.read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)

    found = [card for card in cards if card.split()[0].lower() == source.lower()]
    if len(found) != 1:
        raise MeasureError(f"{deck}: {len(found)} cards of {source}, expected one")
    shape = re.search(r"pwl\s*\(([^)]*)\)", found[0], re.IGNORECASE)
    if not shape:
        raise MeasureError(f"{deck}: {source} has no pwl(...)")
    fields = shape.group(1).replace(",", " ").split()
    if len(fields) < 4 or len(fields) % 2:
        raise MeasureError(f"{deck}: {source} pwl needs time and value pairs, has {len(fields)} fields")
    numbers = [spice_number(field) for field in fields]
    times = np.array(numbers[0::2])
    values = np.array(numbers[1::2])
    if times[0] != 0 or np.any(np.diff(times) <= 0):
        raise MeasureError(f"{deck}: {source} pwl times must rise from 0")
    return times, values


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def pwl_charge(times, values, points):
    """Exact integral of a PWL waveform from its first time to each point."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    points = np.asarray(points, float)
    if np.any(points < times[0]) or np.any(points > times[-1]):
        raise MeasureError("point outside the PWL")
    areas = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(times))))
    index = np.clip(np.searchsorted(times, points, side="right") - 1, 0, len(times) - 2)
    span = points - times[index]
    slope = (values[index + 1] - values[index]) / (times[index + 1] - times[index])
    return areas[index] + values[index] * span + 0.5 * slope * span ** 2


def selects_low(range_pin, vdd):
    """True where RANGE is above mid-supply, which selects the 20 kOhm range."""
    return np.asarray(range_pin, float) > 0.5 * np.asarray(vdd, float)


def counted_charge(time_points, out, vref, range_pin, vdd, rf_high, rf_low):
    """Running charge of (OUT - VREF) / R_F, with the R_F of the range selected at each sample."""
    time_points = np.asarray(time_points, float)
    if len(time_points) < 2 or np.any(np.diff(time_points) < 0):
        raise MeasureError("time must rise")
    resistance = np.where(selects_low(range_pin, vdd), rf_low, rf_high)
    current = (np.asarray(out, float) - np.asarray(vref, float)) / resistance
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time_points)
    return np.concatenate(([0.0], np.cumsum(steps)))


def charge_between(time_points, charge, boundaries):
    """Charge of each span between boundaries, from a running charge."""
    time_points = np.asarray(time_points, float)
    boundaries = np.asarray(boundaries, float)
    if boundaries[0] < time_points[0] or boundaries[-1] > time_points[-1]:
        raise MeasureError("boundary outside the run")
    return np.diff(np.interp(boundaries, time_points, charge))


def largest(values):
    """Index of the value of largest magnitude."""
    values = np.asarray(values, float)
    if len(values) == 0:
        raise MeasureError("no values")
    return int(np.argmax(np.abs(values)))


def line_deviation(current, out, full_scale):
    """Best-fit and endpoint lines over 0 to full scale and the deviations from them."""
    current = np.asarray(current, float)
    out = np.asarray(out, float)
    slope, intercept, _ = line_fit(current, out, 0.0, full_scale)
    margin = 1e-6 * full_scale
    inside = (current >= -margin) & (current <= full_scale + margin)
    residual = out - (slope * current + intercept)
    worst = largest(residual[inside])

    zero = value_at(current, out, 0.0)
    endpoint_slope = (value_at(current, out, full_scale) - zero) / full_scale
    endpoint_residual = out - (zero + endpoint_slope * current)

    return {"slope": slope,
            "intercept": intercept,
            "worst": float(residual[inside][worst]),
            "worst_at": float(current[inside][worst]),
            "endpoint_slope": endpoint_slope,
            "endpoint_worst": float(endpoint_residual[inside][largest(endpoint_residual[inside])]),
            "overrange": value_at(current, residual, OVERRANGE * full_scale)}


def density_at(freq, density, point):
    """Log-log interpolation of a noise density at one frequency inside the sweep."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    if np.any(density <= 0):
        raise MeasureError("density must be positive")

    # A decade sweep can end a rounding short of its stop frequency
    if not freq[0] * (1 - 1e-6) <= point <= freq[-1] * (1 + 1e-6):
        raise MeasureError(f"{point} Hz outside the sweep")
    point = min(max(point, freq[0]), freq[-1])
    return float(np.exp(np.interp(math.log(point), np.log(freq), np.log(density))))


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def read_limits(path=LIMITS):
    with open(path, "rb") as handle:
        return {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}"
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}"
    return f"at least {spec['min']:g} {unit}"


def judge(value, spec):
    inside = spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)
    return "met" if inside else "missed"


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_deck(name, folder, card):
    """Write a record deck with absolute paths into its folder and run it."""
    if not OSDI.is_file():
        raise RecordError(f"{OSDI}: no such file, run make model")
    folder.mkdir(parents=True, exist_ok=True)
    lines = (RECORDS / f"{name}.sp").read_text().splitlines()
    replacements = {".include holis_fitted.model": f".include {Path(card).resolve()}",
                    ".include fixture.spice": f".include {RECORDS / 'fixture.spice'}",
                    "pre_osdi holis.osdi": f"pre_osdi {OSDI}"}
    for old, new in replacements.items():
        found = [number for number, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise RecordError(f"records/{name}.sp: {len(found)} lines '{old}', expected one")
        lines[found[0]] = new
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    start = time.monotonic()
    run_ngspice(deck)
    return time.monotonic() - start


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def frequency_text(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def current_text(value):
    if abs(value) >= 1e-6:
        return f"{value * 1e6:g} uA"
    return f"{value * 1e9:g} nA"


def segment_current(times, values, start, stop):
    """Current of a segment after its opening edge, as one level or a ramp."""
    after = np.nonzero((times > start) & (times <= stop))[0]
    first = values[after[0]] if len(after) else np.interp(start, times, values)
    last = np.interp(stop, times, values)
    return first, last


def segment_range(select_low):
    labels = [RANGE_LABELS["low" if low else "high"] for low in select_low]
    order = [label for number, label in enumerate(labels) if number == 0 or label != labels[number - 1]]
    return " to ".join(order)


def coulomb(folder, card, lines):
    deck = RECORDS / "coulomb.sp"
    pwl_time, pwl_current = pwl_points(deck, "iin")
    table = read_table(folder / "coulomb.txt")
    moments = next(iter(table.values()))
    out, vref = column(table, "v(out)"), column(table, "v(vref)")
    range_pin, vdd = column(table, "v(range)"), column(table, "v(vdd)")

    stop = pwl_time[-1]
    if abs(moments[-1] - stop) > 1e-9 * stop:
        raise MeasureError(f"{folder / 'coulomb.txt'}: run ends at {moments[-1]}, the profile at {stop}")
    count = int(round(stop / SEGMENT))
    boundaries = np.arange(count + 1) * SEGMENT
    points, _ = np.histogram(moments, bins=boundaries)
    if points.min() < FEWEST:
        raise MeasureError(f"{folder / 'coulomb.txt'}: a segment has {points.min()} points, fewer than {FEWEST}")

    rf_high, rf_low = card["rf_high"], card["rf_low"]
    true = np.diff(pwl_charge(pwl_time, pwl_current, boundaries))
    counted = charge_between(moments, counted_charge(moments, out, vref, range_pin, vdd, rf_high, rf_low),
                             boundaries)

    # Static part, the transfer lines of the linearity record applied to the true current
    static = None
    if lines:
        low = selects_low(range_pin, vdd)
        current = np.interp(moments, pwl_time, pwl_current)
        line_out = np.where(low, lines["low"]["intercept"] + lines["low"]["slope"] * current,
                            lines["high"]["intercept"] + lines["high"]["slope"] * current)
        static = charge_between(moments, counted_charge(moments, line_out, vref, range_pin, vdd, rf_high, rf_low),
                                boundaries) - true

    segments = []
    for number in range(count):
        start, end = boundaries[number], boundaries[number + 1]
        inside = (moments >= start) & (moments < end)
        first, last = segment_current(pwl_time, pwl_current, start, end)
        level = current_text(first) if math.isclose(first, last) else f"{current_text(first)} to {current_text(last)}"
        labels = selects_low(range_pin[inside], vdd[inside])
        if math.isclose(first, last) and len(set(labels)) == 1:
            full = FULL_SCALE["low" if labels[0] else "high"]
            if math.isclose(first, full):
                level += " (full scale)"
        segments.append({"start": start, "stop": end, "range": segment_range(labels), "current": level,
                         "true": true[number], "counted": counted[number],
                         "static": None if static is None else static[number]})

    return {"true": float(true.sum()), "counted": float(counted.sum()),
            "static": None if static is None else float(static.sum()),
            "segments": segments, "fewest_points": int(points.min()), "samples": len(moments),
            "largest_step": float(np.max(np.diff(moments))),
            "changes": int(np.count_nonzero(np.diff(selects_low(range_pin, vdd).astype(int))))}


def linearity(folder):
    lines = {}
    for name, full_scale in FULL_SCALE.items():
        table = read_table(folder / f"linearity_{name}.txt")
        current = next(iter(table.values()))
        out = column(table, "v(out)")
        vref = column(table, "v(vref)")
        lines[name] = line_deviation(current, out, full_scale)
        lines[name]["zero_offset"] = value_at(current, out - vref, 0.0)
        lines[name]["input_offset"] = value_at(current, column(table, "v(iin)") - vref, 0.0)
        lines[name]["vref"] = value_at(current, vref, 0.0)
        lines[name]["step"] = float(np.median(np.diff(current)))
    return lines


def noise(folder):
    spectra, points = {}, {}
    for name in FULL_SCALE:
        table = read_table(folder / f"noise_{name}.txt")
        freq = next(iter(table.values()))
        out = column(table, "onoise_spectrum")
        referred = column(table, "inoise_spectrum")
        spectra[name] = (freq, out)
        points[name] = [(density_at(freq, out, point), density_at(freq, referred, point)) for point in NOISE_POINTS]
    totals = read_totals(folder / "noise_total_high.txt")
    if "inoise_total" not in totals:
        raise MeasureError(f"{folder / 'noise_total_high.txt'}: no inoise_total")
    return {"spectra": spectra, "points": points, "total": totals["inoise_total"]}


# ----------------------------------------------------------------------------
# Noise picture
# ----------------------------------------------------------------------------

def draw_noise(spectra, path):
    source = f"{source_of('noise')}, model only"
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for name, (freq, out) in spectra.items():
        axes.loglog(freq, out * 1e9, color=COLOURS[name], label=f"{RANGE_LABELS[name].replace('kOhm', 'kΩ')} range")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("OUT noise (nV/√Hz)")
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.set_title("Output noise density of the model, zero input current", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Generated by make records from {source}"})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def heading(text, rule="="):
    return ["", text, rule * len(text), ""]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def paragraph(*sentences):
    return [" ".join(sentences), ""]


def failure_text(name, error):
    return paragraph(f"This record failed, so it gives no figures. The run of records/{name}.sp stopped with: "
                     f"``{error}``.")


def card_section(card, fit):
    lines = heading("1. Model card")
    lines += paragraph(
        f"The card was fitted to the transistors at the typical corner by ``{FIT_RUN}`` and is read from",
        "build/records/fit/spec/model/tt/holis_fitted.model. The values that the records lean on are listed in the",
        "following table. The counter of section 2 takes R_F from rf_high and rf_low, as a digital counter takes",
        "its calibrated values.")
    lines += table(["Parameter", "Value"],
                   [["rf_high", f"{card['rf_high'] / 1e3:.6g} kOhm"],
                    ["rf_low", f"{card['rf_low'] / 1e3:.6g} kOhm"],
                    ["buffer_gain", f"{card.get('buffer_gain', 1.0):.6g}"]])
    rows = [("Bandwidth, 200 kOhm range (MHz)", "bw_high_mhz"),
            ("Bandwidth, 20 kOhm range (MHz)", "bw_low_mhz"),
            ("Input noise, 1 kHz to 1 MHz, 200 kOhm range (nA)", "noise_na"),
            ("Lowest OUT (V)", "swing_low_v"),
            ("Highest OUT (V)", "swing_high_v")]
    found = [(label, key) for label, key in rows if f"transistor_{key}" in fit and f"model_{key}" in fit]
    if found:
        lines += paragraph("The same run compares the closed loop of the card with that of the transistors, and its",
                           "command.log gives the figures listed in the following table.")
        lines += table(["Figure", "Transistors", "Model"],
                       [[label, f"{fit[f'transistor_{key}']:.4g}", f"{fit[f'model_{key}']:.4g}"]
                        for label, key in found])
    return lines


def coulomb_section(result, lines_result, card):
    lines = heading("2. Coulomb counting")
    if "failure" in result:
        return lines + failure_text("coulomb", result["failure"])
    lines += paragraph(
        f"Every figure in this section comes from the model, run as {source_of('coulomb')}.",
        "The deck draws a fixed 12 ms load-current profile out of IIN in 1 ms segments, from 10 nA to full scale",
        f"in both ranges. RANGE is toggled {result['changes']} times while current flows, in both directions, with",
        "1 ns edges through the 1 kOhm drive resistor. The counter integrates (OUT - VREF) / R_F with the R_F of the",
        "range that RANGE selects at each time point, and its charge is compared with the exact integral of the",
        "PWL input current. The transient step is limited by count, so every segment has at least",
        f"{result['fewest_points']} points ({result['samples']} in all) and the largest step was",
        f"{result['largest_step'] * 1e6:.3g} us.")

    error = result["counted"] - result["true"]
    lines += paragraph("The charge over the whole profile is listed in the following table.")
    lines += table(["True charge (nC)", "Counted charge (nC)", "Error (pC)", "Error (%)"],
                   [[f"{result['true'] * 1e9:.5f}", f"{result['counted'] * 1e9:.5f}", f"{error * 1e12:.3f}",
                     f"{error / result['true'] * 100:.4f}"]])

    text = ["The model holds no mismatch, so the offset of the transistors is not part of this error."]
    if lines_result:
        high, low = lines_result["high"]["zero_offset"], lines_result["low"]["zero_offset"]
        text += [f"The model is not exactly offset-free, however. At zero input OUT - VREF is {high * 1e6:.1f} uV",
                 f"in the 200 kOhm range and {low * 1e6:.1f} uV in the 20 kOhm range (section 3), which a",
                 f"counter reads as {high / lines_result['high']['slope'] * 1e12:.0f} pA and",
                 f"{low / lines_result['low']['slope'] * 1e12:.0f} pA. IIN - VREF is",
                 f"{lines_result['high']['input_offset'] * 1e6:.1f} uV at the same point, the input error that the",
                 "finite loop gain needs to hold the core's stages at their operating points. The static part of the",
                 "error is that residual together with the gain of section 3, applied to the true current. It comes",
                 f"to {result['static'] * 1e12:.3f} pC of the {error * 1e12:.3f} pC total. The remaining",
                 f"{(error - result['static']) * 1e12:.3f} pC is dynamic, from the loop delay after each current step",
                 "and the settling after each range change."]
    lines += paragraph(*text)

    lines += paragraph(
        "The error of each segment is listed in the following table. A segment that opens with a current step",
        "carries the step times the loop delay, and a later step the other way gives it back, so these parts",
        "largely cancel over the profile.")
    header = ["Segment", "Time (ms)", "Range", "Current", "True (pC)", "Counted (pC)", "Error (fC)", "Error (%)"]
    if result["static"] is not None:
        header.append("Static part (fC)")
    rows = []
    for number, segment in enumerate(result["segments"], start=1):
        difference = segment["counted"] - segment["true"]
        row = [str(number), f"{segment['start'] * 1e3:g} to {segment['stop'] * 1e3:g}", segment["range"],
               segment["current"], f"{segment['true'] * 1e12:.2f}", f"{segment['counted'] * 1e12:.2f}",
               f"{difference * 1e15:.1f}", f"{difference / segment['true'] * 100:.4f}"]
        if segment["static"] is not None:
            row.append(f"{segment['static'] * 1e15:.1f}")
        rows.append(row)
    return lines + table(header, rows)


def linearity_section(result, limits):
    lines = heading("3. Linearity")
    if "failure" in result:
        return lines + failure_text("linearity", result["failure"])
    high, low = result["high"], result["low"]
    lines += paragraph(
        f"Every figure in this section comes from the model, run as {source_of('linearity')}.",
        f"The input current is swept in DC from 0 to {OVERRANGE:g} times full scale, in",
        f"{high['step'] * 1e9:.3g} nA steps in the 200 kOhm range and {low['step'] * 1e9:.3g} nA steps in the",
        "20 kOhm range. The gain is the slope of the best-fit line over 0 to full scale, and deviations are taken",
        f"from that line against the {SWING:g} V swing unless the endpoint line is named.")

    figures = (("Best-fit gain (kOhm)", "slope", 1e-3, ".5f"),
               ("Endpoint gain (kOhm)", "endpoint_slope", 1e-3, ".5f"),
               ("OUT - VREF at zero input (uV)", "zero_offset", 1e6, ".2f"),
               ("IIN - VREF at zero input (uV)", "input_offset", 1e6, ".2f"),
               ("Worst deviation, 0 to full scale (% of swing)", "worst", 100 / SWING, ".2e"),
               ("Worst deviation, 0 to full scale (uV)", "worst", 1e6, ".3f"),
               ("Current at the worst deviation (uA)", "worst_at", 1e6, ".3g"),
               ("Worst deviation from the endpoint line (uV)", "endpoint_worst", 1e6, ".3f"),
               (f"Deviation at {OVERRANGE:g} x full scale (uV)", "overrange", 1e6, ".3f"),
               (f"Deviation at {OVERRANGE:g} x full scale (% of swing)", "overrange", 100 / SWING, ".2e"))
    rows = [[label, format(high[key] * scale, style), format(low[key] * scale, style)]
            for label, key, scale, style in figures]
    lines += paragraph("The transfer figures of both ranges are listed in the following table.")
    lines += table(["Figure", "200 kOhm range", "20 kOhm range"], rows)

    judged = []
    for name, line in (("high", high), ("low", low)):
        for row, value, text in ((f"transimpedance_{name}", line["slope"] / 1e3, "{:.6g} kOhm"),
                                 (f"linearity_{name}", abs(line["worst"]) / SWING * 100, "{:.2e} %")):
            if row in limits:
                judged.append([row, limit_text(limits[row]), text.format(value), judge(value, limits[row])])
    if judged:
        lines += paragraph("The sign-off judges these rows on the transistors. The model figures are set against",
                           "the same limits in the following table.")
        lines += table(["Row", "Limit", "Model", "Result"], judged)
    return lines


def noise_section(result, limits, fit):
    lines = heading("4. Noise")
    if "failure" in result:
        return lines + failure_text("noise", result["failure"])
    lines += paragraph(
        f"Every figure in this section comes from the model, run as {source_of('noise')}.",
        "The .noise analysis runs from 10 Hz to 100 MHz at zero input current with a noiseless source resistance,",
        "so the noise is the model's own, from its core, buffer and feedback-resistor sources. The input-referred",
        "density is the output density divided by the gain from IIN to OUT at each frequency.")
    rows = []
    for number, point in enumerate(NOISE_POINTS):
        high, low = result["points"]["high"][number], result["points"]["low"][number]
        rows.append([frequency_text(point), f"{high[0] * 1e9:.4g}", f"{low[0] * 1e9:.4g}",
                     f"{high[1] * 1e12:.4g}", f"{low[1] * 1e12:.4g}"])
    lines += paragraph("The densities at six frequencies are listed in the following table.")
    lines += table(["Frequency", "OUT, 200 kOhm (nV/rtHz)", "OUT, 20 kOhm (nV/rtHz)",
                    "Input, 200 kOhm (pA/rtHz)", "Input, 20 kOhm (pA/rtHz)"], rows)

    total = result["total"] * 1e9
    judged = [[row, limit_text(limits[row]), f"{total:.4g}", judge(total, limits[row])]
              for row in ("noise_input", "noise_input_stretch") if row in limits]
    if "model_noise_na" in fit:
        printed = fit["model_noise_na"]
        agreement = abs(total / printed - 1) * 100
        judged.append(["model_noise_na of the fit", f"within {AGREEMENT_PCT:g} % of {printed:.5g} nA",
                       f"{total:.5g}", "met" if agreement <= AGREEMENT_PCT else "missed"])
    lines += paragraph(
        f"The input noise integrated from 1 kHz to 1 MHz in the 200 kOhm range is {total:.4g} nA rms. It is set",
        "against the sign-off noise limits, which are judged on the transistors, and against the figure the fit",
        "printed for the same loop in the following table.")
    lines += table(["Expectation", "Limit", "Model (nA)", "Result"], judged)

    lines += paragraph("The output density of both ranges is shown in the following figure.")
    lines += [".. image:: noise_spectrum.png", "   :alt: Output noise density of the model in both ranges", ""]
    return lines


def document(card, fit, results, limits):
    title = "HOLIS model records"
    lines = ["=" * len(title), title, "=" * len(title), ""]
    lines += paragraph("This document is generated by ``make records``, so it is not edited by hand.")
    lines += paragraph(
        "HOLIS holds its sense node IIN at VREF and turns the current drawn out of IIN into",
        "OUT = VREF + I x R_F, with R_F = 200 kOhm when RANGE is low (3 uA full scale) and 20 kOhm when RANGE is",
        "high (30 uA full scale). These records run the Verilog-A model of holis_top (model/holis.va, compiled",
        "to build/holis.osdi) where the transistors would be slow, over a long load profile, fine DC sweeps and",
        "a wide noise band. Every figure in this document comes from the model, not from the transistors.")
    lines += paragraph(
        "Each record is a plain ngspice deck in records/ with the fixture of records/fixture.spice, which is that",
        "of the benches: a 1.8 V supply, VREF at 0.5 V, 10 uA into IBIAS from VDD, 3 pF and a noiseless 10 MOhm",
        "source resistance on IIN, 2 pF on OUT, and RANGE and EN driven through 1 kOhm, EN held high. No PDK",
        "models are loaded.")
    lines += card_section(card, fit)
    lines += coulomb_section(results["coulomb"], usable(results["linearity"]), card)
    lines += linearity_section(results["linearity"], limits)
    lines += noise_section(results["noise"], limits, fit)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: records.py RUNS DOC", file=sys.stderr)
        return 2
    runs, doc = Path(argv[1]).resolve(), Path(argv[2])
    if not doc.is_dir():
        print(f"records.py: {doc}: no such folder", file=sys.stderr)
        return 2

    # Without the fitted card no record can run
    card_path = fitted_card_path(runs)
    try:
        card = read_card(card_path)
        fit = printed_values(card_path.parent / "command.log")
    except MeasureError as error:
        print(f"records.py: {error}, run `{FIT_RUN} --out {runs / 'fit'}`", file=sys.stderr)
        return 1

    # simulations, one at a time
    results = {}
    for name in ("linearity", "coulomb", "noise"):
        try:
            seconds = run_deck(name, runs / name, card_path)
            print(f"{name}: ngspice {seconds:.2f} s")
            results[name] = {}
        except (RecordError, MeasureError) as error:
            results[name] = {"failure": str(error)}

    # measurements
    measures = {"linearity": lambda: linearity(runs / "linearity"),
                "coulomb": lambda: coulomb(runs / "coulomb", card, usable(results["linearity"])),
                "noise": lambda: noise(runs / "noise")}
    for name, measure in measures.items():
        if "failure" in results[name]:
            continue
        try:
            results[name] = measure()
        except MeasureError as error:
            results[name] = {"failure": str(error)}

    limits = read_limits()
    (doc / "records.rst").write_text(document(card, fit, results, limits))
    print(f"wrote {doc / 'records.rst'}")
    picture = doc / "noise_spectrum.png"
    if "failure" not in results["noise"]:
        draw_noise(results["noise"]["spectra"], picture)
        print(f"wrote {picture}")

    # A picture left from an earlier run would name a run that did not make it
    elif picture.exists():
        picture.unlink()
        print(f"removed {picture}")

    failed = [name for name, result in results.items() if "failure" in result]
    for name in failed:
        print(f"records.py: {name}: {results[name]['failure']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ============================================================================
# measure.py    waveform measurements for the HOLIS benches
# ============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np

SPICE_ERRORS = ("Error", "ERROR", "Fatal", "fatal error")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_ngspice(deck):
    """Run a deck in batch mode in its own folder, into a log beside it.

    ngspice exits 0 after most errors in a control block, so the log is
    read for error lines as well.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT)
    failed = [line.strip() for line in log.read_text().splitlines() if line.lstrip().startswith(SPICE_ERRORS)]
    if result.returncode != 0 or failed:
        raise MeasureError(f"{deck}: ngspice failed ({result.returncode}): {'; '.join(failed[:3])}")
    return log


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_rows(path):
    """Header and numbers of an ngspice wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    return names, data


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    names, data = read_rows(path)
    return {name: data[:, column] for column, name in enumerate(names)}


def read_totals(path):
    """Read 'name = value' lines, as ngspice prints the integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            totals[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a 'name = number' line") from None
        if not equals or not math.isfinite(totals[name.strip()]):
            raise MeasureError(f"{path}:{number}: not a 'name = number' line")
    if not totals:
        raise MeasureError(f"{path}: empty")
    return totals


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


# ----------------------------------------------------------------------------
# Frequency domain
# ----------------------------------------------------------------------------

def _log_crossing(freq, value, index, level):
    """Frequency where value crosses level between samples index-1 and index."""
    f0, f1 = freq[index - 1], freq[index]
    v0, v1 = value[index - 1], value[index]
    share = (level - v0) / (v1 - v0)
    return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))


def bandwidth_3db(freq, gain_db):
    """First frequency where the gain falls 3 dB below its lowest-frequency value."""
    freq = np.asarray(freq, float)
    gain_db = np.asarray(gain_db, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    level = gain_db[0] - 3.0
    below = np.nonzero(gain_db < level)[0]
    if len(below) == 0:
        raise MeasureError("gain never falls 3 dB")
    return _log_crossing(freq, gain_db, below[0], level)


def largest_rise(freq, gain_db):
    """Largest rise of a response with frequency, in dB above the lowest point below it.

    A low-pass that only falls gives zero. A resonance gives the height of its
    peak above the dip before it, even where the whole peak lies under the
    lowest-frequency value.
    """
    freq = np.asarray(freq, float)
    gain_db = np.asarray(gain_db, float)
    if len(freq) < 3 or len(gain_db) != len(freq):
        raise MeasureError("need at least three points of frequency and gain")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    if not np.all(np.isfinite(gain_db)):
        raise MeasureError("gain is not finite")
    return float(np.max(gain_db - np.minimum.accumulate(gain_db)))


def injection_loop_gain(voltage_v, voltage_i, current_v, current_i):
    """Loop gain from a series voltage injection and a shunt current injection.

    Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001. Each run gives the
    voltage at the driving side of the probe and the current from the driving
    side into the load side.
    """
    cross = voltage_v * current_i - current_v * voltage_i
    return (2 * cross - voltage_v + current_i) / (-2 * cross + voltage_v - current_i + 1)


def phase_margin(freq, loop_db, loop_phase_deg):
    """Phase margin and crossover of a loop gain that starts above 0 dB."""
    freq = np.asarray(freq, float)
    loop_db = np.asarray(loop_db, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    if loop_db[0] <= 0:
        raise MeasureError("loop gain below 0 dB at the lowest frequency")
    phase = np.degrees(np.unwrap(np.radians(np.asarray(loop_phase_deg, float))))

    # A negative-feedback loop gain starts near 0 degrees
    phase -= 360.0 * round(phase[0] / 360.0)
    below = np.nonzero(loop_db < 0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never crosses 0 dB")
    index = below[0]
    crossover = _log_crossing(freq, loop_db, index, 0.0)
    share = math.log(crossover / freq[index - 1]) / math.log(freq[index] / freq[index - 1])
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + phase_at, crossover


# ----------------------------------------------------------------------------
# Time domain
# ----------------------------------------------------------------------------

def _window(time, value, start, stop):
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start} and {stop}")
    return time[inside], value[inside]


def edges(time, signal, level):
    """Times where signal crosses level, each with +1 for a rising and -1 for a falling crossing."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    above = signal > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        instant = time[index] + share * (time[index + 1] - time[index])
        found.append((float(instant), 1 if above[index + 1] else -1))
    return found


def level_before(time, value, instant, span):
    """Mean value over the span that ends at instant."""
    _, window = _window(time, value, instant - span, instant)
    return float(np.mean(window))


def overshoot_pct(time, value, start, stop, initial, final):
    """Overshoot past the final level of the edge that starts at start, in percent of the step."""
    step = final - initial
    if step == 0:
        raise MeasureError("step of zero height")
    _, window = _window(time, value, start, stop)
    excursion = np.max((window - final) * math.copysign(1.0, step))
    return max(float(excursion), 0.0) / abs(step) * 100.0


def settling_time(time, value, start, stop, final, tolerance):
    """Time after start until value stays within tolerance of final, up to stop."""
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    window_time, window = _window(time, value, start, stop)
    outside = np.nonzero(np.abs(window - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(window) - 1:
        raise MeasureError("still outside the tolerance at the end of the window")

    # Interpolate the re-entry between the last sample outside and the next
    error0 = abs(window[last] - final)
    error1 = abs(window[last + 1] - final)
    share = (error0 - tolerance) / (error0 - error1) if error0 != error1 else 0.0
    entry = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return float(entry - start)


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def line_fit(x, y, low, high):
    """Least-squares slope and intercept over low..high, and the largest residual there."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    # Sweep points carry rounding, so the ends are widened by a millionth
    margin = 1e-6 * (high - low)
    inside = (x >= low - margin) & (x <= high + margin)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points in the fit range")
    if x[inside].max() < high - margin:
        raise MeasureError("sweep stops short of the fit range")
    slope, intercept = np.polyfit(x[inside], y[inside], 1)
    residual = y[inside] - (slope * x[inside] + intercept)
    return float(slope), float(intercept), float(np.max(np.abs(residual)))


def value_at(x, y, point):
    """Linear interpolation of y at x = point, inside the sweep only."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep must rise")
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point} outside the sweep")
    return float(np.interp(point, x, y))


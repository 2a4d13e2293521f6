# ============================================================================
# test_measure.py    known-answer tests of the bench measurements
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def second_order_step(time, damping, natural_hz):
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * omega * time)
    return 1 - decay * (np.cos(damped * time) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time))


def peak_pct(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "a.txt"
    write_table(path, ["time", "v(out)"], [np.array([0.0, 1.0, 2.0]), np.array([0.5, 0.6, 0.7])])
    table = measure.read_table(path)
    assert list(table) == ["time", "v(out)"]
    assert table["v(out)"][2] == pytest.approx(0.7)


@pytest.mark.parametrize("text", ["", "time v(out)\n", "time v(out)\n0 1\n1 x\n", "time v(out)\n0 1\n1\n",
                                  "time v(out)\n0 1\n1 nan\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Frequency domain
# ----------------------------------------------------------------------------

FREQ = np.logspace(3, 9, 601)


def test_bandwidth_first_order():
    pole = 2.5e6
    gain = 20 * np.log10(2e5 / np.abs(1 + 1j * FREQ / pole))
    assert measure.bandwidth_3db(FREQ, gain) == pytest.approx(pole, rel=0.01)


def test_bandwidth_two_equal_poles():
    pole = 8e6
    gain = 20 * np.log10(1 / np.abs(1 + 1j * FREQ / pole) ** 2)
    assert measure.bandwidth_3db(FREQ, gain) == pytest.approx(pole * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def test_bandwidth_no_rolloff():
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(FREQ, np.zeros_like(FREQ))


def test_bandwidth_frequency_falls():
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(FREQ[::-1], np.linspace(0, -20, len(FREQ)))


def resonance_db(freq, peak_hz, quality):
    """Two-pole low-pass with unity DC gain."""
    x = freq / peak_hz
    return -20 * np.log10(np.abs(1 - x ** 2 + 1j * x / quality))


def test_rise_of_a_falling_response_is_zero():
    gain = 20 * np.log10(1 / np.abs(1 + 1j * FREQ / 3e6))
    assert measure.largest_rise(FREQ, gain) == 0.0


def test_rise_of_a_resonance_is_its_peak():
    # Q = 4 peaks Q / sqrt(1 - 1/(4 Q^2)) above DC, 12.1 dB
    quality = 4.0
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert measure.largest_rise(FREQ, resonance_db(FREQ, 1e8, quality)) == pytest.approx(expected, abs=0.05)


def test_rise_of_a_resonance_under_a_falling_response():
    # A Q = 4 resonance at 100 MHz behind a 1 MHz pole never climbs back to
    # the DC level, but still rises above the dip before it
    low_pass = 20 * np.log10(1 / np.abs(1 + 1j * FREQ / 1e6))
    total = low_pass + resonance_db(FREQ, 1e8, 4.0)
    rise = measure.largest_rise(FREQ, total)
    assert np.max(total) == pytest.approx(total[0])
    assert 3.0 < rise < 12.1


def test_rise_depends_on_the_order_of_the_points():
    assert measure.largest_rise([1.0, 2.0, 3.0, 4.0], [0.0, -10.0, -4.0, -20.0]) == pytest.approx(6.0)
    assert measure.largest_rise([1.0, 2.0, 3.0, 4.0], [0.0, -4.0, -10.0, -20.0]) == 0.0


@pytest.mark.parametrize("freq, gain", [([1.0, 2.0], [0.0, -1.0]), ([1.0, 3.0, 2.0], [0.0, -1.0, -2.0]),
                                        ([1.0, 2.0, 3.0], [0.0, float("nan"), -2.0])])
def test_rise_of_garbled_input_fails(freq, gain):
    with pytest.raises(MeasureError):
        measure.largest_rise(freq, gain)


def test_peaking_picks_the_worse_range(tmp_path):
    flat = np.zeros_like(FREQ)
    bump = resonance_db(FREQ, 1e8, 2.0)
    write_table(tmp_path / "peaking_high.txt", ["frequency", "core_db", "buffer_db"], [FREQ, bump, flat])
    write_table(tmp_path / "peaking_low.txt", ["frequency", "core_db", "buffer_db"], [FREQ, flat, bump])
    figures = post.peaking(tmp_path)
    assert figures["core_rise_high_db"] == pytest.approx(figures["core_rise_db"])
    assert figures["buffer_rise_low_db"] == pytest.approx(figures["buffer_rise_db"])
    assert figures["core_rise_low_db"] == 0.0 and figures["buffer_rise_high_db"] == 0.0
    assert figures["core_rise_db"] > 5.0


def test_peaking_missing_range(tmp_path):
    write_table(tmp_path / "peaking_high.txt", ["frequency", "core_db", "buffer_db"],
                [FREQ, np.zeros_like(FREQ), np.zeros_like(FREQ)])
    with pytest.raises(MeasureError):
        post.peaking(tmp_path)


def loop_gain(crossover_scale, pole, turns=0):
    gain = crossover_scale / (1j * FREQ) / (1 + 1j * FREQ / pole)
    phase = np.degrees(np.angle(gain)) + 360 * turns
    return 20 * np.log10(np.abs(gain)), phase


@pytest.mark.parametrize("turns", [0, 1, -1])
def test_phase_margin_integrator_and_pole(turns):
    # Integrator whose unity frequency equals the second pole: x^2 (1 + x^2) = 1 at crossover
    magnitude, phase = loop_gain(10e6, 10e6, turns)
    margin, crossover = measure.phase_margin(FREQ, magnitude, phase)
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(10e6 * ratio, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.3)


def test_phase_margin_low_gain():
    magnitude, phase = loop_gain(10e6, 10e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, magnitude - 200, phase)


def test_phase_margin_never_crosses():
    magnitude, phase = loop_gain(10e6, 10e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, magnitude + 200, phase)


# ----------------------------------------------------------------------------
# Time domain
# ----------------------------------------------------------------------------

TIME = np.linspace(0, 20e-6, 20001)


def test_edges():
    square = np.where((TIME > 5e-6) & (TIME < 15e-6), 1.8, 0.0)
    found = measure.edges(TIME, square, 0.9)
    assert [direction for _, direction in found] == [1, -1]
    assert found[0][0] == pytest.approx(5e-6, abs=2e-9)
    assert found[1][0] == pytest.approx(15e-6, abs=2e-9)


@pytest.mark.parametrize("damping", [0.3, 0.6])
def test_overshoot_rising(damping):
    response = 0.5 + 0.3 * second_order_step(TIME, damping, 1e6)
    value = measure.overshoot_pct(TIME, response, 0, TIME[-1], 0.5, 0.8)
    assert value == pytest.approx(peak_pct(damping), rel=0.01)


def test_overshoot_falling():
    response = 0.8 - 0.3 * second_order_step(TIME, 0.4, 1e6)
    assert measure.overshoot_pct(TIME, response, 0, TIME[-1], 0.8, 0.5) == pytest.approx(peak_pct(0.4), rel=0.01)

    # An undershoot before a rise is no overshoot
    assert measure.overshoot_pct(TIME, response, 0, TIME[-1], 0.5, 0.8) == 0.0


def test_overshoot_zero_step():
    with pytest.raises(MeasureError):
        measure.overshoot_pct(TIME, np.zeros_like(TIME), 0, TIME[-1], 0.5, 0.5)


def test_settling_exponential():
    tau = 0.2e-6
    start = 1e-6
    response = np.where(TIME < start, 0.0, 0.6 * (1 - np.exp(-(TIME - start) / tau)))
    value = measure.settling_time(TIME, response, start, TIME[-1], 0.6, 0.005 * 0.6)
    assert value == pytest.approx(tau * math.log(200), rel=0.01)


def test_settling_never():
    response = np.sin(TIME * 1e6)
    with pytest.raises(MeasureError):
        measure.settling_time(TIME, response, 0, TIME[-1], 0.0, 0.01)


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def test_line_fit_quadratic():
    current = np.linspace(0, 3e-6, 301)
    bend = 1e-3 * (current / 3e-6) ** 2
    slope, intercept, residual = measure.line_fit(current, 0.5 + 2e5 * current + bend, 0, 3e-6)
    assert slope == pytest.approx(2e5 + 1e-3 / 3e-6, rel=1e-3)
    assert residual == pytest.approx(1e-3 / 6, rel=0.03)


def test_line_fit_rounded_end():
    current = np.arange(111) * 0.03e-6
    current[100] = 3e-6 * (1 + 1e-15)
    slope, _, residual = measure.line_fit(current, 2e5 * current, 0, 3e-6)
    assert slope == pytest.approx(2e5, rel=1e-9)
    assert residual < 1e-9


def test_line_fit_short_sweep():
    current = np.linspace(0, 2e-6, 201)
    with pytest.raises(MeasureError):
        measure.line_fit(current, current, 0, 3e-6)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def test_transfer_figures(tmp_path):
    for name, scale, gain in (("high", 3e-6, 201e3), ("low", 30e-6, 19.9e3)):
        current = np.linspace(0, 1.1 * scale, 111)
        sense = 0.5 - 0.2e-3 * current / scale
        write_table(tmp_path / f"transfer_{name}.txt", ["i-sweep", "v(out)", "v(iin)", "v(vref)"],
                    [current, 0.5 + gain * current, sense, np.full_like(current, 0.5)])
    figures = post.transfer(tmp_path)
    assert figures["gain_high_kohm"] == pytest.approx(201, rel=1e-4)
    assert figures["gain_low_kohm"] == pytest.approx(19.9, rel=1e-4)
    assert figures["inl_high_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["iin_error_high_mv"] == pytest.approx(-0.2, rel=1e-3)


def write_step(path, rise_damping, fall_damping, height):
    rise, fall = 2e-6, 11e-6
    out = np.full_like(TIME, 0.5)
    after_rise = TIME >= rise
    out[after_rise] += height * second_order_step(TIME[after_rise] - rise, rise_damping, 1e6)
    after_fall = TIME >= fall
    out[after_fall] = 0.5 + height - height * second_order_step(TIME[after_fall] - fall, fall_damping, 1e6)
    drive = np.where((TIME >= rise) & (TIME < fall), 1.5e-6, 0.0)
    write_table(path, ["time", "v(out)", "input"], [TIME, out, drive])


@pytest.mark.parametrize("rise_damping, fall_damping", [(0.35, 0.7), (0.7, 0.35)])
def test_step_picks_worst_edge(tmp_path, rise_damping, fall_damping):
    write_step(tmp_path / "step_high.txt", rise_damping, fall_damping, 0.3)
    write_step(tmp_path / "step_low.txt", 0.7, 0.7, 0.3)
    figures = post.step(tmp_path)
    assert figures["overshoot_high_rise_pct"] == pytest.approx(peak_pct(rise_damping), rel=0.02)
    assert figures["overshoot_high_fall_pct"] == pytest.approx(peak_pct(fall_damping), rel=0.02)
    assert figures["overshoot_high_pct"] == pytest.approx(peak_pct(0.35), rel=0.02)
    assert figures["overshoot_low_pct"] == pytest.approx(peak_pct(0.7), rel=0.02)


def write_sense_grid(folder, high, low):
    """Step runs of both ranges, each grid value with its rising-edge damping."""
    for name, dampings in (("high", high), ("low", low)):
        for picofarads, damping in dampings.items():
            write_step(folder / f"sense_{name}_{picofarads:g}.txt", damping, 0.9, 0.3)


def add_late_ripple(path, start, stop, amplitude):
    """A 20 MHz oscillation of the given amplitude on OUT between start and stop."""
    table = measure.read_table(path)
    time = table["time"]
    out = table["v(out)"] + np.where((time >= start) & (time < stop),
                                     amplitude * np.sin(2 * math.pi * 20e6 * time), 0.0)
    write_table(path, ["time", "v(out)", "input"], [time, out, table["input"]])


def test_ripple_of_a_settled_step(tmp_path):
    write_step(tmp_path / "sense_low_3.txt", 0.5, 0.5, 0.3)
    assert post.step_ripple(tmp_path / "sense_low_3.txt") < 0.01


@pytest.mark.parametrize("start, stop", [(9e-6, 11e-6), (18e-6, 20.1e-6)])
def test_ripple_late_in_either_level(tmp_path, start, stop):
    path = tmp_path / "sense_low_3.txt"
    write_step(path, 0.9, 0.9, 0.3)
    add_late_ripple(path, start, stop, 3e-3)
    assert post.step_ripple(path) == pytest.approx(2.0, rel=0.02)


def test_ripple_zero_step(tmp_path):
    path = tmp_path / "sense_low_3.txt"
    write_step(path, 0.9, 0.9, 0.0)
    with pytest.raises(MeasureError, match="zero height"):
        post.step_ripple(path)


def test_sense_cap_counts_a_late_oscillation(tmp_path):
    grid = dict.fromkeys((0.5, 1, 2, 3, 5), 0.9)
    write_sense_grid(tmp_path, grid, grid)
    add_late_ripple(tmp_path / "sense_low_1.txt", 17e-6, 20.1e-6, 3e-3)
    figures = post.sense_cap(tmp_path)
    assert figures["overshoot_low_1pf_pct"] < 1
    assert figures["ripple_low_1pf_pct"] == pytest.approx(2.0, rel=0.02)
    assert (figures["smallest_pf"], figures["largest_pf"]) == (2, 5)
    assert (figures["smallest_high_pf"], figures["smallest_low_pf"]) == (0.5, 2)


def test_sense_cap_both_ends(tmp_path):
    # damping 0.6 gives 9.5 %, 0.55 gives 12.6 %, 0.5 gives 16.3 %
    high = {0.5: 0.5, 1: 0.6, 1.5: 0.7, 3: 0.9, 5: 0.7, 8: 0.6, 10: 0.55, 12: 0.6, 20: 0.5}
    low = dict.fromkeys(high, 0.9)
    write_sense_grid(tmp_path, high, low)
    figures = post.sense_cap(tmp_path)
    assert (figures["smallest_pf"], figures["largest_pf"]) == (1, 8)
    assert (figures["smallest_high_pf"], figures["largest_high_pf"]) == (1, 8)
    assert (figures["smallest_low_pf"], figures["largest_low_pf"]) == (0.5, 20)
    assert (figures["grid_bottom_pf"], figures["grid_top_pf"]) == (0.5, 20)
    assert figures["overshoot_high_10pf_pct"] == pytest.approx(peak_pct(0.55), rel=0.02)
    assert figures["overshoot_high_0p5pf_pct"] == pytest.approx(peak_pct(0.5), rel=0.02)
    assert figures["overshoot_low_1p5pf_pct"] < 1


@pytest.mark.parametrize("worse", ["high", "low"])
def test_sense_cap_takes_the_worse_range(tmp_path, worse):
    grid = (1, 2, 3, 5, 8)
    dampings = {"high": dict.fromkeys(grid, 0.9), "low": dict.fromkeys(grid, 0.9)}
    dampings[worse].update({1: 0.55, 8: 0.55})
    write_sense_grid(tmp_path, dampings["high"], dampings["low"])
    figures = post.sense_cap(tmp_path)
    assert (figures["smallest_pf"], figures["largest_pf"]) == (2, 5)
    assert (figures[f"smallest_{worse}_pf"], figures[f"largest_{worse}_pf"]) == (2, 5)


def test_sense_cap_whole_grid_within(tmp_path):
    grid = dict.fromkeys((0.5, 3, 20), 0.9)
    write_sense_grid(tmp_path, grid, grid)
    figures = post.sense_cap(tmp_path)
    assert (figures["smallest_pf"], figures["largest_pf"]) == (0.5, 20)


@pytest.mark.parametrize("name", ["high", "low"])
def test_sense_cap_fails_when_3pf_overshoots(tmp_path, name):
    dampings = {"high": dict.fromkeys((1, 3, 5), 0.9), "low": dict.fromkeys((1, 3, 5), 0.9)}
    dampings[name][3] = 0.5
    write_sense_grid(tmp_path, dampings["high"], dampings["low"])
    with pytest.raises(MeasureError, match="at 3 is over the limit"):
        post.sense_cap(tmp_path)


def test_sense_cap_fails_without_3pf(tmp_path):
    grid = dict.fromkeys((1, 4, 5), 0.9)
    write_sense_grid(tmp_path, grid, grid)
    with pytest.raises(MeasureError, match="not on the grid"):
        post.sense_cap(tmp_path)


def test_sense_cap_ranges_must_match(tmp_path):
    write_sense_grid(tmp_path, {3: 0.9, 4: 0.9}, {3: 0.9, 5: 0.9})
    with pytest.raises(MeasureError, match="different capacitances"):
        post.sense_cap(tmp_path)


def test_sense_cap_missing_runs(tmp_path):
    with pytest.raises(MeasureError):
        post.sense_cap(tmp_path)


@pytest.mark.parametrize("file_name, text", [("sense_high_3.txt", ""),
                                             ("sense_high_3.txt", "time v(out) input\n0 0.5 0\n1e-9 x 0\n"),
                                             ("sense_high_3pf.txt", None)])
def test_sense_cap_garbled(tmp_path, file_name, text):
    grid = dict.fromkeys((1, 3, 5), 0.9)
    write_sense_grid(tmp_path, grid, grid)
    if text is None:
        (tmp_path / "sense_high_3.txt").rename(tmp_path / file_name)
    else:
        (tmp_path / file_name).write_text(text)
    with pytest.raises(MeasureError):
        post.sense_cap(tmp_path)


@pytest.mark.parametrize("points", [[(0.5, 12.0), (1, 4.0), (2, 3.0), (3, 1.0), (5, 2.0), (8, 12.0), (10, 4.0)],
                                    [(10, 4.0), (8, 12.0), (5, 2.0), (3, 1.0), (2, 3.0), (1, 4.0), (0.5, 12.0)]])
def test_passing_span_in_either_order(points):
    assert post.passing_span(points, 3, 10) == (1, 5)


def test_passing_span_edges_of_the_grid():
    assert post.passing_span([(3, 1.0), (5, 2.0)], 3, 10) == (3, 5)
    assert post.passing_span([(1, 2.0), (3, 1.0)], 3, 10) == (1, 3)
    assert post.passing_span([(1, 11.0), (3, 10.0), (5, 11.0)], 3, 10) == (3, 3)


@pytest.mark.parametrize("points", [[], [(3, float("nan"))], [(float("inf"), 1.0), (3, 1.0)],
                                    [(3, 1.0), (3, 2.0)], [(2, 1.0), (4, 1.0)], [(2, 1.0), (3, 10.5)]])
def test_passing_span_garbled(points):
    with pytest.raises(MeasureError):
        post.passing_span(points, 3, 10)


@pytest.mark.parametrize("tau_to_low, tau_to_high", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_range_picks_worst_direction(tmp_path, tau_to_low, tau_to_high):
    to_low, to_high = 5e-6, 12e-6
    high_level, low_level = 0.6, 0.06
    signal = np.full_like(TIME, high_level)
    part = (TIME >= to_low) & (TIME < to_high)
    signal[part] = low_level + (high_level - low_level) * np.exp(-(TIME[part] - to_low) / tau_to_low)
    part = TIME >= to_high
    signal[part] = high_level + (low_level - high_level) * np.exp(-(TIME[part] - to_high) / tau_to_high)
    control = np.where((TIME >= to_low) & (TIME < to_high), 1.8, 0.0)
    vref = np.full_like(TIME, 0.5)
    write_table(tmp_path / "range.txt", ["time", "v(out)", "v(vref)", "v(range)"],
                [TIME, signal + vref, vref, control])
    figures = post.range_change(tmp_path)
    expected_low = tau_to_low * math.log((high_level - low_level) / (0.005 * low_level)) * 1e6
    expected_high = tau_to_high * math.log((high_level - low_level) / (0.005 * high_level)) * 1e6
    assert figures["settle_to_low_us"] == pytest.approx(expected_low, rel=0.02)
    assert figures["settle_to_high_us"] == pytest.approx(expected_high, rel=0.02)
    assert figures["settle_us"] == pytest.approx(max(expected_low, expected_high), rel=0.02)


def write_wakeup(path, enable_rise, tau, final, enable_edges=None):
    out = np.where(TIME < enable_rise, 0.0, final * (1 - np.exp(-(TIME - enable_rise) / tau)))
    enable = np.where(TIME < enable_rise, 0.0, 1.8) if enable_edges is None else enable_edges
    write_table(path, ["time", "v(out)", "v(en)", "v(iin)"], [TIME, out, enable, np.full_like(TIME, 0.5)])


@pytest.mark.parametrize("tau", [0.2e-6, 0.5e-6])
def test_standby_wakeup(tmp_path, tau):
    write_wakeup(tmp_path / "standby.txt", 5e-6, tau, 0.8)
    figures = post.standby(tmp_path)
    assert figures["wakeup_us"] == pytest.approx(tau * math.log(1 / 0.005) * 1e6, rel=0.02)
    assert figures["out_final_v"] == pytest.approx(0.8, rel=1e-3)


def test_standby_enable_falls(tmp_path):
    write_wakeup(tmp_path / "standby.txt", 5e-6, 0.2e-6, 0.8, enable_edges=np.where(TIME < 5e-6, 1.8, 0.0))
    with pytest.raises(MeasureError):
        post.standby(tmp_path)


def test_standby_enable_pulses(tmp_path):
    pulse = np.where((TIME > 2e-6) & (TIME < 4e-6), 1.8, 0.0) + np.where(TIME >= 5e-6, 1.8, 0.0)
    write_wakeup(tmp_path / "standby.txt", 5e-6, 0.2e-6, 0.8, enable_edges=pulse)
    with pytest.raises(MeasureError):
        post.standby(tmp_path)


def test_standby_missing_column(tmp_path):
    write_table(tmp_path / "standby.txt", ["time", "v(out)"], [TIME, np.zeros_like(TIME)])
    with pytest.raises(MeasureError):
        post.standby(tmp_path)


@pytest.mark.parametrize("tau_high, tau_low", [(0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)])
def test_enable_toggle_each_run(tmp_path, tau_high, tau_low):
    enable = np.where((TIME >= 2e-6) & (TIME < 5e-6), 0.0, 1.8)
    for name, tau, final in (("high", tau_high, 0.8), ("low", tau_low, 1.1), ("range", 0.3e-6, 0.8)):
        write_wakeup(tmp_path / f"enable_{name}.txt", 5e-6, tau, final, enable_edges=enable)
    figures = post.enable_toggle(tmp_path)
    assert figures["wakeup_high_us"] == pytest.approx(tau_high * math.log(1 / 0.005) * 1e6, rel=0.02)
    assert figures["wakeup_low_us"] == pytest.approx(tau_low * math.log(1 / 0.005) * 1e6, rel=0.02)
    assert figures["out_final_low_v"] == pytest.approx(1.1, rel=1e-3)


def test_enable_toggle_missing_run(tmp_path):
    enable = np.where((TIME >= 2e-6) & (TIME < 5e-6), 0.0, 1.8)
    write_wakeup(tmp_path / "enable_high.txt", 5e-6, 0.2e-6, 0.8, enable_edges=enable)
    with pytest.raises(MeasureError):
        post.enable_toggle(tmp_path)


def test_post_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post.py", "ac"]) == 2


def test_post_missing_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "loop"]) == 1


def test_post_unknown_bench():
    assert post.main(["post.py", "nobench"]) == 2


def write_totals(path, entries):
    path.write_text("".join(f"{name} = {value:e}\n" for name, value in entries.items()))


def write_feedback_cells(path, chain_units=10, continued=False, extra=()):
    """holis_feedback as Magic extracts it: numbered instances, unnamed taps, units either way round."""
    nets = ["fh"] + [f"net_{index}_{index + 40}" for index in range(1, 10)] + ["iin"]
    lines = [".subckt holis_core vdd vss inp inn out",
             "X0 high_tap1 high_tap2 vss sky130_fd_pr__res_high_po w=0.69 l=41.35", ".ends",
             ".subckt holis_feedback vdd vss range core_out iin sense en",
             "X0 fl iin vss sky130_fd_pr__res_high_po w=0.69 l=41.35",
             "X1 range_buffered range_slow vss sky130_fd_pr__res_high_po w=0.35 l=50",
             "X2 core_out high_gate_n fh vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15"]
    for index in range(chain_units):
        ends = (nets[index], nets[index + 1]) if index % 2 else (nets[index + 1], nets[index])
        if continued:
            lines += [f"X{index + 3} {ends[0]} {ends[1]} vss", "+ sky130_fd_pr__res_high_po w=0.69 l=41.35"]
        else:
            lines.append(f"X{index + 3} {ends[0]} {ends[1]} vss sky130_fd_pr__res_high_po w=0.69 l=41.35")
    path.write_text("\n".join(lines + list(extra) + [".ends"]) + "\n")


@pytest.mark.parametrize("continued", [False, True])
def test_noise_figures(tmp_path, continued):
    write_feedback_cells(tmp_path / "cells.spice", continued=continued)
    write_totals(tmp_path / "noise_totals.txt", {
        "inoise_total": 0.5e-9,
        "inoise_total_r.xtop.xfeedback.x3.rbody": 0.2e-9,
        "inoise_total_r.xtop.xfeedback.x3.rbody_thermal": 0.2e-9,
        "inoise_total_r.xtop.xfeedback.x3.rbody_1overf": 0.0,
        "inoise_total_r.xtop.xfeedback.x12.rbody": 0.2e-9,
        "inoise_total_r.xtop.xfeedback.x12.rhead": 0.1e-9,
        "inoise_total_r.xtop.xfeedback.x0.rbody": 0.4e-9,
        "inoise_total_r.xtop.xfeedback.x1.rbody": 0.4e-9,
        "inoise_total_r.xtop.xcore.x0.rbody": 0.4e-9,
    })
    figures = post.noise(tmp_path)
    assert figures["input_na"] == pytest.approx(0.5)
    assert figures["resistor_na"] == pytest.approx(0.3)
    assert figures["resistor_share_pct"] == pytest.approx(36)


def test_noise_silent_resistor(tmp_path):
    write_feedback_cells(tmp_path / "cells.spice")
    write_totals(tmp_path / "noise_totals.txt", {"inoise_total": 0.5e-9,
                                                 "inoise_total_r.xtop.xfeedback.x0.rbody": 0.3e-9,
                                                 "inoise_total_r.xtop.xfeedback.x3.rbody": 0.0})
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


@pytest.mark.parametrize("chain_units, extra", [
    (9, ()), (0, ()),
    (10, ("X30 net_4_44 vss vss sky130_fd_pr__res_high_po w=0.69 l=41.35",)),
])
def test_noise_needs_the_whole_chain(tmp_path, chain_units, extra):
    write_feedback_cells(tmp_path / "cells.spice", chain_units=chain_units, extra=extra)
    write_totals(tmp_path / "noise_totals.txt", {"inoise_total": 0.5e-9,
                                                 "inoise_total_r.xtop.xfeedback.x3.rbody": 0.2e-9})
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


def test_noise_without_cells_fails(tmp_path):
    write_totals(tmp_path / "noise_totals.txt", {"inoise_total": 0.5e-9})
    with pytest.raises(FileNotFoundError):
        post.noise(tmp_path)


@pytest.mark.parametrize("text", ["", "inoise_total 3\n", "inoise_total = x\n", "onoise_total = 1e-5\n"])
def test_noise_garbled(tmp_path, text):
    (tmp_path / "noise_totals.txt").write_text(text)
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


DRIVER_OHM = 1e3
LOAD_OHM = 10e3


def injections(loop):
    """Probe readings around an inverting amplifier with output resistance and a resistive load."""
    gain = loop * (DRIVER_OHM + LOAD_OHM) / LOAD_OHM
    total = gain * LOAD_OHM + LOAD_OHM + DRIVER_OHM
    return ((-gain * LOAD_OHM - DRIVER_OHM) / total, 1 / total,
            LOAD_OHM * DRIVER_OHM / total, DRIVER_OHM / total)


def write_loop(path, crossover_scale, pole):
    loop = crossover_scale / (1j * FREQ) / (1 + 1j * FREQ / pole)
    names, columns = ["frequency"], [FREQ]
    for (run, kind), value in zip([(r, k) for r in ("voltage", "current") for k in ("v", "i")], injections(loop)):
        names += [f"{run}_{kind}_re", f"{run}_{kind}_im"]
        columns += [value.real, value.imag]
    write_table(path, names, columns)


@pytest.mark.parametrize("loop", [909.0909, -3.0 + 4.0j, 0.5j])
def test_injection_loop_gain(loop):
    assert measure.injection_loop_gain(*injections(np.array([loop]))) == pytest.approx(np.array([loop]))


def test_loop_figures(tmp_path):
    write_loop(tmp_path / "loop_high.txt", 10e6, 10e6)
    write_loop(tmp_path / "loop_low.txt", 10e6, 40e6)
    figures = post.loop(tmp_path)
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert figures["phase_margin_high_deg"] == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.3)
    assert figures["crossover_high_mhz"] == pytest.approx(10 * ratio, rel=0.01)
    assert figures["phase_margin_low_deg"] > figures["phase_margin_high_deg"] + 20


@pytest.mark.parametrize("low_pole, high_pole", [(10e6, 40e6), (40e6, 10e6)])
def test_buffer_loop_picks_worst_input(tmp_path, low_pole, high_pole):
    write_loop(tmp_path / "buffer_loop_low.txt", 10e6, low_pole)
    write_loop(tmp_path / "buffer_loop_high.txt", 10e6, high_pole)
    figures = post.buffer_loop(tmp_path)
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert figures["phase_margin_deg"] == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.3)
    assert figures["unity_gain_mhz"] == pytest.approx(10 * ratio, rel=0.01)
    assert min(figures["phase_margin_low_input_deg"], figures["phase_margin_high_input_deg"]) == \
        figures["phase_margin_deg"]
    assert max(figures["phase_margin_low_input_deg"], figures["phase_margin_high_input_deg"]) > 75


def test_buffer_loop_missing_input(tmp_path):
    write_loop(tmp_path / "buffer_loop_low.txt", 10e6, 10e6)
    with pytest.raises(MeasureError):
        post.buffer_loop(tmp_path)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def test_run_ngspice_reads_the_log(tmp_path):
    deck = tmp_path / "good.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    log = measure.run_ngspice(deck)
    assert "v(b) = 7.500000e-01" in log.read_text()


def test_run_ngspice_fails_on_an_error_line(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        measure.run_ngspice(deck)

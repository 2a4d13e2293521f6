# ============================================================================
# test_chop_post.py    known-answer tests of the HOLIS-C figures
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import chop_post  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import FREQ, peak_pct, write_loop, write_step, write_table  # noqa: E402

# A 10 MHz integrator with a pole at its crossover keeps 51.8 deg.
RATIO = math.sqrt((math.sqrt(5) - 1) / 2)
MARGIN_AT_POLE = 90 - math.degrees(math.atan(RATIO))


@pytest.mark.parametrize("first_pole, second_pole", [(10e6, 40e6), (40e6, 10e6)])
def test_loop_takes_the_worse_phase(tmp_path, first_pole, second_pole):
    for name in ("high", "low"):
        write_loop(tmp_path / f"loop_1_{name}.txt", 10e6, first_pole)
        write_loop(tmp_path / f"loop_2_{name}.txt", 10e6, second_pole)
    figures = chop_post.loop(tmp_path)
    for name in ("high", "low"):
        assert figures[f"phase_margin_{name}_deg"] == pytest.approx(MARGIN_AT_POLE, abs=0.3)
        phases = figures[f"phase_margin_{name}_deg_phase1"], figures[f"phase_margin_{name}_deg_phase2"]
        assert max(phases) > MARGIN_AT_POLE + 20
        assert figures[f"crossover_{name}_mhz"] == pytest.approx(10 * RATIO, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(MARGIN_AT_POLE, abs=0.3)


@pytest.mark.parametrize("first_pole, second_pole", [(10e6, 40e6), (40e6, 10e6)])
def test_buffer_loop_takes_the_worse_phase(tmp_path, first_pole, second_pole):
    for name in ("low", "high"):
        write_loop(tmp_path / f"buffer_loop_1_{name}.txt", 10e6, first_pole)
        write_loop(tmp_path / f"buffer_loop_2_{name}.txt", 10e6, second_pole)
    figures = chop_post.buffer_loop(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(MARGIN_AT_POLE, abs=0.3)
    assert max(figures["phase_margin_deg_phase1"], figures["phase_margin_deg_phase2"]) > MARGIN_AT_POLE + 20


def test_loop_missing_phase(tmp_path):
    for name in ("high", "low"):
        write_loop(tmp_path / f"loop_1_{name}.txt", 10e6, 10e6)
    with pytest.raises(MeasureError):
        chop_post.loop(tmp_path)


@pytest.mark.parametrize("first, second", [(0.35, 0.7), (0.7, 0.35)])
def test_step_takes_the_worse_phase_and_range(tmp_path, first, second):
    write_step(tmp_path / "step_1_high.txt", first, 0.7, 0.3)
    write_step(tmp_path / "step_2_high.txt", 0.7, second, 0.3)
    write_step(tmp_path / "step_1_low.txt", 0.7, 0.7, 0.3)
    write_step(tmp_path / "step_2_low.txt", 0.5, 0.7, 0.3)
    figures = chop_post.step(tmp_path)
    assert figures["overshoot_high_pct"] == pytest.approx(peak_pct(0.35), rel=0.02)
    assert figures["overshoot_low_pct"] == pytest.approx(peak_pct(0.5), rel=0.02)
    assert figures["overshoot_pct"] == pytest.approx(peak_pct(0.35), rel=0.02)


def write_ac(path, pole):
    write_table(path, ["frequency", "gain_db"], [FREQ, 106 - 10 * np.log10(1 + (FREQ / pole) ** 2)])


@pytest.mark.parametrize("first, second", [(2e6, 3e6), (3e6, 2e6)])
def test_ac_takes_the_narrower_phase(tmp_path, first, second):
    for name, scale in (("high", 1), ("low", 5)):
        write_ac(tmp_path / f"ac_1_{name}.txt", first * scale)
        write_ac(tmp_path / f"ac_2_{name}.txt", second * scale)
    figures = chop_post.ac(tmp_path)
    assert figures["bw_high_mhz"] == pytest.approx(2, rel=0.01)
    assert figures["bw_low_mhz"] == pytest.approx(10, rel=0.01)
    assert figures["bw_high_mhz_phase1"] == pytest.approx(first / 1e6, rel=0.01)


def test_ac_missing_phase(tmp_path):
    write_ac(tmp_path / "ac_1_high.txt", 2e6)
    with pytest.raises(MeasureError):
        chop_post.ac(tmp_path)


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_noise_takes_the_noisier_phase(tmp_path, monkeypatch, first, second):
    totals = {"noise_totals_1.txt": first, "noise_totals_2.txt": second}
    monkeypatch.setattr(chop_post, "noise_totals",
                        lambda folder, name: {"input_na": totals[name], "resistor_na": 0.3})
    figures = chop_post.noise(tmp_path)
    assert figures["input_na"] == pytest.approx(0.6)
    assert figures["input_na_phase1"] == pytest.approx(first)


def write_peaking(path, part, peak_db):
    """A flat response with a resonance of peak_db near 50 MHz in the column of one part."""
    gain = np.where(np.abs(np.log10(FREQ / 50e6)) < 0.05, peak_db, 0.0)
    write_table(path, ["frequency", f"{part}_db"], [FREQ, gain])


@pytest.mark.parametrize("first, second", [(0.3, 1.5), (1.5, 0.3)])
def test_core_peaking_takes_the_worse_phase(tmp_path, first, second):
    for name in ("high", "low"):
        write_peaking(tmp_path / f"peaking_1_{name}.txt", "core", first)
        write_peaking(tmp_path / f"peaking_2_{name}.txt", "core", second)
    figures = chop_post.core_peaking(tmp_path)
    assert figures["core_rise_high_db"] == pytest.approx(1.5)
    assert figures["core_rise_low_db_phase1"] == pytest.approx(first)


@pytest.mark.parametrize("low_input, high_input", [(0.2, 0.9), (0.9, 0.2)])
def test_buffer_peaking_takes_the_worse_input_and_phase(tmp_path, low_input, high_input):
    write_peaking(tmp_path / "peaking_1_low.txt", "buffer", low_input)
    write_peaking(tmp_path / "peaking_1_high.txt", "buffer", high_input)
    write_peaking(tmp_path / "peaking_2_low.txt", "buffer", 0.4)
    write_peaking(tmp_path / "peaking_2_high.txt", "buffer", 0.1)
    figures = chop_post.buffer_peaking(tmp_path)
    assert figures["buffer_rise_db_phase1"] == pytest.approx(0.9)
    assert figures["buffer_rise_db_phase2"] == pytest.approx(0.4)
    assert figures["buffer_rise_db"] == pytest.approx(0.9)


def test_peaking_missing_phase(tmp_path):
    write_peaking(tmp_path / "peaking_1_high.txt", "core", 0.3)
    with pytest.raises(MeasureError):
        chop_post.core_peaking(tmp_path)

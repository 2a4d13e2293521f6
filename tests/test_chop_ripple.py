# ============================================================================
# test_chop_ripple.py    known-answer tests of the HOLIS-C ripple plot
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import chop_ripple  # noqa: E402
from measure import MeasureError  # noqa: E402

TIME = np.linspace(0, 40e-6, 40001)


@pytest.mark.parametrize("high, low", [(3.0, -1.0), (-1.0, 3.0)])
def test_average_of_a_square_wave_over_whole_periods(high, low):
    wave = np.where((TIME % 10e-6) < 5e-6, high, low)
    assert chop_ripple.window_average(TIME, wave, 20e-6, 40e-6) == pytest.approx((high + low) / 2, abs=1e-3)


def test_average_of_a_ramp_is_its_midpoint():
    assert chop_ripple.window_average(TIME, TIME * 1e6, 20e-6, 40e-6) == pytest.approx(30.0)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        chop_ripple.window_average(TIME, TIME, 50e-6, 60e-6)


def test_takes_the_first_of_two_samples(tmp_path):
    for number in (2, 1):
        (tmp_path / "spec" / "chop_ripple" / f"tt_sample_{number}").mkdir(parents=True)
    assert chop_ripple.sample_folder(tmp_path).name == "tt_sample_1"


@pytest.mark.parametrize("numbers", [(), (1,), (1, 2, 3), (2, 3)])
def test_run_without_two_samples_fails(tmp_path, numbers):
    for number in numbers:
        (tmp_path / "spec" / "chop_ripple" / f"tt_sample_{number}").mkdir(parents=True)
    with pytest.raises(MeasureError):
        chop_ripple.sample_folder(tmp_path)

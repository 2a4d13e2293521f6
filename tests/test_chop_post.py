# ============================================================================
# test_chop_post.py    known-answer tests of the HOLIS-C figures
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import chop_post  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import write_loop  # noqa: E402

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

# ============================================================================
# test_time_constants.py    known-answer tests of the zero-value time constants
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import time_constants  # noqa: E402

TIGHT = 1e-9


def ladder(c1, c2):
    return [("R", "1", "0", 1e3), ("C", "1", "0", c1, "c_in"),
            ("R", "1", "2", 2e3), ("C", "2", "0", c2, "c_out")]


def miller(gm, control=("1", "0")):
    return [("R", "1", "0", 10e3), ("C", "1", "0", 1e-12),
            ("R", "2", "0", 20e3), ("C", "2", "0", 2e-12),
            ("C", "1", "2", 0.5e-12, "c_c"),
            ("G", "2", "0", *control, gm)]


# ----------------------------------------------------------------------------
# RC ladder
# ----------------------------------------------------------------------------

# b1 = R1 C1 + (R1 + R2) C2 and b2 = R1 C1 R2 C2 with R1 = 1k and R2 = 2k
@pytest.mark.parametrize("c1, c2, b1, b2", [(1e-12, 3e-12, 10e-9, 6e-18),
                                            (3e-12, 1e-12, 6e-9, 6e-18)])
def test_ladder(c1, c2, b1, b2):
    zero_b1, zero_b2, breakdown = time_constants.zero_value_coefficients(ladder(c1, c2))
    exact_b1, exact_b2 = time_constants.exact_coefficients(ladder(c1, c2))
    assert zero_b1 == pytest.approx(b1, rel=TIGHT)
    assert zero_b2 == pytest.approx(b2, rel=TIGHT)
    assert exact_b1 == pytest.approx(b1, rel=TIGHT)
    assert exact_b2 == pytest.approx(b2, rel=TIGHT)
    assert [label for label, _, _ in breakdown] == ["c_in", "c_out"]
    assert [tau for _, _, tau in breakdown] == pytest.approx([1e3 * c1, 3e3 * c2], rel=TIGHT)


def test_ladder_open_circuit_resistances():
    resistances = time_constants.open_circuit_resistances(ladder(1e-12, 3e-12))
    assert resistances == pytest.approx([1e3, 3e3], rel=TIGHT)


# ----------------------------------------------------------------------------
# Miller stage
# ----------------------------------------------------------------------------

def test_miller_inverting_stage():
    # b1 = R1 C1 + R2 C2 + (R1 + R2 + gm R1 R2) Cc and b2 = R1 R2 (C1 C2 + Cc (C1 + C2))
    b1 = 10e3 * 1e-12 + 20e3 * 2e-12 + (10e3 + 20e3 + 1e-3 * 10e3 * 20e3) * 0.5e-12
    b2 = 10e3 * 20e3 * (1e-12 * 2e-12 + 0.5e-12 * 3e-12)
    assert b1 == pytest.approx(165e-9, rel=TIGHT)
    zero_b1, zero_b2, breakdown = time_constants.zero_value_coefficients(miller(1e-3))
    assert (zero_b1, zero_b2) == pytest.approx((b1, b2), rel=TIGHT)
    assert time_constants.exact_coefficients(miller(1e-3)) == pytest.approx((b1, b2), rel=TIGHT)
    assert [label for label, _, _ in breakdown] == [0, 1, "c_c"]
    assert breakdown[2][1] == pytest.approx(230e3, rel=TIGHT)


def test_miller_reversed_control_is_noninverting():
    b1 = 10e3 * 1e-12 + 20e3 * 2e-12 + (10e3 + 20e3 - 1e-3 * 10e3 * 20e3) * 0.5e-12
    zero_b1, _, _ = time_constants.zero_value_coefficients(miller(1e-3, control=("0", "1")))
    assert zero_b1 == pytest.approx(b1, rel=TIGHT)
    assert time_constants.exact_coefficients(miller(1e-3, control=("0", "1")))[0] == pytest.approx(b1, rel=TIGHT)


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

def test_bandwidth_single_pole():
    estimates = time_constants.bandwidth_estimates(1e-6, 0.0)
    assert estimates["dominant_hz"] == pytest.approx(159154.9, rel=1e-6)
    assert estimates["two_coefficient_hz"] == pytest.approx(159154.9, rel=1e-6)


def test_bandwidth_complex_poles():
    estimates = time_constants.bandwidth_estimates(1e-6, 0.6e-12)
    assert estimates["dominant_hz"] == pytest.approx(159154.9, rel=1e-6)
    assert estimates["two_coefficient_hz"] is None


# ----------------------------------------------------------------------------
# Exact -3 dB frequency
# ----------------------------------------------------------------------------

def test_exact_butterworth():
    omega = 2 * math.pi * 5e6
    estimates = time_constants.bandwidth_estimates(math.sqrt(2) / omega, 1 / omega ** 2)
    assert estimates["exact_hz"] == pytest.approx(5e6, rel=TIGHT)


def test_exact_single_pole():
    assert time_constants.bandwidth_estimates(1e-6, 0.0)["exact_hz"] == pytest.approx(159154.9, rel=1e-6)


# real poles, complex poles and a second pole far out
@pytest.mark.parametrize("b1, b2", [(79e-9, 2.3e-15), (1e-6, 0.6e-12), (1e-6, 1e-20)])
def test_exact_is_half_power(b1, b2):
    omega = 2 * math.pi * time_constants.bandwidth_estimates(b1, b2)["exact_hz"]
    assert abs(1 + 1j * omega * b1 - b2 * omega ** 2) ** 2 == pytest.approx(2, rel=TIGHT)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("b1, b2", [(-1e-6, 0.0), (0.0, 0.0), (1e-6, -1e-13), (math.nan, 0.0),
                                    (math.inf, 1e-12), (1e-6, math.nan), (1e-6, math.inf), ("1e-6", 0.0)])
def test_garbled_coefficients(b1, b2):
    with pytest.raises(ValueError):
        time_constants.bandwidth_estimates(b1, b2)


@pytest.mark.parametrize("elements", [
    [("L", "1", "0", 1e-9), ("C", "1", "0", 1e-12)],
    [("R", "1", "0", 0.0), ("C", "1", "0", 1e-12)],
    [("R", "1", "0", -1e3), ("C", "1", "0", 1e-12)],
    [("R", "1", "0", 1e3), ("C", "1", "2", 1e-12), ("C", "2", "0", 1e-12)],
])
def test_garbled_network(elements):
    with pytest.raises(ValueError):
        time_constants.open_circuit_resistances(elements)
    with pytest.raises(ValueError):
        time_constants.exact_coefficients(elements)

# ============================================================================
# test_records.py    known-answer tests of the model records
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "benches"))

import records  # noqa: E402
from measure import MeasureError  # noqa: E402

RF_HIGH = 200e3
RF_LOW = 20e3
VDD = 1.8
CARD = (".model holis_fitted holis buffer_gain=1.00007 rf_high=200005 rf_low=20000.5 "
        "swing_low=0.00137695\n")


def approx(expected, rel=1e-9):
    """pytest.approx without its absolute floor, which would pass any charge or current."""
    return pytest.approx(expected, rel=rel, abs=0)


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("10n", 10e-9), ("1.001m", 1.001e-3), ("10meg", 10e6), ("2.5u", 2.5e-6),
                                         ("1e-3", 1e-3), ("3", 3.0), ("-4.7k", -4.7e3), ("30uA", 30e-6),
                                         ("10MEG", 10e6), ("1U", 1e-6)])
def test_spice_number(text, value):
    assert records.spice_number(text) == approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "x1", "1.2.3", "{vdd}"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        records.spice_number(text)


def test_pwl_points(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text("* title\n"
                    "iin iin 0 pwl(\n"
                    "+ 0 10n 1m 10n\n"
                    "* a comment between continuation lines\n"
                    "+ 1.001m 3u 2m 3u )\n"
                    "iother a 0 pwl(0 1 1 2)\n")
    times, values = records.pwl_points(deck, "iin")
    assert times == approx([0, 1e-3, 1.001e-3, 2e-3])
    assert values == approx([10e-9, 10e-9, 3e-6, 3e-6])


@pytest.mark.parametrize("text", ["iin iin 0 dc 1u\n",
                                  "iin iin 0 pwl(0 1 1)\n",
                                  "iin iin 0 pwl(0 1 1m x)\n",
                                  "iin iin 0 pwl(0 1 2m 1 1m 1)\n",
                                  "iin iin 0 pwl(1m 1 2m 1)\n",
                                  "iin iin 0 pwl(0 1 1m 1)\niin iin 0 pwl(0 1 1m 1)\n",
                                  "* no source\n"])
def test_pwl_points_garbled(tmp_path, text):
    deck = tmp_path / "bad.sp"
    deck.write_text(text)
    with pytest.raises(MeasureError):
        records.pwl_points(deck, "iin")


def test_pwl_points_missing(tmp_path):
    with pytest.raises(MeasureError):
        records.pwl_points(tmp_path / "none.sp", "iin")


def test_read_card(tmp_path):
    path = tmp_path / "holis_fitted.model"
    path.write_text(CARD)
    card = records.read_card(path)
    assert card["rf_high"] == 200005
    assert card["rf_low"] == 20000.5
    assert card["buffer_gain"] == approx(1.00007)


@pytest.mark.parametrize("text", ["", "rf_high=200e3 rf_low=20e3\n", ".model holis_fitted bsim4 rf_high=1 rf_low=1\n",
                                  ".model holis_fitted holis rf_high=abc rf_low=20e3\n",
                                  ".model holis_fitted holis rf_high=200e3\n",
                                  ".model holis_fitted holis rf_high=200e3 rf_low\n",
                                  ".model holis_fitted holis rf_high=200e3 rf_low=-1\n", CARD + CARD])
def test_read_card_garbled(tmp_path, text):
    path = tmp_path / "holis_fitted.model"
    path.write_text(text)
    with pytest.raises(MeasureError):
        records.read_card(path)


def test_read_card_missing(tmp_path):
    with pytest.raises(MeasureError):
        records.read_card(tmp_path / "none.model")


def test_printed_values(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model_noise_na = 0.38847\nzvtc two-coefficient estimate, high range: none\nbw_error_high_pct = 0.427\n")
    assert records.printed_values(path) == {"model_noise_na": 0.38847, "bw_error_high_pct": 0.427}
    path.write_text("model_noise_na = lots\n")
    with pytest.raises(MeasureError):
        records.printed_values(path)
    with pytest.raises(MeasureError):
        records.printed_values(tmp_path / "none.log")


# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------

def test_pwl_charge():
    # 0 to 2 A over the first second, then held
    times, values = np.array([0.0, 1.0, 3.0]), np.array([0.0, 2.0, 2.0])
    assert records.pwl_charge(times, values, [0.0, 0.5, 1.0, 2.0, 3.0]) == approx([0, 0.25, 1, 3, 5])
    with pytest.raises(MeasureError):
        records.pwl_charge(times, values, [3.5])


def test_coulomb_profile():
    times, values = records.pwl_points(ROOT / "records" / "coulomb.sp", "iin")
    assert times[-1] == approx(12e-3)
    assert records.pwl_charge(times, values, [times[-1]])[0] == approx(70.545e-9, rel=1e-9)
    assert values.min() == approx(10e-9)
    assert values.max() == approx(30e-6)


def test_counted_charge_range_change():
    # 0.2 V in the 200 kOhm range for 1 ms, then 0.3 V in the 20 kOhm range
    time = np.array([0, 0.5e-3, 1e-3, 1e-3 + 1e-9, 1.5e-3, 2e-3])
    out = 0.5 + np.array([0.2, 0.2, 0.2, 0.3, 0.3, 0.3])
    range_pin = np.array([0, 0, 0, VDD, VDD, VDD])
    charge = records.counted_charge(time, out, 0.5, range_pin, VDD, RF_HIGH, RF_LOW)
    assert charge[2] == approx(1e-9, rel=1e-12)
    assert charge[-1] == approx(1e-9 + 8e-15 + 15e-6 * (1e-3 - 1e-9), rel=1e-12)

    # output below VREF counts negative
    below = records.counted_charge(time, 1.0 - out, 0.5, range_pin, VDD, RF_HIGH, RF_LOW)
    assert below[-1] == approx(-charge[-1], rel=1e-12)


def test_counted_charge_time_falls():
    with pytest.raises(MeasureError):
        records.counted_charge([0, 2, 1], [0.6] * 3, 0.5, [0] * 3, VDD, RF_HIGH, RF_LOW)


def test_charge_between():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    charge = np.array([0.0, 1.0, 3.0, 6.0])
    assert records.charge_between(time, charge, [0, 1, 3]) == approx([1, 5])
    with pytest.raises(MeasureError):
        records.charge_between(time, charge, [0, 4])


def range_profile(time):
    edges = (2.5e-3, 6.5e-3, 8.5e-3, 10.5e-3)
    return np.where(np.searchsorted(edges, time, side="right") % 2 == 1, VDD, 0.0)


def coulomb_run(folder, points_per_ms=400, scale=None):
    """An ideal run of records/coulomb.sp, OUT exactly the true current times the card's R_F."""
    times, values = records.pwl_points(ROOT / "records" / "coulomb.sp", "iin")
    edges = np.array([2.5e-3, 6.5e-3, 8.5e-3, 10.5e-3])
    time = np.unique(np.concatenate((np.linspace(0, 12e-3, 12 * points_per_ms + 1), times, edges, edges + 1e-9)))
    range_pin = range_profile(time)
    rf = np.where(range_pin > VDD / 2, 20000.5, 200005)
    if scale is not None:
        rf = rf * scale(range_pin > VDD / 2)
    out = 0.5 + np.interp(time, times, values) * rf
    write_table(folder / "coulomb.txt", ["time", "v(out)", "v(vref)", "v(range)", "v(vdd)"],
                [time, out, np.full_like(time, 0.5), range_pin, np.full_like(time, VDD)])


def test_coulomb_record(tmp_path):
    coulomb_run(tmp_path)
    card = {"rf_high": 200005, "rf_low": 20000.5}
    result = records.coulomb(tmp_path, card, None)
    assert result["true"] == approx(70.545e-9, rel=1e-9)
    assert result["counted"] == approx(result["true"], rel=1e-6)
    assert result["changes"] == 4
    segments = result["segments"]
    assert len(segments) == 12
    assert segments[1]["current"] == "3 uA (full scale)"
    assert segments[3]["current"] == "30 uA (full scale)"
    assert segments[4]["current"] == "30 uA to 1 uA"
    assert segments[2]["range"] == "200 kOhm to 20 kOhm"
    assert segments[6]["range"] == "20 kOhm to 200 kOhm"
    assert segments[0]["true"] == approx(10e-12, rel=1e-9)
    for segment in segments:
        assert segment["counted"] == approx(segment["true"], rel=1e-4)


def test_coulomb_record_gain_by_range(tmp_path):
    # 1 % more gain in the 20 kOhm range only shows in the segments that use it
    coulomb_run(tmp_path, scale=lambda low: np.where(low, 1.01, 1.0))
    result = records.coulomb(tmp_path, {"rf_high": 200005, "rf_low": 20000.5}, None)
    segments = result["segments"]
    assert segments[1]["counted"] / segments[1]["true"] == pytest.approx(1.0, abs=1e-5)
    assert segments[3]["counted"] / segments[3]["true"] == pytest.approx(1.01, abs=1e-5)


def test_coulomb_record_sparse(tmp_path):
    coulomb_run(tmp_path, points_per_ms=200)
    with pytest.raises(MeasureError):
        records.coulomb(tmp_path, {"rf_high": 200005, "rf_low": 20000.5}, None)


def test_coulomb_record_garbled(tmp_path):
    with pytest.raises(MeasureError):
        records.coulomb(tmp_path, {"rf_high": 200005, "rf_low": 20000.5}, None)
    (tmp_path / "coulomb.txt").write_text("time v(out)\n0 0.5\n1e-3 x\n")
    with pytest.raises(MeasureError):
        records.coulomb(tmp_path, {"rf_high": 200005, "rf_low": 20000.5}, None)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

SWEEP = np.linspace(0, 3.3e-6, 3301)


def test_largest_both_orders():
    assert records.largest([0.1, -0.3, 0.2]) == 1
    assert records.largest([-0.1, 0.3, -0.2]) == 1
    assert records.largest([0.3, -0.1]) == 0
    with pytest.raises(MeasureError):
        records.largest([])


def test_line_deviation_bump():
    # One 60 uV point at the middle of the fit range, so the slope is untouched
    out = 0.5 + RF_HIGH * SWEEP
    middle = 1500
    out[middle] += 60e-6

    # and a bend beyond full scale, 100 uV at 1.1 x full scale
    over = SWEEP > 3e-6
    out[over] += 100e-6 * ((SWEEP[over] - 3e-6) / 0.3e-6) ** 2

    line = records.line_deviation(SWEEP, out, 3e-6)
    points = 3001
    assert line["slope"] == approx(RF_HIGH, rel=1e-9)
    assert line["intercept"] == approx(0.5 + 60e-6 / points, rel=1e-12)
    assert line["worst"] == approx(60e-6 * (1 - 1 / points), rel=1e-6)
    assert line["worst_at"] == approx(1.5e-6)
    assert line["endpoint_slope"] == approx(RF_HIGH, rel=1e-9)
    assert line["endpoint_worst"] == approx(60e-6, rel=1e-6)
    assert line["overrange"] == approx(100e-6 - 60e-6 / points, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_line_deviation_picks_worst(sign):
    out = 0.5 + RF_HIGH * SWEEP
    out[1000] += sign * 40e-6
    out[2000] -= sign * 70e-6
    line = records.line_deviation(SWEEP, out, 3e-6)
    assert line["worst"] == approx(-sign * 70e-6, rel=2e-3)
    assert line["worst_at"] == approx(2e-6)


def test_line_deviation_short_sweep():
    with pytest.raises(MeasureError):
        records.line_deviation(SWEEP[:3200], 0.5 + RF_HIGH * SWEEP[:3200], 3e-6)


def test_linearity_record(tmp_path):
    write_table(tmp_path / "linearity_high.txt", ["i(iin)", "v(out)", "v(vref)", "v(iin)"],
                [SWEEP, 0.500025 + RF_HIGH * SWEEP, np.full_like(SWEEP, 0.5), np.full_like(SWEEP, 0.49999)])
    wide = SWEEP * 10
    write_table(tmp_path / "linearity_low.txt", ["i(iin)", "v(out)", "v(vref)", "v(iin)"],
                [wide, 0.5 + RF_LOW * wide, np.full_like(wide, 0.5), np.full_like(wide, 0.5)])
    lines = records.linearity(tmp_path)
    assert lines["high"]["slope"] == approx(RF_HIGH, rel=1e-9)
    assert lines["low"]["slope"] == approx(RF_LOW, rel=1e-9)
    assert lines["high"]["zero_offset"] == approx(25e-6, rel=1e-6)
    assert lines["low"]["zero_offset"] == pytest.approx(0, abs=1e-12)
    assert lines["high"]["input_offset"] == approx(-10e-6, rel=1e-6)
    assert lines["high"]["step"] == approx(1e-9)
    assert lines["low"]["step"] == approx(10e-9)

    (tmp_path / "linearity_low.txt").write_text("i(iin) v(out)\n0 0.5\n")
    with pytest.raises(MeasureError):
        records.linearity(tmp_path)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

FREQ = np.logspace(1, 8, 281)


def test_density_at():
    density = 1e-7 / np.sqrt(FREQ)
    assert records.density_at(FREQ, density, 3e4) == approx(1e-7 / np.sqrt(3e4), rel=1e-9)
    assert records.density_at(FREQ, density, 10) == approx(1e-7 / np.sqrt(10), rel=1e-12)
    assert records.density_at(FREQ * (1 - 1e-9), density, 1e8) == approx(1e-11, rel=1e-6)


@pytest.mark.parametrize("point", [5.0, 2e8])
def test_density_at_outside(point):
    with pytest.raises(MeasureError):
        records.density_at(FREQ, 1e-7 / np.sqrt(FREQ), point)


def test_density_at_garbled():
    with pytest.raises(MeasureError):
        records.density_at(FREQ, np.zeros_like(FREQ), 1e3)
    with pytest.raises(MeasureError):
        records.density_at(FREQ[::-1], np.ones_like(FREQ), 1e3)


def write_noise(folder, total="inoise_total = 3.8847e-10\n"):
    for name, white in (("high", 60e-9), ("low", 30e-9)):
        write_table(folder / f"noise_{name}.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"],
                    [FREQ, np.full_like(FREQ, white), np.full_like(FREQ, white / (RF_HIGH if name == "high" else RF_LOW))])
    (folder / "noise_total_high.txt").write_text(total)


def test_noise_record(tmp_path):
    write_noise(tmp_path)
    result = records.noise(tmp_path)
    assert result["total"] == approx(3.8847e-10)
    high, low = result["points"]["high"], result["points"]["low"]
    assert len(high) == len(records.NOISE_POINTS)
    assert high[2] == approx((60e-9, 0.3e-12))
    assert low[2] == approx((30e-9, 1.5e-12))


def test_noise_record_garbled(tmp_path):
    write_noise(tmp_path, total="onoise_total = 1e-5\n")
    with pytest.raises(MeasureError):
        records.noise(tmp_path)
    (tmp_path / "noise_low.txt").unlink()
    with pytest.raises(MeasureError):
        records.noise(tmp_path)


def test_noise_picture(tmp_path):
    path = tmp_path / "noise.png"
    records.draw_noise({"high": (FREQ, 1e-7 / np.sqrt(FREQ)), "low": (FREQ, 5e-8 / np.sqrt(FREQ))}, path)
    image = Image.open(path)
    assert image.size == (600, 350)
    assert image.info["Comment"].startswith("Generated by make records")
    assert path.stat().st_size < 60_000


# ----------------------------------------------------------------------------
# Decks and document
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["coulomb", "linearity", "noise"])
def test_deck_lines(name):
    lines = [line.strip() for line in (ROOT / "records" / f"{name}.sp").read_text().splitlines()]
    for needed in (".include holis_fitted.model", ".include fixture.spice", "pre_osdi holis.osdi",
                   "set num_threads=1"):
        assert lines.count(needed) == 1


def test_document_failures():
    failed = {name: {"failure": f"{name} went wrong"} for name in ("coulomb", "linearity", "noise")}
    text = records.document({"rf_high": 200005, "rf_low": 20000.5}, {}, failed, records.read_limits())
    assert "generated by ``make records``" in text.splitlines()[4]
    for name in failed:
        assert f"``{name} went wrong``" in text
    assert text.count("This record failed") == 3


def test_document_records(tmp_path):
    coulomb_run(tmp_path / "coulomb")
    write_table(tmp_path / "linearity" / "linearity_high.txt", ["i(iin)", "v(out)", "v(vref)", "v(iin)"],
                [SWEEP, 0.5 + 200005 * SWEEP, np.full_like(SWEEP, 0.5), np.full_like(SWEEP, 0.5)])
    write_table(tmp_path / "linearity" / "linearity_low.txt", ["i(iin)", "v(out)", "v(vref)", "v(iin)"],
                [SWEEP * 10, 0.5 + 20000.5 * SWEEP * 10, np.full_like(SWEEP, 0.5), np.full_like(SWEEP, 0.5)])
    write_noise(tmp_path)
    card = {"rf_high": 200005, "rf_low": 20000.5, "buffer_gain": 1.0}
    lines = records.linearity(tmp_path / "linearity")
    results = {"coulomb": records.coulomb(tmp_path / "coulomb", card, lines), "linearity": lines,
               "noise": records.noise(tmp_path)}
    text = records.document(card, {"model_noise_na": 0.38847}, results, records.read_limits())
    assert "failed" not in text
    assert "70.54500" in text
    assert "0.3885 nA rms" in text
    assert text.count(".. list-table::") == 7

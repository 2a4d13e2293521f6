# ============================================================================
# test_plots.py    known-answer tests of the datasheet curves
# ============================================================================

import datetime
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import plots  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQ = np.logspace(3, 8.3, 213)
TIME = np.linspace(0, 20e-6, 4001)
POLES = {"high": 3e6, "low": 9e6}
CELLS = ("holis_core", "holis_feedback", "holis_bias", "holis_buffer")
RUN_DATE = datetime.datetime(2026, 12, 25, 12, 0)
ALL_DRAWN = "holis_core, holis_feedback, holis_bias and holis_buffer extracted"


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def settle(time, start, initial, final, tau):
    after = time >= start
    value = np.full_like(time, initial)
    value[after] = final + (initial - final) * np.exp(-(time[after] - start) / tau)
    return value


# ----------------------------------------------------------------------------
# Configurations and run folders
# ----------------------------------------------------------------------------

def write_config(root, drawn=CELLS, text=None):
    """signoff/holis.toml under root, including a limits file, with a layout key for each drawn cell."""
    folder = root / "signoff"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "holis.limits.toml").write_text('kind = "models"\nkit = "sky130"\n')
    if text is None:
        lines = ['include = "signoff/holis.limits.toml"', "", "[library]",
                 f"cells = [{', '.join(f'{chr(34)}{cell}{chr(34)}' for cell in CELLS)}]",
                 'schematic = "circuits/{cell}.spice"']
        for cell in drawn:
            lines += ["", "[[cell]]", f'name = "{cell}"', f'layout = "build/gds/{cell}.gds"']
        text = "\n".join(lines) + "\n"
    (folder / "holis.toml").write_text(text)


def write_cells(folder, extracted=CELLS, body=""):
    """cells.spice and run.log of one run, each cell headed as signoff heads it."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* The cells of bench x"]
    for cell in CELLS:
        lines.append(f"* {cell}, extracted by Magic" if cell in extracted else f"* {cell}")
        lines.append(f".subckt {cell} vdd vss range core_out iin sense en")
        if cell == "holis_feedback":
            lines.append(body)
        lines.append(f".ends {cell}")
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    log = folder / "run.log"
    if not log.exists():
        log.write_text("Circuit: * run at tt\n")
    os.utime(log, (RUN_DATE.timestamp(), RUN_DATE.timestamp()))


def write_offset(runs, high, low):
    base = runs / "offset" / "spec"
    for number, (high_mv, low_mv) in enumerate(zip(high, low), start=1):
        folder = base / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Circuit: * run at tt\nhigh_mv = {high_mv:.4f}\nlow_mv = {low_mv:.4f}\n")
        write_cells(folder)


def write_runs(runs):
    folder = runs / "ac" / "spec" / "ac" / "tt"
    write_cells(folder)
    for name, pole in POLES.items():
        gain = 20 * np.log10(2e5 / np.abs(1 + 1j * FREQ / pole))
        write_table(folder / f"ac_{name}.txt", ["frequency", "gain_db"], [FREQ, gain])

    folder = runs / "noise" / "spec" / "noise" / "tt"
    noise_freq = np.logspace(3, 6, 121)
    write_table(folder / "noise_density.txt", ["frequency", "inoise_spectrum"],
                [noise_freq, 1e-12 * np.sqrt(1 + 1e4 / noise_freq)])
    (folder / "noise_totals.txt").write_text("inoise_total = 4e-10\ninoise_total_r.xtop.xfeedback.x1.rbody = 3e-10\n")
    taps = ["fh"] + [f"tap{index}" for index in range(1, 10)] + ["iin"]
    units = [f"X{index + 1} {taps[index]} {taps[index + 1]} vss sky130_fd_pr__res_high_po_0p69 l=41.35"
             for index in range(10)]
    write_cells(folder, body="\n".join(units))

    folder = runs / "step" / "spec" / "step" / "tt"
    write_cells(folder)
    for name, height in (("high", 1.5e-6), ("low", 15e-6)):
        out = settle(TIME, 1e-6, 0.5, 0.8, 50e-9) + settle(TIME, 6e-6, 0.0, -0.3, 50e-9)
        drive = np.where((TIME >= 1e-6) & (TIME < 6e-6), height, 0.0)
        write_table(folder / f"step_{name}.txt", ["time", "v(out)", "input"], [TIME, out, drive])

    folder = runs / "range" / "spec" / "range" / "tt"
    write_cells(folder)
    out = settle(TIME, 4e-6, 1.1, 0.56, 40e-9) + settle(TIME, 12e-6, 0.0, 0.54, 40e-9)
    control = np.where((TIME >= 4e-6) & (TIME < 12e-6), 1.8, 0.0)
    write_table(folder / "range.txt", ["time", "v(out)", "v(vref)", "v(range)"],
                [TIME, out, np.full_like(TIME, 0.5), control])

    rng = np.random.default_rng(5)
    high = rng.normal(-0.2, 1.9, plots.SAMPLES)
    write_offset(runs, high, high + rng.normal(0, 0.05, plots.SAMPLES))

    folder = runs / "supply" / "spec" / "supply" / "tt"
    write_cells(folder)
    supply_freq = np.logspace(2, 8, 241)
    for name, corner in (("high", 1e5), ("low", 3e5)):
        out_db = 20 * np.log10(np.abs(1e-3 * (1 + 1j * supply_freq / 1e3) / (1 + 1j * supply_freq / corner)))
        write_table(folder / f"supply_{name}.txt", ["frequency", "out_db", "sense_db"],
                    [supply_freq, out_db, out_db - 3])


# ----------------------------------------------------------------------------
# Offset statistics
# ----------------------------------------------------------------------------

def test_spread():
    mean, sigma = plots.spread([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(2.5))


def test_spread_single_sample():
    with pytest.raises(MeasureError):
        plots.spread([1.0])


def test_offset_bins_cover_every_value():
    bins = plots.offset_bins(np.array([-4.19, 0.1, 3.57]), 0.5)
    assert bins[0] == pytest.approx(-4.5)
    assert bins[-1] == pytest.approx(4.0)
    assert np.allclose(np.diff(bins), 0.5)


def test_offset_samples(tmp_path):
    high = np.linspace(-3, 3, plots.SAMPLES)
    write_offset(tmp_path, high, high / 2)
    samples = plots.offset_samples(tmp_path)
    assert len(samples["high"]) == plots.SAMPLES
    assert sorted(samples["low"]) == pytest.approx(sorted(np.round(high / 2, 4)))


def test_offset_missing_log(tmp_path):
    high = np.linspace(-3, 3, plots.SAMPLES)
    write_offset(tmp_path, high, high)
    (tmp_path / "offset" / "spec" / "offset" / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        plots.offset_samples(tmp_path)


def test_offset_too_few_runs(tmp_path):
    high = np.linspace(-3, 3, plots.SAMPLES - 1)
    write_offset(tmp_path, high, high)
    with pytest.raises(MeasureError, match="expected 30"):
        plots.offset_samples(tmp_path)


@pytest.mark.parametrize("text", ["high_mv = x\nlow_mv = 1\n", "low_mv = 1\n", "high_mv = 1\nhigh_mv = 2\nlow_mv = 1\n",
                                  "high_mv = nan\nlow_mv = 1\n"])
def test_offset_garbled_log(tmp_path, text):
    high = np.linspace(-3, 3, plots.SAMPLES)
    write_offset(tmp_path, high, high)
    (tmp_path / "offset" / "spec" / "offset" / "tt_sample_7" / "run.log").write_text(text)
    with pytest.raises(MeasureError):
        plots.offset_samples(tmp_path)


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

def test_supply_points_first_order_zero():
    freq = np.logspace(2, 8, 241)
    gain_db = 20 * np.log10(np.abs(1e-3 * (1 + 1j * freq / 1e3)))
    at_10k, at_1m, peak = plots.supply_points(freq, gain_db)
    assert at_10k == pytest.approx(-60 + 10 * math.log10(101), abs=0.01)
    assert at_1m == pytest.approx(0.0, abs=0.01)
    assert peak == pytest.approx(20 * math.log10(1e-3 * math.hypot(1, 1e5)), abs=0.01)


@pytest.mark.parametrize("first, second", [(-2.0, 4.0), (4.0, -2.0)])
def test_supply_peak_picks_highest(first, second):
    freq = np.logspace(2, 8, 7)
    gain_db = np.array([-70.0, -60.0, first, -40.0, second, -20.0, -30.0])
    assert plots.supply_points(freq, gain_db)[2] == pytest.approx(4.0)


def test_supply_peak_ignores_outside_band():
    freq = np.logspace(2, 9, 8)
    gain_db = np.array([10.0, -60.0, -50.0, -40.0, -30.0, -20.0, -10.0, 20.0])
    assert plots.supply_points(freq, gain_db)[2] == pytest.approx(-10.0)


def test_supply_short_sweep():
    with pytest.raises(MeasureError):
        plots.supply_points(np.logspace(3, 7, 5), np.zeros(5))


# ----------------------------------------------------------------------------
# Captions
# ----------------------------------------------------------------------------

def test_caption_all_four_drawn(tmp_path):
    write_config(tmp_path)
    write_cells(tmp_path / "run")
    assert plots.caption("ac", tmp_path / "run", root=tmp_path) == \
        f"signoff sim signoff/holis.toml ac --corner tt, 2026-12-25, {ALL_DRAWN}"


def test_caption_one_cell_undrawn(tmp_path):
    write_config(tmp_path, drawn=("holis_core", "holis_feedback", "holis_bias"))
    write_cells(tmp_path / "run", extracted=("holis_core", "holis_feedback", "holis_bias"))
    assert plots.caption("step", tmp_path / "run", root=tmp_path) == \
        "signoff sim signoff/holis.toml step --corner tt, 2026-12-25, " \
        "holis_core, holis_feedback and holis_bias extracted, holis_buffer schematic"


def test_caption_library_layout_pattern(tmp_path):
    write_config(tmp_path, text='[library]\ncells = ["holis_core", "holis_bias"]\nlayout = "build/gds/{cell}.gds"\n'
                                '\n[[cell]]\nname = "holis_bias"\nlayout = ""\n')
    write_cells(tmp_path / "run", extracted=("holis_core",))
    assert plots.caption("ac", tmp_path / "run", root=tmp_path).endswith(
        "2026-12-25, holis_core extracted, holis_bias schematic")


def test_caption_of_a_schematic_run(tmp_path):
    write_config(tmp_path)
    write_cells(tmp_path / "run", extracted=())
    text = plots.caption("noise", tmp_path / "run", root=tmp_path)
    assert text == "signoff sim signoff/holis.toml noise --corner tt --schematic, 2026-12-25, " \
        "holis_core, holis_feedback, holis_bias and holis_buffer schematic"
    assert "extracted" not in text


def test_caption_run_of_another_configuration(tmp_path):
    write_config(tmp_path, drawn=("holis_core",))
    write_cells(tmp_path / "run")
    with pytest.raises(MeasureError, match="another configuration"):
        plots.caption("ac", tmp_path / "run", root=tmp_path)


def test_caption_run_without_a_cell(tmp_path):
    write_config(tmp_path)
    write_cells(tmp_path / "run")
    cells = tmp_path / "run" / "cells.spice"
    cells.write_text(cells.read_text().replace("* holis_bias, extracted by Magic\n", ""))
    with pytest.raises(MeasureError, match="has no holis_bias"):
        plots.caption("ac", tmp_path / "run", root=tmp_path)


def test_caption_without_cells_file(tmp_path):
    write_config(tmp_path)
    write_cells(tmp_path / "run")
    (tmp_path / "run" / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        plots.caption("ac", tmp_path / "run", root=tmp_path)


def test_missing_configuration(tmp_path):
    write_cells(tmp_path / "run")
    with pytest.raises(MeasureError, match="holis.toml"):
        plots.caption("ac", tmp_path / "run", root=tmp_path)


@pytest.mark.parametrize("text", [
    '[library\ncells = ["holis_core"]\n',
    '[library]\ncells = "holis_core"\n',
    '[library]\ncells = ["holis_core"]\n\n[[cell]]\nname = "holis_core"\nlayout = 3\n',
    '[library]\ncells = []\n',
    'include = "signoff/missing.toml"\n[library]\ncells = ["holis_core"]\n',
    'include = "signoff/holis.toml"\n[library]\ncells = ["holis_core"]\n',
    '[[cell]]\nlayout = "build/gds/holis_core.gds"\n',
])
def test_garbled_configuration(tmp_path, text):
    write_config(tmp_path, text=text)
    write_cells(tmp_path / "run")
    with pytest.raises(MeasureError):
        plots.caption("ac", tmp_path / "run", root=tmp_path)


def test_library_key_set_twice(tmp_path):
    write_config(tmp_path, text='include = "signoff/holis.limits.toml"\n[library]\ncells = ["holis_core"]\n')
    (tmp_path / "signoff" / "holis.limits.toml").write_text('[library]\ncells = ["holis_bias"]\n')
    write_cells(tmp_path / "run")
    with pytest.raises(MeasureError, match="set again"):
        plots.caption("ac", tmp_path / "run", root=tmp_path)


# ----------------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------------

def test_corners_marked_at_the_pole(tmp_path):
    write_config(tmp_path)
    write_runs(tmp_path / "runs")
    data = plots.load(tmp_path / "runs", root=tmp_path)
    for name, pole in POLES.items():
        assert data["ac"][name][2] == pytest.approx(pole, rel=0.01)


def test_writes_six_marked_figures(tmp_path):
    write_config(tmp_path)
    write_runs(tmp_path / "runs")
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plots.main(["plots.py", str(tmp_path / "runs"), str(doc)], root=tmp_path) == 0
    for file_name, bench, _ in plots.FIGURES:
        path = doc / file_name
        assert path.stat().st_size < 60_000
        comment = Image.open(path).text["Comment"]
        assert comment == f"Generated by make plots from the run signoff sim signoff/holis.toml {bench} " \
                          f"--corner tt, 2026-12-25, {ALL_DRAWN}"


@pytest.mark.parametrize("relative, text", [
    ("ac/spec/ac/tt/ac_low.txt", "frequency gain_db\n1e3 86\n2e3 x\n"),
    ("noise/spec/noise/tt/noise_density.txt", "frequency inoise_spectrum\n1e3 1e-12\n2e3 -1e-12\n"),
    ("step/spec/step/tt/step_high.txt", ""),
    ("range/spec/range/tt/range.txt", "time v(out) v(vref)\n0 1 0.5\n1e-9 1 0.5\n"),
    ("offset/spec/offset/tt_sample_7/run.log", "high_mv = 1.0\n"),
    ("supply/spec/supply/tt/supply_low.txt", "frequency out_db\n1e3 -60\n1e4 -50\n"),
    ("signoff/holis.toml", "[library]\ncells = [\n"),
])
def test_garbled_input_writes_nothing(tmp_path, capsys, relative, text):
    write_config(tmp_path)
    write_runs(tmp_path / "runs")
    target = tmp_path / relative if relative.startswith("signoff/") else tmp_path / "runs" / relative
    target.write_text(text)
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plots.main(["plots.py", str(tmp_path / "runs"), str(doc)], root=tmp_path) == 1
    assert "plots.py:" in capsys.readouterr().err
    assert not list(doc.iterdir())


def test_missing_configuration_writes_nothing(tmp_path, capsys):
    write_runs(tmp_path / "runs")
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plots.main(["plots.py", str(tmp_path / "runs"), str(doc), "signoff/other.toml"], root=tmp_path) == 1
    assert "signoff/other.toml" in capsys.readouterr().err
    assert not list(doc.iterdir())


def test_missing_run(tmp_path, capsys):
    assert plots.main(["plots.py", str(tmp_path), str(tmp_path)], root=tmp_path) == 1
    assert "no run folder" in capsys.readouterr().err

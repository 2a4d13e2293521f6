# ============================================================================
# test_transimpedance.py    transimpedance tables and the kit's coefficients
# ============================================================================

import datetime
import os
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import transimpedance  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = ("holis_core", "holis_feedback", "holis_bias", "holis_buffer")
RUN_DATE = datetime.datetime(2026, 12, 25, 12, 0).timestamp()
TEMPERATURES = (-40, 27, 125)
COEFFICIENTS = (1e-3, 2e-6, 30.0)

KIT_TEXT = """\
.param   tc1sky130_fd_pr__res_generic_pobody= 0.514e-3
.param   tc2sky130_fd_pr__res_generic_pobody= 0.122e-5
.subckt  sky130_fd_pr__res_generic_po r0 r1 b
.model rbody_model r
+ rsh = 48 tc1 = 1 tc2 = 1 tnom = 1
.ends
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.model rhead_model r
+ rsh = {rhead_ps}
.model rbody_model r
+ rsh = {sw_sky130_fd_pr__res_high_po_rs}
+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30
.ends sky130_fd_pr__res_high_po
"""


def resistance(temperature, at_27):
    return transimpedance.predicted([temperature], at_27, COEFFICIENTS)[0]


def write_transfer(folder, high_ohm, low_ohm):
    """Transfer files of a run whose two ranges are ideal resistors of the given values."""
    for name, full_scale, ohm in (("high", 3e-6, high_ohm), ("low", 30e-6, low_ohm)):
        current = np.linspace(0, 1.1 * full_scale, 111)
        out = 0.5 + ohm * current
        rows = [" ".join(f"{value:.12e}" for value in row)
                for row in np.column_stack([current, out, np.full_like(current, 0.5), np.full_like(current, 0.5)])]
        (folder / f"transfer_{name}.txt").write_text("\n".join(["v-sweep v(out) v(iin) v(vref)", *rows]) + "\n")


def write_run(folder, temperature, high_ohm, low_ohm):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt, 1.8 V, {temperature:g} C\n.option seed=1\n.temp {temperature:.1f}\n"
                                   ".include cells.spice\n")
    lines = ["* The cells of bench transfer"]
    for cell in CELLS:
        lines += [f"* {cell}, extracted by Magic", f".subckt {cell} vdd vss", f".ends {cell}"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("Circuit: * run at tt\n")
    os.utime(folder / "run.log", (RUN_DATE, RUN_DATE))
    write_transfer(folder, high_ohm, low_ohm)


def write_runs(runs):
    for index, corner in enumerate(transimpedance.CORNERS):
        write_run(runs / f"corner_{corner}" / "spec" / "transfer" / corner, 27, 2e5 + 1e3 * index, 2e4 - 100 * index)
    for temperature in TEMPERATURES:
        write_run(runs / f"temp_{temperature}" / "spec" / "transfer" / f"tt_temp_{temperature:.1f}", temperature,
                  resistance(temperature, 2e5), resistance(temperature, 2e4))


def write_config(root):
    (root / "signoff").mkdir(parents=True)
    lines = ["[library]", f"cells = [{', '.join(repr(cell).replace(chr(39), chr(34)) for cell in CELLS)}]",
             'layout = "build/gds/{cell}.gds"']
    (root / "signoff" / "holis.toml").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------

def test_body_coefficients_of_res_high_po(tmp_path):
    path = tmp_path / "models_resistors.spice"
    path.write_text(KIT_TEXT)
    assert transimpedance.body_coefficients(path) == pytest.approx((0.514e-3, 1.22e-6, 30.0))


def test_body_coefficients_as_numbers(tmp_path):
    path = tmp_path / "models_resistors.spice"
    path.write_text(KIT_TEXT.replace("{tc1sky130_fd_pr__res_generic_pobody}", "-2e-4"))
    assert transimpedance.body_coefficients(path) == pytest.approx((-2e-4, 1.22e-6, 30.0))


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_pr__res_high_po r0", "sky130_fd_pr__res_xhigh_po r0"),
    ("tnom = 30", ""),
    (".param   tc2sky130_fd_pr__res_generic_pobody= 0.122e-5", ""),
    ("tnom = 30", "tnom = thirty"),
])
def test_body_coefficients_garbled(tmp_path, old, new):
    path = tmp_path / "models_resistors.spice"
    path.write_text(KIT_TEXT.replace(old, new))
    with pytest.raises(MeasureError):
        transimpedance.body_coefficients(path)


def test_body_coefficients_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        transimpedance.body_coefficients(tmp_path / "models_resistors.spice")


def test_prediction_about_tnom():
    tc1, tc2, tnom = COEFFICIENTS
    values = transimpedance.predicted([27, 30, 130], 200.0, COEFFICIENTS)
    at_tnom = 200.0 / (1 - 3 * tc1 + 9 * tc2)
    assert values[0] == pytest.approx(200.0)
    assert values[1] == pytest.approx(at_tnom)
    assert values[2] == pytest.approx(at_tnom * (1 + 100 * tc1 + 1e4 * tc2))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_corner_table(tmp_path):
    write_runs(tmp_path)
    table = transimpedance.corner_table(tmp_path)
    assert list(table) == list(transimpedance.CORNERS)
    assert table["tt"]["high"] == pytest.approx(200.0, rel=1e-6)
    assert table["ff_hot"]["high"] == pytest.approx(204.0, rel=1e-6)
    assert table["ff_hot"]["low"] == pytest.approx(19.6, rel=1e-6)


def test_temperature_table_rises(tmp_path):
    write_runs(tmp_path)
    rows = transimpedance.temperature_table(tmp_path)
    assert [row[0] for row in rows] == [-40, 27, 125]
    assert rows[0][1]["high"] == pytest.approx(resistance(-40, 2e5) / 1e3, rel=1e-6)
    assert rows[2][1]["low"] == pytest.approx(resistance(125, 2e4) / 1e3, rel=1e-6)
    assert rows[2][1]["high"] > rows[1][1]["high"] > rows[0][1]["high"]


def test_temperature_not_moved(tmp_path):
    write_runs(tmp_path)
    deck = tmp_path / "temp_125" / "spec" / "transfer" / "tt_temp_125.0" / "run.sp"
    deck.write_text(deck.read_text().replace(".temp 125.0", ".temp 27"))
    with pytest.raises(MeasureError, match="not the 125 C"):
        transimpedance.temperature_table(tmp_path)


def test_temperature_run_at_another_corner(tmp_path):
    write_runs(tmp_path)
    folder = tmp_path / "temp_125" / "spec" / "transfer"
    (folder / "tt_temp_125.0").rename(folder / "ss_hot_temp_125.0")
    with pytest.raises(MeasureError, match="not a run at tt"):
        transimpedance.temperature_table(tmp_path)


def test_temperature_without_anchor(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "temp_27").rename(tmp_path / "temp_25")
    deck = tmp_path / "temp_25" / "spec" / "transfer" / "tt_temp_27.0" / "run.sp"
    deck.write_text(deck.read_text().replace(".temp 27.0", ".temp 25.0"))
    with pytest.raises(MeasureError, match="no run at 27 C"):
        transimpedance.temperature_table(tmp_path)


def test_garbled_corner_run(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "corner_ss_cold/spec/transfer/ss_cold/transfer_low.txt").write_text("v-sweep v(out)\n0 0.5\n1e-6 x\n")
    with pytest.raises(MeasureError):
        transimpedance.corner_table(tmp_path)


@pytest.mark.parametrize("file_name, text", [
    ("transfer_high.txt", ""),
    ("run.sp", "* run at tt\n.temp cold\n"),
    ("run.sp", "* run at tt\n"),
])
def test_garbled_temperature_run(tmp_path, file_name, text):
    write_runs(tmp_path)
    (tmp_path / "temp_-40/spec/transfer/tt_temp_-40.0" / file_name).write_text(text)
    with pytest.raises(MeasureError):
        transimpedance.temperature_table(tmp_path)


def test_missing_corner(tmp_path):
    write_runs(tmp_path)
    for path in sorted((tmp_path / "corner_ff_cold").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    with pytest.raises(MeasureError, match="0 runs"):
        transimpedance.corner_table(tmp_path)


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_writes_table_and_marked_figure(tmp_path, monkeypatch, capsys):
    kit = tmp_path / "pdk"
    (kit / Path(transimpedance.KIT_MODELS).parent).mkdir(parents=True)
    (kit / transimpedance.KIT_MODELS).write_text(KIT_TEXT)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    write_config(tmp_path)
    write_runs(tmp_path / "runs")
    doc = tmp_path / "doc"
    doc.mkdir()
    table = tmp_path / "table.txt"
    assert transimpedance.main(["transimpedance.py", str(tmp_path / "runs"), str(doc), str(table)],
                               root=tmp_path) == 0
    text = table.read_text()
    assert "ff_hot         204.000     19.6000" in text
    assert "about 30 C" in text
    comment = Image.open(doc / "transimpedance_temperature.png").text["Comment"]
    assert comment == ("Generated by make transimpedance from the runs signoff sim signoff/holis.toml transfer "
                       "--corner tt --at temp=-40,27,125, 2026-12-25, "
                       "holis_core, holis_feedback, holis_bias and holis_buffer extracted")


def test_garbled_kit_writes_nothing(tmp_path, monkeypatch, capsys):
    kit = tmp_path / "pdk"
    (kit / Path(transimpedance.KIT_MODELS).parent).mkdir(parents=True)
    (kit / transimpedance.KIT_MODELS).write_text(KIT_TEXT.replace("tnom = 30", ""))
    monkeypatch.setenv("PDK_ROOT", str(kit))
    write_config(tmp_path)
    write_runs(tmp_path / "runs")
    doc = tmp_path / "doc"
    doc.mkdir()
    table = tmp_path / "table.txt"
    assert transimpedance.main(["transimpedance.py", str(tmp_path / "runs"), str(doc), str(table)],
                               root=tmp_path) == 1
    assert "no tnom" in capsys.readouterr().err
    assert not table.exists()
    assert not list(doc.iterdir())

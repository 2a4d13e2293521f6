# ============================================================================
# test_breakdown.py    known-answer tests of the offset breakdown
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import breakdown  # noqa: E402
from measure import MeasureError  # noqa: E402

KIT_GLOBAL = """\
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 6.000e-03 ;  Native VT
"""

CORE = """\
.subckt holis_core vdd vss
xinp  a g s b sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xinn  a g s b sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xtail a g s b sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
"""


def write_offsets(folder, lines):
    path = folder / "breakdown.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in lines))
    return path


def test_reads_gate_and_device_entries(tmp_path):
    path = write_offsets(tmp_path, [("none", 1e-4), ("core_gate", 1.1e-3),
                                    ("@m.xcore.xtail.msky130_fd_pr__nfet_01v8[delvto]", 3e-4), ("restored", 1e-4)])
    offsets = breakdown.read_offsets(path)
    assert offsets["core_gate"] == pytest.approx(1.1e-3)
    assert offsets["xcore.xtail"] == pytest.approx(3e-4)


@pytest.mark.parametrize("lines", [
    [("none", 0.0), ("core_gate", 1e-3)],
    [("core_gate", 1e-3), ("restored", 0.0)],
    [("none", 0.0), ("core_gate", "nan?"), ("restored", 0.0)],
    [("none", 0.0), ("restored", 2e-6)],
])
def test_refuses_missing_garbled_or_unrestored(tmp_path, lines):
    with pytest.raises(MeasureError):
        breakdown.read_offsets(write_offsets(tmp_path, lines))


def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        breakdown.read_offsets(tmp_path / "breakdown.txt")


def test_threshold_sigma_from_kit(tmp_path):
    (tmp_path / "models_global.spice").write_text(KIT_GLOBAL)
    assert breakdown.threshold_sigma("nfet_01v8", 16, 1, 2, kit=tmp_path) == pytest.approx(1e-3)
    native = 6e-3 / math.sqrt(90) * 1.37 * (0.26 / 100 + 0.974)
    assert breakdown.threshold_sigma("nfet_03v3_nvt", 100, 0.9, 4, kit=tmp_path) == pytest.approx(native)
    with pytest.raises(MeasureError):
        breakdown.threshold_sigma("nokit_fet", 1, 1, 1, kit=tmp_path)


def test_pair_counts_both_sides_and_single_one(monkeypatch):
    groups = [("pair", "holis_core", "core_gate", ["xinp"], ["xinn"]),
              ("tail", "holis_core", "xcore.xtail", ["xtail"], None)]
    monkeypatch.setattr(breakdown, "GROUPS", groups)
    sizes = {"holis_core": breakdown.device_sizes(CORE, "holis_core")}
    offsets = {"none": 1e-4, "core_gate": 1e-4 - 2e-3, "xcore.xtail": 1e-4 + 0.5e-3}
    rows = breakdown.breakdown(offsets, sizes, sigma=lambda model, width, length, fingers: 1e-3 * 4 / width)
    pair, tail = rows
    assert pair[1] == pytest.approx(-2.0)
    assert pair[3] == pytest.approx(2.0 * 0.25e-3 * math.sqrt(2) * 1e6)
    assert tail[1] == pytest.approx(0.5)
    assert tail[3] == pytest.approx(0.5 * 1e-3 * 1e6)


def test_refuses_missing_shift_or_device(monkeypatch):
    sizes = {"holis_core": breakdown.device_sizes(CORE, "holis_core")}
    monkeypatch.setattr(breakdown, "GROUPS", [("pair", "holis_core", "core_gate", ["xinp"], ["xinn"])])
    with pytest.raises(MeasureError):
        breakdown.breakdown({"none": 0.0}, sizes, sigma=lambda *size: 1e-3)
    monkeypatch.setattr(breakdown, "GROUPS", [("pair", "holis_core", "core_gate", ["xinp"], ["xother"])])
    with pytest.raises(MeasureError):
        breakdown.breakdown({"none": 0.0, "core_gate": 1e-3}, sizes, sigma=lambda *size: 1e-3)

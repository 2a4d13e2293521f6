#!/usr/bin/env python3
# ============================================================================
# breakdown.py    offset at OUT per matched device, weighed by the kit
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError  # noqa: E402
from post import subcircuit_devices  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
SHIFT_V = 1e-3
RESTORE_TOLERANCE_V = 1e-6

# group, block, measured entry, one side, other side (none for a single device)
# The pairs are read from a source in series with their gates, the rest
# from a threshold shift of the device on one side.
GROUPS = [
    ("core input pair",        "holis_core",   "core_gate",   ["xinp"],          ["xinn"]),
    ("core folding sinks",     "holis_core",   "xcore.xsinkp", ["xsinkp"],        ["xsinkn"]),
    ("core folding cascodes",  "holis_core",   "xcore.xcasnp", ["xcasnp"],        ["xcasnn"]),
    ("core mirror",            "holis_core",   "xcore.xmirp",  ["xmirp"],         ["xmirn"]),
    ("core mirror cascodes",   "holis_core",   "xcore.xcaspp", ["xcaspp"],        ["xcaspn"]),
    ("core output driver",     "holis_core",   "xcore.xdrive", ["xdrive"],        None),
    ("core output sink",       "holis_core",   "xcore.xsinko", ["xsinko"],        None),
    ("core tail",              "holis_core",   "xcore.xtail",  ["xtail"],         None),
    ("buffer input pair",      "holis_buffer", "buffer_gate", ["xinp1", "xinp2"], ["xinn1", "xinn2"]),
    ("buffer folding sources", "holis_buffer", "xbuffer.xsrcr", ["xsrcr"],        ["xsrcl"]),
    ("buffer PMOS cascodes",   "holis_buffer", "xbuffer.xcpr", ["xcpr"],          ["xcpl"]),
    ("buffer NMOS cascodes",   "holis_buffer", "xbuffer.xcnr", ["xcnr"],          ["xcnl"]),
    ("buffer mirror",          "holis_buffer", "xbuffer.xsnr", ["xsnr"],          ["xsnl"]),
    ("buffer output driver",   "holis_buffer", "xbuffer.xdrive", ["xdrive"],      None),
    ("buffer output sink",     "holis_buffer", "xbuffer.xsink", ["xsink"],        None),
    ("buffer tail",            "holis_buffer", "xbuffer.xtail", ["xtail"],        None),
]


def read_offsets(path):
    """OUT minus VREF by entry: none, each gate source or shifted device, restored."""
    if not path.exists():
        raise MeasureError(f"breakdown: no {path.name}")
    offsets = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"breakdown: line {number} of {path.name} is not 'name value'")
        match = re.fullmatch(r"@m\.(x\w+\.x\w+)\.\w+\[delvto\]", fields[0])
        name = match.group(1) if match else fields[0]
        try:
            offsets[name] = float(fields[1])
        except ValueError:
            raise MeasureError(f"breakdown: line {number} of {path.name} has no number") from None
    for name in ("none", "restored"):
        if name not in offsets:
            raise MeasureError(f"breakdown: {path.name} has no '{name}' line")
    if abs(offsets["restored"] - offsets["none"]) > RESTORE_TOLERANCE_V:
        raise MeasureError("breakdown: OUT did not return to its first value after the shifts")
    return offsets


def threshold_sigma(model, width, length, fingers, kit=KIT):
    """The kit's sigma of the threshold shift, in volts, for one device of W by L um.

    The kit draws each device's mismatch into its delvto as
    sw_mm_vth0 / sqrt(W L), and the native device's as 1.37 times that of
    nfet_01v8_nat, scaled by (0.26 / W + 0.974).
    """
    text = (kit / "models_global.spice").read_text()
    name = "nfet_01v8_nat" if model == "nfet_03v3_nvt" else model
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*(\S+)", text)
    if not match:
        raise MeasureError(f"breakdown: the kit gives no threshold mismatch for {model}")
    sigma = float(match.group(1)) / math.sqrt(width * length)
    if model == "nfet_03v3_nvt":
        sigma *= 1.37 * (0.026 * 10 / width + 0.974)
    return sigma


def device_sizes(text, block):
    """Model, W, L and nf of each kit device in one subcircuit."""
    sizes = {}
    for instance, fields in subcircuit_devices(text, block):
        models = [field for field in fields if field.startswith("sky130_fd_pr__")]
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        if models and {"w", "l"} <= parameters.keys():
            sizes[instance] = (models[0].removeprefix("sky130_fd_pr__"), float(parameters["w"]),
                               float(parameters["l"]), int(parameters.get("nf", 1)))
    return sizes


def breakdown(offsets, sizes, sigma=threshold_sigma):
    """Rows of (group, OUT shift per mV of gate offset, sigma at the gate in mV, share at OUT in uV)."""
    rows = []
    for group, block, entry, side, other in GROUPS:
        if entry not in offsets:
            raise MeasureError(f"breakdown: no shift of {entry}")
        gain = (offsets[entry] - offsets["none"]) / SHIFT_V
        for instance in side + (other or []):
            if instance not in sizes[block]:
                raise MeasureError(f"breakdown: {block} has no {instance}")
        side_sigma = sigma(*sizes[block][side[0]]) / math.sqrt(len(side))
        gate_sigma = side_sigma * math.sqrt(2) if other else side_sigma
        rows.append((group, gain, gate_sigma * 1e3, abs(gain) * gate_sigma * 1e6))
    return rows


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("breakdown.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        offsets = read_offsets(Path(folder) / "breakdown.txt")
        sizes = {block: device_sizes((ROOT / f"circuits/{block}.spice").read_text(), block)
                 for block in ("holis_core", "holis_buffer")}
        rows = breakdown(offsets, sizes)
    except (MeasureError, OSError) as error:
        print(f"breakdown.py: {error}", file=sys.stderr)
        return 1
    total = math.sqrt(sum(row[3] ** 2 for row in rows))
    with open(Path(folder) / "breakdown_table.txt", "w") as table:
        table.write(f"{'group':24} {'shift per mV':>12} {'sigma mV':>9} {'share uV':>9}\n")
        for group, gain, gate_sigma, share in rows:
            table.write(f"{group:24} {gain:12.4f} {gate_sigma:9.3f} {share:9.1f}\n")
        table.write(f"{'root sum of squares':24} {'':12} {'':9} {total:9.1f}\n")
        table.write(f"{'systematic offset':24} {'':12} {'':9} {offsets['none'] * 1e6:9.1f}\n")
    for group, gain, gate_sigma, share in rows:
        print(f"{group.replace(' ', '_').lower()}_uv = {share:.4g}")
    print(f"total_uv = {total:.4g}")
    print(f"systematic_uv = {offsets['none'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

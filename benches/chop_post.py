#!/usr/bin/env python3
# ============================================================================
# chop_post.py    figures of the HOLIS-C benches from their waveform files
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, bandwidth_3db, column, largest_rise, read_table  # noqa: E402
import post  # noqa: E402
from post import FULL_SCALE, first_column, loop_margin, noise as noise_totals, step_overshoot  # noqa: E402

PHASES = ("1", "2")


def worse(figures, name, values, pick=min):
    """Each phase's figure and the worse of the two, the smaller unless pick says otherwise."""
    for phase, value in zip(PHASES, values):
        figures[f"{name}_phase{phase}"] = value
    figures[name] = pick(values)


def ac(folder):
    figures = {}
    for name in FULL_SCALE:
        tables = [read_table(folder / f"ac_{phase}_{name}.txt") for phase in PHASES]
        worse(figures, f"bw_{name}_mhz",
              [bandwidth_3db(first_column(table), column(table, "gain_db")) / 1e6 for table in tables])
    return figures


def step(folder):
    figures = {}
    for name in FULL_SCALE:
        runs = [step_overshoot(folder / f"step_{phase}_{name}.txt") for phase in PHASES]
        worse(figures, f"overshoot_{name}_pct", [max(run.values()) for run in runs], pick=max)
    figures["overshoot_pct"] = max(figures[f"overshoot_{name}_pct"] for name in FULL_SCALE)
    return figures


def noise(folder):
    figures = {}
    runs = [noise_totals(folder, f"noise_totals_{phase}.txt") for phase in PHASES]
    worse(figures, "input_na", [run["input_na"] for run in runs], pick=max)
    figures["resistor_na"] = min(run["resistor_na"] for run in runs)
    return figures


def loop(folder):
    figures = {}
    for name in ("high", "low"):
        runs = [loop_margin(folder / f"loop_{phase}_{name}.txt") for phase in PHASES]
        worse(figures, f"phase_margin_{name}_deg", [run[0] for run in runs])
        figures[f"crossover_{name}_mhz"] = min(run[1] for run in runs) / 1e6
    figures["phase_margin_deg"] = min(figures[f"phase_margin_{name}_deg"] for name in ("high", "low"))
    return figures


def buffer_loop(folder):
    runs = {phase: [loop_margin(folder / f"buffer_loop_{phase}_{name}.txt") for name in ("low", "high")]
            for phase in PHASES}
    figures = {}
    worse(figures, "phase_margin_deg", [min(run[0] for run in runs[phase]) for phase in PHASES])
    figures["unity_gain_mhz"] = min(run[1] for phase in PHASES for run in runs[phase]) / 1e6
    return figures


def rise(folder, phase, name, part):
    table = read_table(folder / f"peaking_{phase}_{name}.txt")
    return largest_rise(first_column(table), column(table, f"{part}_db"))


def core_peaking(folder):
    """Largest rise of the core output's response with frequency, each range, the worse phase."""
    figures = {}
    for name in ("high", "low"):
        worse(figures, f"core_rise_{name}_db", [rise(folder, phase, name, "core") for phase in PHASES], pick=max)
    return figures


def buffer_peaking(folder):
    """Largest rise of the buffer's own gain with frequency over both inputs, the worse phase."""
    figures = {}
    worse(figures, "buffer_rise_db",
          [max(rise(folder, phase, name, "buffer") for name in ("low", "high")) for phase in PHASES], pick=max)
    return figures


BENCHES = {"ac": ac, "step": step, "noise": noise, "loop": loop, "buffer_loop": buffer_loop,
           "core_peaking": core_peaking, "buffer_peaking": buffer_peaking}


if __name__ == "__main__":
    sys.exit(post.main(sys.argv, BENCHES))

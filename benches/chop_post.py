#!/usr/bin/env python3
# ============================================================================
# chop_post.py    figures of the HOLIS-C benches from their waveform files
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, column, largest_rise, read_table  # noqa: E402
from post import first_column, loop_margin  # noqa: E402

PHASES = ("1", "2")


def worse(figures, name, values):
    """Each phase's figure and the worse (smaller) of the two."""
    for phase, value in zip(PHASES, values):
        figures[f"{name}_phase{phase}"] = value
    figures[name] = min(values)


def loop(folder):
    figures = {}
    for name in ("high", "low"):
        runs = [loop_margin(folder / f"loop_{phase}_{name}.txt") for phase in PHASES]
        worse(figures, f"phase_margin_{name}_deg", [run[0] for run in runs])
        figures[f"crossover_{name}_mhz"] = min(run[1] for run in runs) / 1e6
    return figures


def buffer_loop(folder):
    runs = [loop_margin(folder / f"buffer_loop_{phase}_{name}.txt") for phase in PHASES for name in ("low", "high")]
    figures = {}
    worse(figures, "phase_margin_deg", [min(runs[0][0], runs[1][0]), min(runs[2][0], runs[3][0])])
    figures["unity_gain_mhz"] = min(run[1] for run in runs) / 1e6
    return figures


def peaking(folder):
    figures = {}
    for name in ("high", "low"):
        rises = []
        for phase in PHASES:
            table = read_table(folder / f"peaking_{phase}_{name}.txt")
            rises.append(largest_rise(first_column(table), column(table, "core_db")))
        for phase, rise in zip(PHASES, rises):
            figures[f"core_rise_{name}_db_phase{phase}"] = rise
        figures[f"core_rise_{name}_db"] = max(rises)
    return figures


BENCHES = {"loop": loop, "buffer_loop": buffer_loop, "peaking": peaking}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: chop_post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("chop_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(folder))
    except MeasureError as error:
        print(f"chop_post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

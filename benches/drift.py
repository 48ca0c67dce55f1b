#!/usr/bin/env python3
"""Hold figures from the readings that the hold deck wrote."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from khomet import measure  # noqa: E402

COLUMNS = 8


def drifts(path):
    """Worst drift of the held samples as B's node charge, and of the isolated lines, both in line mV."""
    alpha = measure.read_alpha(path, 7)
    held = []
    for column in range(COLUMNS):
        names = [f"held_{node}_{edge}{column}" for edge in ("from", "to") for node in ("b", "t")]
        held.append(abs(measure.charge_drift(*measure.read_values(path, names), alpha)))
    starts = measure.read_values(path, [f"line_from{column}" for column in range(COLUMNS)])
    ends = measure.read_values(path, [f"line_to{column}" for column in range(COLUMNS)])
    return {"held_drift_mv": max(held) * 1e3, "line_drift_mv": measure.worst_drift(starts, ends) * 1e3,
            "restore_alpha": alpha}


def figures(path):
    values = drifts(path)
    return [("held_drift_mv", f"{values['held_drift_mv']:.4f}"), ("line_drift_mv", f"{values['line_drift_mv']:.4f}"),
            ("restore_alpha", f"{values['restore_alpha']:.5f}")]


def main(argv=None):
    return measure.script(figures, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())

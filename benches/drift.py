#!/usr/bin/env python3
"""Hold figures from the readings that the hold deck wrote."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from khomet import measure  # noqa: E402

COLUMNS = 8


def drifts(path):
    figures = {}
    for figure, stem in (("held_drift_mv", "held"), ("line_drift_mv", "line")):
        starts = measure.read_values(path, [f"{stem}_from{column}" for column in range(COLUMNS)])
        ends = measure.read_values(path, [f"{stem}_to{column}" for column in range(COLUMNS)])
        figures[figure] = measure.worst_drift(starts, ends) * 1e3
    return figures


def figures(path):
    return [(name, f"{value:.4f}") for name, value in drifts(path).items()]


def main(argv=None):
    return measure.script(figures, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Hold figures from the readings that the hold deck wrote."""

import argparse
import os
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="default: run.log in $SIGNOFF_DIR or here")
    args = parser.parse_args(argv)
    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        figures = drifts(path)
    except (OSError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

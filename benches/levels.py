#!/usr/bin/env python3
"""Conversion figures from the line levels that a bench deck wrote."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from khomet import measure, stimuli  # noqa: E402


def conversion(stimulus, levels_path, columns):
    """Line levels by code and their endpoint errors, taking the first column of a repeated code."""
    codes = stimulus.codes[-1][:columns]
    levels = measure.read_values(levels_path, [f"level{column}" for column in range(columns)])
    first = {}
    for code, level in zip(codes, levels):
        first.setdefault(code, level)
    points = sorted(first.items())
    if points[0][0] != 0 or points[-1][0] != 255:
        raise measure.MeasureError("the endpoints must be codes 0 and 255")
    errors = measure.endpoint_errors([stimulus.stair.step(code) for code, _ in points], [level for _, level in points])
    return points, errors


def history(stimulus, levels_path):
    """Spread of the levels of columns that convert the same code after different codes."""
    history, codes = stimulus.codes
    levels = measure.read_values(levels_path, [f"level{column}" for column in range(len(codes))])
    by_code = {}
    for before, code, level in zip(history, codes, levels):
        by_code.setdefault(code, {})[before] = level
    spreads = [max(seen.values()) - min(seen.values()) for seen in by_code.values() if len(seen) > 1]
    if not spreads:
        raise measure.MeasureError("no code is converted after two different codes")
    return max(spreads)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["conv_gamma", "conv_linear"])
    parser.add_argument("log", nargs="?", help="default: run.log in $SIGNOFF_DIR or here")
    args = parser.parse_args(argv)
    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        points, errors = conversion(stimuli.STIMULI[args.bench], path, 8)
        held_from, held_to = measure.read_values(path, ["b_held_from", "b_held_to"])
    except (OSError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for (code, level), error in zip(points, errors):
        print(f"code_{code}_line_v = {level:.6f}")
        print(f"code_{code}_error_mv = {error * 1e3:.3f}")
    name = "gamma_err_mv" if args.bench == "conv_gamma" else "inl_mv"
    print(f"{name} = {abs(measure.worst(errors)) * 1e3:.3f}")
    print(f"swing_v = {points[-1][1] - points[0][1]:.6f}")
    early = [abs(error) for (code, _), error in zip(points, errors) if 0 < code < 8]
    if early:
        print(f"early_codes_error_mv = {max(early) * 1e3:.3f}")
    print(f"b_held_drift_mv = {(held_to - held_from) * 1e3:.3f}")
    if args.bench == "conv_linear":
        print(f"history_mv = {history(stimuli.STIMULI[args.bench], path) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Figures computed from the levels that a bench writes."""

import argparse
import math
import os
import re
import sys

_ROW = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def parse_values(text, names, source="text"):
    """The named `name = number` rows of a text; every name must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = _ROW.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{source}: {match[1]} given twice")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{source}: {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{source}: {match[1]} is {value}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def read_values(path, names):
    """The named `name = number` rows of a file, as parse_values reads them."""
    with open(path) as handle:
        return parse_values(handle.read(), names, path)


def endpoint_errors(stair_levels, line_levels):
    """Line error of each point after the gain and offset that map the first and last points exactly.

    The points are given in code order; the first and last are the endpoints.
    """
    if len(stair_levels) != len(line_levels) or len(stair_levels) < 3:
        raise MeasureError("need at least three points, as many stair levels as line levels")
    stair_span = stair_levels[-1] - stair_levels[0]
    if stair_span == 0:
        raise MeasureError("the staircase has no span")
    gain = (line_levels[-1] - line_levels[0]) / stair_span
    return [line - (line_levels[0] + gain * (stair - stair_levels[0])) for stair, line in zip(stair_levels, line_levels)]


def worst(errors):
    """The error of largest magnitude, with its sign."""
    return max(errors, key=abs)


def worst_drift(starts, ends):
    """Largest magnitude of change between paired readings."""
    if len(starts) != len(ends) or not starts:
        raise MeasureError("need as many end readings as start readings, at least one")
    return max(abs(end - start) for start, end in zip(starts, ends))


def script(figures, description, argv=None, benches=()):
    """Command line of a bench script: prints figures(run log[, bench]) as `name = value` rows.

    The run log is the argument, or run.log in $SIGNOFF_DIR, or here. A missing or unreadable
    figure prints nothing and returns 1.
    """
    parser = argparse.ArgumentParser(description=description)
    if benches:
        parser.add_argument("bench", choices=benches)
    parser.add_argument("log", nargs="?", help="default: run.log in $SIGNOFF_DIR or here")
    args = parser.parse_args(argv)
    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        rows = figures(path, args.bench) if benches else figures(path)
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value}")
    return 0

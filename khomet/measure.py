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


def restore_alpha(t_before, b_before, t_after, b_after, least_step=0.5):
    """Share of a step of T that reaches the floating B, CO / (CO + C_B), from the restore step.

    A small step gives no useful share, so one under least_step volts fails.
    """
    step = t_after - t_before
    if abs(step) < least_step:
        raise MeasureError(f"the restore step of T is {step:.4f} V, less than {least_step} V")
    alpha = (b_after - b_before) / step
    if not 0.5 < alpha <= 1.0:
        raise MeasureError(f"the restore step gives alpha = {alpha:.4f}, outside 0.5 to 1")
    return alpha


def read_alpha(path, column, least_step=0.5):
    """restore_alpha from the readings restore_t_from, restore_b_from, restore_t_to and restore_b_to of a column."""
    names = [f"restore_{node}_{edge}{column}" for edge in ("from", "to") for node in ("t", "b")]
    return restore_alpha(*read_values(path, names), least_step)


def line_charge(b, t, alpha):
    """B's node charge CO (B - T) + C_B B over CO + C_B, which is what the restore puts on B less alpha vs."""
    return b - alpha * t


def charge_drift(b_from, t_from, b_to, t_to, alpha):
    """Change of B's node charge between two readings, in the volts it moves B after the restore."""
    return line_charge(b_to, t_to, alpha) - line_charge(b_from, t_from, alpha)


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

#!/usr/bin/env python3
"""Conversion figures from the line levels that a bench deck wrote."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from khomet import measure, stimuli  # noqa: E402


COLUMNS = 8


def read_levels(path):
    return measure.read_values(path, [f"level{column}" for column in range(COLUMNS)])


def conversion(stimulus, levels):
    """Line levels by code and their endpoint errors, taking the first column of a repeated code."""
    codes = stimulus.codes[-1]
    first = {}
    for code, level in zip(codes, levels):
        first.setdefault(code, level)
    points = sorted(first.items())
    if points[0][0] != 0 or points[-1][0] != 255:
        raise measure.MeasureError("the endpoints must be codes 0 and 255")
    # only the span follows temperature, and endpoint correction takes out any span, so the levels at 27 C serve
    errors = measure.endpoint_errors([stimulus.stair.step(code) for code, _ in points], [level for _, level in points])
    return points, errors


def history(stimulus, levels):
    """Spread of the levels of columns that convert the same code after different codes."""
    history, codes = stimulus.codes
    by_code = {}
    for before, code, level in zip(history, codes, levels):
        by_code.setdefault(code, {})[before] = level
    spreads = [max(seen.values()) - min(seen.values()) for seen in by_code.values() if len(seen) > 1]
    if not spreads:
        raise measure.MeasureError("no code is converted after two different codes")
    return max(spreads)


def boundary_step(points, below, above):
    """The line's step between two codes of a conversion, which straddle a coarse boundary."""
    levels = dict(points)
    if below not in levels or above not in levels:
        raise measure.MeasureError(f"codes {below} and {above} must both be converted")
    return levels[above] - levels[below]


def kick_margin(kicked, settled):
    """B's least margin below the clamp's level at the fine current: each column's B at the end of
    the fine lead-in less its highest level just after its coarse hold."""
    if len(kicked) != len(settled) or not kicked:
        raise measure.MeasureError("need a settled B for every kicked one, at least one column")
    return min(fine - kick for kick, fine in zip(kicked, settled))


def table_figures(path, stimulus, points):
    codes = stimulus.codes[-1]
    kicked = measure.read_values(path, [f"b_kick{column}" for column in range(COLUMNS)])
    settled = measure.read_values(path, [f"b_fine{column}" for column in range(COLUMNS)])
    low, high = stimuli.TABLE_BOUNDARY
    if low not in codes or high not in codes:
        raise measure.MeasureError(f"codes {low} and {high} must both be converted")
    return [("codes_52_53_step_mv", f"{boundary_step(points, low, high) * 1e3:.3f}"),
            ("kick_margin_mv", f"{kick_margin(kicked, settled) * 1e3:.2f}")]


def figures(path, bench):
    stimulus = stimuli.STIMULI[bench]
    levels = read_levels(path)
    points, errors = conversion(stimulus, levels)
    alpha = measure.read_alpha(path, 7)
    b_from, t_from, b_to, t_to = measure.read_values(path, ["sample_b_from", "sample_t_from", "sample_b_to", "sample_t_to"])
    rows = []
    for (code, level), error in zip(points, errors):
        rows += [(f"code_{code}_line_v", f"{level:.6f}"), (f"code_{code}_error_mv", f"{error * 1e3:.3f}")]
    name = {"conv_gamma": "gamma_err_mv", "conv_table": "table_err_mv"}.get(bench, "inl_mv")
    rows += [(name, f"{abs(measure.worst(errors)) * 1e3:.3f}"), ("swing_v", f"{points[-1][1] - points[0][1]:.6f}")]
    early = [abs(error) for (code, _), error in zip(points, errors) if 0 < code < 8]
    if early:
        rows.append(("early_codes_error_mv", f"{max(early) * 1e3:.3f}"))
    rows.append(("restore_alpha", f"{alpha:.5f}"))
    rows.append(("code0_charge_drift_mv", f"{measure.charge_drift(b_from, t_from, b_to, t_to, alpha) * 1e3:.4f}"))
    if bench == "conv_linear":
        rows.append(("history_mv", f"{history(stimulus, levels) * 1e3:.3f}"))
    if bench == "conv_table":
        rows += table_figures(path, stimulus, points)
    return rows


def main(argv=None):
    return measure.script(figures, __doc__, argv, ["conv_gamma", "conv_linear", "conv_table"])


if __name__ == "__main__":
    sys.exit(main())

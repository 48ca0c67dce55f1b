#!/usr/bin/env python3
"""Fit TM1's lag law on the runs of make lag, and print its misfit and the best gamma figures it allows."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from khomet import lag, measure, stimuli, timing  # noqa: E402

CORNERS = {"tt": 27.0, "slow_cold": -20.0, "fast_hot": 85.0}
GUESSES = {"tt": (0.55, 1.3, 0.0, 0.07), "slow_cold": (0.63, 1.3, 0.0, 0.055), "fast_hot": (0.46, 1.3, 0.0, 0.09)}
FITTED = {"lag_linear_60": stimuli.LAG_LINEAR_60, "lag_linear_0": stimuli.LAG_LINEAR_0,
          "lag_gamma_60": stimuli.LAG_GAMMA_60}
HELD_OUT = "lag_gamma"

# the headroom row's crossing: the fast_hot corner with its 3.6 V supply taken to 3.0 V
CROSSING_CORNER = "fast_hot"
CROSSING_FOLDER = "fast_hot_vdd_3.0"
CORNER_VDD = 3.6
CROSSING_VDD = 3.0
LEAST_HEADROOM = 0.12
LEAST_SWING = 1.6

# the drain ramp drives one of CM's twelve units
DRAIN_UNITS = 12

# search grids, at 27 C; both follow absolute temperature as the gamma staircase's do
PEDESTALS = np.arange(0.0, 0.3001, 0.02)
DRAINS = np.arange(0.0, 3.001, 0.2)
SPANS = np.arange(0.56, 0.9201, 0.04)
FINE_STEPS = 2


class LawError(Exception):
    pass


def levels_of(stair):
    return np.array([stair.step(code) for code in range(timing.RAMP_STEPS)])


def readings(folder, name):
    path = folder / "run.log"
    return np.array(measure.read_values(path, [f"{name}_{clock}" for clock in range(timing.RAMP_STEPS)]))


def least_reading(path, name):
    """A min or max measurement of an ngspice log, which prints where it fell after the value."""
    text = re.sub(r"(?m)\s+at=\s*\S+\s*$", "", Path(path).read_text())
    return measure.parse_values(text, [name], str(path))[0]


def line_levels(folder, codes):
    return np.array(measure.read_values(folder / "post.log", [f"code_{code}_line_v" for code in codes]))


def bench_codes(bench):
    return sorted(set(stimuli.STIMULI[bench].codes[-1]))


def gamma_design(pedestal, drain, span, celsius):
    """The gamma staircase with its span, and the pedestal and drain amplitude given at 27 C."""
    stair = stimuli.Staircase(gamma=stimuli.GAMMA.gamma, span=span, pedestal=pedestal, drain=drain)
    return stair, stair.pedestal_at(celsius), stair.drain_at(celsius) / DRAIN_UNITS


class Corner:
    """The law, chain and headroom of one corner, fitted on its runs."""

    def __init__(self, spec, corner):
        self.name = corner
        self.celsius = CORNERS[corner]
        ut = lag.thermal_voltage(self.celsius)

        # law, on every code of the three fitted runs
        runs, tops = [], []
        for bench, stair in FITTED.items():
            folder = spec / bench / corner
            runs.append(lag.Run(levels_of(stair), stair.first_step, stair.pedestal_at(self.celsius), readings(folder, "s")))
            tops.append(readings(folder, "t"))
        self.law, self.law_misfit = lag.fit(runs, ut, GUESSES[corner])

        # headroom, on T of the same runs
        traces = [self.trace(stair, stair.pedestal_at(self.celsius)) for stair in FITTED.values()]
        self.headroom, self.headroom_misfit = lag.fit_headroom(list(zip(traces, tops)))
        self.least_misfit = max(abs(self.headroom.least(trace, run.held) - float(np.min(top - run.held)))
                                for trace, top, run in zip(traces, tops, runs))

        # chain, on conv_linear's codes
        codes = bench_codes("conv_linear")
        held = self.held(stimuli.LINEAR, stimuli.LINEAR.pedestal_at(self.celsius))
        linear_levels = levels_of(stimuli.LINEAR)
        self.chain, self.chain_misfit = lag.fit_chain(linear_levels[codes], held[codes],
                                                      line_levels(spec / "conv_linear" / corner, codes))

    def trace(self, stair, pedestal, drain=0.0):
        return self.law.trace(levels_of(stair), stair.first_step, pedestal, drain)

    def held(self, stair, pedestal, drain=0.0):
        return self.trace(stair, pedestal, drain).held

    def errors(self, stair, held, codes):
        return self.chain.errors(levels_of(stair)[codes], held[codes])


def worst_at(errors, codes):
    index = int(np.argmax(np.abs(errors)))
    return errors[index], codes[index]


def held_out(corner, spec, crossing):
    """The law on the runs it was not fitted on: lag_gamma, conv_gamma and, at fast_hot, the crossing."""
    stair, pedestal, drain = gamma_design(stimuli.GAMMA.pedestal, stimuli.GAMMA.drain, stimuli.GAMMA.span,
                                          corner.celsius)
    trace = corner.trace(stair, pedestal, drain)
    held = trace.held
    source = corner.law.sources(held, drain)
    folder = spec / HELD_OUT / corner.name
    measured = readings(folder, "s")
    result = {"s_misfit": float(np.abs(source - measured).max()),
              "headroom": corner.headroom.least(trace, source),
              "headroom_measured": float(np.min(readings(folder, "t") - measured))}

    codes = bench_codes("conv_gamma")
    predicted = corner.errors(stair, held, codes)
    lines = line_levels(spec / "conv_gamma" / corner.name, codes)
    errors = lag.endpoint_errors(levels_of(stair)[codes], lines)
    result.update(line_misfit=float(np.abs(predicted - errors).max()), worst=worst_at(predicted, codes),
                  worst_measured=worst_at(errors, codes), swing=corner.chain.swing(held[codes]),
                  swing_measured=lines[-1] - lines[0])

    if corner.name == CROSSING_CORNER:
        folder = crossing / HELD_OUT / CROSSING_FOLDER
        measured = readings(folder, "s")
        linear = corner.trace(stimuli.LINEAR, stimuli.LINEAR.pedestal_at(corner.celsius))
        result.update(crossing_s_misfit=float(np.abs(source - measured).max()),
                      crossing_headroom=crossing_headroom(corner, trace, source),
                      crossing_headroom_measured=float(np.min(readings(folder, "t") - measured)),
                      linear_headroom=crossing_headroom(corner, linear, linear.held),
                      linear_headroom_measured=least_reading(spec / "conv_linear" / CROSSING_FOLDER / "run.log",
                                                             "t_minus_s_min_v"))
    return result


def crossing_headroom(crossing, trace, source):
    return crossing.headroom.lowered(CORNER_VDD - CROSSING_VDD).least(trace, source)


def evaluate(corners, crossing, pedestal, drain, span):
    """A design's worst errors and swing at each corner, and TM1's headroom at the crossing."""
    codes = bench_codes("conv_gamma")
    all_codes = np.arange(timing.RAMP_STEPS)
    result = {"pedestal": pedestal, "drain": drain, "span": span, "corners": {}}
    for corner in corners:
        stair, at_pedestal, at_drain = gamma_design(pedestal, drain, span, corner.celsius)
        held = corner.held(stair, at_pedestal, at_drain)
        result["corners"][corner.name] = {"worst": worst_at(corner.errors(stair, held, codes), codes),
                                          "every_code": worst_at(corner.errors(stair, held, all_codes), all_codes),
                                          "swing": corner.chain.swing(held)}
    result["headroom"] = design_headroom(crossing, pedestal, drain, span)
    return result


def design_headroom(crossing, pedestal, drain, span):
    stair, at_pedestal, at_drain = gamma_design(pedestal, drain, span, crossing.celsius)
    trace = crossing.trace(stair, at_pedestal, at_drain)
    return crossing_headroom(crossing, trace, crossing.law.sources(trace.held, at_drain))


def search(corners, crossing, drains):
    """The design with the least worst error over the bench's codes at the given corners, holding
    the swing row there and TM1's headroom at the crossing."""
    codes = bench_codes("conv_gamma")

    def figure(candidate):
        pedestal, drain, span = candidate
        if pedestal < 0 or drain < 0 or span <= 0:
            return None
        if design_headroom(crossing, pedestal, drain, span) < LEAST_HEADROOM:
            return None
        worst = 0.0
        for corner in corners:
            stair, at_pedestal, at_drain = gamma_design(pedestal, drain, span, corner.celsius)
            held = corner.held(stair, at_pedestal, at_drain)
            if corner.chain.swing(held) < LEAST_SWING:
                return None
            worst = max(worst, float(np.abs(corner.errors(stair, held, codes)).max()))
        return worst

    grid = [(pedestal, drain, span) for pedestal in PEDESTALS for drain in drains for span in SPANS]
    best, _ = lag.best(figure, grid)

    # a finer grid around the best coarse point
    steps = [PEDESTALS[1] - PEDESTALS[0], DRAINS[1] - DRAINS[0] if len(drains) > 1 else 0.0, SPANS[1] - SPANS[0]]
    axes = [value + np.unique(np.linspace(-step, step, 2 * FINE_STEPS + 1)) for value, step in zip(best, steps)]
    best, _ = lag.best(figure, [(p, d, s) for p in axes[0] for d in axes[1] for s in axes[2]])
    return evaluate(corners, crossing, *best)


def revision():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if described.returncode != 0:
        raise LawError("git describe failed; the printout must name the commit")
    return described.stdout.strip()


def mv(volts):
    return f"{volts * 1e3:.1f} mV"


def design(found, corners):
    """A design and its figures, one line for each corner."""
    text = f"pedestal {mv(found['pedestal'])}"
    if found["drain"] > 0:
        text += f", drain {found['drain']:.2f} V"
    lines = [f"{text} at 27 C, span {found['span']:.3f} V, least T - S at the crossing {found['headroom']:.3f} V"]
    for corner in corners:
        figures = found["corners"][corner.name]
        (error, code), (every, every_code) = figures["worst"], figures["every_code"]
        lines.append(f"    {corner.name}: {error * 1e3:+.1f} mV at code {code} ({every * 1e3:+.1f} mV at code"
                     f" {every_code} over every code), swing {figures['swing']:.3f} V")
    return lines


def report(spec, crossing):
    corners = {name: Corner(spec, name) for name in CORNERS}
    hot = corners[CROSSING_CORNER]
    lines = [f"TM1 lag law, make lag at {revision()}",
             "fitted on S at every clock of lag_linear_60, lag_linear_0 and lag_gamma_60 (the law), T of the same"
             " runs (the headroom) and conv_linear's codes (the chain's gain and bow); lag_gamma, conv_gamma and"
             " the crossing are held out",
             "designs: the gamma staircase's pedestal and drain at 27 C, both following absolute temperature, and"
             f" its span; each holds a swing of at least {LEAST_SWING} V at the corners judged and a least T - S of"
             f" at least {LEAST_HEADROOM} V at the crossing"]
    held = {name: held_out(corner, spec, crossing) for name, corner in corners.items()}
    for name, corner in corners.items():
        law = corner.law
        out = held[name]
        lines += ["",
                  f"{name}: VT {law.threshold:.3f} V, n {law.slope:.3f}, b {law.body:.3f} /V, i_s {law.specific:.4f};"
                  f" chain gain {corner.chain.gain:.3f}, bow {mv(corner.chain.bow)}; headroom ratio"
                  f" {corner.headroom.ratio:.3f}, clamp droop {mv(corner.headroom.droop)}",
                  f"  in sample: S of the fitted runs within {mv(corner.law_misfit)}, conv_linear's line errors within"
                  f" {mv(corner.chain_misfit)}, least T - S of the fitted runs within {mv(corner.least_misfit)}"
                  f" (T within {mv(corner.headroom_misfit)} over every clock)",
                  f"  out of sample: S of lag_gamma within {mv(out['s_misfit'])}; conv_gamma's line errors within"
                  f" {mv(out['line_misfit'])} (law {out['worst'][0] * 1e3:+.1f} mV at code {out['worst'][1]},"
                  f" bench {out['worst_measured'][0] * 1e3:+.1f} mV at code {out['worst_measured'][1]}; swing law"
                  f" {out['swing']:.3f} V, bench {out['swing_measured']:.3f} V); least T - S of lag_gamma law"
                  f" {out['headroom']:.3f} V, bench {out['headroom_measured']:.3f} V"]
        if name == CROSSING_CORNER:
            lines.append(f"  out of sample at vdd {CROSSING_VDD} V: S of lag_gamma within {mv(out['crossing_s_misfit'])},"
                         f" least T - S law {out['crossing_headroom']:.3f} V, bench {out['crossing_headroom_measured']:.3f} V;"
                         f" least T - S of conv_linear law {out['linear_headroom']:.3f} V, bench"
                         f" {out['linear_headroom_measured']:.3f} V")
        lines.append("  best pedestal alone: " + "\n".join(design(search([corner], hot, [0.0]), [corner])))
        lines.append("  best pedestal and drain: " + "\n".join(design(search([corner], hot, DRAINS), [corner])))

    every = list(corners.values())
    lines += ["", "one design for every corner"]
    lines.append("  best pedestal alone: " + "\n".join(design(search(every, hot, [0.0]), every)))
    lines.append("  best pedestal and drain: " + "\n".join(design(search(every, hot, DRAINS), every)))
    lines.append("  conv_gamma's staircase: " + "\n".join(design(evaluate(every, hot, stimuli.GAMMA.pedestal,
                                                                          stimuli.GAMMA.drain, stimuli.GAMMA.span),
                                                                 every)))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of the runs at the three corners")
    parser.add_argument("crossing", type=Path, help="spec folder of lag_gamma at fast_hot and vdd 3.0 V")
    args = parser.parse_args(argv)
    try:
        print(report(args.spec, args.crossing))
    except (OSError, measure.MeasureError, lag.LagError, LawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

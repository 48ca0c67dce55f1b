#!/usr/bin/env python3
"""Fit TM1's lag law on the runs of make lag, and print its misfit and the best gamma figures it allows."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from khomet import lag, measure, stimuli, timing  # noqa: E402

CORNERS = {"tt": 27.0, "slow_cold": -20.0, "fast_hot": 85.0}
# the process and temperature pairings that the corners leave out, each at its corner's supply
PAIRINGS = {"tt_cold": ("tt", -20.0), "tt_hot": ("tt", 85.0), "slow_room": ("slow_cold", 27.0),
            "slow_hot": ("slow_cold", 85.0), "fast_cold": ("fast_hot", -20.0), "fast_room": ("fast_hot", 27.0)}
GUESSES = {"tt": (0.55, 1.3, 0.0, 0.07), "slow_cold": (0.63, 1.3, 0.0, 0.055), "fast_hot": (0.46, 1.3, 0.0, 0.09),
           "tt_cold": (0.61, 1.3, 0.0, 0.06), "tt_hot": (0.48, 1.3, 0.0, 0.085), "slow_room": (0.6, 1.3, 0.0, 0.065),
           "slow_hot": (0.55, 1.3, 0.0, 0.075), "fast_cold": (0.54, 1.3, 0.0, 0.065),
           "fast_room": (0.5, 1.3, 0.0, 0.08)}
FITTED = {"lag_linear_60": stimuli.LAG_LINEAR_60, "lag_linear_0": stimuli.LAG_LINEAR_0,
          "lag_gamma_60": stimuli.LAG_GAMMA_60}
HELD_OUT = "lag_gamma"

# the headroom row's crossing: the fast_hot corner with its 3.6 V supply taken to 3.0 V
CROSSING_CORNER = "fast_hot"
CROSSING_FOLDER = "fast_hot_vdd_3.0"
SUPPLIES = {"tt": 3.3, "slow_cold": 3.0, "fast_hot": 3.6}
LOW_VDD = 3.0
LEAST_HEADROOM = 0.12
LEAST_SWING = 1.6
# code 0 lands at 0.836 to 0.846 V (make lag's conversion runs), and TM2's precharge needs the line's top
# 0.4 V under vdd at 3.0 V
LARGEST_SWING = 1.75
# the law reads conv_gamma's swing 11 mV above the transistors (out of sample, make lag at 6e5b949), so the
# staircase that is built keeps this much more
SWING_MARGIN = 0.02

# the drain ramp drives one of CM's twelve units
DRAIN_UNITS = 12

# search grids, at 27 C where pedestal and drain follow absolute temperature, or at one temperature
PEDESTALS = np.arange(0.0, 0.3001, 0.02)
DRAINS = np.arange(0.0, 3.001, 0.2)
SPANS = np.arange(0.56, 0.9201, 0.04)
FINE_STEPS = 2
# the optimum is narrow, so the finer grid is halved about the best point this many times
REFINEMENTS = 4
# the built staircase's pedestal, drain and span are rounded to these steps at each temperature
ROUNDING = (1e-4, 1e-3, 1e-4)


class LawError(Exception):
    pass


def levels_of(stair, celsius=27.0):
    return np.array([stair.step(code, celsius) for code in range(timing.RAMP_STEPS)])


def condition(name):
    """The run folder's name under spec/BENCH, the temperature and the supply of a corner, or of a pairing
    (a corner's process and supply moved in temperature)."""
    if name in CORNERS:
        return name, CORNERS[name], SUPPLIES[name]
    corner, celsius = PAIRINGS[name]
    return f"{corner}_temp_{float(celsius)}", celsius, SUPPLIES[corner]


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


def gamma_design(pedestal, drain, span):
    """The gamma staircase with its span, and its pedestal and drain given at 27 C following absolute temperature."""
    return stimuli.Staircase(gamma=stimuli.GAMMA.gamma, span=span, pedestal=pedestal, drain=drain)


def fixed_design(pedestal, drain, span):
    """A gamma staircase that does not follow temperature, for a search at one temperature."""
    still = (0.0, 0.0)
    return stimuli.Staircase(gamma=stimuli.GAMMA.gamma, span=span, pedestal=pedestal, drain=drain,
                             pedestal_tc=still, span_tc=still, drain_tc=still)


class Corner:
    """The law, chain and headroom of one corner, fitted on its runs."""

    def __init__(self, spec, name):
        self.name = name
        self.spec = spec
        self.folder, self.celsius, self.vdd = condition(name)
        ut = lag.thermal_voltage(self.celsius)

        # law, on every code of the three fitted runs
        runs, tops = [], []
        for bench, stair in FITTED.items():
            folder = spec / bench / self.folder
            runs.append(lag.Run(levels_of(stair, self.celsius), stair.first_step, stair.pedestal_at(self.celsius),
                                readings(folder, "s")))
            tops.append(readings(folder, "t"))
        self.law, self.law_misfit = lag.fit(runs, ut, GUESSES[name])

        # headroom, on T of the same runs
        traces = [self.trace(stair) for stair in FITTED.values()]
        self.headroom, self.headroom_misfit = lag.fit_headroom(list(zip(traces, tops)))
        self.least_misfit = max(abs(self.headroom.least(trace, run.held) - float(np.min(top - run.held)))
                                for trace, top, run in zip(traces, tops, runs))

        # chain, on conv_linear's codes
        codes = bench_codes("conv_linear")
        held = self.trace(stimuli.LINEAR).held
        linear_levels = levels_of(stimuli.LINEAR, self.celsius)
        self.chain, self.chain_misfit = lag.fit_chain(linear_levels[codes], held[codes],
                                                      line_levels(spec / "conv_linear" / self.folder, codes))

    def drain(self, stair):
        """The drain's fall on S at this temperature."""
        return stair.drain_at(self.celsius) / DRAIN_UNITS

    def trace(self, stair):
        """The law's run of a staircase, with its span, pedestal and drain at this corner's temperature."""
        return self.law.trace(levels_of(stair, self.celsius), stair.first_step, stair.pedestal_at(self.celsius),
                              self.drain(stair))

    def errors(self, stair, held, codes):
        return self.chain.errors(levels_of(stair, self.celsius)[codes], held[codes])

    def low_supply_headroom(self, trace, source):
        """Least T less S with vdd at its lowest, since T starts from vs and falls with it."""
        return self.headroom.lowered(self.vdd - LOW_VDD).least(trace, source)

    def design_headroom(self, stair, trace=None):
        """Least T less S of a staircase with vdd at its lowest, from its trace if one is at hand."""
        trace = self.trace(stair) if trace is None else trace
        return self.low_supply_headroom(trace, self.law.sources(trace.held, self.drain(stair)))


def worst_at(errors, codes):
    index = int(np.argmax(np.abs(errors)))
    return errors[index], codes[index]


def held_out(corner, crossing):
    """The law on the runs it was not fitted on: lag_gamma, conv_gamma and, at fast_hot, the crossing."""
    stair = stimuli.GAMMA
    trace = corner.trace(stair)
    held = trace.held
    source = corner.law.sources(held, corner.drain(stair))
    folder = corner.spec / HELD_OUT / corner.folder
    measured = readings(folder, "s")
    result = {"s_misfit": float(np.abs(source - measured).max()),
              "headroom": corner.headroom.least(trace, source),
              "headroom_measured": float(np.min(readings(folder, "t") - measured))}

    codes = bench_codes("conv_gamma")
    predicted = corner.errors(stair, held, codes)
    lines = line_levels(corner.spec / "conv_gamma" / corner.folder, codes)
    errors = lag.endpoint_errors(levels_of(stair, corner.celsius)[codes], lines)
    result.update(line_misfit=float(np.abs(predicted - errors).max()), worst=worst_at(predicted, codes),
                  worst_measured=worst_at(errors, codes), swing=corner.chain.swing(held[codes]),
                  swing_measured=lines[-1] - lines[0])

    if corner.name == CROSSING_CORNER:
        folder = crossing / HELD_OUT / CROSSING_FOLDER
        measured = readings(folder, "s")
        linear = corner.trace(stimuli.LINEAR)
        result.update(crossing_s_misfit=float(np.abs(source - measured).max()),
                      crossing_headroom=corner.low_supply_headroom(trace, source),
                      crossing_headroom_measured=float(np.min(readings(folder, "t") - measured)),
                      linear_headroom=corner.low_supply_headroom(linear, linear.held),
                      linear_headroom_measured=least_reading(corner.spec / "conv_linear" / CROSSING_FOLDER / "run.log",
                                                             "t_minus_s_min_v"))
    return result


def evaluate(corners, crossing, stair):
    """A staircase's worst errors, swing and headroom at vdd 3.0 V at each corner, and TM1's headroom at the
    crossing if one is given."""
    codes = bench_codes("conv_gamma")
    all_codes = np.arange(timing.RAMP_STEPS)
    result = {"stair": stair, "corners": {}, "headroom": None}
    for corner in corners:
        trace = corner.trace(stair)
        held = trace.held
        result["corners"][corner.name] = {"worst": worst_at(corner.errors(stair, held, codes), codes),
                                          "every_code": worst_at(corner.errors(stair, held, all_codes), all_codes),
                                          "swing": corner.chain.swing(held),
                                          "headroom": corner.design_headroom(stair, trace)}
    if crossing is not None:
        result["headroom"] = crossing.design_headroom(stair)
    return result


def search(corners, crossing, drains, make=gamma_design, least_swing=LEAST_SWING, every_code=False, polish=False):
    """The design with the least worst error at the given corners, over the bench's codes or every code. It
    holds the swing between least_swing and LARGEST_SWING and TM1's headroom with vdd at 3.0 V at each of
    them, and at the crossing if one is given. make(pedestal, drain, span) gives the staircase of a point.
    With polish, a simplex search refines the grid's best on points rounded to ROUNDING."""
    codes = np.arange(timing.RAMP_STEPS) if every_code else bench_codes("conv_gamma")

    def figure(candidate):
        pedestal, drain, span = candidate
        if pedestal < 0 or drain < 0 or span <= 0:
            return None
        stair = make(pedestal, drain, span)
        if crossing is not None and crossing.design_headroom(stair) < LEAST_HEADROOM:
            return None
        worst = 0.0
        for corner in corners:
            trace = corner.trace(stair)
            swing = corner.chain.swing(trace.held)
            if not least_swing <= swing <= LARGEST_SWING:
                return None
            if corner.design_headroom(stair, trace) < LEAST_HEADROOM:
                return None
            worst = max(worst, float(np.abs(corner.errors(stair, trace.held, codes)).max()))
        return worst

    grid = [(pedestal, drain, span) for pedestal in PEDESTALS for drain in drains for span in SPANS]
    best, _ = lag.best(figure, grid)

    # finer grids around the best point, each half the size of the one before
    steps = np.array([PEDESTALS[1] - PEDESTALS[0], DRAINS[1] - DRAINS[0] if len(drains) > 1 else 0.0,
                      SPANS[1] - SPANS[0]])
    for _ in range(REFINEMENTS + 1):
        axes = [value + np.unique(np.linspace(-step, step, 2 * FINE_STEPS + 1)) for value, step in zip(best, steps)]
        best, value = lag.best(figure, [(p, d, s) for p in axes[0] for d in axes[1] for s in axes[2]])
        steps = steps / 2

    if polish:
        def rounded(point):
            return tuple(round(float(x) / step) * step for x, step in zip(point, ROUNDING))

        def penalised(point):
            found = figure(rounded(point))
            return 1.0 if found is None else found

        start = np.array(best)
        simplex = [start] + [start + np.eye(3)[axis] * max(step, ROUNDING[axis] * 10) for axis, step in enumerate(steps)]
        result = optimize.minimize(penalised, start, method="Nelder-Mead",
                                   options={"initial_simplex": simplex, "xatol": 1e-5, "fatol": 1e-6})
        polished = figure(rounded(result.x))
        best = rounded(result.x if polished is not None and polished <= value else best)
    return evaluate(corners, crossing, make(*best))


def through(values):
    """tc1 and tc2 that take a value at 27 C to the values at the other two temperatures, as a resistor's."""
    (cold, at_cold), (hot, at_hot) = [(celsius, value) for celsius, value in values.items() if celsius != 27.0]
    typical = values[27.0]
    if typical <= 0:
        raise LawError("a value that follows temperature needs a positive value at 27 C")
    rises = np.array([[cold - 27.0, (cold - 27.0) ** 2], [hot - 27.0, (hot - 27.0) ** 2]])
    tc1, tc2 = np.linalg.solve(rises, [at_cold / typical - 1.0, at_hot / typical - 1.0])
    return float(tc1), float(tc2)


def following_design(found):
    """One staircase through the designs found at three temperatures: pedestal, drain and span each
    follow temperature through a resistor whose tc1 and tc2 pass through its three values."""
    values = {}
    for celsius, result in found.items():
        stair = result["stair"]
        values[celsius] = (stair.pedestal, stair.drain, stair.span)
    typical = values[27.0]
    pedestal_tc, drain_tc, span_tc = [through({celsius: value[index] for celsius, value in values.items()})
                                      for index in range(3)]
    return stimuli.Staircase(gamma=stimuli.GAMMA.gamma, pedestal=typical[0], drain=typical[1], span=typical[2],
                             pedestal_tc=pedestal_tc, drain_tc=drain_tc, span_tc=span_tc)


def following_search(conditions, crossing):
    """Attempt 4: at each temperature the best fixed design over every code for the corners there, holding
    the swing with its margin, and at 85 C TM1's headroom at the crossing; then one staircase through the
    three."""
    found = {}
    for celsius in sorted({corner.celsius for corner in conditions}):
        group = [corner for corner in conditions if corner.celsius == celsius]
        hot = crossing if celsius == crossing.celsius else None
        found[celsius] = search(group, hot, DRAINS, fixed_design, LEAST_SWING + SWING_MARGIN, every_code=True,
                                polish=True)
    return found, evaluate(conditions, crossing, following_design(found))


def corner_fits(conditions, crossing):
    """What a staircase fitted to the corners hides: at each temperature the design that following_search would
    choose for the corner there alone, judged at every process of that temperature."""
    fits = {}
    for corner in conditions:
        if corner.name in CORNERS:
            group = [other for other in conditions if other.celsius == corner.celsius]
            hot = crossing if corner.celsius == crossing.celsius else None
            alone = search([corner], hot, DRAINS, fixed_design, LEAST_SWING + SWING_MARGIN, every_code=True, polish=True)
            fits[corner.celsius] = (group, evaluate(group, hot, alone["stair"]))
    return dict(sorted(fits.items()))


def revision():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if described.returncode != 0:
        raise LawError("git describe failed; the printout must name the commit")
    return described.stdout.strip()


def mv(volts):
    return f"{volts * 1e3:.1f} mV"


ABSOLUTE = stimuli.Staircase()


def stair_words(stair, celsius=None):
    """A staircase's pedestal, drain and span: at one temperature, at 27 C following absolute temperature, or
    at 27 C with each one's tc1 and tc2."""
    if celsius is not None:
        return f"pedestal {mv(stair.pedestal)}, drain {stair.drain:.3f} V, span {stair.span:.4f} V at {celsius:g} C"
    if (stair.pedestal_tc, stair.drain_tc, stair.span_tc) == (ABSOLUTE.pedestal_tc, ABSOLUTE.drain_tc, ABSOLUTE.span_tc):
        text = f"pedestal {mv(stair.pedestal)}"
        if stair.drain > 0:
            text += f", drain {stair.drain:.2f} V"
        return f"{text} at 27 C, span {stair.span:.3f} V"
    parts = [("pedestal", mv(stair.pedestal), stair.pedestal_tc), ("drain", f"{stair.drain:.3f} V", stair.drain_tc),
             ("span", f"{stair.span:.4f} V", stair.span_tc)]
    return ", ".join(f"{name} {value} (tc1 {tc[0]:.6g}, tc2 {tc[1]:.6g})" for name, value, tc in parts) + " at 27 C"


def design(found, corners, celsius=None):
    """A design and its figures, one line for each corner."""
    text = stair_words(found["stair"], celsius)
    if found["headroom"] is not None:
        text += f", least T - S at the crossing {found['headroom']:.3f} V"
    lines = [text]
    for corner in corners:
        figures = found["corners"][corner.name]
        (error, code), (every, every_code) = figures["worst"], figures["every_code"]
        lines.append(f"    {corner.name}: {error * 1e3:+.1f} mV at code {code} ({every * 1e3:+.1f} mV at code"
                     f" {every_code} over every code), swing {figures['swing']:.3f} V, least T - S at"
                     f" {LOW_VDD} V {figures['headroom']:.3f} V")
    return "\n".join(lines)


def fitted(corner, out):
    """The fitted law of one corner and its misfit in and out of sample."""
    law = corner.law
    lines = [f"{corner.name}: VT {law.threshold:.3f} V, n {law.slope:.3f}, b {law.body:.3f} /V, i_s {law.specific:.4f};"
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
    if corner.name == CROSSING_CORNER:
        lines.append(f"  out of sample at vdd {LOW_VDD} V: S of lag_gamma within {mv(out['crossing_s_misfit'])},"
                     f" least T - S law {out['crossing_headroom']:.3f} V, bench {out['crossing_headroom_measured']:.3f} V;"
                     f" least T - S of conv_linear law {out['linear_headroom']:.3f} V, bench"
                     f" {out['linear_headroom_measured']:.3f} V")
    return lines


def report(spec, crossing, pairings):
    corners = {name: Corner(spec, name) for name in CORNERS}
    corners.update({name: Corner(pairings, name) for name in PAIRINGS})
    hot = corners[CROSSING_CORNER]
    lines = [f"TM1 lag law, make lag at {revision()}",
             "fitted on S at every clock of lag_linear_60, lag_linear_0 and lag_gamma_60 (the law), T of the same"
             " runs (the headroom) and conv_linear's codes (the chain's gain and bow), at the three corners and at the"
             " six pairings of process and temperature that they leave out; lag_gamma, conv_gamma and the crossing"
             " are held out",
             "designs: the gamma staircase's pedestal and drain at 27 C, both following absolute temperature, and"
             f" its span; each holds a swing from {LEAST_SWING} to {LARGEST_SWING} V at the corners judged and a"
             f" least T - S of at least {LEAST_HEADROOM} V with vdd at {LOW_VDD} V there and at the crossing"]
    for name, corner in corners.items():
        lines += [""] + fitted(corner, held_out(corner, crossing))
        lines.append("  best pedestal alone: " + design(search([corner], hot, [0.0]), [corner]))
        lines.append("  best pedestal and drain: " + design(search([corner], hot, DRAINS), [corner]))

    every = list(corners.values())
    lines += ["", "one design for every corner and pairing"]
    lines.append("  best pedestal alone: " + design(search(every, hot, [0.0]), every))
    lines.append("  best pedestal and drain: " + design(search(every, hot, DRAINS), every))
    lines.append("  conv_gamma's staircase: " + design(evaluate(every, hot, stimuli.GAMMA), every))

    found, following = following_search(every, hot)
    lines += ["", "one staircase whose pedestal, drain and span follow temperature: at each temperature the best"
              " fixed design over every code for the corners there, holding a swing from"
              f" {LEAST_SWING + SWING_MARGIN:.2f} to {LARGEST_SWING} V and the headroom; then tc1 and tc2 through"
              " the three"]
    for celsius, result in found.items():
        group = [corner for corner in every if corner.celsius == celsius]
        lines.append(f"  at {celsius:g} C: " + design(result, group, celsius))
    lines.append("  the staircase: " + design(following, every))
    lines.append("  each temperature's design fitted to its corner alone, at every process there:")
    for celsius, (group, result) in corner_fits(every, hot).items():
        lines.append(f"  at {celsius:g} C: " + design(result, group, celsius))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of the runs at the three corners")
    parser.add_argument("crossing", type=Path, help="spec folder of lag_gamma at fast_hot and vdd 3.0 V")
    parser.add_argument("pairings", type=Path, help="spec folder of the runs at the pairings")
    args = parser.parse_args(argv)
    try:
        print(report(args.spec, args.crossing, args.pairings))
    except (OSError, measure.MeasureError, lag.LagError, LawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

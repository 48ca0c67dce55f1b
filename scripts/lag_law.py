#!/usr/bin/env python3
"""Fit TM1's lag law on the runs of make lag, and print its misfit and the best gamma figures it allows."""

import argparse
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
CORNER_VDD = 3.6
CROSSING_VDD = 3.0
LEAST_HEADROOM = 0.12

# the drain ramp drives one of CM's twelve units
DRAIN_UNITS = 12

# search grids, at 27 C; both follow absolute temperature as the gamma staircase's do
PEDESTALS = np.arange(0.0, 0.3001, 0.01)
DRAINS = np.arange(0.0, 3.001, 0.1)
FINE_STEPS = 5


class LawError(Exception):
    pass


def levels_of(stair):
    return np.array([stair.step(code) for code in range(timing.RAMP_STEPS)])


def readings(folder, name):
    path = folder / "run.log"
    return np.array(measure.read_values(path, [f"{name}_{clock}" for clock in range(timing.RAMP_STEPS)]))


def line_levels(folder, codes):
    return np.array(measure.read_values(folder / "post.log", [f"code_{code}_line_v" for code in codes]))


def bench_codes(bench):
    return sorted(set(stimuli.STIMULI[bench].codes[-1]))


def at_temperature(value, celsius):
    return value * (1 + stimuli.ABSOLUTE_TC * (celsius - 27.0))


def gamma_design(pedestal, drain, celsius):
    """The gamma staircase with the pedestal and drain amplitude given at 27 C."""
    return (stimuli.Staircase(gamma=stimuli.GAMMA.gamma, span=stimuli.GAMMA.span, pedestal=pedestal, drain=drain),
            at_temperature(pedestal, celsius), at_temperature(drain, celsius) / DRAIN_UNITS)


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
            held = readings(folder, "s")
            runs.append(lag.Run(levels_of(stair), stair.first_step, stair.pedestal_at(self.celsius), held))
            tops.append((held, readings(folder, "t")))
        self.law, self.law_misfit = lag.fit(runs, ut, GUESSES[corner])
        self.headroom, self.headroom_misfit = lag.fit_headroom(tops)

        # chain, on conv_linear's codes
        codes = bench_codes("conv_linear")
        held = self.held(stimuli.LINEAR, stimuli.LINEAR.pedestal_at(self.celsius))
        linear_levels = levels_of(stimuli.LINEAR)
        self.chain, self.chain_misfit = lag.fit_chain(linear_levels[codes], held[codes],
                                                      line_levels(spec / "conv_linear" / corner, codes))

    def held(self, stair, pedestal, drain=0.0):
        return self.law.samples(levels_of(stair), stair.first_step, pedestal, drain)

    def errors(self, stair, held, codes):
        return self.chain.errors(levels_of(stair)[codes], held[codes])


def worst_at(errors, codes):
    index = int(np.argmax(np.abs(errors)))
    return errors[index], codes[index]


def held_out(corner, spec, crossing):
    """The law on the runs it was not fitted on: lag_gamma, conv_gamma and, at fast_hot, the crossing."""
    stair, pedestal, drain = gamma_design(stimuli.GAMMA.pedestal, stimuli.GAMMA.drain, corner.celsius)
    held = corner.held(stair, pedestal, drain)
    source = corner.law.sources(held, drain)
    folder = spec / HELD_OUT / corner.name
    measured = readings(folder, "s")
    result = {"s_misfit": float(np.abs(source - measured).max()),
              "headroom": corner.headroom.least(held, source),
              "headroom_measured": float(np.min(readings(folder, "t") - measured))}

    codes = bench_codes("conv_gamma")
    predicted = corner.errors(stair, held, codes)
    lines = line_levels(spec / "conv_gamma" / corner.name, codes)
    errors = lag.endpoint_errors(levels_of(stair)[codes], lines)
    result.update(line_misfit=float(np.abs(predicted - errors).max()), worst=worst_at(predicted, codes),
                  worst_measured=worst_at(errors, codes), swing=corner.chain.swing(held[codes]),
                  swing_measured=lines[-1] - lines[0])

    if corner.name == CROSSING_CORNER:
        folder = crossing / HELD_OUT / corner.name
        measured = readings(folder, "s")
        result.update(crossing_s_misfit=float(np.abs(source - measured).max()),
                      crossing_headroom=crossing_headroom(corner, held, source),
                      crossing_headroom_measured=float(np.min(readings(folder, "t") - measured)))
    return result


def crossing_headroom(crossing, held, source):
    return crossing.headroom.lowered(CORNER_VDD - CROSSING_VDD).least(held, source)


def search(corner, crossing, drains):
    """Best worst error over the bench's codes at this corner, with TM1's headroom held at the crossing."""
    codes = bench_codes("conv_gamma")

    def figure(candidate):
        pedestal, drain = candidate
        if pedestal < 0 or drain < 0:
            return None
        if drain > 0:
            stair, at_pedestal, at_drain = gamma_design(pedestal, drain, crossing.celsius)
            held = crossing.held(stair, at_pedestal, at_drain)
            if crossing_headroom(crossing, held, crossing.law.sources(held, at_drain)) < LEAST_HEADROOM:
                return None
        stair, at_pedestal, at_drain = gamma_design(pedestal, drain, corner.celsius)
        return float(np.abs(corner.errors(stair, corner.held(stair, at_pedestal, at_drain), codes)).max())

    grid = [(pedestal, drain) for pedestal in PEDESTALS for drain in drains]
    (pedestal, drain), _ = lag.best(figure, grid)

    # a finer grid around the best coarse point
    pedestal_step = PEDESTALS[1] - PEDESTALS[0]
    drain_step = DRAINS[1] - DRAINS[0]
    fine_pedestals = pedestal + np.linspace(-pedestal_step, pedestal_step, 2 * FINE_STEPS + 1)
    fine_drains = drain + np.linspace(-drain_step, drain_step, 2 * FINE_STEPS + 1) if len(drains) > 1 else drains
    (pedestal, drain), value = lag.best(figure, [(p, d) for p in fine_pedestals for d in fine_drains])

    stair, at_pedestal, at_drain = gamma_design(pedestal, drain, corner.celsius)
    held = corner.held(stair, at_pedestal, at_drain)
    all_codes = np.arange(timing.RAMP_STEPS)
    stair_cross, cross_pedestal, cross_drain = gamma_design(pedestal, drain, crossing.celsius)
    held_cross = crossing.held(stair_cross, cross_pedestal, cross_drain)
    return {"pedestal": pedestal, "drain": drain, "worst": worst_at(corner.errors(stair, held, codes), codes),
            "every_code": worst_at(corner.errors(stair, held, all_codes), all_codes),
            "swing": corner.chain.swing(held),
            "headroom": crossing_headroom(crossing, held_cross, crossing.law.sources(held_cross, cross_drain))}


def revision():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if described.returncode != 0:
        raise LawError("git describe failed; the printout must name the commit")
    return described.stdout.strip()


def mv(volts):
    return f"{volts * 1e3:.1f} mV"


def design(found, celsius):
    text = f"pedestal {mv(found['pedestal'])} at 27 C ({mv(at_temperature(found['pedestal'], celsius))} here)"
    if found["drain"] > 0:
        text += f", drain {found['drain']:.2f} V at 27 C ({at_temperature(found['drain'], celsius):.2f} V here)"
    error, code = found["worst"]
    every, every_code = found["every_code"]
    return (f"{error * 1e3:+.1f} mV at code {code} ({every * 1e3:+.1f} mV at code {every_code} over every code), "
            f"{text}, swing {found['swing']:.3f} V, least T - S at the crossing {found['headroom']:.3f} V")


def report(spec, crossing):
    corners = {name: Corner(spec, name) for name in CORNERS}
    hot = corners[CROSSING_CORNER]
    lines = [f"TM1 lag law, make lag at {revision()}",
             "fitted on S at every clock of lag_linear_60, lag_linear_0 and lag_gamma_60 (the law), T of the same"
             " runs (the headroom) and conv_linear's codes (the chain's gain and bow); lag_gamma, conv_gamma and"
             " the crossing are held out"]
    for name, corner in corners.items():
        law = corner.law
        out = held_out(corner, spec, crossing)
        lines += ["",
                  f"{name}: VT {law.threshold:.3f} V, n {law.slope:.3f}, b {law.body:.3f} /V, i_s {law.specific:.4f};"
                  f" chain gain {corner.chain.gain:.3f}, bow {mv(corner.chain.bow)}; headroom ratio {corner.headroom.ratio:.3f}",
                  f"  in sample: S of the fitted runs within {mv(corner.law_misfit)}, conv_linear's line errors within"
                  f" {mv(corner.chain_misfit)}, T of the fitted runs within {mv(corner.headroom_misfit)}",
                  f"  out of sample: S of lag_gamma within {mv(out['s_misfit'])}; conv_gamma's line errors within"
                  f" {mv(out['line_misfit'])} (law {out['worst'][0] * 1e3:+.1f} mV at code {out['worst'][1]},"
                  f" bench {out['worst_measured'][0] * 1e3:+.1f} mV at code {out['worst_measured'][1]}; swing law"
                  f" {out['swing']:.3f} V, bench {out['swing_measured']:.3f} V); least T - S of lag_gamma law"
                  f" {out['headroom']:.3f} V, bench {out['headroom_measured']:.3f} V"]
        if name == CROSSING_CORNER:
            lines.append(f"  out of sample at vdd {CROSSING_VDD} V: S of lag_gamma within {mv(out['crossing_s_misfit'])},"
                         f" least T - S law {out['crossing_headroom']:.3f} V, bench {out['crossing_headroom_measured']:.3f} V")
        lines.append(f"  best pedestal alone: {design(search(corner, hot, [0.0]), corner.celsius)}")
        lines.append(f"  best pedestal and drain within the headroom: {design(search(corner, hot, DRAINS), corner.celsius)}")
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

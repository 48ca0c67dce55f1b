"""Metering lag of TM1 along a staircase, from weak into moderate inversion."""

import dataclasses

import numpy as np
from scipy import integrate, optimize

from . import measure

BOLTZMANN_OVER_Q = 8.617333e-5
RAMP_STEPS = 256
SPILL_CLOCKS = 17.0


class LagError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


@dataclasses.dataclass(frozen=True)
class Law:
    """TM1's lag law at one corner.

    S follows the pinch-off level P(g) = (g - threshold) / slope + body (g - threshold)^2 of the
    gate g, less ut q, where q is TM1's drive in thermal voltages. In clocks, the current is
    specific ln^2(1 + exp(q / 2)), which falls to specific exp(q) in weak inversion, so there
    1 / current grows one unit a clock (the plan's u). Charging CM lowers q by the current each
    clock, a drain raises it again by drain / (256 ut), and a gate step raises it by the step in P
    over ut. The spill starts at S = 0 on the pedestal, so the start state follows from the law.
    """

    threshold: float
    slope: float
    body: float
    specific: float
    ut: float
    sample: float = 0.5

    def pinch_off(self, gate):
        drive = np.asarray(gate, dtype=float) - self.threshold
        return drive / self.slope + self.body * drive**2

    def current(self, q):
        return self.specific * np.log1p(np.exp(np.minimum(np.asarray(q) / 2, 300.0))) ** 2

    def samples(self, levels, first_step, pedestal, drain=0.0):
        """Charge held in CM at each code, as volts on S."""
        levels = _levels(levels)
        rest = levels[0] - first_step
        drain_current = drain / (RAMP_STEPS * self.ut)
        spill = _Flow(self, 0.0)
        ramp = _Flow(self, drain_current) if drain else spill

        # spill from S = 0 on the pedestal, then one clock at rest
        q = self.pinch_off(rest + pedestal) / self.ut
        q = spill.advance(q, SPILL_CLOCKS)
        q -= (self.pinch_off(rest + pedestal) - self.pinch_off(rest)) / self.ut
        q = spill.advance(q, 1.0)

        # ramp
        held = np.empty(len(levels))
        before = rest
        for code, level in enumerate(levels):
            q += (self.pinch_off(level) - self.pinch_off(before)) / self.ut
            source = self.pinch_off(level) - self.ut * ramp.advance(q, self.sample)
            held[code] = source + drain * (code + self.sample) / RAMP_STEPS
            q = ramp.advance(q, 1.0)
            before = level
        return held

    def errors(self, levels, first_step, pedestal, drain=0.0, swing=1.0, chain=0.0):
        """Line errors after endpoint correction, for a line swing and the chain's bow."""
        levels = _levels(levels)
        held = self.samples(levels, first_step, pedestal, drain)
        return endpoint_errors(levels, held) * swing / (levels[-1] - levels[0]) + chain_bow(held, chain)


class _Flow:
    """q after t clocks, from the integral H(q) of dq over the net current.

    Above the level where TM1's current equals the drain's, H falls one a clock as q falls toward
    that level; below it, with a drain larger than TM1's current, H rises one a clock as q rises.
    """

    def __init__(self, law, drain_current, top=120.0, bottom=-40.0, points=16000):
        self.rest = None
        if drain_current > 0:
            self.rest = optimize.brentq(lambda q: law.current(q) - drain_current, bottom, top)
            grid = self.rest + np.exp(np.linspace(-25.0, np.log(top - self.rest), points))
            under = self.rest - np.exp(np.linspace(-25.0, np.log(self.rest - bottom), points))[::-1]
            self.under = under
            self.rising = integrate.cumulative_trapezoid(1.0 / (drain_current - law.current(under)), under, initial=0.0)
        else:
            grid = np.linspace(bottom, top, points)
        rate = 1.0 / (law.current(grid) - drain_current)
        self.grid = grid
        self.integral = -integrate.cumulative_trapezoid(rate[::-1], -grid[::-1], initial=0.0)[::-1]

    def advance(self, q, clocks):
        if self.rest is not None and np.ndim(q) == 0 and q < self.rest:
            return np.interp(np.interp(q, self.under, self.rising) + clocks, self.rising, self.under)
        return np.interp(np.interp(q, self.grid, self.integral) - clocks, self.integral, self.grid)


def chain_bow(held, chain):
    """Bow of the path from the held charge to the line, chain f (1 - f) at line fraction f."""
    fraction = (held - held[0]) / (held[-1] - held[0])
    return chain * fraction * (1.0 - fraction)


def _levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise LagError("a staircase needs at least three finite levels")
    return levels


def endpoint_errors(levels, samples):
    """Error of each sample after the gain and offset that map the first and last codes onto the staircase."""
    levels, samples = _levels(levels), _levels(samples)
    if len(levels) != len(samples):
        raise LagError("as many samples as levels are needed")
    if samples[-1] == samples[0] or levels[-1] == levels[0]:
        raise LagError("the samples or the staircase have no span")
    return -np.array(measure.endpoint_errors(list(samples), list(levels)))


@dataclasses.dataclass(frozen=True)
class Run:
    """One transistor run: the staircase it saw and the S it held at every code."""

    levels: np.ndarray
    first_step: float
    pedestal: float
    held: np.ndarray
    drain: float = 0.0


def fit(runs, ut, guess=(0.55, 1.3, 0.0, 0.07)):
    """The law that best gives the held S of every run, all runs sharing one corner."""
    if not runs:
        raise LagError("no run to fit")
    for run in runs:
        if len(_levels(run.held)) != len(_levels(run.levels)):
            raise LagError("every run needs one held level for each staircase level")

    def law(parameters):
        threshold, slope, body, log_specific = parameters
        return Law(threshold, slope, body, np.exp(log_specific), ut)

    def residuals(parameters):
        model = law(parameters)
        return np.concatenate([model.samples(run.levels, run.first_step, run.pedestal, run.drain) - run.held
                               for run in runs])

    threshold, slope, body, specific = guess
    result = optimize.least_squares(residuals, [threshold, slope, body, np.log(specific)], diff_step=1e-4)
    if not result.success:
        raise LagError(f"the fit did not converge: {result.message}")
    return law(result.x), float(np.abs(result.fun).max())


def fit_chain(law, levels, first_step, pedestal, codes, line_levels, drain=0.0):
    """Chain bow that, added to the law, best gives a bench's line errors at its codes."""
    levels = _levels(levels)
    line_levels = _levels(line_levels)
    codes = np.asarray(codes, dtype=int)
    if len(codes) != len(line_levels) or codes[0] != 0 or codes[-1] != len(levels) - 1:
        raise LagError("the bench's codes must run from the first code to the last, one line level each")
    measured = endpoint_errors(levels[codes], line_levels) * (line_levels[-1] - line_levels[0]) / (levels[-1] - levels[0])
    held = law.samples(levels, first_step, pedestal, drain)
    predicted = endpoint_errors(levels, held)[codes] * (line_levels[-1] - line_levels[0]) / (levels[-1] - levels[0])
    bow = chain_bow(held, 1.0)[codes]
    return float(np.dot(bow, measured - predicted) / np.dot(bow, bow))

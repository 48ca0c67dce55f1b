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
        return self.trace(levels, first_step, pedestal, drain).held

    def trace(self, levels, first_step, pedestal, drain=0.0):
        """The held charge and TM1's current at each code, and S just before the first step."""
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
        start = self.pinch_off(rest) - self.ut * q
        held = np.empty(len(levels))
        current = np.empty(len(levels))
        before = rest
        for code, level in enumerate(levels):
            q += (self.pinch_off(level) - self.pinch_off(before)) / self.ut
            sampled = ramp.advance(q, self.sample)
            held[code] = self.pinch_off(level) - self.ut * sampled + drain * (code + self.sample) / RAMP_STEPS
            current[code] = self.current(sampled)
            q = ramp.advance(q, 1.0)
            before = level
        return Trace(held, current, float(start))

    def sources(self, held, drain=0.0):
        """S itself at each code: the held charge less what the drain has drawn by then."""
        held = _levels(held)
        return held - drain * (np.arange(len(held)) + self.sample) / RAMP_STEPS


@dataclasses.dataclass(frozen=True)
class Trace:
    """A staircase's run by the law: held charge (volts on S) and TM1's current (CM ut a clock) at
    each code, and S just before the first step."""

    held: np.ndarray
    current: np.ndarray
    start: float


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
    """Error of each sample after the gain and offset that map the first and last codes onto the
    staircase, in the samples' own volts, as the conversion benches take the line's."""
    levels, samples = _levels(levels), _levels(samples)
    if len(levels) != len(samples):
        raise LagError("as many samples as levels are needed")
    if samples[-1] == samples[0] or levels[-1] == levels[0]:
        raise LagError("the samples or the staircase have no span")
    return np.array(measure.endpoint_errors(list(levels), list(samples)))


@dataclasses.dataclass(frozen=True)
class Chain:
    """The line from the held charge: gain in line volts for each held volt, and the chain's bow."""

    gain: float
    bow: float

    def errors(self, levels, held):
        """Line errors after endpoint correction, for the held S at the staircase's levels."""
        return self.gain * endpoint_errors(levels, held) + chain_bow(_levels(held), self.bow)

    def swing(self, held):
        return self.gain * (held[-1] - held[0])


def fit_chain(levels, held, line_levels):
    """Chain that, with the law's held S, best gives a bench's line levels, and its largest misfit.

    The gain maps the end codes exactly; the bow takes the rest by least squares.
    """
    levels, held, line_levels = _levels(levels), _levels(held), _levels(line_levels)
    if not len(levels) == len(held) == len(line_levels):
        raise LagError("one held level and one line level are needed for each staircase level")
    gain = (line_levels[-1] - line_levels[0]) / (held[-1] - held[0])
    rest = endpoint_errors(levels, line_levels) - gain * endpoint_errors(levels, held)
    shape = chain_bow(held, 1.0)
    if np.dot(shape, shape) == 0:
        raise LagError("no code between the ends to fit the bow on")
    bow = float(np.dot(shape, rest) / np.dot(shape, shape))
    return Chain(gain, bow), float(np.abs(rest - bow * shape).max())


@dataclasses.dataclass(frozen=True)
class Headroom:
    """T over the ramp. T falls by ratio times the charge metered since S's level before the first
    step, and with B, which the one-way clamp lets droop by droop volts for each e-fold of TM1's
    current."""

    start: float
    ratio: float
    droop: float

    def top(self, trace):
        return self.start - self.ratio * (trace.held - trace.start) - self.droop * np.log(trace.current)

    def least(self, trace, source):
        """Least T less S over the ramp."""
        return float(np.min(self.top(trace) - _levels(source)))

    def lowered(self, volts):
        return Headroom(self.start - volts, self.ratio, self.droop)


def fit_headroom(runs):
    """Headroom from runs of (the law's trace, T at each code), and the largest misfit of T."""
    if not runs:
        raise LagError("no run to fit the headroom on")
    for trace, top in runs:
        if len(_levels(top)) != len(trace.held):
            raise LagError("every run needs one T for each code")
        if np.any(trace.current <= 0):
            raise LagError("TM1's current must be positive")
    terms = np.vstack([np.column_stack([np.ones(len(top)), -(trace.held - trace.start), -np.log(trace.current)])
                       for trace, top in runs])
    tops = np.concatenate([top for _, top in runs])
    (start, ratio, droop), *_ = np.linalg.lstsq(terms, tops, rcond=None)
    if ratio <= 0:
        raise LagError("T does not fall as S rises")
    headroom = Headroom(float(start), float(ratio), float(droop))
    misfit = max(float(np.abs(headroom.top(trace) - top).max()) for trace, top in runs)
    return headroom, misfit


def best(figure, candidates):
    """The candidate of smallest figure, with that figure; candidates whose figure is None are left out."""
    found = None
    for candidate in candidates:
        value = figure(candidate)
        if value is not None and (found is None or value < found[1]):
            found = (candidate, value)
    if found is None:
        raise LagError("no candidate meets the bounds")
    return found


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

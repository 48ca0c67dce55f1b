"""Error model of one Khomet column, term by term, from its block benches at one corner."""

import dataclasses
import functools

import numpy as np
from scipy import interpolate, optimize

from . import blocks, lag, measure, stimuli, timing

LSB = 1.6 / 256
CODES = np.arange(timing.RAMP_STEPS)
SAMPLE = 0.5


class ModelError(ValueError):
    pass


# TM1

REFERENCE_CURRENT = 1e-8
SOURCE_RANGE = (0.2, 0.9)
DRIVES = np.arange(-5.0, 8.01, 0.25)
LEAST_DRIVE = -1.0
DIBL_SOURCE = 0.6


def between(levels, level):
    """The table row at or below level, and level's share of the way to the next row."""
    row = np.interp(level, levels, np.arange(len(levels)))
    lower = int(min(np.floor(row), len(levels) - 2))
    return lower, row - lower


@dataclasses.dataclass(frozen=True)
class Tm1:
    """TM1 as metering sees it, from its sweep.

    S follows the pinch-off P(g) of the gate, less ut q, where q is TM1's drive in thermal voltages.
    P(g) is the source level at which TM1 carries the reference current; its curvature is the body
    effect. The current is a function of q at each source level, in units of C_S ut per clock, so
    that in weak inversion, where it is exp(q) times a constant, 1 / current grows one unit a clock
    (the lag law). The drain's fall lowers P by dibl volts for each volt.
    """

    gates: np.ndarray
    sources: np.ndarray
    levels: np.ndarray
    log_currents: np.ndarray
    ut: float
    dibl: float

    @functools.cached_property
    def _pinch(self):
        return interpolate.PchipInterpolator(self.gates, self.sources, extrapolate=True)

    def pinch_off(self, gate):
        return self._pinch(gate)

    def current(self, q, level):
        """Current at drive q with S at level: weak inversion below the table, its last slope above."""
        q = np.asarray(q, dtype=float)
        lower, share = between(self.levels, level)
        table = (1 - share) * self.log_currents[lower] + share * self.log_currents[lower + 1]
        top_slope = (table[-1] - table[-2]) / (DRIVES[-1] - DRIVES[-2])
        inside = np.interp(q, DRIVES, table)
        below = table[0] + (q - DRIVES[0])
        above = table[-1] + top_slope * (q - DRIVES[-1])
        return np.exp(np.where(q < DRIVES[0], below, np.where(q > DRIVES[-1], np.minimum(above, 300.0), inside)))


def tm1_law(gate, source, high, low, celsius, c_s, drain_span):
    """TM1's pinch-off, current and drain term from its sweep at the highest and lowest drain."""
    ut = lag.thermal_voltage(celsius)
    levels = np.unique(np.round(source, 6))
    gates = []
    for level in levels:
        curve = np.isclose(source, level) & (high > REFERENCE_CURRENT / 100) & (high < REFERENCE_CURRENT * 100)
        log_current = np.log(high[curve])
        if curve.sum() < 5 or np.any(np.diff(log_current) <= 0):
            raise ModelError(f"TM1's current does not rise with its gate about the reference current at S = {level} V")
        gates.append(np.interp(np.log(REFERENCE_CURRENT), log_current, gate[curve]))
    gates = np.array(gates)
    if np.any(np.diff(gates) <= 0):
        raise ModelError("TM1's gate at the reference current does not rise with S")
    pinch_off = interpolate.PchipInterpolator(gates, levels)

    # the current against q at each source level in the metering range, less the leakage into S
    # that the lowest gate shows, and in weak inversion below where that leakage hides it
    clocks = timing.CLOCK_NS * 1e-9 / (c_s * ut)
    metering = levels[(levels >= SOURCE_RANGE[0]) & (levels <= SOURCE_RANGE[1])]
    rows = []
    for level in metering:
        curve = np.isclose(source, level)
        leakage = high[curve][np.argmin(gate[curve])]
        own = high - leakage
        curve &= (gate > gates[0]) & (gate < gates[-1]) & (own > 3 * abs(leakage) + 1e-13)
        q = (pinch_off(gate[curve]) - level) / ut
        if curve.sum() < 10 or q.min() > LEAST_DRIVE or q.max() < DRIVES[-1] or np.any(np.diff(q) <= 0):
            raise ModelError(f"TM1's sweep at S = {level} V does not span drives {LEAST_DRIVE} to {DRIVES[-1]}")
        log_current = np.log(own[curve] * clocks)
        rows.append(np.where(DRIVES < q[0], log_current[0] + DRIVES - q[0], np.interp(DRIVES, q, log_current)))

    # drain-induced barrier lowering, where the current is between 1 nA and 1 uA and T stays well above S
    middle = (source >= SOURCE_RANGE[0]) & (source <= DIBL_SOURCE) & (high > 1e-9) & (high < 1e-6) & (low > 0)
    if middle.sum() < 20:
        raise ModelError("TM1's sweep has too few points for the drain's effect")
    dibl = ut * float(np.median(np.log(high[middle] / low[middle]))) / drain_span
    return Tm1(gates, levels, metering, np.array(rows), ut, dibl)


class _Level:
    """Stands for TM1 at one source level, for lag._Flow."""

    def __init__(self, law, level):
        self.law, self.level = law, level

    def current(self, q):
        return self.law.current(q, self.level)


class Meter:
    """q after a time of metering, from flows at each source level of the table, blended at S."""

    def __init__(self, law, drain_current=0.0):
        self.law = law
        self.flows = [lag._Flow(_Level(law, level), drain_current) for level in law.levels]

    def advance(self, q, clocks, source):
        lower, share = between(self.law.levels, source)
        return (1 - share) * self.flows[lower].advance(q, clocks) + share * self.flows[lower + 1].advance(q, clocks)


def start_state(law, rise, interval, level, pedestal_step):
    """TM1's drive q at the ramp's start.

    rise is S's rise over the last interval (in clocks) of the spill on the pedestal, with S near
    level, which fixes q there whatever TM1's threshold. The pedestal then falls by pedestal_step in
    pinch-off, and one clock passes at rest before the first step.
    """
    meter = Meter(law)
    if rise <= 0:
        raise ModelError(f"S must still rise at the end of the spill, not by {rise * 1e3:.3f} mV")
    target = rise / law.ut
    q = optimize.brentq(lambda q: q - meter.advance(q, interval, level) - target, -38.0, 110.0)
    q = meter.advance(q, interval, level)
    q -= pedestal_step / law.ut
    return float(meter.advance(q, 1.0, level))


def held_source(law, levels, rest, q, start, drain_s, gain):
    """S at the hold of every code: each step raises q by its pinch-off over ut and metering lowers
    it, while T's fall, gain times the rise of S and the drain, lowers the pinch-off by dibl."""
    meter = Meter(law, drain_s / (timing.RAMP_STEPS * law.ut) if drain_s else 0.0)
    held, drives = np.empty(len(levels)), np.empty(len(levels))
    before, lowered, source = rest, 0.0, start
    for code, level in enumerate(levels):
        q += (law.pinch_off(level) - law.pinch_off(before)) / law.ut
        drives[code] = meter.advance(q, SAMPLE, source)
        held[code] = law.pinch_off(level) - lowered - law.ut * drives[code]
        q = meter.advance(q, 1.0, source)
        source = held[code]
        fall = law.dibl * gain * (held[code] - start + drain_s * (code + SAMPLE) / timing.RAMP_STEPS)
        q -= (fall - lowered) / law.ut
        lowered = fall
        before = level
    return held, drives


def metering_current(law, drives, held, c_s):
    """TM1's current at the hold, in amperes."""
    return np.array([law.current(q, source) for q, source in zip(drives, held)]) * c_s * law.ut / (timing.CLOCK_NS * 1e-9)


# charge and the chain to the line

def t_drop(held, start, drain, caps):
    """T's fall at the hold: the charge metered into C_S and the drain unit, over C_T."""
    c_s, c_drain, c_t = caps[:3]
    drained = drain * (CODES[:len(held)] + SAMPLE) / timing.RAMP_STEPS
    return (c_s * (held - start) + c_drain * drained) / c_t


def clamp_track(table, currents, start, capacitance, steps=16):
    """B at each code's hold, as the clamp follows TM1's current from B's level at the ramp's start.

    While T floats, the clamp lifts B and T together, so B moves on C_B and T's own capacitance by
    the clamp's current less the current that CO passes on; backward Euler steps, steps a clock.
    """
    levels, flows = table
    order = np.argsort(levels)
    levels, log_flows = levels[order], np.log(flows[order])
    dt = timing.CLOCK_NS * 1e-9 / steps
    held, level = np.empty(len(currents)), start
    for code, current in enumerate(currents):
        for step in range(steps):
            def balance(after):
                return capacitance * (after - level) / dt - np.exp(np.interp(after, levels, log_flows)) + current
            level = optimize.brentq(balance, levels[0] - 1.0, levels[-1] + 1.0)
            if step == steps // 2 - 1:
                held[code] = level
    return held


def clamp_weight(caps):
    """Share of B's level at the hold that stays on B after the restore: what CO does not hold, and
    T's own capacitance, which moves with B while T floats."""
    _, _, c_t, c_co, c_b = caps
    alpha = c_co / (c_co + c_b)
    return (1 - alpha) + alpha * (c_t - c_co) / c_t


def chain_part(chain, values, drop, caps):
    return interpolate.CubicSpline(chain.drop(caps), values)(drop)


def restore(chain, drop, caps):
    """B after the restore of T, at the chain bench's own level of B at the hold: the clamp's level,
    the share CO over CO + C_B of T's step, and the injection of the switches between."""
    weight = clamp_weight(caps)
    return chain_part(chain, chain.b_restored - weight * (chain.b_prehold - np.mean(chain.b_prehold)), drop, caps)


def clamp_shift(chain, held_clamp, caps):
    """B after the restore moves with B's level at the hold, which follows TM1's current there."""
    return clamp_weight(caps) * (held_clamp - np.mean(chain.b_prehold))


def coupling(chain, drop, caps):
    """B's move while TM2 meters the line: its gate coupling and the leakage at B."""
    return chain_part(chain, chain.b_end - chain.b_restored, drop, caps)


def output(chain, drop, caps):
    """The line above B at the end of the drive window: TM2's threshold and its metering lag."""
    return chain_part(chain, chain.line - chain.b_end, drop, caps)


# figures

def endpoint_errors(levels, line):
    return np.array(measure.endpoint_errors(list(levels), list(line)))


def dnl(errors):
    return np.concatenate([[0.0], np.diff(errors)]) / LSB


@dataclasses.dataclass(frozen=True)
class Corner:
    """The model's parameters at one corner, every one from a block bench."""

    celsius: float
    law: Tm1
    caps: tuple
    spill: dict
    chain: blocks.Chain
    clamp: tuple
    spill_interval: float = 0.95


@dataclasses.dataclass(frozen=True)
class Record:
    levels: np.ndarray
    line: np.ndarray
    errors: np.ndarray
    terms: dict


STAIRCASES = {"gamma": stimuli.GAMMA, "linear": stimuli.LINEAR}


def straight(law, stair, celsius):
    """TM1 with its pinch-off a straight line over the staircase, to show the body effect alone."""
    ends = np.array([stair.r0, stair.step(CODES[-1], celsius)])
    slope = np.diff(law.pinch_off(ends))[0] / np.diff(ends)[0]
    return dataclasses.replace(law, sources=law.pinch_off(ends[0]) + slope * (law.gates - ends[0]))


def metered_drop(corner, name, law):
    """T's fall at each code's hold, with TM1's drive and S there."""
    stair = STAIRCASES[name]
    spill, spill_end = corner.spill[name][:2]
    pedestal_step = law.pinch_off(stair.r0 + stair.pedestal_at(corner.celsius)) - law.pinch_off(stair.r0)
    q = start_state(law, spill_end - spill, corner.spill_interval, spill_end, pedestal_step)
    start = law.pinch_off(stair.r0) - law.ut * q
    c_s, c_drain, c_t = corner.caps[:3]
    drain = stair.drain_at(corner.celsius)
    levels = np.array([stair.step(code, corner.celsius) for code in CODES])
    held, drives = held_source(law, levels, stair.r0, q, start, drain * c_drain / c_s, c_s / c_t)
    return t_drop(held, start, drain, corner.caps), drives, held


def convert(corner, name):
    """Line level of every code of a staircase, with the error of each term."""
    stair = STAIRCASES[name]
    levels = np.array([stair.step(code, corner.celsius) for code in CODES])
    drop, drives, held = metered_drop(corner, name, corner.law)
    c_s, c_t, c_co = corner.caps[0], corner.caps[2], corner.caps[3]
    c_b = corner.caps[4]
    b_start = corner.spill[name][3]
    held_clamp = clamp_track(corner.clamp, metering_current(corner.law, drives, held, c_s) * c_co / c_t, b_start,
                             c_b + c_t - c_co)
    parts = {"restore": restore(corner.chain, drop, corner.caps),
             "clamp": clamp_shift(corner.chain, held_clamp, corner.caps),
             "coupling": coupling(corner.chain, drop, corner.caps),
             "output": output(corner.chain, drop, corner.caps)}
    line = sum(parts.values())

    # each term's share of the error; the chain's parts less their straight-line gain from T's fall
    gains = {part: chain_gain(corner, values) for part, values in chain_values(corner.chain).items()}
    gain, drop_errors = sum(gains.values()), endpoint_errors(levels, drop)
    unbent = metered_drop(corner, name, straight(corner.law, stair, corner.celsius))[0]
    flat = metered_drop(corner, name, dataclasses.replace(corner.law, dibl=0.0))[0]
    terms = {"lag": gain * drop_errors,
             "body": gain * (drop_errors - endpoint_errors(levels, unbent)),
             "dibl": gain * (drop_errors - endpoint_errors(levels, flat)),
             "clamp": endpoint_errors(levels, parts["clamp"])}
    terms.update({part: endpoint_errors(levels, parts[part]) - gains[part] * drop_errors for part in gains})
    return Record(levels, line, endpoint_errors(levels, line), terms)


def chain_values(chain):
    return {"restore": chain.b_restored, "coupling": chain.b_end - chain.b_restored, "output": chain.line - chain.b_end}


def chain_gain(corner, values):
    """Straight-line gain of a part of the chain against T's fall, over the chain bench's columns."""
    return float(np.polyfit(corner.chain.drop(corner.caps), values, 1)[0])


def line_noise(corner, at_s, at_co, at_line):
    """Line noise from S's noise as TM1 meters, CO's as TR opens, and the line's as TM2 meters, the
    first two carried to the line by the chain's gain from T's fall."""
    c_s, c_t = corner.caps[0], corner.caps[2]
    gain = sum(chain_gain(corner, values) for values in chain_values(corner.chain).values())
    return float(np.sqrt((gain * c_s / c_t * at_s) ** 2 + (gain * at_co) ** 2 + at_line**2))


def injection(corner, vs):
    """Constant offsets of the switches, at the node they reach: TR opening on T, and TH with TBH at the hold on B."""
    chain = corner.chain
    return {"tr_on_t": float(np.mean(chain.t_start) - vs), "hold_on_b": float(np.mean(chain.b_held - chain.b_prehold))}


TERMS = ["lag", "body", "dibl", "restore", "clamp", "coupling", "output"]


def budget_text(records, offsets, noise, mismatch):
    """The error budget: each term's worst share of the endpoint-corrected error, by staircase, in mV."""
    rows = ["staircase,term,worst_mv"]
    for name, record in records.items():
        rows += [f"{name},{term},{worst(record.terms[term]) * 1e3:.3f}" for term in TERMS]
        rows.append(f"{name},total,{worst(record.errors) * 1e3:.3f}")
    rows += [f"offset,{name},{value * 1e3:.3f}" for name, value in offsets.items()]
    rows += [f"noise,line_rms_uv,{noise * 1e6:.2f}", f"mismatch,line_sigma_mv,{mismatch * 1e3:.3f}"]
    return "\n".join(rows) + "\n"


def worst(errors):
    return float(measure.worst(list(errors)))


def run_errors(record, codes, line):
    """Endpoint-corrected errors of the model and of a transistor run at the run's codes.

    The codes must rise from 0 to 255, because the endpoint correction takes the first and last.
    """
    codes, line = np.asarray(codes), np.asarray(line, dtype=float)
    if len(codes) < 3 or len(line) != len(codes):
        raise ModelError(f"a transistor run of {len(line)} levels at {len(codes)} codes; at least three of each")
    if codes[0] != CODES[0] or codes[-1] != CODES[-1] or np.any(np.diff(codes) <= 0):
        raise ModelError(f"the run's codes must rise from 0 to 255, not {list(codes)}")
    if not np.all(np.isfinite(line)):
        raise ModelError("the transistor run has a level that is not a number")
    ours = endpoint_errors(record.levels[codes], record.line[codes])
    theirs = endpoint_errors(record.levels[codes], line)
    return ours, theirs


def agreement(ours, theirs):
    """Largest difference between the model's error and the transistors' at the same code. It bounds
    the difference in size of the two worst errors, and also catches a wrong sign or a wrong code."""
    ours, theirs = np.asarray(ours, dtype=float), np.asarray(theirs, dtype=float)
    if ours.shape != theirs.shape or ours.ndim != 1 or len(ours) == 0:
        raise ModelError(f"{ours.shape} model errors against {theirs.shape} transistor errors")
    if not (np.all(np.isfinite(ours)) and np.all(np.isfinite(theirs))):
        raise ModelError("an error that is not a number")
    return float(np.abs(ours - theirs).max())


def agreement_code(codes, ours, theirs):
    """The code where the model and the transistors differ most."""
    agreement(ours, theirs)
    return int(np.asarray(codes)[np.argmax(np.abs(np.asarray(ours) - np.asarray(theirs)))])

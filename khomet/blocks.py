"""Stimuli and readings of the error model's block benches."""

import dataclasses

import numpy as np

from . import measure, stimuli, timing

EDGE_NS = 2.0

# spill bench, in clocks from its start; clock 2 stands for clock 292 of the line before the ramp
SPILL_FIRST = 290
SPILL_STEPS = 3

# chain bench, in clocks from its start
CHAIN = {
    "kp1": (0.0, 2.0),
    "kb": (0.0, 10.0),
    "kc": (11.0, 42.0),
    "tr_off": (19.5, 43.0),
    "kh": (40.5, 42.5),
    "kg": (44.0, 76.0),
    "kp2": (44.5, 47.5),
    "kd_off": (44.0, 48.0),
    "step": 20.0,
}
CHAIN_READS = {"t_start": 19.9, "t_prehold": 40.4, "t_held": 42.9, "t_restored": 43.9, "t_end": 75.9,
               "t_level": 77.0 + 40.0 / timing.CLOCK_NS}
CHAIN_STOP = 78.0
CHAIN_COLUMNS = 12
LINE_RESISTANCE = 2e3
CHAIN_NODES = ["t_start", "b_start", "t_prehold", "s_prehold", "b_prehold", "b_held", "b_restored", "b_end", "line"]


class BlockError(measure.MeasureError):
    pass


def ns(clock):
    return clock * timing.CLOCK_NS


def pulse(name, plus, low, high, on, off):
    """A phase that is high from clock on to clock off, with the edges of a level shifter."""
    points = [(0.0, low), (ns(on), low), (ns(on) + EDGE_NS, high)] if on > 0 else [(0.0, high)]
    points += [(ns(off), high), (ns(off) + EDGE_NS, low)]
    return stimuli.spice_pwl(name, plus, "0", points)


def params(**times):
    return "".join(f".param {name}={ns(clock) * 1e-9:.9e}\n" for name, clock in times.items())


def spill_include(celsius):
    """Both staircases from clock 290 to a few steps into the ramp, with pedestal and drain at this temperature."""
    ramp = timing.LINE_CLOCKS - SPILL_FIRST
    text = [params(t_spill=ramp - 2.0, t_spill_end=ramp - 1.0 - 0.05, t_start=ramp - 0.05,
                   t_stop=ramp + SPILL_STEPS)]
    text.append(pulse("vkp1", "kp1_src", 0, "{vdd}", 2.0, 4.0))
    text.append(pulse("vkr", "kr_src", 0, "{vdd}", ramp - 0.5, ramp + SPILL_STEPS + 1))
    text.append(pulse("vkb", "kb_src", 0, "{vdd}", 2.0, 12.0))
    text.append(pulse("vkc", "kc_src", 0, "{vdd}", 13.0, ramp + SPILL_STEPS + 1))
    for name, stair in (("gamma", stimuli.GAMMA), ("linear", stimuli.LINEAR)):
        pedestal = stair.pedestal_at(celsius)
        changes = [(ns(ramp - 1), stair.r0)] + [(ns(ramp + code), stair.step(code, celsius)) for code in range(SPILL_STEPS)]
        text.append(stimuli.spice_pwl(f"v{name}", f"{name}_src", "0",
                                      stimuli.pwl_points(changes, round(stair.r0 + pedestal, 6), stimuli.STAIR_EDGE_NS)))
        drain = stair.drain_at(celsius)
        points = stimuli.pwl_points([(ns(2.25), drain)], 0.0, 0.75 * timing.CLOCK_NS)
        points += [(ns(ramp), drain), (ns(ramp + SPILL_STEPS), drain * (1 - SPILL_STEPS / timing.RAMP_STEPS))]
        text.append(stimuli.spice_pwl(f"vdrain_{name}", f"drain_{name}_src", "0", points))
    return "".join(text)


def chain_levels(stair, celsius, columns=CHAIN_COLUMNS, above=0.03, below=0.3):
    """Gate levels of the chain bench's columns: one well below the first step, so that TM1 stays
    off and T keeps its start, then the first step to just above the last."""
    steps = np.linspace(stair.step(0), stair.step(timing.RAMP_STEPS - 1, celsius) + above, columns - 1)
    return np.concatenate([[stair.step(0) - below], steps])


def chain_include(levels, start_level):
    """Columns of the chain bench, each stepping its gate from start_level to its own level."""
    text = [params(t_stop=CHAIN_STOP, **CHAIN_READS)]
    text.append(pulse("vkp1", "kp1_src", 0, "{vdd}", *CHAIN["kp1"]))
    text.append(pulse("vkb", "kb_src", 0, "{vdd}", *CHAIN["kb"]))
    text.append(pulse("vkc", "kc_src", 0, "{vdd}", *CHAIN["kc"]))
    text.append(pulse("vkr", "kr_src", 0, "{vdd}", *CHAIN["tr_off"]))
    text.append(pulse("vkh", "kh_src", "{vdd}", 0, *CHAIN["kh"]))
    text.append(pulse("vkg", "kg_src", 0, "{vdd}", *CHAIN["kg"]))
    text.append(pulse("vkgb", "kg_b_src", "{vdd}", 0, *CHAIN["kg"]))
    text.append(pulse("vkp2", "kp2_src", "{vdd}", 0, *CHAIN["kp2"]))
    text.append(pulse("vkd", "kd_src", "{vdd}", 0, *CHAIN["kd_off"]))
    for column, level in enumerate(levels):
        points = stimuli.pwl_points([(ns(CHAIN["step"]), round(float(level), 6))], round(start_level, 6),
                                    stimuli.STAIR_EDGE_NS)
        text.append(stimuli.spice_pwl(f"vgate{column}", f"gate{column}_src", "0", points))
        text.append(f"rgate{column} gate{column}_src gate{column} 500\n"
                    f"xcore{column} gate{column} vs vb drain t{column} s{column} b{column} x{column} "
                    f"kp1 kh_b kh_b kr_b kc kb kp2_b kd vdd 0 core\n"
                    f"cx{column} x{column} 0 24f\n"
                    f"xtg{column} x{column} line{column} kg kg_b vdd 0 tgate\n"
                    f"rline{column} line{column} load{column} {LINE_RESISTANCE:g}\n"
                    f"cline{column} load{column} 0 10p\n")
        reads = [("t_start", "t", "t_start"), ("b_start", "b", "t_start"), ("t_prehold", "t", "t_prehold"), ("s_prehold", "s", "t_prehold"),
                 ("b_prehold", "b", "t_prehold"), ("b_held", "b", "t_held"), ("b_restored", "b", "t_restored"),
                 ("b_end", "b", "t_end"), ("line", "line", "t_level")]
        text += [f".meas tran {name}{column} find v({node}{column}) at={{{time}}}\n" for name, node, time in reads]
    middle = len(levels) // 2
    text.append(f".meas tran line_drop_end find par('v(load{middle})-v(line{middle})') at={{t_end}}\n")
    return "".join(text)


def read_line_end_current(text, source="chain bench"):
    """TM2's current at the end of the drive window in the chain bench's middle column: the drop
    from the load's 10 pF to the line across its 2 kOhm, which carries all of it but CX's small share."""
    (drop,) = measure.parse_values(text, ["line_drop_end"], source)
    if drop <= 0:
        raise BlockError(f"{source}: the load must still discharge into the line at the window's end, drop {drop} V")
    return drop / LINE_RESISTANCE


@dataclasses.dataclass(frozen=True)
class Chain:
    """Chain bench readings, one entry a column."""

    t_start: np.ndarray
    b_start: np.ndarray
    t_prehold: np.ndarray
    s_prehold: np.ndarray
    b_prehold: np.ndarray
    b_held: np.ndarray
    b_restored: np.ndarray
    b_end: np.ndarray
    line: np.ndarray

    def drop(self, caps):
        """Charge metered out of T before the hold, over C_T. The clamp lifts B and T together while
        T floats, which leaves CO's charge alone, so the charge is taken from CO's voltage and T's own
        capacitance to ground."""
        _, _, c_t, c_co, _ = caps
        charge = c_co * ((self.t_start - self.b_start) - (self.t_prehold - self.b_prehold))
        return (charge + (c_t - c_co) * (self.t_start - self.t_prehold)) / c_t


def read_chain(text, columns, source="chain bench", ordered=True):
    values = measure.parse_values(text, [f"{name}{column}" for name in CHAIN_NODES for column in range(columns)], source)
    table = np.array(values).reshape(len(CHAIN_NODES), columns)
    chain = Chain(*table)
    if ordered and (np.any(np.diff(chain.t_start - chain.t_prehold) <= 0) or np.any(np.diff(chain.line) <= 0)):
        raise BlockError(f"{source}: T's drop and the line must rise from column to column")
    return chain


def read_spill(text, source="spill bench"):
    """S at the last two pedestal clock edges and at the ramp's start, and B at the ramp's start,
    for each staircase."""
    names = ["s_{}_spill_v", "s_{}_spill_end_v", "s_{}_start_v", "b_{}_start_v"]
    return {stair: measure.parse_values(text, [name.format(stair) for name in names], source)
            for stair in ("gamma", "linear")}


def read_caps(text, source="capacitance bench"):
    """C_S, the drain unit, C_T, CO and C_B (B to ground), in farads."""
    c_s, c_drain, c_t, c_co, c_b_total = measure.parse_values(
        text, ["c_s_f", "c_drain_f", "c_t_f", "c_co_f", "c_b_f"], source)
    if not (0 < c_drain < c_s and 0 < c_co < c_t and c_co < c_b_total):
        raise BlockError(f"{source}: capacitances out of order: C_S {c_s}, drain unit {c_drain}, C_T {c_t}, "
                         f"CO {c_co}, B in all {c_b_total}")
    return c_s, c_drain, c_t, c_co, c_b_total - c_co


def load_table(path, columns, least):
    """A wrdata table of at least `least` rows of `columns` finite numbers."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < least or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: expected at least {least} rows of {columns} finite columns")
    return data


def read_clamp(path):
    """The clamp's current against B, from B's lowest level up to where it falls under 10 pA."""
    data = load_table(path, 2, 50)
    levels, currents = data[:, 0], data[:, 1]
    keep = currents > 1e-11
    if keep.sum() < 20 or np.any(np.diff(currents[keep]) >= 0):
        raise BlockError(f"{path}: the clamp's current must fall as B rises")
    return levels[keep], currents[keep]


def read_sweep(path):
    """TM1's sweep as (gate, source, current at the high drain, current at the low drain), currents positive."""
    data = load_table(path, 6, 100)
    gate, source, high, low = data[:, 0], data[:, 1], -data[:, 3], -data[:, 5]
    return gate, source, high, low


CONVERSION_NODES = ["s_start", "t_start", "b_start", "s_prehold", "t_prehold", "b_prehold", "b_restored", "line"]


def conversion_reads(codes, timeline=None):
    """Readings of the model's transistor run: each column at the ramp's start, just before its hold,
    after the restore and at the end of the line."""
    timeline = timeline or timing.Timeline()
    start = timeline.clock_start(0, 0) - EDGE_NS
    restored = timeline.clock_start(0, 258) + 60.0
    nodes = " ".join(f"v(xdut.xcol{column}.{node})" for column in range(len(codes)) for node in "tsb")
    text = [f".save {nodes} " + " ".join(f"v(line{column})" for column in range(len(codes))) + "\n"]
    for column, code in enumerate(codes):
        prehold = timeline.clock_start(0, code) + 0.45 * timing.CLOCK_NS
        reads = [("s_start", "s", start), ("t_start", "t", start), ("b_start", "b", start),
                 ("s_prehold", "s", prehold), ("t_prehold", "t", prehold), ("b_prehold", "b", prehold),
                 ("b_restored", "b", restored)]
        text += [f".meas tran {name}{column} find v(xdut.xcol{column}.{node}) at={time * 1e-9:.9e}\n"
                 for name, node, time in reads]
        text.append(f".meas tran line{column} find v(line{column}) at={{t_level}}\n")
    return "".join(text)


def read_conversion(text, columns, source="transistor run"):
    values = measure.parse_values(text, [f"{name}{column}" for name in CONVERSION_NODES for column in range(columns)], source)
    return dict(zip(CONVERSION_NODES, np.array(values).reshape(len(CONVERSION_NODES), columns)))

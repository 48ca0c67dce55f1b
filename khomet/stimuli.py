"""Clock, reset, staircase and code stimuli of the benches, written as SPICE includes."""

import argparse
import dataclasses
import itertools
from pathlib import Path

from . import timing

STAIR_EDGE_NS = 2.0
PEDESTAL_OHM = 100.0
SPAN_OHM = 100.0
DRAIN_OHM = 100.0
DRAIN_RETURN_CLOCK = 292
ABSOLUTE_TC = 1 / (27 + 273.15)
CLOCK_EDGE_NS = 0.15
HISTORY = [255, 0] * 4
GAMMA_CODES = [0, 36, 73, 109, 146, 182, 219, 255]
# 52 and 53 straddle the first coarse boundary (n = 31 and 32); 36, 109, 146 and 219 have f > c
TABLE_CODES = [0, 36, 52, 53, 109, 146, 219, 255]
TABLE_BOUNDARY = (52, 53)
# the model's own transistor run keeps clear of conv_gamma's codes, except the endpoints
MODEL_CODES = [0, 18, 45, 91, 128, 157, 200, 255]
LINEAR_CODES = [0, 0, 7, 36, 73, 146, 219, 255]
# column 0 at code 146 on three lines, its neighbours at code 0 twice and then four clocks ahead of it
VICTIM_CODE = 146
QUIET = (VICTIM_CODE,) + (0,) * 7
BUSY = (VICTIM_CODE,) + (VICTIM_CODE - 4,) * 7


def following(value, coefficients, celsius):
    """A value given at 27 C that follows temperature like a resistor with tc1 and tc2."""
    tc1, tc2 = coefficients
    rise = celsius - 27.0
    return value * (1 + tc1 * rise + tc2 * rise**2)


@dataclasses.dataclass(frozen=True)
class Staircase:
    """A staircase of one law and its drain ramp.

    The pedestal, the span and the drain's fall are their values at 27 C. Each follows temperature
    through its own resistor, whose tc1 and tc2 are the pairs below.
    """

    r0: float = 0.80
    pedestal: float = 0.06
    pedestal_tc: tuple = (ABSOLUTE_TC, 0.0)
    first_step: float = 0.03
    span: float = 0.78
    span_tc: tuple = (0.0, 0.0)
    gamma: float = 2.2
    drain: float = 0.0
    drain_tc: tuple = (ABSOLUTE_TC, 0.0)
    mode = 0

    def rise(self, code):
        """The ramp above the first step, as a share of the span."""
        return (code / (timing.RAMP_STEPS - 1)) ** self.gamma

    def step(self, code, celsius=27.0):
        return self.r0 + self.first_step + self.span_at(celsius) * self.rise(code)

    def base(self, clock):
        """R0 and the first step over the ramp, R0 in the blanking."""
        return self.r0 + self.first_step if clock < timing.RAMP_STEPS else self.r0

    def ramp(self, clock):
        """The span's share of the staircase at 27 C."""
        return self.span * self.rise(clock) if clock < timing.RAMP_STEPS else 0.0

    def pedestal_on(self, clock):
        return 1 if timing.RAMP_STEPS <= clock < timing.LINE_CLOCKS - 1 else 0

    def pedestal_at(self, celsius):
        return following(self.pedestal, self.pedestal_tc, celsius)

    def span_at(self, celsius):
        return following(self.span, self.span_tc, celsius)

    def drain_at(self, celsius):
        return following(self.drain, self.drain_tc, celsius)

    def fine(self, clock):
        """ramp_f, which rests at 0 V in the staircase mode so that TM1F stays off."""
        return 0.0


def table_code(code, gamma=2.2):
    """The controller's gamma table: the 10-bit code n = 32 c + f of an 8-bit pixel code."""
    return round(timing.TABLE_TOP * (code / (timing.RAMP_STEPS - 1)) ** gamma)


@dataclasses.dataclass(frozen=True)
class Table:
    """The table mode's two staircases.

    The coarse one takes 32 steps of 3 clocks over clocks 0 to 95. Before them, while TR still
    holds T at vs, it climbs the same steps as a lead-in from r0, so that TM1 is close to its
    steady lag by code 0; the lead-in's charge comes from vs. During the spill it rests on a
    pedestal above r0, which follows temperature. The fine one rises one step every 4 clocks from
    clock 0. Its first 32 steps are a lead-in that settles TM1F's lag and keeps the clamp carrying
    the fine current from the start, and the 32 from clock 128 on are counted.
    """

    r0: float = 0.803
    pedestal: float = 0.0
    pedestal_tc: tuple = (ABSOLUTE_TC, 0.0)
    lead_in: int = 5
    coarse_step: float = 0.023125
    fine_r0: float = 0.80
    fine_step: float = 0.0
    gamma: float = 2.2
    mode = 1
    span_tc = (0.0, 0.0)
    drain = 0.0
    drain_tc = (0.0, 0.0)

    def step(self, code, celsius=27.0):
        """The gamma-2.2 level that pixel code `code` stands for, on the coarse staircase's scale."""
        full_scale = self.coarse_step * timing.COARSE_STEPS
        return self.base(0) + self.ramp(0) + full_scale * (code / (timing.RAMP_STEPS - 1)) ** self.gamma

    def lead_in_clock(self):
        return timing.LINE_CLOCKS - timing.COARSE_CLOCKS * self.lead_in

    def base(self, clock):
        return self.r0

    def ramp(self, clock):
        """The coarse staircase above its spill level: counted steps from clock 0, the spill level
        from clock 256, and the lead-in's steps up to code 0."""
        if clock < timing.RAMP_STEPS:
            return self.coarse_step * (self.lead_in + min(clock // timing.COARSE_CLOCKS, timing.COARSE_STEPS - 1))
        if clock < self.lead_in_clock():
            return 0.0
        return self.coarse_step * ((clock - self.lead_in_clock()) // timing.COARSE_CLOCKS)

    def pedestal_on(self, clock):
        return 1 if timing.RAMP_STEPS <= clock < self.lead_in_clock() else 0

    def pedestal_at(self, celsius):
        return following(self.pedestal, self.pedestal_tc, celsius)

    def fine(self, clock):
        if clock >= timing.RAMP_STEPS:
            return self.fine_r0
        return self.fine_r0 + self.fine_step * (clock // timing.FINE_CLOCKS + 1)


# attempt 4: the lag law's best design at -20, 27 and 85 C over the three processes at each,
# with tc1 and tc2 through the three (make lag, Gamma conversion attempts)
GAMMA = Staircase(gamma=2.2, pedestal=0.1675, pedestal_tc=(2.89868e-3, 1.13467e-6), span=0.6464,
                  span_tc=(-7.03657e-4, 7.57922e-6), drain=2.462, drain_tc=(2.21505e-3, -6.19414e-6))
LINEAR = Staircase(gamma=1.0, pedestal=0.046, pedestal_tc=(6.2e-3, 0.0), span=0.74)

# coarse steps of 23.1 mV keep the linear staircase's span from n = 0 to 1023; the fine step is
# 0.3758 of it, C_S over 32 C_SF from the fine_step bench at tt, so that 31 fine steps meter 31/32
# of a coarse step's charge. The pedestal is -10, 35 and 80 mV at -20, 27 and 85 C (note Start
# of the coarse branch).
TABLE = Table(pedestal=0.035, pedestal_tc=(2.5033e-2, -4.9407e-5), coarse_step=0.023125, fine_step=0.008690)


@dataclasses.dataclass(frozen=True)
class Stimulus:
    stair: Staircase
    codes: tuple
    end: tuple
    marks: dict
    pauses: tuple = ()


def pwl_points(changes, start_level, edge_ns):
    """Corners of a piecewise-linear waveform that holds each level until the next change."""
    points, level = [(0.0, start_level)], start_level
    for time, value in sorted(changes):
        if abs(value - level) < 1e-12 or time <= 0:
            continue
        points += [(time, level), (time + edge_ns, value)]
        level = value
    return points


def spice_pwl(name, plus, minus, points, per_line=6):
    words = [f"{time:.3f}n {value}" for time, value in points]
    rows = [" ".join(words[i:i + per_line]) for i in range(0, len(words), per_line)]
    return "\n".join([f"{name} {plus} {minus} PWL("] + [f"+ {row}" for row in rows] + ["+ )"]) + "\n"


def staircase_points(stimulus, value, digits=6):
    """Corners of value(clock) over the bench's lines; the bench starts in the blanking of line -1."""
    line_end, clock_end = stimulus.end
    timeline = timing.Timeline(stimulus.pauses)
    changes = [(timeline.clock_start(line, clock), round(value(clock), digits))
               for line in range(-1, line_end + 1) for clock in range(timing.LINE_CLOCKS)
               if (line, clock) <= (line_end, clock_end)]
    return pwl_points(changes, round(value(timing.LINE_CLOCKS - 2), digits), STAIR_EDGE_NS)


def drain_points(stimulus, value):
    """Corners of the drain ramp, value at rest: it falls to 0 over the staircase and rises again while kp1 holds S."""
    line_end, clock_end = stimulus.end
    timeline = timing.Timeline(stimulus.pauses)
    points = [(0.0, value)]
    for line in range(0, line_end + 1):
        if (line, 0) <= (line_end, clock_end):
            points += [(timeline.clock_start(line, 0), value), (timeline.clock_start(line, timing.RAMP_STEPS), 0.0)]
        if (line, DRAIN_RETURN_CLOCK + 1) <= (line_end, clock_end):
            rise = timeline.clock_start(line, DRAIN_RETURN_CLOCK)
            points += [(rise + timing.CLOCK_NS / 4, 0.0), (rise + timing.CLOCK_NS, value)]
    return points


def clock_points(stimulus):
    timeline = timing.Timeline(stimulus.pauses)
    after_reset = timeline.edges(*stimulus.end)
    edges = list(itertools.takewhile(lambda edge: edge < after_reset[0], itertools.count(timing.FIRST_EDGE_NS, timing.CLOCK_NS)))
    edges += after_reset
    changes = [change for edge in edges for change in ((edge, "{vddl}"), (edge + timing.CLOCK_NS / 2, 0))]
    points, level = [(0.0, 0)], 0
    for time, value in changes:
        points += [(time, level), (time + CLOCK_EDGE_NS, value)]
        level = value
    return points


def code_vectors(codes_by_line, timeline, bits=8):
    """d_source rows: time, then the code bits of every column, column 0 first and LSB first."""
    rows = []
    for line, codes in enumerate(codes_by_line):
        # a line's codes are loaded at clock 300 of the line before, so they change at its clock 200
        time = 0.0 if line == 0 else timeline.clock_start(line - 1, 200)
        states = [f"{(code >> bit) & 1}s" for code in codes for bit in range(bits)]
        rows.append(f"{time * 1e-9:.9e} " + " ".join(states))
    return "\n".join(rows) + "\n"


def resistor_tc(coefficients):
    tc1, tc2 = coefficients
    return f"tc1={tc1:.7g} tc2={tc2:.7g}"


def include_text(name, stimulus):
    timeline = timing.Timeline(stimulus.pauses)
    marks = {mark: timeline.clock_start(line, clock) + offset for mark, (line, clock, offset) in stimulus.marks.items()}
    end_line, end_clock = stimulus.end
    text = [f"* Generated by khomet/stimuli.py for bench {name}; do not edit.",
            f".param t_stop={timeline.clock_start(end_line, end_clock) * 1e-9:.9e}"]
    text += [f".param {mark}={time * 1e-9:.9e}" for mark, time in marks.items()]
    text.append(spice_pwl("vclk", "clk_src", "0", clock_points(stimulus)))
    text.append(f"vrst rst_src 0 PWL(0 0 {timing.RESET_RELEASE_NS}n 0 {timing.RESET_RELEASE_NS + 1}n {{vddl}})")
    stair = stimulus.stair
    text.append(spice_pwl("vstair_base", "stair_base", "0", staircase_points(stimulus, stair.base)))

    # span and pedestal follow temperature, each a current into its own resistor with tc1 and tc2;
    # a controlled source here would triple the run time
    span_amps = staircase_points(stimulus, lambda clock: stair.ramp(clock) / SPAN_OHM, 10)
    text.append(spice_pwl("ispan", "stair_base", "stair_span", span_amps))
    text.append(f"rspan stair_span stair_base {SPAN_OHM:g} {resistor_tc(stair.span_tc)}")
    pedestal_amps = staircase_points(stimulus, lambda clock: stair.pedestal_on(clock) * stair.pedestal / PEDESTAL_OHM, 10)
    text.append(spice_pwl("ipedestal", "stair_span", "stair_raw", pedestal_amps))
    text.append(f"rpedestal stair_raw stair_span {PEDESTAL_OHM:g} {resistor_tc(stair.pedestal_tc)}")
    text.append("vstair stair_src stair_raw 0")
    drain_amps = stair.drain / DRAIN_OHM
    text.append(spice_pwl("idrain", "0", "drain_src", [(time, f"{amps:.10g}") for time, amps in drain_points(stimulus, drain_amps)]))
    text.append("* drain ramp following temperature like the pedestal, with its resistor as source impedance;")
    text.append("* every hold kicks the shared pin through its drain unit and so the other columns' S; through 1 kOhm a")
    text.append("* line moved 1.5 mV with its neighbours' codes, through 100 Ohm 0.16 mV")
    text.append(f"rdrain drain_src 0 {DRAIN_OHM:g} {resistor_tc(stair.drain_tc)}")
    text.append("vdrain drain drain_src 0")
    if stair.mode:
        text.append(spice_pwl("vramp_f", "ramp_f_src", "0", staircase_points(stimulus, stair.fine)))
        text.append("vmode mode_src 0 {vddl}")
    else:
        text.append("vramp_f ramp_f_src 0 0")
        text.append("vmode mode_src 0 0")
    return "\n".join(text) + "\n"


# marks: name -> (line, clock, ns after its start)
_LEVELS = {"t_level": (1, 292, 40.0), "t_b_before": (1, 258, 60.0), "t_b_after": (1, 291, 40.0),
           "t_ramp_from": (1, 0, 0.0), "t_ramp_to": (1, 255, 30.0), "t_s0": (0, 311, 60.0),
           "t_b_held_from": (1, 1, 0.0), "t_b_held_to": (1, 257, 0.0),
           "t_restore_from": (1, 257, 40.0), "t_restore_to": (1, 258, 60.0)}
_POWER = {"t_power_from": (1, 0, 0.0), "t_power_to": (2, 0, 0.0)}
HOLD_PAUSES = ((0, 256, 22000.0), (0, 293, 18000.0))


def table_marks(codes):
    """Each column's coarse hold and the end of the fine lead-in, where B sits at the clamp's
    level for the fine current alone, and the table mode's own ends of two readings."""
    marks = {f"t_coarse{column}": (1, timing.coarse_hold_clock(table_code(code)), timing.CLOCK_NS / 2)
             for column, code in enumerate(codes)}
    marks["t_fine_level"] = (1, timing.FINE_FIRST_CLOCK - 1, 60.0)
    # TM1's margin up to the last coarse hold, and code 0's sample from its fine hold on
    marks["t_ramp_to"] = (1, timing.coarse_hold_clock(timing.TABLE_TOP), 30.0)
    marks["t_b_held_from"] = (1, timing.fine_hold_clock(0) + 1, 0.0)
    return marks


# staircases of the lag law's one-column benches: the first cut's span, R0 and pedestal law
LAG_LINEAR_60 = Staircase(gamma=1.0, pedestal=0.06)
LAG_LINEAR_0 = Staircase(gamma=1.0, pedestal=0.0)
LAG_GAMMA_60 = Staircase(gamma=2.2, pedestal=0.06)
LAG_CODES = ((255,) * 8,)
LAG_END = (0, 256)

STIMULI = {
    "conv_gamma": Stimulus(GAMMA, (HISTORY, GAMMA_CODES), (1, 293), _LEVELS),
    "conv_linear": Stimulus(LINEAR, (HISTORY, LINEAR_CODES), (1, 293), _LEVELS),
    "conv_table": Stimulus(TABLE, (HISTORY, TABLE_CODES), (1, 293), {**_LEVELS, **table_marks(TABLE_CODES)}),
    "power": Stimulus(GAMMA, (HISTORY, GAMMA_CODES), (2, 1), _POWER),
    "model_gamma": Stimulus(GAMMA, (MODEL_CODES,), (0, 293), {"t_level": (0, 292, 40.0)}),
    "crosstalk": Stimulus(GAMMA, (QUIET, QUIET, BUSY), (2, 293), {"t_quiet": (1, 292, 40.0), "t_busy": (2, 292, 40.0)}),
    "thresh": Stimulus(LINEAR, ((128,) * 8,), (0, 293), {"t_level": (0, 292, 40.0)}),
    "hold": Stimulus(LINEAR, ((0, 128, 255, 0, 128, 255, 0, 255),), (0, 294),
                     {"t_held_from": (0, 255, 60.0), "t_held_to": (0, 255, 22060.0),
                      "t_line_from": (0, 291, 40.0), "t_line_to": (0, 291, 18040.0),
                      "t_restore_from": (0, 257, 40.0), "t_restore_to": (0, 258, 60.0)}, HOLD_PAUSES),
    "lag_linear_60": Stimulus(LAG_LINEAR_60, LAG_CODES, LAG_END, {}),
    "lag_linear_0": Stimulus(LAG_LINEAR_0, LAG_CODES, LAG_END, {}),
    "lag_gamma_60": Stimulus(LAG_GAMMA_60, LAG_CODES, LAG_END, {}),
    "lag_gamma": Stimulus(GAMMA, LAG_CODES, LAG_END, {}),
}


def clock_readings(nodes, timeline=timing.Timeline()):
    """Measurements of each node at the falling edge of every ramp clock of line 0, named NAME_CLOCK."""
    lines = []
    for name, node in nodes.items():
        for clock in range(timing.RAMP_STEPS):
            time = timeline.clock_start(0, clock) + timing.CLOCK_NS / 2
            lines.append(f".meas tran {name}_{clock} find {node} at={time * 1e-9:.9e}")
    return "\n".join(lines) + "\n"


LAG_NODES = {"s": "v(xcol.s)", "t": "v(xcol.t)"}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, stimulus in STIMULI.items():
        (folder / f"{name}.inc").write_text(include_text(name, stimulus))
        header = f"* Generated by khomet/stimuli.py for bench {name}; do not edit.\n"
        (folder / f"{name}_codes.txt").write_text(header + code_vectors(stimulus.codes, timing.Timeline(stimulus.pauses)))
    (folder / "lag_readings.inc").write_text("* Generated by khomet/stimuli.py for the lag benches; do not edit.\n"
                                            + clock_readings(LAG_NODES))


def main():
    parser = argparse.ArgumentParser(description="Write the bench stimuli.")
    parser.add_argument("folder", nargs="?", default="benches/stimuli")
    write(parser.parse_args().folder)


if __name__ == "__main__":
    main()

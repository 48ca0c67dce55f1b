"""Tests of the bench measurements and stimuli."""

import re

import pytest
from conftest import load_script

from khomet import measure, stimuli, timing


levels = load_script("benches/levels.py", "khomet_levels")
drift = load_script("benches/drift.py", "khomet_drift")
power_total = load_script("benches/power_total.py", "khomet_power_total")


def write(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


# endpoint error

def test_endpoint_error_known_answer():
    # a 0.5 V bow at the middle point, gain 2 between the endpoints
    errors = measure.endpoint_errors([0.0, 1.0, 2.0], [1.0, 3.5, 5.0])
    assert errors == pytest.approx([0.0, 0.5, 0.0])


def test_endpoint_error_sign_follows_the_line():
    assert measure.endpoint_errors([0.0, 1.0, 2.0], [1.0, 2.5, 5.0])[1] == pytest.approx(-0.5)


def test_endpoint_error_on_inverted_line():
    # a falling transfer has a negative gain and the same bow
    assert measure.endpoint_errors([0.0, 1.0, 2.0], [5.0, 3.5, 1.0])[1] == pytest.approx(0.5)


def test_endpoint_error_needs_three_points_and_a_span():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_errors([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_errors([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])


@pytest.mark.parametrize("errors", [[0.001, -0.004, 0.002], [0.002, 0.001, -0.004], [-0.004, 0.002, 0.001]])
def test_worst_keeps_sign_in_any_order(errors):
    assert measure.worst(errors) == -0.004


@pytest.mark.parametrize("pairs", [([1.0, 2.0], [1.003, 1.999]), ([2.0, 1.0], [1.999, 1.003])])
def test_worst_drift_in_both_orders(pairs):
    assert measure.worst_drift(*pairs) == pytest.approx(0.003)


def test_worst_drift_counts_a_fall():
    assert measure.worst_drift([1.0], [0.995]) == pytest.approx(0.005)


# B's node charge

CO, C_B, C_T = 2e-12, 40e-15, 30e-15
ALPHA = CO / (CO + C_B)


def floating_step(charge_into_b, charge_into_t):
    """Movement of B and T, joined by CO and floating, for charges put into each."""
    # nodal equations of the two floating nodes
    a, b, c, d = C_B + CO, -CO, -CO, C_T + CO
    det = a * d - b * c
    return ((d * charge_into_b - b * charge_into_t) / det, (a * charge_into_t - c * charge_into_b) / det)


def test_restore_alpha_known_answer():
    assert measure.restore_alpha(1.4, 0.3, 3.1, 0.3 + ALPHA * 1.7) == pytest.approx(ALPHA, abs=1e-9)


def test_restore_alpha_refuses_a_small_step_or_swapped_nodes():
    with pytest.raises(measure.MeasureError):
        measure.restore_alpha(3.05, 0.3, 3.1, 0.349)
    with pytest.raises(measure.MeasureError):
        measure.restore_alpha(0.3, 1.4, 0.3 + ALPHA * 1.7, 3.1)
    with pytest.raises(measure.MeasureError):
        measure.restore_alpha(1.4, 0.3, 3.1, 0.3 - ALPHA * 1.7)


def test_charge_into_b_reads_its_full_line_movement():
    # 2.04 fC into B moves the restored B, and so the line, by 1 mV
    charge = 1e-3 * (CO + C_B)
    moved_b, moved_t = floating_step(charge, 0.0)
    assert measure.charge_drift(0.3, 1.4, 0.3 + moved_b, 1.4 + moved_t, ALPHA) == pytest.approx(1e-3, rel=1e-6)
    assert measure.charge_drift(0.3 + moved_b, 1.4 + moved_t, 0.3, 1.4, ALPHA) == pytest.approx(-1e-3, rel=1e-6)
    # T less B reads less than half of it here
    assert abs(moved_t - moved_b) < 0.5e-3


def test_charge_into_t_does_not_reach_the_line():
    moved_b, moved_t = floating_step(0.0, 5e-15)
    assert abs(moved_b) > 1e-3
    assert measure.charge_drift(0.3, 1.4, 0.3 + moved_b, 1.4 + moved_t, ALPHA) == pytest.approx(0.0, abs=1e-9)


# reading values

def test_read_values_known_answer(tmp_path):
    path = write(tmp_path, "noise\nlevel0              =  1.040544e+00\nother = 3\nlevel1 = -2.5e-3\n")
    assert measure.read_values(path, ["level0", "level1"]) == [1.040544, -0.0025]


@pytest.mark.parametrize("text", ["level0 = 1.0\n", "level0 = 1.0\nlevel1 = failed\n", "level0 = 1.0\nlevel1 = nan\n",
                                  "level0 = 1.0\nlevel1 = 2.0\nlevel1 = 2.0\n", ""])
def test_read_values_refuses_missing_garbled_or_twice(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_values(write(tmp_path, text), ["level0", "level1"])


def test_read_values_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_values(tmp_path / "absent.log", ["level0"])


# stimuli

def test_staircase_levels():
    stair = stimuli.Staircase(r0=1.0, pedestal=0.05, first_step=0.03, span=0.8, gamma=2.2)
    assert stair.step(0) == pytest.approx(1.03)
    assert stair.step(255) == pytest.approx(1.83)
    assert stair.step(128) == pytest.approx(1.03 + 0.8 * (128 / 255) ** 2.2)
    assert [stair.base(clock) + stair.ramp(clock) for clock in (0, 128, 255)] == pytest.approx(
        [stair.step(code) for code in (0, 128, 255)])
    assert [stair.base(clock) + stair.ramp(clock) for clock in (256, 311)] == pytest.approx([1.0, 1.0])
    assert [stair.pedestal_on(clock) for clock in (0, 255, 256, 310, 311)] == [0, 0, 1, 1, 0]


def test_span_follows_temperature_on_the_ramp_alone():
    stair = stimuli.Staircase(r0=1.0, first_step=0.03, span=0.8, gamma=2.2, span_tc=(2e-3, 1e-5))
    assert stair.span_at(27.0) == pytest.approx(0.8)
    assert stair.span_at(85.0) == pytest.approx(0.8 * (1 + 2e-3 * 58 + 1e-5 * 58**2))
    assert stair.span_at(-20.0) == pytest.approx(0.8 * (1 - 2e-3 * 47 + 1e-5 * 47**2))
    assert stair.step(0, 85.0) == pytest.approx(1.03)
    assert stair.step(255, 85.0) - stair.step(0, 85.0) == pytest.approx(stair.span_at(85.0))


def test_pedestal_window_rises_with_the_return_and_falls_before_the_ramp():
    stimulus = stimuli.STIMULI["conv_linear"]
    timeline = timing.Timeline(stimulus.pauses)
    base = stimuli.staircase_points(stimulus, stimulus.stair.base)
    window = stimuli.staircase_points(stimulus, stimulus.stair.pedestal_on)
    assert window[0] == (0.0, 1)
    rise = timeline.clock_start(0, 256)
    fall = timeline.clock_start(0, 311)
    assert (rise, 0) in window and (rise + stimuli.STAIR_EDGE_NS, 1) in window
    assert (fall, 1) in window and (fall + stimuli.STAIR_EDGE_NS, 0) in window
    assert (rise + stimuli.STAIR_EDGE_NS, stimulus.stair.r0) in base


def sources(text):
    return {row.split()[0]: row.split() for row in text.splitlines()
            if row.startswith(("ispan", "rspan", "ipedestal", "rpedestal", "vstair ", "rdrain"))}


def test_staircase_sources_carry_their_amplitudes_and_temperature_coefficients():
    stair = stimuli.Staircase(gamma=2.2, pedestal=0.15, pedestal_tc=(4e-3, -2e-6), span=0.7, span_tc=(1e-3, 3e-6),
                              drain=2.0, drain_tc=(2e-3, 5e-6))
    stimulus = stimuli.Stimulus(stair, stimuli.STIMULI["conv_gamma"].codes, (0, 293), {})
    text = stimuli.include_text("conv_gamma", stimulus)
    rows = sources(text)
    assert rows["ispan"][1:3] == ["stair_base", "stair_span"] and rows["rspan"][1:3] == ["stair_span", "stair_base"]
    assert rows["ipedestal"][1:3] == ["stair_span", "stair_raw"] and rows["rpedestal"][1:3] == ["stair_raw", "stair_span"]
    assert rows["vstair"][1:] == ["stair_src", "stair_raw", "0"]
    assert [word for word in rows["rspan"][4:]] == ["tc1=0.001", "tc2=3e-06"]
    assert [word for word in rows["rpedestal"][4:]] == ["tc1=0.004", "tc2=-2e-06"]
    assert [word for word in rows["rdrain"][4:]] == ["tc1=0.002", "tc2=5e-06"]

    # the span current's largest value is code 255's, and the pedestal's is its amplitude
    span = [float(word) for row in text.split("ispan stair_base stair_span PWL(")[1].split("+ )")[0].split("\n")
            for word in row.split()[2::2]]
    assert max(span) * float(rows["rspan"][3]) == pytest.approx(stair.span)
    pedestal = [float(word) for row in text.split("ipedestal stair_span stair_raw PWL(")[1].split("+ )")[0].split("\n")
                for word in row.split()[2::2]]
    assert max(pedestal) * float(rows["rpedestal"][3]) == pytest.approx(stair.pedestal)


def test_default_pedestal_is_proportional_to_absolute_temperature():
    stair = stimuli.Staircase(pedestal=0.1)
    assert stair.pedestal_at(85.0) == pytest.approx(0.1 * (85 + 273.15) / (27 + 273.15), rel=1e-9)
    assert stair.pedestal_at(-20.0) == pytest.approx(0.1 * (-20 + 273.15) / (27 + 273.15), rel=1e-9)


def test_timeline_counts_from_the_first_edge_after_reset():
    line = timing.Timeline()
    assert line.clock_start(-1, 292) == pytest.approx(160.0)
    assert line.clock_start(0, 0) == pytest.approx(160.0 + 20 * 64.0)
    assert line.clock_start(1, 0) - line.clock_start(0, 0) == pytest.approx(312 * 64.0)


def test_pause_delays_only_the_later_edges():
    paused = timing.Timeline(((0, 256, 1000.0),))
    plain = timing.Timeline()
    assert paused.clock_start(0, 255) == plain.clock_start(0, 255)
    assert paused.clock_start(0, 256) == plain.clock_start(0, 256) + 1000.0


def test_code_vectors_are_lsb_first_column_first():
    rows = stimuli.code_vectors([[1, 128]], timing.Timeline()).split()
    assert rows[0] == "0.000000000e+00"
    assert rows[1:] == ["1s"] + ["0s"] * 7 + ["0s"] * 7 + ["1s"]


def test_pwl_holds_each_level_until_its_change():
    points = stimuli.pwl_points([(10.0, 2.0), (5.0, 1.0)], 0.0, 1.0)
    assert points == [(0.0, 0.0), (5.0, 0.0), (6.0, 1.0), (10.0, 1.0), (11.0, 2.0)]


# bench scripts

def restore_rows(column):
    return [f"restore_t_from{column} = 1.4", f"restore_b_from{column} = 0.3",
            f"restore_t_to{column} = 3.1", f"restore_b_to{column} = {0.3 + ALPHA * 1.7!r}"]


def conversion_log(levels_by_column, sample=((0.2, 2.9), (0.2, 2.9))):
    rows = [f"level{column} = {level!r}" for column, level in enumerate(levels_by_column)]
    (b_from, t_from), (b_to, t_to) = sample
    rows += [f"sample_b_from = {b_from!r}", f"sample_t_from = {t_from!r}", f"sample_b_to = {b_to!r}",
             f"sample_t_to = {t_to!r}"]
    rows += restore_rows(7)
    return "\n".join(rows) + "\n"


def test_levels_on_a_straight_linear_transfer(tmp_path, capsys):
    stair = stimuli.STIMULI["conv_linear"].stair
    codes = stimuli.STIMULI["conv_linear"].codes[-1]
    line = [0.9 + 2.25 * (stair.step(code) - stair.step(0)) for code in codes]
    line[codes.index(36)] += 0.004
    # code 0's B and T fall together by 20 mV, and its node charge gains 0.5 mV of line
    sample = ((0.2, 2.9), (0.2 - 0.02 + 0.0005, 2.9 - 0.02 / ALPHA))
    assert levels.main(["conv_linear", str(write(tmp_path, conversion_log(line, sample)))]) == 0
    out = capsys.readouterr().out
    assert "inl_mv = 4.000" in out
    assert f"swing_v = {line[-1] - line[0]:.6f}" in out
    assert f"restore_alpha = {ALPHA:.5f}" in out
    assert "code0_charge_drift_mv = 0.5000" in out


def test_levels_refuses_a_missing_restore_reading(tmp_path):
    text = conversion_log([1.0 + 0.01 * c for c in range(8)]).replace("restore_b_to7", "restore_b_to6")
    assert levels.main(["conv_gamma", str(write(tmp_path, text))]) == 1


def test_levels_refuses_a_missing_column(tmp_path):
    text = conversion_log([1.0] * 8).replace("level3 = 1.0\n", "")
    assert levels.main(["conv_gamma", str(write(tmp_path, text))]) == 1


def hold_log(held_line_mv, line_mv):
    """Hold readings where column c's node charge moves by held_line_mv[c] of line and B and T also move together."""
    rows = restore_rows(7)
    for column in range(8):
        moved_b, moved_t = floating_step(held_line_mv[column] * 1e-3 * (CO + C_B), 3e-15 * (column + 1))
        rows += [f"held_b_from{column} = 0.3", f"held_t_from{column} = 2.0",
                 f"held_b_to{column} = {0.3 + moved_b!r}", f"held_t_to{column} = {2.0 + moved_t!r}",
                 f"line_from{column} = 2.0", f"line_to{column} = {2.0 + line_mv[column] * 1e-3!r}"]
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("worst", [1, 6])
def test_drift_picks_the_worst_column(tmp_path, capsys, worst):
    held = [0.1] * 8
    held[worst] = -2.0
    held[7 - worst] = 1.5
    line = [0.0] * 8
    line[worst] = 1.2
    line[7 - worst] = -0.9
    assert drift.main([str(write(tmp_path, hold_log(held, line)))]) == 0
    out = capsys.readouterr().out
    assert "held_drift_mv = 2.0000" in out
    assert "line_drift_mv = 1.2000" in out
    assert f"restore_alpha = {ALPHA:.5f}" in out


def test_drift_refuses_a_failed_reading(tmp_path):
    text = hold_log([0.1] * 8, [0.0] * 8)
    assert drift.main([str(write(tmp_path, re.sub(r"held_t_to4 = \S+", "held_t_to4 = failed", text)))]) == 1
    assert drift.main([str(write(tmp_path, text.replace("restore_t_from7 = 1.4", "")))]) == 1


def test_power_refuses_a_missing_analog_figure(tmp_path):
    assert power_total.main([str(write(tmp_path, "other = 1\n"))]) == 1


class Done:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


def test_power_adds_an_eighth_of_the_logic(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(power_total.subprocess, "run", lambda *args, **kwargs: Done(0, "logic_uw = 40.0\n"))
    assert power_total.main([str(write(tmp_path, "analog_uw = 7.5\n"))]) == 0
    out = capsys.readouterr().out
    assert "logic_uw_per_column = 5.0000" in out
    assert "power_uw = 12.5000" in out


@pytest.mark.parametrize("done", [Done(1, "logic_uw = 40.0\n"), Done(0, "logic_uw = n/a\n"), Done(0, "")])
def test_power_refuses_a_failed_or_unreadable_logic_figure(tmp_path, monkeypatch, done):
    monkeypatch.setattr(power_total.subprocess, "run", lambda *args, **kwargs: done)
    assert power_total.main([str(write(tmp_path, "analog_uw = 7.5\n"))]) == 1


@pytest.mark.parametrize("codes", [(7, 36, 73, 146, 219, 255, 255, 36), (0, 0, 7, 36, 73, 146, 219, 220)])
def test_conversion_refuses_a_run_without_both_endpoints(codes):
    stimulus = stimuli.Stimulus(stimuli.LINEAR, (codes,), (0, 293), {})
    with pytest.raises(measure.MeasureError, match="endpoints"):
        levels.conversion(stimulus, [1.0 + 0.006 * code for code in codes])


@pytest.mark.parametrize("after_high, after_low", [(1.0406, 1.0400), (1.0400, 1.0406)])
def test_history_spread_in_both_orders(tmp_path, after_high, after_low):
    stimulus = stimuli.STIMULI["conv_linear"]
    history, codes = stimulus.codes
    line = [1.0 + 0.007 * code for code in codes]
    line[0], line[1] = after_high, after_low
    assert history[0] != history[1] and codes[0] == codes[1]
    assert levels.history(stimulus, levels.read_levels(write(tmp_path, conversion_log(line)))) == pytest.approx(0.0006)


def test_history_needs_a_repeated_code(tmp_path):
    assert levels.main(["conv_gamma", str(write(tmp_path, conversion_log([1.0 + 0.01 * c for c in range(8)])))]) == 0
    with pytest.raises(measure.MeasureError):
        levels.history(stimuli.STIMULI["conv_gamma"], levels.read_levels(write(tmp_path, conversion_log([1.0] * 8))))


def rises(points):
    return [time for (time, before), (_, after) in zip(points, points[1:]) if before == 0 and after == "{vddl}"]


def test_clock_rises_through_reset_and_after():
    stimulus = stimuli.STIMULI["conv_gamma"]
    edges = rises(stimuli.clock_points(stimulus))
    assert edges[:3] == [32.0, 96.0, 160.0]
    assert timing.Timeline().clock_start(0, 0) in edges
    assert all(later - earlier == pytest.approx(64.0) for earlier, later in zip(edges, edges[1:]))


def test_clock_stops_for_a_pause():
    stimulus = stimuli.STIMULI["hold"]
    edges = rises(stimuli.clock_points(stimulus))
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:]) if later - earlier > 64.0 + 1e-6]
    assert gaps == pytest.approx([64.0 + 22000.0, 64.0 + 18000.0])


# table mode

def table_log(line, kicked, settled):
    rows = [f"b_kick{column} = {value!r}" for column, value in enumerate(kicked)]
    rows += [f"b_fine{column} = {value!r}" for column, value in enumerate(settled)]
    return conversion_log(line) + "\n".join(rows) + "\n"


def table_line():
    stair = stimuli.STIMULI["conv_table"].stair
    return [0.9 + 2.25 * (stair.step(code) - stair.step(0)) for code in stimuli.TABLE_CODES]


def test_table_levels_on_a_gamma_transfer(tmp_path, capsys):
    line = table_line()
    line[stimuli.TABLE_CODES.index(109)] -= 0.003
    kicked = [0.20 + 0.01 * column for column in range(8)]
    settled = [value + 0.030 for value in kicked]
    settled[5] = kicked[5] + 0.012
    assert levels.main(["conv_table", str(write(tmp_path, table_log(line, kicked, settled)))]) == 0
    out = capsys.readouterr().out
    assert "table_err_mv = 3.000" in out
    step = (line[3] - line[2]) * 1e3
    assert f"codes_52_53_step_mv = {step:.3f}" in out and step > 0
    assert "kick_margin_mv = 12.00" in out


@pytest.mark.parametrize("order", [1, -1])
def test_kick_margin_takes_the_least_in_both_orders(order):
    kicked, settled = [0.30, 0.25, 0.28][::order], [0.35, 0.27, 0.33][::order]
    assert levels.kick_margin(kicked, settled) == pytest.approx(0.02)


def test_kick_margin_is_negative_when_b_is_kicked_above_the_fine_level():
    assert levels.kick_margin([0.31], [0.30]) == pytest.approx(-0.01)
    with pytest.raises(measure.MeasureError):
        levels.kick_margin([0.3, 0.2], [0.31])


def test_boundary_step_keeps_its_sign():
    points = [(0, 0.9), (52, 1.00), (53, 0.999), (255, 2.5)]
    assert levels.boundary_step(points, 52, 53) == pytest.approx(-0.001)
    with pytest.raises(measure.MeasureError):
        levels.boundary_step(points, 52, 54)


def test_table_levels_refuse_a_missing_kick_reading(tmp_path):
    text = table_log(table_line(), [0.2] * 8, [0.25] * 8).replace("b_kick4 =", "b_kik4 =")
    assert levels.main(["conv_table", str(write(tmp_path, text))]) == 1


def test_gamma_table_and_hold_clocks():
    assert [stimuli.table_code(code) for code in (0, 52, 53, 255)] == [0, 31, 32, 1023]
    assert (timing.coarse_hold_clock(31), timing.fine_hold_clock(31)) == (2, 255)
    assert (timing.coarse_hold_clock(32), timing.fine_hold_clock(32)) == (5, 131)
    assert (timing.coarse_hold_clock(1023), timing.fine_hold_clock(1023)) == (95, 255)


def test_table_staircases():
    table = stimuli.Table(r0=0.8, pedestal=0.02, pedestal_tc=(0.0, 0.0), lead_in=5, coarse_step=0.02,
                          fine_r0=0.7, fine_step=0.005)
    coarse = [table.base(clock) + table.ramp(clock) + table.pedestal * table.pedestal_on(clock)
              for clock in (0, 2, 3, 95, 96, 255, 256, 296, 297, 299, 300, 309, 311)]
    assert coarse == pytest.approx([0.9, 0.9, 0.92, 0.9 + 31 * 0.02, 0.9 + 31 * 0.02, 0.9 + 31 * 0.02,
                                    0.82, 0.82, 0.8, 0.8, 0.82, 0.88, 0.88])
    assert table.step(0) == pytest.approx(0.9) and table.step(255) == pytest.approx(0.9 + 32 * 0.02)
    assert [table.fine(clock) for clock in (0, 3, 4, 127, 128, 255, 256)] == pytest.approx(
        [0.705, 0.705, 0.71, 0.7 + 32 * 0.005, 0.7 + 33 * 0.005, 0.7 + 64 * 0.005, 0.7])
    assert stimuli.GAMMA.fine(100) == 0.0 and stimuli.GAMMA.mode == 0 and table.mode == 1


def test_table_stimulus_drives_ramp_f_and_the_mode():
    text = stimuli.include_text("conv_table", stimuli.STIMULI["conv_table"])
    assert "vmode mode_src 0 {vddl}" in text and "vramp_f ramp_f_src 0 PWL(" in text
    staircase = stimuli.include_text("conv_gamma", stimuli.STIMULI["conv_gamma"])
    assert "vmode mode_src 0 0" in staircase and "vramp_f ramp_f_src 0 0" in staircase

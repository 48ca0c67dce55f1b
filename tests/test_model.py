import dataclasses

import numpy as np
import pytest

from khomet import blocks, lag, measure, model, stimuli, timing

UT = lag.thermal_voltage(27.0)
C_S = 6e-12


def weak_law(slope=1.3, specific=0.05, dibl=0.0):
    """TM1 in weak inversion alone: pinch-off (g - 0.5) / slope, current specific exp(q) in clocks."""
    gates = np.linspace(0.2, 2.2, 41)
    levels = np.array([0.2, 0.5, 0.8])
    rows = np.tile(model.DRIVES + np.log(specific), (len(levels), 1))
    return model.Tm1(gates, (gates - 0.5) / slope, levels, rows, UT, dibl)


def synthetic_sweep(slope=1.3, threshold=0.5, i_ref=1e-8):
    """A sweep in the shape benches/model/tm1.sp writes, from a weak-inversion device."""
    gate, source = np.meshgrid(np.arange(0.2, 2.2001, 0.005), np.arange(0.0, 1.2001, 0.05))
    gate, source = gate.ravel(), source.ravel()
    current = i_ref * np.exp(((gate - threshold) / slope - source) / UT) + 1e-14
    return gate, source, current, current * 0.96


# TM1

def test_sweep_gives_pinch_off_and_current_in_clocks():
    gate, source, high, low = synthetic_sweep()
    law = model.tm1_law(gate, source, high, low, 27.0, C_S, 1.7)
    assert law.pinch_off(1.15) == pytest.approx(0.5, abs=1e-3)
    # at q = 0 the current is the reference current, counted in C_S ut per clock
    assert law.current(0.0, 0.4) == pytest.approx(1e-8 * timing.CLOCK_NS * 1e-9 / (C_S * UT), rel=0.02)
    assert law.current(-2.0, 0.4) / law.current(0.0, 0.4) == pytest.approx(np.exp(-2.0), rel=0.02)
    assert law.dibl == pytest.approx(UT * -np.log(0.96) / 1.7, rel=1e-3)


def test_sweep_that_never_reaches_the_reference_current_fails():
    gate, source, high, low = synthetic_sweep()
    with pytest.raises(model.ModelError):
        model.tm1_law(gate, source, high * 1e-6, low * 1e-6, 27.0, C_S, 1.7)


def test_linear_staircase_with_a_constant_lag_has_no_inl():
    law = weak_law()
    levels = np.array([stimuli.LINEAR.step(code) for code in model.CODES])
    step = (law.pinch_off(levels[1]) - law.pinch_off(levels[0])) / UT
    steady = 0.05 / (1 - np.exp(-step))
    held, _ = model.held_source(law, levels, levels[0] - (levels[1] - levels[0]), -np.log(steady), 0.2, 0.0, 3.0)
    assert np.abs(model.endpoint_errors(levels, held)).max() < 1e-5


def test_weak_inversion_lag_follows_its_closed_form():
    law = weak_law()
    levels = np.array([stimuli.GAMMA.step(code) for code in model.CODES])
    rest, start = stimuli.GAMMA.r0, 20.0
    held, _ = model.held_source(law, levels, rest, -np.log(start), 0.2, 0.0, 3.0)

    # u = exp(-q) grows by specific a clock, and each step multiplies it by exp(-step / ut)
    expected, u, before = [], start, rest
    for level in levels:
        u *= np.exp(-(law.pinch_off(level) - law.pinch_off(before)) / UT)
        expected.append(law.pinch_off(level) + UT * np.log(u + 0.05 * model.SAMPLE))
        u += 0.05
        before = level
    assert held == pytest.approx(np.array(expected), abs=1e-5)


def test_drain_induced_lowering_takes_s_down_with_t():
    levels = np.array([stimuli.LINEAR.step(code) for code in model.CODES])
    plain, _ = model.held_source(weak_law(), levels, 0.8, 0.0, 0.2, 0.0, 3.0)
    lowered, _ = model.held_source(weak_law(dibl=1e-3), levels, 0.8, 0.0, 0.2, 0.0, 3.0)
    fall = 3.0 * (plain[-1] - 0.2)
    assert plain[-1] - lowered[-1] == pytest.approx(1e-3 * fall, rel=0.05)


def test_start_state_from_the_rise_at_the_end_of_the_spill():
    law = weak_law()
    # u is 0.5 at the start of the last spill clock and 0.55 at its end, so S rises by ut ln(1.1);
    # one clock at rest takes it to 0.6
    q = model.start_state(law, UT * np.log(1.1), 1.0, 0.3, 0.0)
    assert np.exp(-q) == pytest.approx(0.6, rel=1e-3)


def test_start_state_without_a_rise_fails():
    with pytest.raises(model.ModelError):
        model.start_state(weak_law(), -1e-4, 1.0, 0.3, 0.0)


# figures

def test_dnl_in_lsb_of_the_step_errors():
    errors = np.array([0.0, model.LSB, model.LSB, -model.LSB])
    assert model.dnl(errors) == pytest.approx([0.0, 1.0, 0.0, -2.0])


@pytest.mark.parametrize("ours, theirs", [([0, 0.030, -0.010, 0], [0, 0.0285, -0.012, 0]),
                                          ([0, 0.0285, -0.012, 0], [0, 0.030, -0.010, 0])])
def test_agreement_is_the_largest_difference_at_one_code_in_both_orders(ours, theirs):
    assert model.agreement(np.array(ours), np.array(theirs)) == pytest.approx(0.002)


@pytest.mark.parametrize("ours, code", [([0, 0.002, -0.003, 0], 128), ([0, -0.003, 0.002, 0], 45)])
def test_agreement_code_is_where_the_difference_is_largest_in_both_orders(ours, code):
    assert model.agreement_code([0, 45, 128, 255], np.array(ours), np.zeros(4)) == code


def test_agreement_fails_a_flipped_sign():
    theirs = np.array([0, 0.030, -0.010, 0])
    assert model.agreement(-theirs, theirs) == pytest.approx(0.060)
    assert model.agreement(-theirs, theirs) > 0.003


def test_agreement_fails_the_worst_at_another_code():
    # the same worst size and sign, one code along
    ours, theirs = np.array([0, 0.030, 0.005, 0]), np.array([0, 0.005, 0.030, 0])
    assert abs(abs(model.worst(ours)) - abs(model.worst(theirs))) == 0
    assert model.agreement(ours, theirs) == pytest.approx(0.025)


@pytest.mark.parametrize("ours, theirs", [([0, 0.01, 0], [0, 0.01]), ([], []), ([0, np.nan, 0], [0, 0.01, 0])])
def test_agreement_refuses_unequal_empty_or_unreadable_lists(ours, theirs):
    with pytest.raises(model.ModelError):
        model.agreement(np.array(ours), np.array(theirs))


def straight_record(bow):
    levels = np.array([stimuli.GAMMA.step(code) for code in model.CODES])
    line = 1.0 + 2.0 * (levels - levels[0]) + bow * np.sin(np.pi * model.CODES / 255)
    return model.Record(levels, line, model.endpoint_errors(levels, line), {})


def test_run_errors_take_the_run_codes_from_the_model_record():
    record = straight_record(0.004)
    codes = [0, 45, 128, 255]
    line = record.line[codes] + np.array([0.0, 0.001, -0.002, 0.0])
    ours, theirs = model.run_errors(record, codes, line)
    assert ours == pytest.approx(0.004 * np.sin(np.pi * np.array(codes) / 255), abs=1e-9)
    assert ours - theirs == pytest.approx([0.0, -0.001, 0.002, 0.0], abs=1e-9)


@pytest.mark.parametrize("codes", [[18, 45, 128, 255], [0, 45, 128, 200], [0, 128, 45, 255], [0, 255]])
def test_run_errors_refuse_a_run_without_both_endpoints_in_order(codes):
    record = straight_record(0.0)
    with pytest.raises(model.ModelError):
        model.run_errors(record, codes, record.line[codes])


def test_run_errors_refuse_a_missing_level():
    record = straight_record(0.0)
    with pytest.raises(model.ModelError):
        model.run_errors(record, [0, 45, 128, 255], record.line[[0, 45, 255]])


def test_line_noise_adds_the_three_nodes_in_power():
    chain = dataclasses.replace(chain_of(np.linspace(0, 1.8, 6)), line=np.linspace(1.0, 2.8, 6))
    corner = model.Corner(27.0, weak_law(), (6e-12, 0.5e-12, 2e-12, 1.96e-12, 0.08e-12), {}, chain, (None, None))
    gain = 1.0
    expected = np.sqrt((gain * 3 * 20e-6) ** 2 + (gain * 40e-6) ** 2 + 16e-6**2)
    assert model.line_noise(corner, 20e-6, 40e-6, 16e-6) == pytest.approx(expected, rel=1e-6)


CAPS = (6e-12, 0.5e-12, 2.05e-12, 2.0e-12, 0.08e-12)
# (1 - alpha) + alpha (C_T - CO) / C_T with alpha = 2.0 / 2.08
WEIGHT = 0.0619137


def test_t_drop_counts_the_drain_unit_to_the_middle_of_each_step():
    caps = (6e-12, 0.5e-12, 2e-12, 1.96e-12, 0.08e-12)
    drop = model.t_drop(np.array([0.3, 0.3, 0.25]), 0.2, 1.0, caps)
    # 3 x 0.1 V of S, and the drain's 1 V at 0.5, 1.5 and 2.5 steps of 256, a quarter through the unit
    assert drop == pytest.approx([0.3 + 0.125 / 256, 0.3 + 0.375 / 256, 0.15 + 0.625 / 256], abs=1e-9)


def sloped_chain():
    """A chain bench whose B at the hold differs from column to column, with T and B lifted together."""
    drop = np.linspace(0.0, 1.8, 6)
    lift = np.array([0.0, 0.02, -0.01, 0.03, 0.0, -0.02])
    chain = chain_of(drop)
    return dataclasses.replace(chain, t_prehold=chain.t_prehold + lift, b_prehold=chain.b_prehold + lift,
                               b_restored=0.3 + 0.96 * drop - 0.004, b_end=0.3 + 0.96 * drop - 0.006 - 0.002 * drop,
                               line=0.3 + 0.96 * drop + 0.64 + 0.01 * drop)


def test_clamp_weight_is_what_co_does_not_carry_to_b():
    assert model.clamp_weight(CAPS) == pytest.approx(WEIGHT, rel=1e-5)


def test_restore_corrects_each_column_to_a_common_b_at_the_hold():
    chain = sloped_chain()
    drop = chain.drop(CAPS)
    lift = chain.b_prehold - 0.3
    restored = model.restore(chain, drop, CAPS)
    assert restored == pytest.approx(chain.b_restored - WEIGHT * (lift - lift.mean()), abs=1e-9)
    assert model.clamp_shift(chain, np.array([0.35, 0.25]), CAPS) == pytest.approx(
        WEIGHT * (np.array([0.35, 0.25]) - 0.3 - lift.mean()), abs=1e-9)


def test_coupling_and_output_between_the_columns():
    chain = dataclasses.replace(sloped_chain(), t_prehold=chain_of(np.linspace(0.0, 1.8, 6)).t_prehold,
                                b_prehold=0.3 + np.zeros(6))
    drop = np.array([0.5, 1.25])
    assert model.coupling(chain, drop, CAPS) == pytest.approx(-0.002 - 0.002 * drop, abs=1e-9)
    assert model.output(chain, drop, CAPS) == pytest.approx(0.646 + 0.012 * drop, abs=1e-9)


def test_injection_is_the_step_each_switch_leaves_on_its_node():
    chain = dataclasses.replace(chain_of(np.linspace(0.0, 1.8, 4)), t_start=np.array([3.16, 3.15, 3.17, 3.16]),
                                b_held=0.3 + np.array([0.070, 0.080, 0.075, 0.075]))
    corner = model.Corner(27.0, weak_law(), CAPS, {}, chain, (None, None))
    offsets = model.injection(corner, 3.1)
    assert offsets["tr_on_t"] == pytest.approx(0.06, abs=1e-9)
    assert offsets["hold_on_b"] == pytest.approx(0.075, abs=1e-9)


def test_convert_of_a_linear_staircase_in_weak_inversion():
    # one clock of spill in which S rises ut ln 1.1 leaves u at 0.55; CO is all of T and B has no
    # capacitance of its own, so the clamp's level does not reach the line, which is 1 V plus T's fall
    law = weak_law()
    spill = {"linear": [0.2, 0.2 + UT * np.log(1.1), 0.2, 0.3]}
    caps = (6e-12, 0.5e-12, 2e-12, 2e-12, 0.0)
    clamp_levels = np.linspace(0.0, 0.8, 81)
    corner = model.Corner(27.0, law, caps, spill, chain_of(np.linspace(0.0, 2.5, 8)),
                          (clamp_levels, 1e-6 * np.exp(-clamp_levels / 0.05)), spill_interval=1.0)
    record = model.convert(corner, "linear")

    stair = stimuli.LINEAR
    pedestal = law.pinch_off(stair.r0 + stair.pedestal_at(27.0)) - law.pinch_off(stair.r0)
    u = 0.55 * np.exp(pedestal / UT) + 0.05
    start = law.pinch_off(stair.r0) + UT * np.log(u)
    held, before = [], stair.r0
    for code in model.CODES:
        u *= np.exp(-(law.pinch_off(stair.step(code)) - law.pinch_off(before)) / UT)
        held.append(law.pinch_off(stair.step(code)) + UT * np.log(u + 0.05 * model.SAMPLE))
        u += 0.05
        before = stair.step(code)
    line = 1.0 + 3.0 * (np.array(held) - start)
    assert record.line == pytest.approx(line, abs=1e-4)
    assert record.errors == pytest.approx(model.endpoint_errors(record.levels, line), abs=1e-4)
    assert record.levels[255] == pytest.approx(stair.step(255))


def chain_of(drop):
    zeros = np.zeros(len(drop))
    return blocks.Chain(t_start=3.1 + zeros, b_start=0.3 + zeros, t_prehold=3.1 - drop, s_prehold=zeros,
                        b_prehold=0.3 + zeros, b_held=0.3 + zeros, b_restored=0.3 + drop, b_end=0.3 + drop,
                        line=1.0 + drop)


# block-bench readings

def test_caps_reading_and_its_order():
    text = "c_s_f = 6.1e-12\nc_drain_f = 5e-13\nc_t_f = 2.05e-12\nc_co_f = 2.0e-12\nc_b_f = 2.08e-12\n"
    c_s, c_drain, c_t, c_co, c_b = blocks.read_caps(text)
    assert (c_s, c_drain, c_co) == (6.1e-12, 5e-13, 2.0e-12) and c_b == pytest.approx(0.08e-12)
    with pytest.raises(measure.MeasureError):
        blocks.read_caps(text.replace("c_t_f = 2.05e-12\n", ""))
    with pytest.raises(measure.MeasureError):
        blocks.read_caps(text.replace("c_co_f = 2.0e-12", "c_co_f = 3.0e-12"))
    with pytest.raises(measure.MeasureError):
        blocks.read_caps(text.replace("6.1e-12", "6.1e-1x"))


def test_chain_reading_needs_every_column_and_a_rising_line(tmp_path):
    drop = np.linspace(0.0, 1.8, 4)
    chain = chain_of(drop)
    text = "".join(f"{name}{column} = {getattr(chain, name)[column]}\n"
                   for name in blocks.CHAIN_NODES for column in range(4))
    read = blocks.read_chain(text, 4)
    assert read.line == pytest.approx(1.0 + drop)
    with pytest.raises(measure.MeasureError):
        blocks.read_chain(text.replace("line3 =", "lime3 ="), 4)
    falling = text.replace(f"line3 = {chain.line[3]}", "line3 = 0.5")
    with pytest.raises(measure.MeasureError):
        blocks.read_chain(falling, 4)


def test_line_end_current_is_the_drop_across_the_line_resistor():
    assert blocks.read_line_end_current("line_drop_end = 2.6e-4\n") == pytest.approx(130e-9)
    with pytest.raises(measure.MeasureError):
        blocks.read_line_end_current("line_drop_end = -2.6e-4\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_line_end_current("line_drop = 2.6e-4\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_line_end_current("line_drop_end = 2.6e-4x\n")


def test_chain_bench_reads_the_line_drop_in_its_middle_column():
    text = blocks.chain_include([0.1, 0.2, 0.3, 0.4], 0.1)
    assert ".meas tran line_drop_end find par('v(load2)-v(line2)') at={t_end}" in text


def test_chain_drop_counts_the_charge_on_co_not_the_clamp_lift():
    chain = chain_of(np.array([0.0, 0.5, 1.0]))
    lifted = dataclasses.replace(chain, t_prehold=chain.t_prehold + 0.1, b_prehold=chain.b_prehold + 0.1)
    caps = (6e-12, 0.5e-12, 2.0e-12, 2.0e-12, 0.08e-12)
    assert lifted.drop(caps) == pytest.approx(chain.drop(caps))
    assert chain.drop(caps) == pytest.approx([0.0, 0.5, 1.0])


def test_sweep_and_clamp_files_must_be_whole(tmp_path):
    garbled = tmp_path / "tm1.dat"
    garbled.write_text("0.2 0 0.2 -1e-12 0.2 -1e-12\n0.25 0 0.25 x 0.25 -2e-12\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_sweep(garbled)
    with pytest.raises(OSError):
        blocks.read_sweep(tmp_path / "missing.dat")
    clamp = tmp_path / "clamp.dat"
    clamp.write_text("".join(f"{b:.3f} {1e-9 * (1 + b):.4e}\n" for b in np.linspace(0, 0.8, 60)))
    with pytest.raises(measure.MeasureError):
        blocks.read_clamp(clamp)


def pwl_corners(text):
    words = text.replace("+", " ").split("PWL(")[1].split(")")[0].split()
    return [(float(time.rstrip("n")), value) for time, value in zip(words[0::2], words[1::2])]


def test_active_low_pulse_falls_at_on_and_rises_at_off():
    text = blocks.pulse("vkh", "kh_src", "{vdd}", 0, 40.5, 42.5)
    assert text.startswith("vkh kh_src 0 PWL(")
    assert pwl_corners(text) == [(0.0, "{vdd}"), (2592.0, "{vdd}"), (2594.0, "0"), (2720.0, "0"), (2722.0, "{vdd}")]


def test_pulse_from_clock_zero_starts_asserted():
    assert pwl_corners(blocks.pulse("vkp1", "kp1_src", 0, "{vdd}", 0.0, 2.0)) == [
        (0.0, "{vdd}"), (128.0, "{vdd}"), (130.0, "0")]


def test_spill_reading_needs_both_staircases():
    text = "".join(f"{node}_{stair}_{name} = 0.2\n" for stair in ("gamma", "linear")
                   for node, name in (("s", "spill_v"), ("s", "spill_end_v"), ("s", "start_v"), ("b", "start_v")))
    assert blocks.read_spill(text)["linear"] == [0.2, 0.2, 0.2, 0.2]
    with pytest.raises(measure.MeasureError):
        blocks.read_spill(text.replace("s_linear_start_v", "s_linear_begin_v"))


def test_clamp_track_settles_to_the_static_level_and_starts_where_b_was():
    levels = np.linspace(0.0, 0.8, 81)
    table = (levels, 1e-6 * np.exp(-levels / 0.05))
    currents = np.full(64, 1e-8)
    held = model.clamp_track(table, currents, 0.05, 0.1e-12)
    # the clamp carries 10 nA at 0.05 ln(100) V
    assert held[-1] == pytest.approx(0.05 * np.log(100), abs=1e-4)
    slow = model.clamp_track(table, currents, 0.05, 100e-12)
    assert abs(slow[0] - 0.05) < abs(held[0] - 0.05)


def test_flow_with_a_drain_approaches_balance_from_both_sides():
    law = weak_law()
    drain = 0.05 * np.exp(1.0)
    flow = lag._Flow(model._Level(law, 0.4), drain)
    assert flow.rest == pytest.approx(1.0, abs=1e-6)
    assert 1.0 > flow.advance(-1.0, 5.0) > -1.0
    assert 1.0 < flow.advance(3.0, 5.0) < 3.0

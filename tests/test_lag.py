"""Tests of the lag law."""

import numpy as np
import pytest

from khomet import lag

UT = lag.thermal_voltage(27.0)


def weak(slope=1.3, body=0.0):
    # a specific current this large keeps TM1 deep in weak inversion
    return lag.Law(threshold=0.5, slope=slope, body=body, specific=1e6, ut=UT)


def overdrive_clocks(law, levels, held):
    """The plan's u, 1 / current in clocks, from the held S."""
    q = (law.pinch_off(levels) - held) / law.ut
    return np.exp(-q) / law.specific


# closed forms in weak inversion

def test_flat_staircase_grows_one_clock_a_clock():
    law = weak()
    levels = np.full(40, 1.0)
    u = overdrive_clocks(law, levels, law.samples(levels, 0.03, 0.06))
    assert np.diff(u) == pytest.approx(np.ones(39), abs=2e-3)


def test_constant_slope_settles_to_the_closed_form():
    law = weak(slope=1.25)
    step = 0.003
    levels = 1.0 + step * np.arange(256)
    u = overdrive_clocks(law, levels, law.samples(levels, 0.03, 0.06))
    decay = np.exp(-step / (law.slope * law.ut))
    settled = decay / (1 - decay) + law.sample
    assert u[150:] == pytest.approx(np.full(106, settled), rel=2e-3)


def test_constant_slope_gives_constant_lag_and_no_late_error():
    law = weak()
    levels = 1.0 + 0.003 * np.arange(256)
    lag_volts = law.pinch_off(levels) - law.samples(levels, 0.03, 0.06)
    assert np.ptp(lag_volts[120:]) < 1e-5
    assert np.ptp(lag.endpoint_errors(levels[120:], law.samples(levels, 0.03, 0.06)[120:])) < 2e-5


def test_drain_caps_the_lag():
    law = weak()
    drain = 0.15
    levels = np.full(256, 1.0)
    samples = law.samples(levels, 0.03, 0.06, drain)
    held = samples - drain * (np.arange(256) + law.sample) / lag.RAMP_STEPS
    u = overdrive_clocks(law, levels, held)
    assert u[-1] == pytest.approx(lag.RAMP_STEPS * UT / drain, rel=1e-2)
    assert u[-1] < 0.5 * overdrive_clocks(law, levels, law.samples(levels, 0.03, 0.06))[-1]


def test_a_higher_pedestal_starts_with_more_lag():
    law = weak()
    levels = np.full(8, 1.0)
    low = overdrive_clocks(law, levels, law.samples(levels, 0.03, 0.03))[0]
    high = overdrive_clocks(law, levels, law.samples(levels, 0.03, 0.09))[0]
    assert high / low == pytest.approx(np.exp(0.06 / (law.slope * law.ut)), rel=0.05)


# errors and bow

def test_endpoint_error_sign_follows_the_sample():
    levels = np.array([0.0, 1.0, 2.0])
    assert lag.endpoint_errors(levels, np.array([0.0, 0.6, 1.0]))[1] == pytest.approx(0.1)
    assert lag.endpoint_errors(levels, np.array([0.0, 0.4, 1.0]))[1] == pytest.approx(-0.1)


def test_sources_take_off_the_drained_charge():
    law = weak()
    held = np.full(4, 1.0)
    drain = 0.256
    assert law.sources(held, drain) == pytest.approx(1.0 - 0.001 * (np.arange(4) + 0.5))
    assert law.sources(held) == pytest.approx(held)


def test_chain_bow_peaks_at_mid_line():
    bow = lag.chain_bow(np.array([0.0, 0.5, 1.0]), 0.04)
    assert bow == pytest.approx([0.0, 0.01, 0.0])


# chain to the line

def chain_case(gain, bow):
    levels = np.linspace(0.83, 1.61, 8)
    held = 0.2 + 0.6 * ((levels - levels[0]) / 0.78) ** 1.1
    line = 0.9 + gain * held + lag.chain_bow(held, bow)
    return levels, held, line


@pytest.mark.parametrize("bow", [0.04, -0.04])
def test_fit_chain_recovers_gain_and_bow(bow):
    levels, held, line = chain_case(2.8, bow)
    chain, misfit = lag.fit_chain(levels, held, line)
    assert chain.gain == pytest.approx(2.8, rel=1e-9)
    assert chain.bow == pytest.approx(bow, rel=1e-9)
    assert misfit < 1e-12
    assert chain.errors(levels, held) == pytest.approx(lag.endpoint_errors(levels, line), abs=1e-12)
    assert chain.swing(held) == pytest.approx(line[-1] - line[0])


def test_fit_chain_misfit_is_the_largest_left():
    levels, held, line = chain_case(2.8, 0.04)
    line[3] += 0.002
    _, misfit = lag.fit_chain(levels, held, line)
    assert 0.001 < misfit < 0.002


def test_fit_chain_refuses_bad_input():
    levels, held, line = chain_case(2.8, 0.04)
    with pytest.raises(lag.LagError):
        lag.fit_chain(levels, held, line[:-1])
    with pytest.raises(lag.LagError):
        lag.fit_chain(levels, np.where(np.arange(8) < 7, held[0], held), line)
    line[2] = float("nan")
    with pytest.raises(lag.LagError):
        lag.fit_chain(levels, held, line)


# headroom

def headroom_case(currents):
    rise = np.linspace(0.0, 0.6, 256)
    return lag.Trace(held=0.15 + rise, current=currents, start=0.1)


def test_fit_headroom_recovers_ratio_droop_and_start():
    truth = lag.Headroom(start=3.2, ratio=2.9, droop=0.06)
    traces = [headroom_case(np.linspace(0.5, 4.0, 256)), headroom_case(np.geomspace(0.1, 20.0, 256))]
    headroom, misfit = lag.fit_headroom([(trace, truth.top(trace)) for trace in traces])
    assert headroom.ratio == pytest.approx(2.9)
    assert headroom.droop == pytest.approx(0.06)
    assert headroom.start == pytest.approx(3.2)
    assert misfit < 1e-12
    # at the last code: 3.2 - 2.9 (0.75 - 0.1) - 0.06 ln 20 - 0.75
    least = 3.2 - 2.9 * 0.65 - 0.06 * np.log(20.0) - 0.75
    assert headroom.least(traces[1], traces[1].held) == pytest.approx(least)
    assert headroom.lowered(0.6).least(traces[1], traces[1].held) == pytest.approx(least - 0.6)


def test_headroom_least_is_found_at_either_end():
    headroom = lag.Headroom(start=2.0, ratio=0.0, droop=0.0)
    trace = lag.Trace(held=np.zeros(3), current=np.ones(3), start=0.0)
    assert headroom.least(trace, np.array([0.5, 0.2, 0.1])) == pytest.approx(1.5)
    assert headroom.least(trace, np.array([0.1, 0.2, 0.5])) == pytest.approx(1.5)


def test_fit_headroom_refuses_bad_runs():
    trace = headroom_case(np.linspace(0.5, 4.0, 256))
    with pytest.raises(lag.LagError):
        lag.fit_headroom([])
    with pytest.raises(lag.LagError):
        lag.fit_headroom([(trace, np.full(255, 3.0))])
    with pytest.raises(lag.LagError):
        lag.fit_headroom([(trace, 3.0 + trace.held)])
    with pytest.raises(lag.LagError):
        lag.fit_headroom([(lag.Trace(trace.held, -trace.current, 0.1), 3.0 - trace.held)])


def test_trace_current_is_the_law_at_each_sample():
    law = weak()
    levels = 1.0 + 0.003 * np.arange(64)
    trace = law.trace(levels, 0.03, 0.06)
    q = (law.pinch_off(levels) - trace.held) / law.ut
    assert trace.current == pytest.approx(law.current(q), rel=1e-9)
    assert trace.held == pytest.approx(law.samples(levels, 0.03, 0.06))


# search

def test_best_takes_the_smallest_in_either_order():
    figures = {"a": 3.0, "b": 1.0, "c": None}
    assert lag.best(figures.get, ["a", "b", "c"]) == ("b", 1.0)
    assert lag.best(figures.get, ["c", "b", "a"]) == ("b", 1.0)
    with pytest.raises(lag.LagError):
        lag.best(figures.get, ["c"])


# fit

def test_fit_recovers_a_known_law():
    truth = lag.Law(threshold=0.55, slope=1.3, body=0.016, specific=0.07, ut=UT)
    gamma = 0.83 + 0.78 * (np.arange(256) / 255) ** 2.2
    linear = 0.83 + 0.78 * np.arange(256) / 255
    runs = [lag.Run(levels, 0.03, pedestal, truth.samples(levels, 0.03, pedestal))
            for levels, pedestal in ((gamma, 0.06), (linear, 0.0))]
    law, worst = lag.fit(runs, UT, guess=(0.5, 1.2, 0.0, 0.03))
    assert worst < 1e-5
    assert law.slope == pytest.approx(1.3, rel=1e-3)
    assert law.specific == pytest.approx(0.07, rel=1e-2)


# garbled input

def test_garbled_staircase_fails():
    law = weak()
    with pytest.raises(lag.LagError):
        law.samples([1.0, float("nan"), 1.1], 0.03, 0.06)
    with pytest.raises(lag.LagError):
        law.samples([1.0, 1.1], 0.03, 0.06)


def test_fit_refuses_mismatched_runs():
    levels = np.linspace(0.83, 1.61, 256)
    with pytest.raises(lag.LagError):
        lag.fit([lag.Run(levels, 0.03, 0.06, levels[:200])], UT)
    with pytest.raises(lag.LagError):
        lag.fit([], UT)


def test_endpoint_errors_need_a_span():
    with pytest.raises(lag.LagError):
        lag.endpoint_errors(np.array([0.0, 1.0, 2.0]), np.array([1.0, 1.0, 1.0]))

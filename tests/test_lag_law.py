"""Tests of the lag law's script on run folders written from a known law."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import lag_law  # noqa: E402
from khomet import lag, stimuli  # noqa: E402

TRUTH = {"tt": (0.553, 1.309, 0.016, 0.073), "slow_cold": (0.629, 1.313, 0.017, 0.055),
         "fast_hot": (0.462, 1.305, 0.015, 0.092), "tt_cold": (0.608, 1.311, 0.017, 0.061),
         "tt_hot": (0.485, 1.307, 0.016, 0.086), "slow_room": (0.6, 1.312, 0.017, 0.064),
         "slow_hot": (0.545, 1.33, 0.017, 0.067), "fast_cold": (0.54, 1.29, 0.016, 0.074),
         "fast_room": (0.5, 1.3, 0.016, 0.082)}
GAIN = 3.0
BOW = 0.04
HEADROOM = lag.Headroom(start=3.4, ratio=2.9, droop=0.06)


def truth(corner):
    return lag.Law(*TRUTH[corner], lag.thermal_voltage(lag_law.condition(corner)[1]))


def write_run(folder, source, top):
    folder.mkdir(parents=True)
    rows = [f"s_{clock} = {value:.9e}" for clock, value in enumerate(source)]
    rows += [f"t_{clock} = {value:.9e}" for clock, value in enumerate(top)]
    (folder / "run.log").write_text("\n".join(rows) + "\n")


def write_lines(folder, bench, held):
    folder.mkdir(parents=True)
    codes = lag_law.bench_codes(bench)
    line = 0.9 + GAIN * held[codes] + lag.chain_bow(held[codes], BOW)
    (folder / "post.log").write_text("".join(f"code_{code}_line_v = {level:.9f}\n" for code, level in zip(codes, line)))


def write_corner(spec, crossing, corner):
    law = truth(corner)
    folder, celsius, _ = lag_law.condition(corner)
    for bench, stair in lag_law.FITTED.items():
        trace = law.trace(lag_law.levels_of(stair, celsius), stair.first_step, stair.pedestal_at(celsius))
        write_run(spec / bench / folder, trace.held, HEADROOM.top(trace))

    stair = stimuli.GAMMA
    drain = stair.drain_at(celsius) / lag_law.DRAIN_UNITS
    trace = law.trace(lag_law.levels_of(stair, celsius), stair.first_step, stair.pedestal_at(celsius), drain)
    source = law.sources(trace.held, drain)
    write_run(spec / "lag_gamma" / folder, source, HEADROOM.top(trace))
    lowered = HEADROOM.lowered(lag_law.SUPPLIES["fast_hot"] - lag_law.LOW_VDD)
    if corner == lag_law.CROSSING_CORNER:
        write_run(crossing / "lag_gamma" / lag_law.CROSSING_FOLDER, source, lowered.top(trace))
    write_lines(spec / "conv_gamma" / folder, "conv_gamma", trace.held)

    linear = law.trace(lag_law.levels_of(stimuli.LINEAR, celsius), stimuli.LINEAR.first_step,
                       stimuli.LINEAR.pedestal_at(celsius))
    write_lines(spec / "conv_linear" / folder, "conv_linear", linear.held)
    if corner == lag_law.CROSSING_CORNER:
        least = np.min(lowered.top(linear) - linear.held)
        folder = spec / "conv_linear" / lag_law.CROSSING_FOLDER
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"t_minus_s_min_v     =  {least:.6e} at=  3.7e-05\n")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("lag")
    spec, crossing, pairings = root / "spec", root / "crossing", root / "pairings"
    for corner in lag_law.CORNERS:
        write_corner(spec, crossing, corner)
    for name in lag_law.PAIRINGS:
        write_corner(pairings, crossing, name)
    return spec, crossing, pairings


@pytest.fixture
def coarse(monkeypatch):
    monkeypatch.setattr(lag_law, "PEDESTALS", np.arange(0.0, 0.21, 0.05))
    monkeypatch.setattr(lag_law, "DRAINS", np.arange(0.0, 2.1, 0.5))
    monkeypatch.setattr(lag_law, "SPANS", np.array([0.72, 0.8]))
    monkeypatch.setattr(lag_law, "FINE_STEPS", 1)
    monkeypatch.setattr(lag_law, "REFINEMENTS", 1)


def test_known_law_is_recovered(runs):
    corner = lag_law.Corner(runs[0], "tt")
    assert corner.law.slope == pytest.approx(TRUTH["tt"][1], rel=1e-3)
    assert corner.law_misfit < 1e-5
    assert corner.chain.gain == pytest.approx(GAIN, rel=1e-3)
    assert corner.chain.bow == pytest.approx(BOW, rel=1e-2)
    assert corner.headroom.ratio == pytest.approx(HEADROOM.ratio, rel=1e-3)
    assert corner.headroom.droop == pytest.approx(HEADROOM.droop, rel=1e-2)
    assert corner.headroom_misfit < 1e-4


def test_known_law_is_recovered_at_the_ends_of_tt(runs):
    assert lag_law.condition("tt_hot") == ("tt_temp_85.0", 85.0, 3.3)
    corner = lag_law.Corner(runs[2], "tt_cold")
    assert (corner.folder, corner.celsius) == ("tt_temp_-20.0", -20.0)
    assert corner.law.threshold == pytest.approx(TRUTH["tt_cold"][0], abs=1e-4)
    assert corner.law.ut == pytest.approx(lag.thermal_voltage(-20.0))
    assert lag_law.Corner(runs[2], "tt_hot").law.specific == pytest.approx(TRUTH["tt_hot"][3], rel=1e-3)


def test_held_out_runs_agree_with_a_true_law(runs):
    spec, crossing, _ = runs
    corner = lag_law.Corner(spec, "fast_hot")
    out = lag_law.held_out(corner, crossing)
    assert out["s_misfit"] < 1e-4
    assert out["line_misfit"] < 1e-4
    assert out["worst"][1] == out["worst_measured"][1]
    assert out["swing"] == pytest.approx(out["swing_measured"], rel=1e-3)
    assert out["headroom"] == pytest.approx(out["headroom_measured"], abs=2e-4)
    assert out["crossing_headroom"] == pytest.approx(out["crossing_headroom_measured"], abs=2e-4)
    assert out["crossing_headroom"] == pytest.approx(out["headroom"] - 0.6, abs=1e-9)
    assert out["linear_headroom"] == pytest.approx(out["linear_headroom_measured"], abs=1e-6)


def test_search_holds_the_headroom(runs, coarse):
    spec = runs[0]
    corner = lag_law.Corner(spec, "tt")
    hot = lag_law.Corner(spec, "fast_hot")
    alone = lag_law.search([corner], hot, [0.0])
    drained = lag_law.search([corner], hot, lag_law.DRAINS)
    assert alone["stair"].drain == 0.0
    assert drained["headroom"] >= lag_law.LEAST_HEADROOM
    assert lag_law.LEAST_SWING <= drained["corners"]["tt"]["swing"] <= lag_law.LARGEST_SWING
    assert drained["corners"]["tt"]["headroom"] >= lag_law.LEAST_HEADROOM
    assert abs(drained["corners"]["tt"]["worst"][0]) <= abs(alone["corners"]["tt"]["worst"][0])
    both = lag_law.search([corner, hot], hot, [0.0])
    assert max(abs(both["corners"][name]["worst"][0]) for name in ("tt", "fast_hot")) >= abs(alone["corners"]["tt"]["worst"][0])


def test_through_gives_the_three_values_back():
    tc1, tc2 = lag_law.through({-20.0: 0.15, 27.0: 0.18, 85.0: 0.19})
    stair = stimuli.Staircase(pedestal=0.18, pedestal_tc=(tc1, tc2))
    assert [stair.pedestal_at(celsius) for celsius in (-20.0, 27.0, 85.0)] == pytest.approx([0.15, 0.18, 0.19])
    assert tc1 > 0 and tc2 < 0
    with pytest.raises(lag_law.LawError):
        lag_law.through({-20.0: 0.1, 27.0: 0.0, 85.0: 0.1})


def test_following_design_meets_each_temperature_design(runs, coarse):
    spec, crossing, pairings = runs
    conditions = [lag_law.Corner(spec, name) for name in lag_law.CORNERS]
    conditions += [lag_law.Corner(pairings, name) for name in lag_law.PAIRINGS]
    hot = conditions[2]
    found, following = lag_law.following_search(conditions, hot)
    assert sorted(found) == [-20.0, 27.0, 85.0]
    assert found[85.0]["headroom"] >= lag_law.LEAST_HEADROOM and found[-20.0]["headroom"] is None
    stair = following["stair"]
    for celsius, result in found.items():
        assert stair.span_at(celsius) == pytest.approx(result["stair"].span)
        assert stair.drain_at(celsius) == pytest.approx(result["stair"].drain)
        for name, figures in result["corners"].items():
            assert following["corners"][name]["worst"][0] == pytest.approx(figures["worst"][0], abs=1e-6)
            assert following["corners"][name]["swing"] >= lag_law.LEAST_SWING + lag_law.SWING_MARGIN
            assert following["corners"][name]["headroom"] >= lag_law.LEAST_HEADROOM
    assert following["headroom"] == pytest.approx(found[85.0]["headroom"], abs=1e-9)
    for result in found.values():
        for value, step in zip((result["stair"].pedestal, result["stair"].drain, result["stair"].span), lag_law.ROUNDING):
            assert value / step == pytest.approx(round(value / step), abs=1e-6)


def test_search_refuses_every_design_above_the_largest_swing(runs, coarse, monkeypatch):
    corner = lag_law.Corner(runs[0], "tt")
    monkeypatch.setattr(lag_law, "LARGEST_SWING", 1.0)
    with pytest.raises(lag.LagError):
        lag_law.search([corner], None, lag_law.DRAINS)


def test_report_names_in_and_out_of_sample(runs, coarse):
    text = lag_law.report(*runs)
    assert text.count("in sample:") == 9
    assert text.count("out of sample:") == 9
    assert text.count("best pedestal alone") == 10 and text.count("best pedestal and drain") == 10
    assert "one design for every corner and pairing" in text
    assert text.count("  at ") == 6 and "the staircase: pedestal" in text
    assert "fitted to its corner alone" in text


def test_corner_fits_judge_every_process_of_their_temperature(runs, coarse):
    spec, _, pairings = runs
    conditions = [lag_law.Corner(spec, name) for name in lag_law.CORNERS]
    conditions += [lag_law.Corner(pairings, name) for name in lag_law.PAIRINGS]
    fits = lag_law.corner_fits(conditions, conditions[2])
    assert list(fits) == [-20.0, 27.0, 85.0]
    group, result = fits[85.0]
    assert sorted(result["corners"]) == ["fast_hot", "slow_hot", "tt_hot"] == sorted(corner.name for corner in group)
    assert result["headroom"] >= lag_law.LEAST_HEADROOM and fits[27.0][1]["headroom"] is None


def test_missing_run_fails(runs, tmp_path, coarse):
    spec, crossing, pairings = runs
    assert lag_law.main([str(spec), str(tmp_path / "nothing"), str(pairings)]) == 1
    assert lag_law.main([str(spec), str(crossing), str(tmp_path / "nothing")]) == 1


def test_garbled_reading_fails(runs, tmp_path):
    spec = runs[0]
    folder = tmp_path / "spec"
    for corner in lag_law.CORNERS:
        for bench in lag_law.FITTED:
            source = spec / bench / corner / "run.log"
            target = folder / bench / corner / "run.log"
            target.parent.mkdir(parents=True)
            target.write_text(source.read_text().replace("s_100 = ", "s_100 = nan "))
    with pytest.raises(lag_law.measure.MeasureError):
        lag_law.Corner(folder, "tt")


def test_least_reading_takes_the_value_before_its_place(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_minus_s_min_v     =  2.776975e-01 at=  3.775295e-05\ns0_v = 0.1\n")
    assert lag_law.least_reading(log, "t_minus_s_min_v") == pytest.approx(0.2776975)
    with pytest.raises(lag_law.measure.MeasureError):
        lag_law.least_reading(log, "b0_v")
    log.write_text("t_minus_s_min_v     =  failed at=  3.775295e-05\n")
    with pytest.raises(lag_law.measure.MeasureError):
        lag_law.least_reading(log, "t_minus_s_min_v")


def test_worst_keeps_its_sign_and_code_in_either_order():
    assert lag_law.worst_at(np.array([0.01, -0.03]), [36, 146]) == (-0.03, 146)
    assert lag_law.worst_at(np.array([-0.03, 0.01]), [146, 36]) == (-0.03, 146)
    assert lag_law.worst_at(np.array([0.02, 0.05, -0.04]), [0, 36, 73]) == (0.05, 36)

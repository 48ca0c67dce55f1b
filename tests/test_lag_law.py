"""Tests of the lag law's script on run folders written from a known law."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import lag_law  # noqa: E402
from khomet import lag, stimuli  # noqa: E402

TRUTH = {"tt": (0.553, 1.309, 0.016, 0.073), "slow_cold": (0.629, 1.313, 0.017, 0.055),
         "fast_hot": (0.462, 1.305, 0.015, 0.092)}
GAIN = 3.0
BOW = 0.04
HEADROOM = lag.Headroom(start=3.4, ratio=2.9, droop=0.06)


def truth(corner):
    return lag.Law(*TRUTH[corner], lag.thermal_voltage(lag_law.CORNERS[corner]))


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
    celsius = lag_law.CORNERS[corner]
    for bench, stair in lag_law.FITTED.items():
        trace = law.trace(lag_law.levels_of(stair), stair.first_step, stair.pedestal_at(celsius))
        write_run(spec / bench / corner, trace.held, HEADROOM.top(trace))

    stair, pedestal, drain = lag_law.gamma_design(stimuli.GAMMA.pedestal, stimuli.GAMMA.drain, stimuli.GAMMA.span,
                                                  celsius)
    trace = law.trace(lag_law.levels_of(stair), stair.first_step, pedestal, drain)
    source = law.sources(trace.held, drain)
    write_run(spec / "lag_gamma" / corner, source, HEADROOM.top(trace))
    lowered = HEADROOM.lowered(lag_law.CORNER_VDD - lag_law.CROSSING_VDD)
    if corner == lag_law.CROSSING_CORNER:
        write_run(crossing / "lag_gamma" / lag_law.CROSSING_FOLDER, source, lowered.top(trace))
    write_lines(spec / "conv_gamma" / corner, "conv_gamma", trace.held)

    linear = law.trace(lag_law.levels_of(stimuli.LINEAR), stimuli.LINEAR.first_step, stimuli.LINEAR.pedestal_at(celsius))
    write_lines(spec / "conv_linear" / corner, "conv_linear", linear.held)
    if corner == lag_law.CROSSING_CORNER:
        least = np.min(lowered.top(linear) - linear.held)
        folder = spec / "conv_linear" / lag_law.CROSSING_FOLDER
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"t_minus_s_min_v     =  {least:.6e} at=  3.7e-05\n")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("lag")
    spec, crossing = root / "spec", root / "crossing"
    for corner in lag_law.CORNERS:
        write_corner(spec, crossing, corner)
    return spec, crossing


@pytest.fixture
def coarse(monkeypatch):
    monkeypatch.setattr(lag_law, "PEDESTALS", np.arange(0.0, 0.21, 0.05))
    monkeypatch.setattr(lag_law, "DRAINS", np.arange(0.0, 2.1, 0.5))
    monkeypatch.setattr(lag_law, "SPANS", np.array([0.72, 0.8]))
    monkeypatch.setattr(lag_law, "FINE_STEPS", 1)


def test_known_law_is_recovered(runs):
    corner = lag_law.Corner(runs[0], "tt")
    assert corner.law.slope == pytest.approx(TRUTH["tt"][1], rel=1e-3)
    assert corner.law_misfit < 1e-5
    assert corner.chain.gain == pytest.approx(GAIN, rel=1e-3)
    assert corner.chain.bow == pytest.approx(BOW, rel=1e-2)
    assert corner.headroom.ratio == pytest.approx(HEADROOM.ratio, rel=1e-3)
    assert corner.headroom.droop == pytest.approx(HEADROOM.droop, rel=1e-2)
    assert corner.headroom_misfit < 1e-4


def test_held_out_runs_agree_with_a_true_law(runs):
    spec, crossing = runs
    corner = lag_law.Corner(spec, "fast_hot")
    out = lag_law.held_out(corner, spec, crossing)
    assert out["s_misfit"] < 1e-4
    assert out["line_misfit"] < 1e-4
    assert out["worst"][1] == out["worst_measured"][1]
    assert out["swing"] == pytest.approx(out["swing_measured"], rel=1e-3)
    assert out["headroom"] == pytest.approx(out["headroom_measured"], abs=2e-4)
    assert out["crossing_headroom"] == pytest.approx(out["crossing_headroom_measured"], abs=2e-4)
    assert out["crossing_headroom"] == pytest.approx(out["headroom"] - 0.6, abs=1e-9)
    assert out["linear_headroom"] == pytest.approx(out["linear_headroom_measured"], abs=1e-6)


def test_search_holds_the_headroom(runs, coarse):
    spec, _ = runs
    corner = lag_law.Corner(spec, "tt")
    hot = lag_law.Corner(spec, "fast_hot")
    alone = lag_law.search([corner], hot, [0.0])
    drained = lag_law.search([corner], hot, lag_law.DRAINS)
    assert alone["drain"] == 0.0
    assert drained["headroom"] >= lag_law.LEAST_HEADROOM
    assert drained["corners"]["tt"]["swing"] >= lag_law.LEAST_SWING
    assert abs(drained["corners"]["tt"]["worst"][0]) <= abs(alone["corners"]["tt"]["worst"][0])
    both = lag_law.search([corner, hot], hot, [0.0])
    assert max(abs(both["corners"][name]["worst"][0]) for name in ("tt", "fast_hot")) >= abs(alone["corners"]["tt"]["worst"][0])


def test_report_names_in_and_out_of_sample(runs, coarse):
    text = lag_law.report(*runs)
    assert text.count("in sample:") == 3
    assert text.count("out of sample:") == 3
    assert text.count("best pedestal alone") == 4 and text.count("best pedestal and drain") == 4
    assert "one design for every corner" in text


def test_missing_run_fails(runs, tmp_path, coarse):
    spec, crossing = runs
    assert lag_law.main([str(spec), str(tmp_path / "nothing")]) == 1


def test_garbled_reading_fails(runs, tmp_path):
    spec, _ = runs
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

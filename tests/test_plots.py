"""Tests of the readers and figures of scripts/plots.py."""

import re
from pathlib import Path

import numpy as np
import pytest
from conftest import ROOT, load_script
from PIL import Image

from khomet import measure

plots = load_script("scripts/plots.py", "khomet_plots")

CASES = Path(__file__).resolve().parent / "cases" / "plots"
STAND_IN = "# stand-in record for tests, not a result of the error model, written as if at 1a2b3c4"


def record_text(offset=1.0, bow_mv=0.0):
    """A straight 6.25 mV a code record with a sine bow, as the model writes its records."""
    codes = np.arange(256)
    error = bow_mv * np.sin(np.pi * codes / 255)
    line = offset + 0.00625 * codes + error / 1e3
    dnl = np.concatenate([[0.0], np.diff(error) / 6.25])
    rows = [f"{code},{0.83 + code * 0.003:.6f},{level:.6f},{err:.3f},{step:.4f}"
            for code, level, err, step in zip(codes, line, error, dnl)]
    return "\n".join([STAND_IN, "# second comment line", plots.HEADER] + rows) + "\n"


def post_text(bench, offset=1.0):
    rows = ["# stand-in post.log for tests"]
    for code in plots.bench_codes(bench):
        rows += [f"code_{code}_line_v = {offset + 0.00625 * code:.6f}", f"code_{code}_error_mv = {code / 100:.3f}"]
    return "\n".join(rows) + "\n"


@pytest.fixture
def conversions(tmp_path):
    records, spec = tmp_path / "records", tmp_path / "spec"
    records.mkdir()
    for number, corner in enumerate(plots.CORNERS):
        for law, bench in plots.BENCHES.items():
            (records / f"model_{law}_{corner}.csv").write_text(record_text(1.0 + 0.02 * number, 3.0 - number))
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(post_text(bench, 1.0 + 0.02 * number))
    return records, spec


def raw_bytes(vectors, points=None, flags="real"):
    names = list(vectors)
    points = len(vectors[names[0]]) if points is None else points
    head = ["Title: stand-in raw for tests", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    return ("\n".join(head) + "\nBinary:\n").encode() + data.tobytes()


# model records

def test_record_known_values():
    record = plots.parse_record(record_text(bow_mv=2.0))
    assert set(record) == {"code", "stair_v", "line_v", "error_mv", "dnl_lsb"}
    assert len(record["code"]) == 256
    assert record["line_v"][36] == pytest.approx(1.0 + 0.225 + 2e-3 * np.sin(np.pi * 36 / 255), abs=1e-6)
    assert record["error_mv"][128] == pytest.approx(2.0 * np.sin(np.pi * 128 / 255), abs=1e-3)
    assert record["dnl_lsb"][0] == 0.0
    assert record["stair_v"][255] == pytest.approx(0.83 + 0.765)


def test_record_from_folder(conversions):
    records, _ = conversions
    assert plots.read_record(records, "linear", "fast_hot")["line_v"][0] == pytest.approx(1.04)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_record(tmp_path, "gamma", "tt")


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: [lines[0], "code,line_v,stair_v,error_mv,dnl_lsb"] + lines[2:],
    lambda lines: lines[:39] + ["37,0.941,1.23125,0.0x,0.0"] + lines[40:],
    lambda lines: lines[:39] + ["37,0.941,1.23125,0.0"] + lines[40:],
    lambda lines: lines[:39] + ["37,0.941,nan,0.0,0.0"] + lines[40:],
    lambda lines: lines[:39] + [""] + lines[40:],
    lambda lines: lines[:39] + lines[40:],
    lambda lines: lines[:-1],
    lambda lines: lines + ["256,1.6,2.6,0.0,0.0"],
])
def test_garbled_record_fails(change):
    lines = record_text().splitlines()
    lines = [line for line in lines if line != "# second comment line"]
    with pytest.raises(plots.PlotError):
        plots.parse_record("\n".join(change(lines)) + "\n")


# transistor points

def test_points_known_values():
    codes, levels, errors = plots.read_points(CASES / "spec", "conv_gamma", "tt")
    assert list(codes) == [0, 36, 73, 109, 146, 182, 219, 255]
    assert levels[1] == pytest.approx(1.071948)
    assert errors[4] == pytest.approx(-30.166)


def test_linear_points_take_each_code_once(conversions):
    _, spec = conversions
    codes, levels, _ = plots.read_points(spec, "conv_linear", "tt")
    assert list(codes) == [0, 7, 36, 73, 146, 219, 255]
    assert levels[2] == pytest.approx(1.225)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_points(tmp_path, "conv_gamma", "tt")


@pytest.mark.parametrize("line", ["code_36_error_mv = 22.7x1", "code_36_error_mv 22.761", "code_36_error_mv = nan", ""])
def test_garbled_post_log_fails(tmp_path, line):
    text = (CASES / "spec/conv_gamma/tt/post.log").read_text().replace("code_36_error_mv = 22.761", line)
    folder = tmp_path / "conv_gamma" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        plots.read_points(tmp_path, "conv_gamma", "tt")


def test_command_fails_with_a_message_on_a_missing_corner(conversions, tmp_path, capsys):
    records, spec = conversions
    (spec / "conv_gamma" / "fast_hot" / "post.log").unlink()
    assert plots.main(["transfer", str(records), str(spec), str(tmp_path / "transfer.png"),
                       "--spec-run", "CI run of commit 5e6f7a8"]) == 1
    assert "fast_hot" in capsys.readouterr().err
    assert not (tmp_path / "transfer.png").exists()


# line waveforms

def test_drive_window_matches_the_stimulus():
    text = (ROOT / "benches/stimuli/conv_gamma.inc").read_text()
    read = float(re.search(r"^\.param t_level=(\S+)$", text, re.M)[1])
    window = plots.drive_window()
    assert window["read"] == pytest.approx(read, abs=1e-12)
    assert window["switch_opens"] - window["switch_closes"] == pytest.approx(32 * 64e-9)
    assert window["precharge"][0] - window["switch_closes"] == pytest.approx(32e-9)


def test_raw_known_values(tmp_path):
    path = tmp_path / "lines.raw"
    path.write_bytes(raw_bytes({"time": [0.0, 1e-9, 2e-9], "v(line0)": [0.0, 0.5, 1.0], "line1": [3.3, 3.2, 3.1]}))
    time, lines = plots.read_lines(path, 2)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(lines[0]) == [0.0, 0.5, 1.0]
    assert list(lines[1]) == [3.3, 3.2, 3.1]


@pytest.mark.parametrize("data", [
    raw_bytes({"time": [0.0, 1.0], "v(line0)": [0.0, 0.5]}, points=3),
    raw_bytes({"time": [0.0, 1.0], "v(line0)": [0.0, 0.5]}, flags="complex"),
    raw_bytes({"time": [0.0, 1.0], "v(line0)": [0.0, 0.5]})[:-4],
    b"Title: text raw\nValues:\n0 0.0\n",
])
def test_garbled_raw_fails(tmp_path, data):
    path = tmp_path / "lines.raw"
    path.write_bytes(data)
    with pytest.raises(plots.PlotError):
        plots.read_lines(path, 1)


def test_raw_without_a_line_fails(tmp_path):
    path = tmp_path / "lines.raw"
    path.write_bytes(raw_bytes({"time": [0.0, 1.0], "v(line0)": [0.0, 0.5]}))
    with pytest.raises(plots.PlotError, match="line1"):
        plots.read_lines(path, 2)


def test_rerun_without_a_deck_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="run.sp"):
        plots.rerun(tmp_path, tmp_path / "work" / "lines.raw")


def settled_lines(window, levels):
    time = np.linspace(window["switch_closes"] - 1e-6, window["read"] + 1e-6, 2000)
    after = np.clip(time - window["precharge"][1], 0.0, None)
    return time, [level + (3.3 - level) * np.exp(-after / 100e-9) for level in levels]


def test_levels_off_the_run_fail():
    window = plots.drive_window()
    time, lines = settled_lines(window, [1.0, 2.0])
    plots.check_levels(time, lines, window, [1.0, 2.0], "test")
    with pytest.raises(plots.PlotError, match="line1"):
        plots.check_levels(time, lines, window, [1.0, 2.0005], "test")
    with pytest.raises(plots.PlotError, match="before the reading"):
        plots.check_levels(time[:1000], [line[:1000] for line in lines], window, [1.0, 2.0], "test")


# figures

def is_png(path):
    return path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_transfer_and_inl_dnl_write_pngs_that_name_their_runs_and_no_folder(conversions, tmp_path):
    records, spec = conversions
    for command, name in (("transfer", "transfer.png"), ("inl-dnl", "inl_dnl.png")):
        assert plots.main([command, str(records), str(spec), str(tmp_path / name),
                           "--spec-run", "CI run of commit 5e6f7a8"]) == 0
        assert is_png(tmp_path / name)
        comment = Image.open(tmp_path / name).info["Comment"]
        assert comment == ("Generated by scripts/plots.py from model: make model at 1a2b3c4; "
                           "transistors: CI run of commit 5e6f7a8")
        assert str(tmp_path) not in comment


def test_records_run_names_each_commit_once(conversions):
    records, _ = conversions
    assert plots.records_run(records, ["gamma"]) == "make model at 1a2b3c4"
    path = records / "model_linear_fast_hot.csv"
    path.write_text(path.read_text().replace("at 1a2b3c4", "at 9d8c7b6-dirty", 1))
    assert plots.records_run(records, ["gamma", "linear"]) == "make model at 1a2b3c4 and 9d8c7b6-dirty"


def test_records_run_refuses_a_record_that_names_no_commit(conversions):
    records, _ = conversions
    path = records / "model_gamma_slow_cold.csv"
    path.write_text(path.read_text().replace(", written as if at 1a2b3c4", "", 1))
    with pytest.raises(plots.PlotError, match="names no commit"):
        plots.records_run(records, ["gamma"])


def test_given_records_run_stands_for_the_header(conversions):
    records, _ = conversions
    assert plots.run_names(records, ["gamma"], "make model at 0f0f0f0", "CI run of commit 5e6f7a8") == (
        "model: make model at 0f0f0f0; transistors: CI run of commit 5e6f7a8")


def test_plot_without_the_spec_run_fails(conversions, tmp_path, capsys):
    records, spec = conversions
    assert plots.main(["transfer", str(records), str(spec), str(tmp_path / "transfer.png")]) == 1
    assert "--spec-run" in capsys.readouterr().err
    assert not (tmp_path / "transfer.png").exists()


def test_settling_writes_a_png(tmp_path):
    window = plots.drive_window()
    codes = [0, 36, 73, 109, 146, 182, 219, 255]
    time, lines = settled_lines(window, [1.0 + 0.00625 * code for code in codes])
    plots.plot_settling(time, lines, codes, window, tmp_path / "settling.png")
    assert is_png(tmp_path / "settling.png")


def test_settling_without_a_run_name_fails(tmp_path, capsys):
    assert plots.main(["settling", str(tmp_path), str(tmp_path / "lines.raw"), str(tmp_path / "settling.png")]) == 1
    assert "--run-name" in capsys.readouterr().err
    assert not (tmp_path / "settling.png").exists()

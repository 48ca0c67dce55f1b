#!/usr/bin/env python3
"""Datasheet plots of the conversion, from the error model's records and the transistor runs."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from khomet import measure, stimuli, timing  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
BENCHES = {"gamma": "conv_gamma", "linear": "conv_linear"}
TITLES = {"gamma": "gamma 2.2", "linear": "linear"}
HEADER = "code,stair_v,line_v,error_mv,dnl_lsb"
CODES = 256
LSB_MV = 6.25
FIGURE_INCHES = (7.0, 4.5)
DPI = 100

# phase clocks of the controller (Khomet design, section Timing)
SWITCH_CLOSES = 259
PRECHARGE = (259.5, 262.5)
SINK_ON = 263
SWITCH_OPENS = 291
# the plot shows this much before the switch closes and after the reading
MARGIN_US = 0.1
# the rerun must give back the levels that the run printed to 1 uV
RERUN_TOLERANCE_V = 1e-4

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


class PlotError(Exception):
    pass


# model records

def parse_record(text, source="record"):
    """Columns of a model record by name.

    A record has comment lines first, then the header and one row for each code from 0 to 255 in order.
    """
    lines = text.splitlines()
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == 0:
        raise PlotError(f"{source}: no comment line says what wrote the record")
    if start == len(lines) or lines[start].strip() != HEADER:
        raise PlotError(f"{source}: line {start + 1} is not the header {HEADER}")

    names = HEADER.split(",")
    rows = []
    for number, line in enumerate(lines[start + 1:], start + 2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{source}: line {number} is not {len(names)} finite numbers: {line!r}")
        if values[0] != len(rows):
            raise PlotError(f"{source}: line {number} gives code {fields[0]} where code {len(rows)} belongs")
        rows.append(values)
    if len(rows) != CODES:
        raise PlotError(f"{source}: {len(rows)} codes where {CODES} belong")
    return dict(zip(names, np.array(rows).T))


def read_record(folder, law, corner):
    path = Path(folder) / f"model_{law}_{corner}.csv"
    return parse_record(path.read_text(), str(path))


COMMIT = re.compile(r"\bat ([0-9a-f]{7,40}(?:-dirty)?)\s*$")


def records_run(folder, laws):
    """The run that wrote the records, from the commit that the first line of each names."""
    commits = []
    for law in laws:
        for corner in CORNERS:
            path = Path(folder) / f"model_{law}_{corner}.csv"
            first = path.read_text().split("\n", 1)[0]
            match = COMMIT.search(first)
            if not match:
                raise PlotError(f"{path}: the first line names no commit: {first!r}")
            commits.append(match[1])
    return "make model at " + " and ".join(dict.fromkeys(commits))


# transistor points

def bench_codes(bench):
    """The codes that a conversion bench converts, each once."""
    return sorted(set(stimuli.STIMULI[bench].codes[-1]))


def read_points(spec, bench, corner):
    """Codes, line levels (V) and errors (mV) of one bench at one corner, from its post.log."""
    codes = bench_codes(bench)
    names = [f"code_{code}_{kind}" for code in codes for kind in ("line_v", "error_mv")]
    values = measure.read_values(Path(spec) / bench / corner / "post.log", names)
    return np.array(codes), np.array(values[0::2]), np.array(values[1::2])


def read_conversions(records, spec, laws):
    models = {law: {corner: read_record(records, law, corner) for corner in CORNERS} for law in laws}
    points = {law: {corner: read_points(spec, BENCHES[law], corner) for corner in CORNERS} for law in laws}
    return models, points


def required_run(name, what, option, variable):
    """A run's name that the caller must give, stripped."""
    if not name.strip():
        raise PlotError(f'name {what}, as {option} "CI run of commit 1a2b3c4" ({variable} for make plots)')
    return name.strip()


def run_names(records, laws, records_given, spec_given):
    """The caption that names the runs behind a plot, and never a folder."""
    spec = required_run(spec_given, "the run of the spec folder", "--spec-run", "PLOT_SPEC_RUN")
    model = records_given.strip() or records_run(records, laws)
    return f"model: {model}; transistors: {spec}"


# figures

def save(figure, png, sources, caption=""):
    """Write a figure as a PNG of 256 colours, which keeps a dense curve under 80 KB."""
    if caption:
        figure.supxlabel(caption, fontsize=7, color="dimgrey")
    figure.set_dpi(DPI)
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB").quantize(colors=256)
    plt.close(figure)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"Generated by scripts/plots.py from {sources}")
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    image.save(png, optimize=True, pnginfo=info)


def corner_legend(axis, **placement):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles.append(Line2D([], [], color="grey", marker="o", markerfacecolor="none", linestyle="none",
                          label="transistors"))
    axis.legend(handles=handles, fontsize=8, **placement)


def code_axis(axis):
    axis.set_xlim(0, CODES - 1)
    axis.set_xticks([0, 64, 128, 192, 255])
    axis.grid(alpha=0.3)


def plot_transfer(models, points, png, sources=""):
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_INCHES, sharey=True, layout="constrained")
    for axis, law in zip(axes, BENCHES):
        for corner in CORNERS:
            record = models[law][corner]
            axis.plot(record["code"], record["line_v"], color=COLOURS[corner], linewidth=1.0)
            codes, levels, _ = points[law][corner]
            axis.plot(codes, levels, "o", color=COLOURS[corner], markerfacecolor="none", markersize=5)
        axis.set_title(TITLES[law], fontsize=10)
        axis.set_xlabel("code")
        code_axis(axis)
    axes[0].set_ylabel("line level (V)")
    corner_legend(axes[0], loc="upper left")
    save(figure, png, sources, caption=sources)


def plot_inl_dnl(models, points, png, sources=""):
    figure, (inl, dnl) = plt.subplots(2, 1, figsize=FIGURE_INCHES, sharex=True, layout="constrained")
    for corner in CORNERS:
        record = models[corner]
        inl.plot(record["code"], record["error_mv"], color=COLOURS[corner], linewidth=1.0)
        codes, _, errors = points[corner]
        inl.plot(codes, errors, "o", color=COLOURS[corner], markerfacecolor="none", markersize=5)
        dnl.plot(record["code"], record["dnl_lsb"], color=COLOURS[corner], linewidth=0.8)
    inl.set_title("gamma 2.2, after endpoint gain and offset correction", fontsize=10)
    inl.set_ylabel("INL (mV)")
    dnl.set_ylabel(f"DNL (LSB, {LSB_MV} mV)")
    dnl.set_xlabel("code")
    for axis in (inl, dnl):
        code_axis(axis)
        axis.axhline(0.0, color="grey", linewidth=0.5)
    corner_legend(inl, loc="best")
    save(figure, png, sources, caption=sources)


# line waveforms

def drive_window(bench="conv_gamma"):
    """Times in seconds of the driven line's phases in a conversion run."""
    stimulus = stimuli.STIMULI[bench]
    line, clock, offset_ns = stimulus.marks["t_level"]
    timeline = timing.Timeline(stimulus.pauses)

    def at(clocks):
        whole = math.floor(clocks)
        return (timeline.clock_start(line, whole) + (clocks - whole) * timing.CLOCK_NS) * 1e-9

    return {"switch_closes": at(SWITCH_CLOSES), "precharge": (at(PRECHARGE[0]), at(PRECHARGE[1])),
            "sink_on": at(SINK_ON), "switch_opens": at(SWITCH_OPENS),
            "read": (timeline.clock_start(line, clock) + offset_ns) * 1e-9}


def rerun(run, raw, ngspice="ngspice"):
    """Run a signoff run folder's deck again beside raw, with every saved vector written to raw."""
    run, raw = Path(run), Path(raw).resolve()
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise PlotError(f"{run}: no {name}")
    if not KIT_SPICEINIT.is_file():
        raise PlotError(f"no kit .spiceinit at {KIT_SPICEINIT}")

    # the run folder may be another tree's or read-only, so the deck runs from a copy
    work = raw.parent
    work.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copyfile(run / name, work / name)
    (work / ".spiceinit").write_text(KIT_SPICEINIT.read_text() + "\nset num_threads=1\n")

    # ngspice writes the raw file as it runs, so it goes under another name until the run has ended
    partial = raw.with_name(raw.name + ".part")
    partial.unlink(missing_ok=True)
    log = work / "lines.log"
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        result = subprocess.run([ngspice, "-b", "-r", str(partial), "run.sp"], cwd=work, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not partial.is_file():
        raise PlotError(f"ngspice ended with {result.returncode} on {work / 'run.sp'}, see {log}")
    partial.replace(raw)


def vector_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def parse_raw(data, source="raw"):
    """Vectors by name (node names without v()) of an ngspice binary raw file of one real analysis."""
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise PlotError(f"{source}: not a binary raw file")
    lines = head.decode("latin-1").splitlines()
    fields = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        if key == "Variables":
            variables = lines[number + 1:]
            break
    else:
        raise PlotError(f"{source}: the header lists no variables")
    if fields.get("Flags") != "real":
        raise PlotError(f"{source}: flags {fields.get('Flags')!r}, only real data is read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise PlotError(f"{source}: no readable variable or point count") from None
    names = [vector_name(line.split()[1]) for line in variables if len(line.split()) >= 3]
    if len(names) != count:
        raise PlotError(f"{source}: {len(names)} variables listed where the header counts {count}")
    if len(body) != count * points * 8:
        raise PlotError(f"{source}: {len(body)} bytes of data where {count} vectors of {points} points take {count * points * 8}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def read_lines(raw, columns):
    """Time and the line vectors of a conversion raw file."""
    path = Path(raw)
    vectors = parse_raw(path.read_bytes(), str(path))
    names = ["time"] + [f"line{column}" for column in range(columns)]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise PlotError(f"{path}: no vector {', '.join(missing)}")
    return vectors["time"], [vectors[name] for name in names[1:]]


def check_levels(time, lines, window, expected, source):
    """The waveforms must reach past the reading and give the run's levels there."""
    if time[-1] < window["read"]:
        raise PlotError(f"{source}: ends at {time[-1] * 1e6:.3f} us, before the reading at {window['read'] * 1e6:.3f} us")
    for column, (line, level) in enumerate(zip(lines, expected)):
        found = np.interp(window["read"], time, line)
        if abs(found - level) > RERUN_TOLERANCE_V:
            raise PlotError(f"{source}: line{column} reads {found:.6f} V where the run printed {level:.6f} V")


def plot_settling(time, lines, codes, window, png, sources=""):
    origin = window["switch_closes"]
    start, end = origin - MARGIN_US * 1e-6, window["read"] + MARGIN_US * 1e-6
    shown = (time >= start) & (time <= end)
    us = (time[shown] - origin) * 1e6

    def mark(seconds):
        return (seconds - origin) * 1e6

    figure, axis = plt.subplots(figsize=FIGURE_INCHES, layout="constrained")
    axis.axvspan(*(mark(edge) for edge in window["precharge"]), color="grey", alpha=0.15, linewidth=0)
    for name, seconds in (("switch closes", origin), ("sink on", window["sink_on"]),
                          ("switch opens", window["switch_opens"]), ("read", window["read"])):
        axis.axvline(mark(seconds), color="grey", linewidth=0.6, linestyle="--")
        axis.text(mark(seconds), 1.01, name, transform=axis.get_xaxis_transform(), rotation=90,
                  fontsize=7, ha="right", va="bottom")
    colours = plt.get_cmap("viridis")(np.linspace(0.0, 0.9, len(lines)))
    for line, code, colour in zip(lines, codes, colours):
        axis.plot(us, line[shown], color=colour, linewidth=1.0, label=f"code {code}")
        axis.plot(mark(window["read"]), np.interp(window["read"], time, line), "x", color=colour, markersize=5)
    axis.set_xlim(mark(start), mark(end))
    axis.set_xlabel("time from the line switch closing (us)")
    axis.set_ylabel("line level (V)")
    axis.set_title("eight lines at tt, 10 pF through 2 kOhm, precharge shaded", fontsize=10, pad=48)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(figure, png, sources)


def settling(run, raw, png, run_name, bench="conv_gamma"):
    run_name = required_run(run_name, "the run that was rerun", "--run-name", "PLOT_RUN_NAME")
    codes = list(stimuli.STIMULI[bench].codes[-1])
    expected = measure.read_values(Path(run) / "post.log", [f"code_{code}_line_v" for code in codes])
    window = drive_window(bench)
    time, lines = read_lines(raw, len(codes))
    check_levels(time, lines, window, expected, str(raw))
    plot_settling(time, lines, codes, window, png, f"a rerun of the conv_gamma deck of the {run_name} at tt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (("transfer", "line level against code, both staircases, each corner"),
                        ("inl-dnl", "INL and DNL of the gamma staircase, each corner")):
        command = commands.add_parser(name, help=about)
        command.add_argument("records", help="folder of the model's records")
        command.add_argument("spec", help="spec folder of a signoff run")
        command.add_argument("png")
        command.add_argument("--spec-run", default="", help='the spec folder\'s run, as "CI run of commit 1a2b3c4"')
        command.add_argument("--records-run", default="",
                             help="the records' run; by default the commits that their first lines name")
    lines = commands.add_parser("lines", help="rerun a conv_gamma run folder for its line waveforms")
    lines.add_argument("run", help="run folder with run.sp and cells.spice")
    lines.add_argument("raw", help="raw file to write; the rerun works in its folder")
    lines.add_argument("--ngspice", default="ngspice")
    settle = commands.add_parser("settling", help="the eight lines over their drive window")
    settle.add_argument("run", help="the run folder that was rerun, for its post.log")
    settle.add_argument("raw")
    settle.add_argument("png")
    settle.add_argument("--run-name", default="", help='the run that was rerun, as "CI run of commit 1a2b3c4"')
    args = parser.parse_args(argv)

    try:
        if args.command == "transfer":
            names = run_names(args.records, BENCHES, args.records_run, args.spec_run)
            models, points = read_conversions(args.records, args.spec, BENCHES)
            plot_transfer(models, points, args.png, names)
        elif args.command == "inl-dnl":
            names = run_names(args.records, ["gamma"], args.records_run, args.spec_run)
            models, points = read_conversions(args.records, args.spec, ["gamma"])
            plot_inl_dnl(models["gamma"], points["gamma"], args.png, names)
        elif args.command == "lines":
            rerun(args.run, args.raw, args.ngspice)
        else:
            settling(args.run, args.raw, args.png, args.run_name)
    except (OSError, measure.MeasureError, PlotError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

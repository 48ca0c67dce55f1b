#!/usr/bin/env python3
"""Logic bench: the self-checking Verilator bench and the Icarus reset test."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/khomet_clock_gate.sv", "rtl/khomet_gamma_table.sv", "rtl/khomet_ctrl.sv"]
TB_VERILATOR = "tests/logic/khomet_ctrl_tb.sv"
TB_ICARUS = "tests/logic/khomet_reset_tb.sv"
TOOLS = ["verilator", "iverilog", "vvp"]


class BenchError(Exception):
    """A bench could not run or said something that cannot be read."""


def parse_result(text, tag, keys):
    """Read the one line 'TAG key=N key=N ...' from a bench's output.

    Returns {key: int} for the keys asked for. Raises BenchError when the line is missing, appears
    more than once, or lacks a key or a whole non-negative integer for one.
    """
    lines = [line for line in text.splitlines() if line.split()[:1] == [tag]]
    if len(lines) != 1:
        raise BenchError(f"expected one '{tag}' line, found {len(lines)}")
    fields = {}
    for item in lines[0].split()[1:]:
        name, sep, value = item.partition("=")
        if not sep or not re.fullmatch(r"[0-9]+", value):
            raise BenchError(f"garbled field {item!r} in '{lines[0]}'")
        fields[name] = int(value)
    missing = [k for k in keys if k not in fields]
    if missing:
        raise BenchError(f"'{tag}' line lacks {', '.join(missing)}: '{lines[0]}'")
    return {k: fields[k] for k in keys}


def bench_failures(text):
    """Failures of the self-checking bench, which must have made at least one check."""
    result = parse_result(text, "TB_RESULT", ["failures", "checks"])
    if result["checks"] == 0:
        raise BenchError("the bench made no check")
    return result["failures"]


def reset_unknowns(text):
    """Unknown outputs of the reset test, which must have sampled at least once."""
    result = parse_result(text, "RESET_RESULT", ["unknowns", "samples"])
    if result["samples"] == 0:
        raise BenchError("the reset test took no sample")
    return result["unknowns"]


def run(cmd, cwd, log):
    """Run a command with its output in a log file; raise BenchError if it fails."""
    with open(log, "w") as out:
        result = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise BenchError(f"{cmd[0]} exited with {result.returncode}; log {log}:\n"
                         + "\n".join(tail))
    return Path(log).read_text()


def fresh_folder(root, name="logic"):
    """The output folder, emptied: NAME under $SIGNOFF_DIR if set, else build/NAME under root."""
    if os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]).resolve() / name
    else:
        out = root / "build" / name
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    return out


def verilator_bench(root, out):
    """Build and run the self-checking bench; return its failure count."""
    obj = out / "verilator"
    cmd = ["verilator", "--binary", "--timing", "-j", "1", "--threads", "1", "-Wall",
           "--timescale", "1ns/1ps", "--top-module", "khomet_ctrl_tb", "--Mdir", str(obj),
           "-o", "khomet_ctrl_tb"] + [str(root / f) for f in RTL + [TB_VERILATOR]]
    run(cmd, out, out / "verilator_build.log")
    text = run([str(obj / "khomet_ctrl_tb"), "+verilator+seed+1", "+verilator+rand+reset+0"],
               out, out / "verilator_run.log")
    return bench_failures(text)


def icarus_reset(root, out):
    """Build and run the reset test; return the number of X or Z samples."""
    vvp = out / "khomet_reset_tb.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp)] + [str(root / f) for f in RTL + [TB_ICARUS]]
    run(cmd, out, out / "icarus_build.log")
    text = run(["vvp", "-n", str(vvp)], out, out / "icarus_run.log")
    return reset_unknowns(text)


def main():
    root = Path.cwd()
    try:
        missing = [t for t in TOOLS if shutil.which(t) is None]
        if missing:
            raise BenchError(f"missing tool(s): {', '.join(missing)}")
        for f in RTL + [TB_VERILATOR, TB_ICARUS]:
            if not (root / f).is_file():
                raise BenchError(f"missing {f} (run from the project root)")
        out = fresh_folder(root)
        failures = verilator_bench(root, out)
        unknowns = icarus_reset(root, out)
    except (BenchError, OSError) as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

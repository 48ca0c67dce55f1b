#!/usr/bin/env python3
"""khomet_ctrl through the kit's stock OpenROAD flow, timed at each corner and simulated routed."""
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
from logic import BenchError, fresh_folder, parse_result  # noqa: E402

DESIGN = "khomet_ctrl"
PLATFORM = "ihp-sg13g2"
CONFIG = "flow/config.mk"
SDC = "flow/khomet_ctrl.sdc"
CORNER_TCL = "flow/corner_slack.tcl"
BENCHES = {"logic": "tests/logic/khomet_ctrl_tb.sv", "reset": "tests/logic/khomet_reset_tb.sv"}
CORNERS = ["slow", "fast"]
TOOLS = ["make", "yosys", "openroad", "klayout", "iverilog", "vvp"]

FLOW_SECONDS = 600
STEP_SECONDS = 120

# detailed router's metrics that count what it left
ROUTE_METRICS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]


def flow_home():
    return Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")


def cell_models():
    library = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    return [library / "verilog/sg13g2_stdcell.v", library / "verilog/sg13g2_udp.v"]


def timed_run(cmd, cwd, log, seconds, env=None):
    """Run a command with its output in a log file, within a time-out; raise BenchError if it fails."""
    with open(log, "w") as out:
        try:
            result = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                    env=env, timeout=seconds)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{cmd[0]} ran past {seconds} s; log {log}")
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise BenchError(f"{cmd[0]} exited with {result.returncode}; log {log}:\n"
                         + "\n".join(tail))
    return Path(log).read_text()


def parse_number(text, name):
    """The one value of a 'name = number' line, finite and within any timer's range."""
    values = []
    for line in text.splitlines():
        key, sep, value = line.partition("=")
        if sep and key.strip() == name:
            values.append(value.strip())
    if len(values) != 1:
        raise BenchError(f"expected one '{name} =' line, found {len(values)}")
    try:
        number = float(values[0])
    except ValueError:
        raise BenchError(f"garbled value {values[0]!r} for {name}")
    # OpenSTA gives 1e30 as the slack of a check with no path.
    if not math.isfinite(number) or abs(number) > 1e6:
        raise BenchError(f"{name} = {values[0]} is no slack of a timed path")
    return number


def corner_slacks(texts):
    """Setup and hold slack of each corner's timing log, as named figures in ns."""
    if sorted(texts) != sorted(CORNERS):
        raise BenchError(f"timing logs of {', '.join(sorted(texts))}, not of {', '.join(CORNERS)}")
    figures = {}
    for corner in CORNERS:
        for check in ["setup", "hold"]:
            figures[f"{check}_slack_{corner}_ns"] = parse_number(texts[corner], f"{check}_slack_ns")
    return figures


def route_violations(text):
    """Violations the detailed router left, from its metrics JSON."""
    try:
        metrics = json.loads(text)
    except ValueError as err:
        raise BenchError(f"route metrics are not JSON: {err}")
    if not isinstance(metrics, dict):
        raise BenchError("route metrics are not a table of figures")
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise BenchError(f"route metrics lack a count for {key}: {value!r}")
        total += value
    return total


def flow_make(out, *goals):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={ROOT / CONFIG}",
            f"WORK_HOME={out}", "NUM_CORES=2", *goals]


def corner_libraries(out):
    """Each corner's Liberty files, as the flow's configuration lists them."""
    goals = ["print-CORNERS"] + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    text = timed_run(flow_make(out, "-s", *goals), ROOT, out / "corners.log", STEP_SECONDS)
    values = {}
    for line in text.splitlines():
        name, sep, value = line.partition(": ")
        if sep:
            values[name] = value.split()
    if values.get("CORNERS") != CORNERS:
        raise BenchError(f"the flow's CORNERS are {values.get('CORNERS')}, not {CORNERS}")
    libraries = {}
    for corner in CORNERS:
        files = values.get(f"{corner.upper()}_LIB_FILES")
        if not files:
            raise BenchError(f"the flow lists no Liberty for the {corner} corner")
        libraries[corner] = files
    return libraries


def route(out):
    """The stock flow from the RTL to the routed layout in out; its results folder."""
    out.mkdir(parents=True, exist_ok=True)
    timed_run(flow_make(out), ROOT, out / "flow.log", FLOW_SECONDS)
    results = out / "results" / PLATFORM / DESIGN / "base"
    for name in ["6_final.odb", "6_final.spef", "6_final.v"]:
        if not (results / name).is_file():
            raise BenchError(f"the flow made no {results / name}")
    return results


def time_corner(out, results, corner, libraries):
    env = dict(os.environ, KHOMET_LIB=" ".join(libraries), KHOMET_ODB=str(results / "6_final.odb"),
               KHOMET_SPEF=str(results / "6_final.spef"), KHOMET_SDC=str(ROOT / SDC))
    cmd = ["openroad", "-no_init", "-threads", "2", "-exit", str(ROOT / CORNER_TCL)]
    return timed_run(cmd, out, out / f"timing_{corner}.log", STEP_SECONDS, env)


def gate_bench(out, netlist, name):
    """Build and run one logic bench on the routed netlist; return its log."""
    vvp = out / f"{name}_tb.vvp"
    cmd = (["iverilog", "-g2012", "-gno-specify", "-o", str(vvp), str(netlist)]
           + [str(model) for model in cell_models()] + [str(ROOT / BENCHES[name])])
    timed_run(cmd, out, out / f"{name}_build.log", STEP_SECONDS)
    return timed_run(["vvp", "-n", str(vvp)], out, out / f"{name}_run.log", STEP_SECONDS)


def main():
    start = time.monotonic()
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"missing tool(s): {', '.join(missing)}")
        if not (flow_home() / "Makefile").is_file():
            raise BenchError(f"no OpenROAD flow at {flow_home()} (FLOW_HOME)")
        for model in cell_models():
            if not model.is_file():
                raise BenchError(f"missing cell model {model}")
        out = fresh_folder(ROOT, "flow")

        libraries = corner_libraries(out)
        results = route(out)

        metrics = out / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
        if not metrics.is_file():
            raise BenchError(f"the flow made no {metrics}")
        figures = {"route_violations": route_violations(metrics.read_text())}

        texts = {corner: time_corner(out, results, corner, libraries[corner])
                 for corner in CORNERS}
        figures.update(corner_slacks(texts))

        netlist = results / "6_final.v"
        logic = gate_bench(out, netlist, "logic")
        reset = gate_bench(out, netlist, "reset")
        figures["gate_failures"] = parse_result(logic, "TB_RESULT", ["failures"])["failures"]
        figures["gate_reset_unknowns"] = parse_result(reset, "RESET_RESULT", ["unknowns"])["unknowns"]
    except (BenchError, OSError) as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"flow: done in {time.monotonic() - start:.0f} s, files in {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Logic power of khomet_ctrl over one line at 15.625 MHz, from OpenSTA on the routed netlist."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIB_TYP = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]
TB = ROOT / "scripts" / "khomet_power_tb.v"
TCLK_NS = 64.0
TOOLS = sorted(set(flow.TOOLS + ["sta"]))

# output loads outside the block, pF
# a level shifter's input takes 14.4 fF over a 1.2 V edge at tt (XN1's gate and the kit inverter);
# each kh and kh_f runs half the eight-column group on average (160 um of Metal2 at 0.2 fF/um),
# and the shared phases one column pitch to their shifters beside the controller
SHIFTER_INPUT_PF = 0.0144
KH_LOAD_PF = SHIFTER_INPUT_PF + 0.032
PHASE_LOAD_PF = SHIFTER_INPUT_PF + 0.016

UNIT_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class PowerError(Exception):
    """A step could not run or said something that cannot be read."""


def vcd_tick_s(header):
    """Seconds per VCD time step, from the header's $timescale."""
    m = re.search(r"\$timescale\s+([0-9]+)\s*([a-z]+)\s+\$end", header)
    if not m or m.group(2) not in UNIT_S:
        raise PowerError("VCD has no readable $timescale")
    return int(m.group(1)) * UNIT_S[m.group(2)]


def window_vcd(text, start_s, length_s):
    """Cut a VCD to [start, start + length) and shift it to start at time 0.

    The cut file begins with '#0' and a $dumpvars of every variable's value at the start, keeps
    the changes inside the window (times shifted), and ends with a bare timestamp at the length,
    so a reader averages over exactly the window. Raises PowerError on text it cannot read or
    when the simulation did not reach the end of the window.
    """
    head, sep, body = text.partition("$enddefinitions")
    if not sep:
        raise PowerError("VCD has no $enddefinitions")
    end_kw = body.find("$end")
    if end_kw < 0:
        raise PowerError("VCD $enddefinitions is not closed")
    header = head + "$enddefinitions $end\n"
    body = body[end_kw + 4:]
    tick = vcd_tick_s(head)
    t0 = round(start_s / tick)
    t1 = t0 + round(length_s / tick)
    values = {}
    out = []
    opened = False
    last_time = None
    tokens = iter(body.split())
    for tok in tokens:
        if tok == "$comment":
            for tok in tokens:
                if tok == "$end":
                    break
            continue
        if tok.startswith("$"):  # $dumpvars, $dumpall, $dumpon, $dumpoff, $end
            continue
        if tok[0] == "#":
            if not tok[1:].isdigit():
                raise PowerError(f"bad VCD timestamp {tok!r}")
            last_time = int(tok[1:])
            if last_time >= t1:
                break
            if last_time >= t0:
                if not opened:
                    out.append("#0\n$dumpvars\n")
                    out += [v + "\n" for v in values.values()]
                    out.append("$end\n")
                    opened = True
                if last_time > t0:
                    out.append(f"#{last_time - t0}\n")
            continue
        if tok[0] in "bBrR":
            ident = next(tokens, None)
            if ident is None:
                raise PowerError(f"VCD vector value {tok!r} has no identifier")
            change = f"{tok} {ident}"
        elif tok[0] in "01xXzZ" and len(tok) > 1:
            ident = tok[1:]
            change = tok
        else:
            raise PowerError(f"unreadable VCD token {tok!r}")
        if last_time is None:
            raise PowerError("VCD value before any timestamp")
        if last_time < t0:
            values[ident] = change
        else:
            out.append(change + "\n")
    if last_time is None or last_time < t1:
        raise PowerError("the simulation ended before the end of the power window")
    if not opened:
        raise PowerError("no VCD data inside the power window")
    out.append(f"#{t1 - t0}\n")
    return header + "".join(out)


def parse_total_power(report):
    """Total power in watts from OpenSTA's report_power, and the number of annotated pins."""
    m = re.search(r"^Annotated\s+([0-9]+)\s+pin activities", report, re.M)
    if not m:
        raise PowerError("OpenSTA did not say how many pin activities it annotated")
    annotated = int(m.group(1))
    num = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
    totals = re.findall(rf"^Total\s+{num}\s+{num}\s+{num}\s+{num}\s+[0-9.]+%\s*$", report, re.M)
    if len(totals) != 1:
        raise PowerError(f"expected one 'Total' row in report_power, found {len(totals)}")
    return float(totals[0][3]), annotated


def run(cmd, log, cwd=None):
    with open(log, "w") as f:
        result = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd)
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise PowerError(f"{cmd[0]} exited with {result.returncode}; log {log}:\n{tail}")
    return text


def main():
    try:
        missing = [t for t in TOOLS if shutil.which(t) is None]
        if missing:
            raise PowerError(f"missing tool(s): {', '.join(missing)}")
        for f in [LIB_TYP, *CELL_MODELS, TB]:
            if not Path(f).is_file():
                raise PowerError(f"missing {f}")
        if not (flow.flow_home() / "Makefile").is_file():
            raise PowerError(f"no OpenROAD flow at {flow.flow_home()} (FLOW_HOME)")
        out = flow.fresh_folder(ROOT, "power")
        results = flow.route(out / "flow")
        netlist = results / "6_final.v"

        # -gno-specify: the cell models' timing checks are not needed (zero-delay simulation).
        vvp = out / "khomet_power_tb.vvp"
        run(["iverilog", "-g2012", "-gno-specify", "-o", str(vvp), str(TB), str(netlist)]
            + [str(f) for f in CELL_MODELS], out / "iverilog.log")
        sim = run(["vvp", "-n", vvp.name], out / "vvp.log", cwd=out)
        m = re.search(r"^WINDOW start_ns=([0-9.]+) line_ns=([0-9.]+)", sim, re.M)
        starts = [float(t) for t in re.findall(r"^LINE_START t_ns=([0-9.]+)", sim, re.M)]
        if not m:
            raise PowerError("the power bench printed no WINDOW line")
        line_start, line_len = float(m.group(1)), float(m.group(2))
        if not starts or abs(starts[0] - line_start) > 1e-3:
            raise PowerError(f"line_start rose at {starts[:1]} ns, expected {line_start} ns")
        if abs(line_len - 312 * TCLK_NS) > 1e-6:
            raise PowerError(f"the power bench's line is {line_len} ns, not 312 clocks")

        vcd = out / "khomet_power.vcd"
        if not vcd.is_file():
            raise PowerError("the simulation wrote no VCD")
        cut = out / "khomet_power_line.vcd"
        cut.write_text(window_vcd(vcd.read_text(), (line_start - 1.0) * 1e-9, line_len * 1e-9))

        tcl = out / "power.tcl"
        tcl.write_text(
            f"read_liberty {LIB_TYP}\n"
            f"read_verilog {netlist}\n"
            "link_design khomet_ctrl\n"
            f"read_spef {results / '6_final.spef'}\n"
            f"create_clock -name clk -period {TCLK_NS} [get_ports clk]\n"
            f"set_load {KH_LOAD_PF} [get_ports kh*]\n"
            f"set_load {PHASE_LOAD_PF} [get_ports {{kp1 kb kc kr kg kp2 kd line_start}}]\n"
            f"read_vcd -scope khomet_power_tb/dut {cut}\n"
            "report_power -digits 4\n")
        report = run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], out / "sta.log")
        total_w, annotated = parse_total_power(report)
        if annotated == 0:
            raise PowerError("OpenSTA annotated no pin activity from the VCD")
    except (PowerError, flow.BenchError, OSError) as err:
        print(f"logic power: {err}", file=sys.stderr)
        return 1
    print(f"logic_uw = {total_w * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Model bench: the error model's block benches at this corner, its 256 codes, and its own transistor run."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from khomet import blocks, measure, model, stimuli  # noqa: E402

DECKS = ROOT / "benches" / "model"
DRAIN_SPAN = 1.7
NOISE_CURRENTS = {"i_meter": 100e-9, "i_clamp": 10e-9}
MID_CODE = 128
MISMATCH_COLUMNS = 12
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER", "SIGNOFF_VDD"]


class BenchError(Exception):
    pass


def inline(text):
    """The deck with $ROOT filled in and the project's own includes copied in, so that nested
    includes find their files from the run folder too."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and match[1].startswith(str(ROOT)):
            lines.append(inline(Path(match[1]).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def mismatch_header(header, folder):
    """The corner's header with the kit's mismatch models in place of its plain ones."""
    text = re.sub(r"^(\.lib\s+\S+corner(?:MOShv|MOSlv|CAP)\.lib\s+\w+)$", r"\1_mismatch",
                  Path(header).read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if text.count("_mismatch") != 3:
        raise BenchError(f"{header}: expected the kit's MOS and capacitor corners, three .lib lines")
    path = folder / "mismatch_header.spice"
    path.write_text(text)
    return path


def simulate(name, folder, header, netlist, extra=""):
    """Run one deck of benches/model in the run folder; its log is NAME.log."""
    body = inline((DECKS / f"{name}.sp").read_text()).split("\n", 1)[1]
    deck = folder / f"{name}.sp"
    deck.write_text(f"* Khomet model bench {name}\n.include {header}\n.include {netlist}\n{extra}{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failed = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if status != 0 or failed:
        raise BenchError(f"{name}: ngspice exited with {status}; " + "; ".join(failed[:3]))
    return text


def block_benches(folder, header, netlist, celsius):
    """Every parameter of the model at this corner."""
    (folder / "spill_stimulus.inc").write_text(blocks.spill_include(celsius))
    levels = blocks.chain_levels(stimuli.GAMMA, celsius)
    (folder / "chain_stimulus.inc").write_text(blocks.chain_include(levels, stimuli.GAMMA.step(0)))

    simulate("caps", folder, header, netlist)
    caps = blocks.read_caps((folder / "caps.txt").read_text(), "capacitance bench")
    simulate("tm1", folder, header, netlist)
    gate, source, high, low = blocks.read_sweep(folder / "tm1.dat")
    law = model.tm1_law(gate, source, high, low, celsius, caps[0], DRAIN_SPAN)
    spill = blocks.read_spill(simulate("spill", folder, header, netlist))
    simulate("clamp", folder, header, netlist)
    clamp = blocks.read_clamp(folder / "clamp.dat")
    chain_log = simulate("chain", folder, header, netlist)
    chain = blocks.read_chain(chain_log, len(levels))
    return model.Corner(celsius, law, caps, spill, chain, clamp), blocks.read_line_end_current(chain_log)


def mismatch(folder, header, netlist):
    """Spread of the line at mid-code over the columns of one run, each column with its own draw."""
    level = stimuli.LINEAR.step(MID_CODE)
    (folder / "mismatch_stimulus.inc").write_text(blocks.chain_include([level] * MISMATCH_COLUMNS, stimuli.GAMMA.step(0)))
    chain = blocks.read_chain(simulate("mismatch", folder, mismatch_header(header, folder), netlist),
                              MISMATCH_COLUMNS, ordered=False)
    return float(np.std(chain.line, ddof=1))


def noise(folder, header, netlist, corner, line_current):
    """Line noise from the three sampling nodes, each as stationary noise from .noise; TM2 meters
    at its current at the end of the chain bench's window."""
    currents = dict(NOISE_CURRENTS, i_line=line_current)
    parameters = "".join(f".param {name}={value:g}\n" for name, value in currents.items())
    simulate("noise", folder, header, netlist, parameters)
    at_s, at_co, at_line = measure.parse_values((folder / "noise.txt").read_text(),
                                                ["noise_s_v", "noise_co_v", "noise_line_v"], "noise bench")
    return model.line_noise(corner, at_s, at_co, at_line)


def transistors(folder, header, netlist):
    """The model's own transistor run of the gamma codes: line levels by code."""
    codes = stimuli.STIMULI["model_gamma"].codes[-1]
    (folder / "conversion_reads.inc").write_text(blocks.conversion_reads(codes))
    readings = blocks.read_conversion(simulate("conversion", folder, header, netlist), len(codes))
    return np.array(codes), readings["line"]


def write_record(path, corner_name, record, note):
    dnl = model.dnl(record.errors)
    rows = [f"# Generated by benches/model.py (khomet/model.py) at {corner_name}: {note}",
            "code,stair_v,line_v,error_mv,dnl_lsb"]
    rows += [f"{code},{stair:.6f},{line:.6f},{error * 1e3:.4f},{step:.5f}"
             for code, stair, line, error, step in zip(model.CODES, record.levels, record.line, record.errors, dnl)]
    path.write_text("\n".join(rows) + "\n")


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"model bench: run it through signoff; {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_name, celsius = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])
    try:
        corner, line_current = block_benches(folder, header, netlist, celsius)
        gamma, linear = model.convert(corner, "gamma"), model.convert(corner, "linear")
        line_noise = noise(folder, header, netlist, corner, line_current)
        line_sigma = mismatch(folder, header, netlist)
        codes, levels = transistors(folder, header, netlist)
        ours, theirs = model.run_errors(gamma, codes, levels)
        agreement = model.agreement(ours, theirs)
    except (BenchError, measure.MeasureError, model.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    note = "model of block benches in this run folder"
    write_record(folder / "model_gamma.csv", corner_name, gamma, note)
    write_record(folder / "model_linear.csv", corner_name, linear, note)
    offsets = model.injection(corner, float(os.environ["SIGNOFF_VDD"]) - 0.2)
    (folder / "model_budget.csv").write_text(
        model.budget_text({"gamma": gamma, "linear": linear}, offsets, line_noise, line_sigma))

    rows = [("agreement_mv", agreement * 1e3),
            ("agreement_code", model.agreement_code(codes, ours, theirs)),
            ("worst_gap_mv", abs(abs(model.worst(ours)) - abs(model.worst(theirs))) * 1e3),
            ("transistor_gamma_err_mv", abs(model.worst(theirs)) * 1e3),
            ("model_gamma_err_mv", abs(model.worst(ours)) * 1e3),
            ("gamma_inl_mv", abs(model.worst(gamma.errors)) * 1e3),
            ("gamma_dnl_lsb", np.abs(model.dnl(gamma.errors)).max()),
            ("linear_inl_mv", abs(model.worst(linear.errors)) * 1e3),
            ("linear_dnl_lsb", np.abs(model.dnl(linear.errors)).max()),
            ("noise_uv", line_noise * 1e6),
            ("line_end_current_na", line_current * 1e9),
            ("mismatch_sigma_mv", line_sigma * 1e3)]
    rows += [(f"code_{code}_model_error_mv", error * 1e3) for code, error in zip(codes, ours)]
    rows += [(f"code_{code}_transistor_error_mv", error * 1e3) for code, error in zip(codes, theirs)]
    rows += [(f"code_{code}_difference_mv", difference * 1e3) for code, difference in zip(codes, ours - theirs)]
    for name, value in rows:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Power of one column: the analog share from the power deck plus an eighth of the logic."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from khomet import measure  # noqa: E402

COLUMNS = 8


def logic_uw():
    done = subprocess.run([sys.executable, "scripts/logic_power.py"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"logic power failed: {(done.stdout + done.stderr).strip()[-400:]}")
    report = ROOT / "build" / "power" / "logic_uw.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(done.stdout)
    return measure.read_values(report, ["logic_uw"])[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="default: run.log in $SIGNOFF_DIR or here")
    args = parser.parse_args(argv)
    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        analog = measure.read_values(path, ["analog_uw"])[0]
        logic = logic_uw()
    except (OSError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"logic_uw_per_column = {logic / COLUMNS:.4f}")
    print(f"power_uw = {analog + logic / COLUMNS:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

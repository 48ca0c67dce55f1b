#!/usr/bin/env python3
"""Power of one column: the analog share from the power deck plus an eighth of the logic."""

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
    return measure.parse_values(done.stdout, ["logic_uw"], "logic power")[0]


def figures(path):
    analog = measure.read_values(path, ["analog_uw"])[0]
    logic = logic_uw()
    return [("logic_uw_per_column", f"{logic / COLUMNS:.4f}"), ("power_uw", f"{analog + logic / COLUMNS:.4f}")]


def main(argv=None):
    return measure.script(figures, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())

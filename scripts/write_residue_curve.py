# ==============================================================================
# write_residue_curve.py : the model's residue curve from bench runs
# ==============================================================================
"""Reads the residue_curve bench's run at each corner and writes the curve
file with the fingerprints of its sources.

    python3 scripts/write_residue_curve.py RUNS --corners typ,slow_cold,fast_hot --out model/residue_curve.csv

RUNS holds one folder a corner, as signoff sim leaves them."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.curve import CurveError, Departure, write_curve  # noqa: E402

POINTS   = 33
COMMAND  = "make residue-curve"
COLUMNS  = ["curve_decision", "curve_level", "curve_input", "curve_residue"]
MISMATCH = re.compile(r"(?im)^\.lib\s+\S+\s+\w+_mismatch\s*$")
NUMBER   = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"
ROW      = re.compile(rf"^\d+\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def read_run(folder):
    """Rows (decision, level, input, residue) of one corner's run."""
    try:
        deck = (folder / "run.sp").read_text(errors="replace")
        log = (folder / "run.log").read_text(errors="replace").splitlines()
    except OSError as error:
        raise CurveError(f"cannot read run {folder}: {error}") from error
    if MISMATCH.search(deck):
        raise CurveError(f"{folder}: the run has mismatch, the curve is taken without it")
    if "curve_table" not in log:
        raise CurveError(f"{folder / 'run.log'}: no curve_table, the run did not finish")

    table = log[log.index("curve_table") + 1:]
    header = next((line.split() for line in table if line.startswith("Index")), [])
    if header[1:] != COLUMNS:
        raise CurveError(f"{folder / 'run.log'}: the table's columns are {header[1:]}, not {COLUMNS}")
    rows = []
    for line in table:
        found = ROW.match(line)
        if found:
            decision, level, level_input, residue = (float(value) for value in found.groups())
            rows.append([int(round(decision)), round(level, 6), level_input, residue])
    if len(rows) != POINTS:
        raise CurveError(f"{folder / 'run.log'}: {len(rows)} points, not {POINTS}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    corners = {}
    try:
        for corner in arguments.corners.split(","):
            corners[corner] = read_run(arguments.runs / corner)
            Departure(corners[corner])
    except CurveError as error:
        print(f"write_residue_curve: {corner}: {error}", file=sys.stderr)
        return 1

    write_curve(arguments.out, corners, COMMAND)
    print(f"write_residue_curve: {sum(map(len, corners.values()))} points at {arguments.corners} in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

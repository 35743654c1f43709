# ==============================================================================
# curve.py : the stage's measured residue curve and its shape
# ==============================================================================
"""The residue curve of the stage, measured once a corner without mismatch
by the residue_curve bench (make residue-curve) and committed as
model/residue_curve.csv with the sha256 of each file that it depends on.

Each decision d has its points at the same ideal residues, the levels
u = 2x - d Vref.  The model takes only the curve's shape: the departure of
each decision's residue from the straight line through its points at
u = -0.4 V and +0.4 V, divided by that line's slope, so that the departure
is referred to the stage input.  Each run takes its gain from its own
stage_gain, whose two inputs of +-0.2 V give those two residues at d = 0.
Beyond the measured inputs the departure keeps its end value.
"""

import csv
import hashlib
from pathlib import Path

import numpy as np

ROOT        = Path(__file__).resolve().parent.parent
CURVE_FILE  = ROOT / "model" / "residue_curve.csv"
DECISIONS   = (-1, 0, 1)
LINE_LEVELS = (-0.4, 0.4)       # levels of the two-point line, V
COLUMNS     = ["corner", "decision", "level_v", "input_v", "residue_v"]

# The bench and every cell that it simulates.  The extracted amplifier is
# drawn by its layout script, so the script counts as a source.
SOURCES = (
    "benches/residue_curve.sp",
    "cells/stage.spice",
    "cells/ota.spice",
    "layout/ota.py",
    "cells/bank.spice",
    "layout/bank.py",
    "cells/tgate.spice",
    "cells/tgate_small.spice",
    "cells/comparator.spice",
    "cells/ladder.spice",
    "cells/bias.spice",
    "scripts/merge_extracted.py",
)


class CurveError(ValueError):
    pass


def decision_name(decision):
    return f"{decision:+d}" if decision else "0"


def level_key(level):
    """Levels compare to the microvolt, as the bench builds them from sums."""
    return round(float(level), 6)


# ------------------------------------------------------------------------------
# Shape
# ------------------------------------------------------------------------------

class Departure:
    """Departure of the residue from its two-point line for each decision,
    referred to the stage input.  With no rows the stage is straight."""

    def __init__(self, rows):
        self.inputs, self.values = {}, {}
        if len(rows) == 0:
            return
        points = self.collect(rows)
        levels = set().union(*(set(found) for found in points.values()), LINE_LEVELS)
        for decision in DECISIONS:
            missing = sorted(levels - set(points[decision]))
            if missing:
                raise CurveError(f"residue curve: decision {decision_name(decision)} "
                                 f"has no point at level {missing[0]:+.3f} V")
            self.inputs[decision], self.values[decision] = self.shape(decision, points[decision])

    @staticmethod
    def collect(rows):
        """{decision: {level: (input, residue)}}, every value finite."""
        points = {decision: {} for decision in DECISIONS}
        for decision, level, level_input, residue in rows:
            if decision not in DECISIONS:
                raise CurveError(f"residue curve: decision {decision} is none of -1, 0 and +1")
            decision = int(decision)
            key = level_key(level)
            name = f"decision {decision_name(decision)} at level {key:+.3f} V"
            if key in points[decision]:
                raise CurveError(f"residue curve: two points for {name}")
            if not (np.isfinite(level_input) and np.isfinite(residue)):
                raise CurveError(f"residue curve: no number for {name}")
            points[decision][key] = (float(level_input), float(residue))
        return points

    @staticmethod
    def shape(decision, points):
        """Inputs and departures of one decision, in level order."""
        levels = sorted(points)
        name = decision_name(decision)
        for lower, upper in zip(levels, levels[1:]):
            for index, quantity in enumerate(("input", "residue")):
                if points[upper][index] <= points[lower][index]:
                    raise CurveError(
                        f"residue curve: decision {name} is not monotonic, its {quantity} at "
                        f"level {upper:+.3f} V ({points[upper][index]:.6f} V) is not above "
                        f"that at level {lower:+.3f} V ({points[lower][index]:.6f} V)")

        inputs = np.array([points[level][0] for level in levels])
        residues = np.array([points[level][1] for level in levels])
        (input_low, residue_low), (input_high, residue_high) = (points[level] for level in LINE_LEVELS)
        slope = (residue_high - residue_low) / (input_high - input_low)
        line = residue_low + slope * (inputs - input_low)
        return inputs, (residues - line) / slope

    def __call__(self, decision, level):
        if not self.inputs:
            return 0.0
        return float(np.interp(level, self.inputs[decision], self.values[decision]))


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def fingerprints(root=ROOT):
    """{source: sha256} of the files that the curve depends on."""
    return {source: hashlib.sha256((Path(root) / source).read_bytes()).hexdigest() for source in SOURCES}


def read_curve(path=CURVE_FILE):
    """Recorded fingerprints and {corner: rows} of a curve file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot be read, make residue-curve writes it") from error

    recorded, table = {}, []
    for line in lines:
        if line.startswith("# sha256 "):
            _, _, digest, source = line.split()
            recorded[source] = digest
        elif not line.startswith("#"):
            table.append(line)

    corners = {}
    reader = csv.DictReader(table)
    if reader.fieldnames != COLUMNS:
        raise CurveError(f"{path}: columns {reader.fieldnames} are not {COLUMNS}")
    for number, row in enumerate(reader, start=1):
        try:
            point = [int(row["decision"]), float(row["level_v"]), float(row["input_v"]), float(row["residue_v"])]
        except (TypeError, ValueError) as error:
            raise CurveError(f"{path}: point {number} unreadable") from error
        corners.setdefault(row["corner"], []).append(point)
    return recorded, corners


def corner_rows(corner, path=CURVE_FILE):
    """Rows of one corner.  The fingerprints are not checked here, so a
    run on patched cells still reaches its rows."""
    _, corners = read_curve(path)
    if corner not in corners:
        raise CurveError(f"{path}: no curve for corner {corner}, make residue-curve measures it")
    return corners[corner]


def stale_sources(path=CURVE_FILE, root=ROOT):
    """Sources whose content differs from the curve's record."""
    recorded, _ = read_curve(path)
    current = fingerprints(root)
    return sorted(source for source in set(current) | set(recorded) if recorded.get(source) != current.get(source))


def write_curve(path, corners, command):
    """The curve file: banner, provenance, fingerprints, then one row a point."""
    lines = [
        "# " + "=" * 78,
        f"# {Path(path).name} : residue of the stage against its input, by corner",
        "# " + "=" * 78,
        f"# Generated by {command}, which runs the residue_curve bench once",
        "# at each model corner without mismatch.  Edit the sources and run it",
        "# again, never this file.  A level is the ideal residue 2x - d Vref, the",
        "# input x is the sampled differential input and the residue is read",
        "# where the other bank samples it, all in volts.",
        "# The sha256 of each source follows, checked by the tests.",
    ]
    lines += [f"# sha256 {digest} {source}" for source, digest in fingerprints().items()]
    lines.append(",".join(COLUMNS))
    for corner, rows in corners.items():
        for decision, level, level_input, residue in rows:
            lines.append(f"{corner},{decision},{level:.3f},{level_input:.9f},{residue:.9f}")
    Path(path).write_text("\n".join(lines) + "\n")

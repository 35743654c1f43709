# ==============================================================================
# write_controller_cases.py : the model's decisions and codes for the controller
# ==============================================================================
"""Writes tests/cases/controller_cases.txt from the model.

Each line holds the ten hi decisions and the ten lo decisions in decision
order, the corrected code, the input and the comparator trip points.  The
controller bench reads the three first columns with $sscanf.  Run it from
the project root after any change to the model or to the inputs below.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.converter import Parameters, convert  # noqa: E402

OUTPUT = ROOT / "tests" / "cases" / "controller_cases.txt"
RULE = "# " + "-" * 78

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The sixteen inputs of the specification's dc_codes rows
DC_INPUTS = [-0.4682617, -0.4057617, -0.3432617, -0.2807617, -0.2182617, -0.1557617,
             -0.0932617, -0.0307617, 0.0317383, 0.0942383, 0.1567383, 0.2192383,
             0.2817383, 0.3442383, 0.4067383, 0.4692383]
END_INPUTS = [-0.6, 0.6]          # beyond full scale, codes 0 and 1023
RANDOM_SEED = 20261225
RANDOM_COUNT = 32

# Trip points moved inside the redundancy, so that hi and lo differ from
# the ideal decisions while the code still holds
MOVED_TRIPS = [(0.16, -0.09), (0.09, -0.16), (0.22, -0.03), (0.03, -0.22)]
MOVED_RANDOM_COUNT = 8


def random_inputs(generator, count):
    return [round(float(value), 7) for value in generator.uniform(-0.5, 0.5, count)]


def cases():
    """(vin, trip_high, trip_low) of every case, in bench order."""
    ideal = Parameters()
    generator = np.random.default_rng(RANDOM_SEED)
    rows = [(vin, ideal.trip_high, ideal.trip_low) for vin in DC_INPUTS + END_INPUTS]
    rows += [(vin, ideal.trip_high, ideal.trip_low) for vin in random_inputs(generator, RANDOM_COUNT)]
    for trip_high, trip_low in MOVED_TRIPS:
        inputs = DC_INPUTS + random_inputs(generator, MOVED_RANDOM_COUNT)
        rows += [(vin, trip_high, trip_low) for vin in inputs]
    return rows


# ------------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------------

def bits(decisions):
    return "".join(str(bit) for bit in decisions)


def case_text():
    lines = [
        RULE,
        "# controller_cases.txt : decisions and codes for the controller bench",
        RULE,
        "# Written by scripts/write_controller_cases.py from model/converter.py, do not edit.",
        "# hi and lo hold decisions 1 to 10 from left to right, the code is (HI + LO + 1) >> 1.",
        "#",
        "# hi         lo          code  vin (V)     trip_high  trip_low",
    ]
    for vin, trip_high, trip_low in cases():
        code, highs, lows, _ = convert(Parameters(trip_high=trip_high, trip_low=trip_low), vin)
        lines.append(f"{bits(highs)} {bits(lows)} {code:5d}  {vin:+.7f}  {trip_high:+.3f}     {trip_low:+.3f}")
    return "\n".join(lines) + "\n"


def main():
    OUTPUT.write_text(case_text())
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

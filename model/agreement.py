# ==============================================================================
# agreement.py : convert on transistors, then the model, same input
# ==============================================================================
"""The convert bench.  The whole converter runs on transistors and the model
converts the same input.  The model takes the reference at the DAC and the
comparators' thresholds from the convert run itself, the stage gain from
the bank's drawn capacitors and the amplifier's offset from amp_offset at
the same corner and sample, a run of a few seconds.  model_difference_lsb
is the difference of the two codes."""

import os
import re
import sys

from . import blocks
from .converter import Parameters, convert
from .raw import RawError, read_figures

# Cs and Cf of the positive side, from the bank's netlist
CAPACITOR = re.compile(r"(?im)^\s*XC([SF])P\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u")

# A few runs stop on a time step about 0.25 ns into a rising edge of clk1
# with the truncation tolerance of 5.  ngspice's own 1 for XSPICE devices
# passes there at about 40 % more CPU, so such a run is made once more
# with it, and the stopped attempt is kept beside it.
STOPPED = "the transient stopped at"
TOLERANCE = ("set xtrtol=5", "set xtrtol=1")


def retry(folder):
    for name in ("run.sp", "run.log"):
        (folder / name).rename(folder / name.replace("run", "run_stopped"))
    return blocks.simulate("convert", folder, "run.sp", "run.log", edits=[TOLERANCE])


def capacitor_ratio(netlist):
    """Cs/Cf by drawn area from the bank in the simulated netlist."""
    found = {kind: float(w) * float(l) for kind, w, l in CAPACITOR.findall(netlist.read_text())}
    if set(found) != {"S", "F"}:
        raise RawError(f"{netlist}: no Cs and Cf of the bank")
    return found["S"] / found["F"]


def convert_parameters(figures, ratio):
    amplifier, _ = blocks.run("amp_offset", ["amp_offset_mv"])
    gain = 1 + ratio
    return Parameters(
        reference    = figures["reference_v"],
        gain         = gain,
        dac_fraction = (gain - 1) / gain,
        trip_high    = figures["threshold_v"],
        trip_low     = -figures["threshold_v"],
        amp_offset   = amplifier["amp_offset_mv"] * 1e-3,
    )


def main():
    try:
        vin = float(os.environ["SIGNOFF_VIN_DIFF"])
        _, netlist, folder = blocks.environment()
        output = blocks.simulate("convert", folder, "run.sp", "run.log")
        if STOPPED in output:
            print("convert: the transient stopped short, so the run is made again with xtrtol=1")
            output = retry(folder)
        print(output)
        figures = read_figures(output, ["code", "reference_v", "threshold_v"])
        parameters = convert_parameters(figures, capacitor_ratio(netlist))
    except (KeyError, ValueError, blocks.BlockError, RawError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1

    model_code = convert(parameters, vin)[0]
    print(f"model_code = {model_code}")
    print(f"model_difference_lsb = {abs(model_code - figures['code']):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

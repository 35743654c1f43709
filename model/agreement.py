# ==============================================================================
# agreement.py : convert on transistors, then the model, same input
# ==============================================================================
"""The convert bench.  The whole converter runs on transistors and the model
converts the same input.  The model takes the reference at the DAC and the
comparators' thresholds from the convert run itself, and from block runs at
the same corner and sample the stage gain and settling from stage_gain and
the amplifier's offset from amp_offset, as the model's bench does.
model_difference_lsb is the difference of the two codes."""

import os
import sys

from . import blocks
from .converter import Parameters, convert
from .raw import RawError, read_figures

# A few runs stop on a time step about 0.25 ns into a rising edge of clk1
# with the truncation tolerance of 5.  ngspice's own 1 for XSPICE devices
# passes there at about 40 % more CPU, so such a run is made once more
# with it, and the stopped attempt is kept beside it.
STOPPED = "the transient stopped at"
TOLERANCE = ("set xtrtol=5", "set xtrtol=1")

# One run at slow_cold found no operating point with KLU, neither by gmin
# or source stepping nor by the transient operating point, and ngspice's
# own sparse solver found it.  Such a run is made once more without KLU,
# and its failed attempt is kept beside it.
NO_OPERATING_POINT = "operating point could not be simulated"
SOLVER = (".option method=gear reltol=1e-3 klu", ".option method=gear reltol=1e-3")

# The model here needs the amplifier's offset alone, so its run leaves out
# the residue noise analysis, about 40 % of that bench's time.
NOISE = ("noise v(held) vinp dec 20 500k 100g\nsetplot noise2\n"
         "let amp_noise_uv = 1e6*onoise_total\nprint amp_noise_uv\n", "")


def retry(folder, kept, edit):
    for name in ("run.sp", "run.log"):
        (folder / name).rename(folder / name.replace("run", kept))
    return blocks.simulate("convert", folder, "run.sp", "run.log", edits=[edit])


def convert_parameters(figures):
    """Parameters from the convert run and the block runs made inside it."""
    stage, _ = blocks.run("stage_gain", ["gain", "settling_fraction"])
    amplifier, _ = blocks.run("amp_offset", ["amp_offset_mv"], edits=[NOISE])
    gain = stage["gain"]
    return Parameters(
        reference    = figures["reference_v"],
        gain         = gain,
        dac_fraction = (gain - 1) / gain,
        trip_high    = figures["threshold_v"],
        trip_low     = -figures["threshold_v"],
        amp_offset   = amplifier["amp_offset_mv"] * 1e-3,
        settling     = stage["settling_fraction"],
    )


def main():
    try:
        vin = float(os.environ["SIGNOFF_VIN_DIFF"])
        folder = blocks.environment()[2]
        output = blocks.simulate("convert", folder, "run.sp", "run.log")
        if NO_OPERATING_POINT in (folder / "run.log").read_text():
            print("convert: no operating point with KLU, so the run is made again without it")
            output = retry(folder, "run_klu", SOLVER)
        if STOPPED in output:
            print("convert: the transient stopped short, so the run is made again with xtrtol=1")
            output = retry(folder, "run_stopped", TOLERANCE)
        print(output)
        figures = read_figures(output, ["code", "reference_v", "threshold_v"])
        parameters = convert_parameters(figures)
    except (KeyError, ValueError, blocks.BlockError, RawError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1

    model_code = convert(parameters, vin)[0]
    print(f"model_code = {model_code}")
    print(f"model_difference_lsb = {abs(model_code - figures['code']):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

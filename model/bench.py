# ==============================================================================
# bench.py : model parameters from block runs, SNDR and noise
# ==============================================================================
"""The model's command bench.  At the corner and mismatch sample that signoff
gives, it runs the block benches, builds the parameters, converts a -1 dBFS
sine near 250 kHz and prints sndr_db and noise_uv.  Noise comes from .noise
and kT/C, an estimate, since ngspice has no periodic noise analysis.  The
stage's residue curve is the corner's committed one, measured without
mismatch, and each run scales it by its own stage_gain."""

import json
import os
import sys
from dataclasses import asdict, fields
from pathlib import Path

import numpy as np

from . import blocks, curve
from .converter import BOLTZMANN, Parameters, convert, input_noise
from .raw import RawError, read_raw
from .spectrum import coherent_sine, largest_prime_below, sndr_db

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
RATE        = 500e3       # conversions per second
POINTS      = 4096
LEVEL_DBFS  = -1.0        # clear of the untrimmed offset
FULL_SCALE  = 1.0         # V peak to peak, differential
CYCLES      = largest_prime_below(POINTS // 2 - 1)   # bin 2039, 248.9 kHz


# ------------------------------------------------------------------------------
# Parameters from block runs
# ------------------------------------------------------------------------------

def tracking_delays(raw_path, source, capacitance):
    """Delay of one side against its level: the source charges both
    capacitors, each through its own switch."""
    vectors = read_raw(raw_path)
    try:
        levels, resistance = vectors["v(level)"], vectors["resistance"]
    except KeyError as error:
        raise RawError(f"{raw_path}: no vector {error.args[0]}") from error
    if np.any(resistance <= 0) or not np.all(np.isfinite(resistance)):
        raise RawError(f"{raw_path}: switch resistance not positive")
    delays = source * capacitance + resistance * capacitance / 2
    return list(zip(levels.tolist(), delays.tolist()))


def block_parameters():
    """Parameters from the block benches at the corner and sample."""
    trip, _ = blocks.run("comparator_trip", ["trip_hi_mv", "trip_lo_mv"])
    amplifier, _ = blocks.run("amp_offset", ["amp_offset_mv", "amp_noise_uv"])
    tracking, folder = blocks.run("tracking", ["sample_noise_uv", "source_ohm", "reference_v"])
    stage, _ = blocks.run("stage_gain", ["gain", "settling_fraction"])
    gain, settling = stage["gain"], stage["settling_fraction"]

    sample_noise = tracking["sample_noise_uv"] * 1e-6
    amp_noise = amplifier["amp_noise_uv"] * 1e-6
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # kT/C of one side gives the sampling capacitance the noise sees.
    capacitance = 2 * BOLTZMANN * temperature / sample_noise ** 2

    return Parameters(
        reference      = tracking["reference_v"],
        gain           = gain,
        dac_fraction   = (gain - 1) / gain,
        trip_high      = trip["trip_hi_mv"] * 1e-3,
        trip_low       = trip["trip_lo_mv"] * 1e-3,
        amp_offset     = amplifier["amp_offset_mv"] * 1e-3,
        settling       = settling,
        sample_noise   = sample_noise,
        residue_noise  = amp_noise,
        tracking_delay = tracking_delays(folder / "tracking.raw", tracking["source_ohm"], capacitance),
        residue_curve  = curve.corner_rows(os.environ["SIGNOFF_CORNER"]),
    )


# ------------------------------------------------------------------------------
# Sine record
# ------------------------------------------------------------------------------

def sine_codes(parameters, seed):
    amplitude = FULL_SCALE / 2 * 10 ** (LEVEL_DBFS / 20)
    levels, slopes = coherent_sine(POINTS, CYCLES, amplitude, RATE)
    generator = np.random.default_rng(seed)
    return np.array([convert(parameters, level, slope, generator)[0] for level, slope in zip(levels, slopes)])


def main():
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        parameters = block_parameters()
    except (KeyError, ValueError, blocks.BlockError, RawError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for item in fields(parameters):
        value = getattr(parameters, item.name)
        if isinstance(value, list):
            print(f"parameter {item.name} {len(value)} points")
        else:
            print(f"parameter {item.name} {value:.6g}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "parameters.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")

    codes = sine_codes(parameters, seed)
    print(f"sndr_db = {sndr_db(codes, CYCLES):.3f}")
    print(f"noise_uv = {1e6 * input_noise(parameters):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

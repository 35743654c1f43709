# ==============================================================================
# converter_errors.py : untrimmed offset and gain error from convert codes
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

BITS       = 10
FULL_SCALE = 1.0            # V, differential peak to peak
LSB        = FULL_SCALE / 2 ** BITS
NOMINAL    = "nominal"

PARAMETER = re.compile(r"(?im)^\.param\s+vin_diff\s*=\s*(\S+)\s*$")
SEED      = re.compile(r"(?im)^\.option\s+seed\s*=\s*(\d+)")
MISMATCH  = re.compile(r"(?im)^\.lib\s+\S+\s+mos_\w+_mismatch\s*$")
CODE      = re.compile(r"(?m)^\s*code\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def read_run(deck_path):
    """(draw, input in volts, code) of one convert run from its deck and log."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_name("run.log")
    try:
        deck = deck_path.read_text(errors="replace")
        log = log_path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read run {deck_path.parent}: {error}") from error

    found = PARAMETER.search(deck)
    if not found:
        raise ValueError(f"{deck_path}: no vin_diff parameter")
    vin = finite(found[1], f"{deck_path}: vin_diff")

    draw = NOMINAL
    if MISMATCH.search(deck):
        seed = SEED.search(deck)
        if not seed:
            raise ValueError(f"{deck_path}: mismatch models with no seed")
        draw = f"seed {seed[1]}"

    codes = CODE.findall(log)
    if len(codes) != 1:
        raise ValueError(f"{log_path}: {len(codes)} code lines, not one")
    code = finite(codes[0], f"{log_path}: code")
    if code != int(code) or not 0 <= code < 2 ** BITS:
        raise ValueError(f"{log_path}: code {codes[0]} is not a {BITS}-bit code")
    return draw, vin, int(code)


def finite(text, what):
    """A finite float from text, or ValueError."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {text}")
    return value


def read_folder(folder):
    """{draw: {input: code}} of every convert run below a folder."""
    decks = sorted(Path(folder).glob("**/run.sp"))
    if not decks:
        raise ValueError(f"no convert run in {folder}")
    draws = {}
    for deck in decks:
        draw, vin, code = read_run(deck)
        codes = draws.setdefault(draw, {})
        if vin in codes:
            raise ValueError(f"{deck}: a second run of {draw} at {vin} V")
        codes[vin] = code
    return draws


# ------------------------------------------------------------------------------
# Offset and gain
# ------------------------------------------------------------------------------

def offset_and_gain(codes):
    """(offset in LSB, gain error in %) of a straight line fitted to {input: code}.

    A code k stands for the input at the centre of its step, (k + 0.5) LSB
    above -FS/2.  The offset is the fitted line's distance from the ideal
    one at zero input, the gain error its slope against 1 LSB per LSB.
    """
    if len(codes) < 2:
        raise ValueError(f"a line needs two inputs or more, not {len(codes)}")
    inputs = list(codes)
    levels = [(codes[vin] + 0.5) * LSB - FULL_SCALE / 2 for vin in inputs]
    mean_input = sum(inputs) / len(inputs)
    mean_level = sum(levels) / len(levels)
    spread = sum((vin - mean_input) ** 2 for vin in inputs)
    if spread == 0:
        raise ValueError("the inputs are all equal")
    slope = sum((vin - mean_input) * (level - mean_level) for vin, level in zip(inputs, levels)) / spread
    offset = mean_level - slope * mean_input
    return offset / LSB, 100 * (slope - 1)


def worst(values):
    """Key and value of the largest magnitude."""
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def summary(draws, inputs=None, samples=None):
    """Lines of figures for each draw and the worst of the mismatch draws."""
    if inputs is not None:
        for draw, codes in draws.items():
            missing = [vin for vin in inputs if vin not in codes]
            if missing:
                raise ValueError(f"{draw} has no run at {missing[0]} V")
    sampled = [draw for draw in draws if draw != NOMINAL]
    if not sampled:
        raise ValueError("no run with mismatch")
    if samples is not None and len(sampled) != samples:
        raise ValueError(f"{len(sampled)} mismatch draws, not {samples}")

    lines, offsets, gains = [], {}, {}
    for draw in sorted(draws, key=lambda name: (name != NOMINAL, name)):
        offset, gain = offset_and_gain(draws[draw])
        codes = " ".join(f"{vin:g}:{draws[draw][vin]}" for vin in sorted(draws[draw]))
        lines.append(f"{draw}: offset {offset:+.2f} LSB, gain error {gain:+.3f} %, codes {codes}")
        if draw != NOMINAL:
            offsets[draw], gains[draw] = offset, gain
    draw, offset = worst(offsets)
    lines.append(f"offset_lsb = {offset:.4g}")
    lines.append(f"worst offset: {draw}")
    draw, gain = worst(gains)
    lines.append(f"gain_error_pct = {gain:.4g}")
    lines.append(f"worst gain error: {draw}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="untrimmed offset and gain error from convert runs")
    parser.add_argument("folder", help="folder of the convert runs, one run.sp and run.log each")
    parser.add_argument("--inputs", help="inputs that every draw must have, with commas between them")
    parser.add_argument("--samples", type=int, help="number of mismatch draws expected")
    options = parser.parse_args(arguments)
    try:
        inputs = None if options.inputs is None else [finite(word, "--inputs") for word in options.inputs.split(",")]
        for line in summary(read_folder(options.folder), inputs, options.samples):
            print(line)
    except ValueError as error:
        print(f"converter_errors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

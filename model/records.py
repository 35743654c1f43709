# ==============================================================================
# records.py : linearity, spectra and untrimmed errors on the model
# ==============================================================================
"""Records too long for CI, on the model with the parameters that its
command bench wrote at each corner and sample (parameters.json).

    python3 -m model.records build/records/spec/model [--plots doc/plots]
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from .bench import CYCLES, FULL_SCALE, LEVEL_DBFS, POINTS, RATE, sine_codes
from .converter import Parameters, convert
from .spectrum import sndr_db

LSB = FULL_SCALE / 1024
RAMP_POINTS = 2 ** 16


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_parameters(folder):
    """{run name: Parameters} of every run below a folder."""
    runs = {}
    for path in sorted(Path(folder).glob("*/parameters.json")):
        values = json.loads(path.read_text())
        values["tracking_delay"] = [tuple(pair) for pair in values["tracking_delay"]]
        runs[path.parent.name] = Parameters(**values)
    if not runs:
        raise ValueError(f"no parameters.json below {folder}")
    return runs


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def transitions(parameters):
    """Input of each code transition 1 .. 1023 from a slow noiseless ramp,
    the first input that reaches the code, and the number of steps down."""
    inputs = np.linspace(-0.52, 0.52, RAMP_POINTS)
    codes = np.array([convert(parameters, vin)[0] for vin in inputs])
    reversals = int(np.count_nonzero(np.diff(codes) < 0))
    edges = np.full(1024, np.nan)
    for code in range(1, 1024):
        above = np.nonzero(codes >= code)[0]
        if len(above):
            edges[code] = inputs[above[0]]
    return edges, reversals


def linearity(edges):
    """DNL and INL in LSB, endpoint fit over transitions 1 .. 1023."""
    if np.any(np.isnan(edges[1:])):
        raise ValueError("a code never appears in the ramp")
    widths = np.diff(edges[1:])
    step = (edges[1023] - edges[1]) / 1022
    dnl = widths / step - 1
    inl = (edges[1:] - (edges[1] + step * np.arange(1023))) / step
    return dnl, inl


def offset_and_gain(edges):
    """Offset at mid-scale in LSB and gain error in %, untrimmed."""
    ideal_span = 1022 * LSB
    span = edges[1023] - edges[1]
    gain_error = 100 * (ideal_span / span - 1)
    middle = (edges[512] - (-0.5 + 512 * LSB)) / LSB
    return -middle, gain_error


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--plots")
    arguments = parser.parse_args()
    try:
        runs = read_parameters(arguments.folder)
    except (OSError, ValueError, TypeError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    print(f"{'run':<22} {'sndr dB':>8} {'DNL LSB':>8} {'INL LSB':>8} {'offset LSB':>11} {'gain %':>8} {'steps down':>11}")
    spectra, curves = {}, {}
    for name, parameters in runs.items():
        seed = int(name.rsplit("_", 1)[1]) if "_sample_" in name else 0
        codes = sine_codes(parameters, seed)
        edges, reversals = transitions(parameters)
        dnl, inl = linearity(edges)
        offset, gain = offset_and_gain(edges)
        print(f"{name:<22} {sndr_db(codes, CYCLES):8.2f} {np.abs(dnl).max():8.3f} "
              f"{np.abs(inl).max():8.3f} {offset:11.2f} {gain:8.3f} {reversals:11d}")
        if "_sample_" not in name:
            spectra[name] = codes
            curves[name] = (dnl, inl)

    if arguments.plots:
        folder = Path(arguments.plots)
        plot_spectrum(spectra, folder / "spectrum.png")
        plot_linearity(curves, folder / "linearity.png")
        plot_residue(runs, folder / "residue.png")
    return 0


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_residue(runs, path):
    """First residue against the input, nominal runs."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    inputs = np.linspace(-0.5, 0.5, 2001)
    for name, parameters in runs.items():
        if "_sample_" in name:
            continue
        residues = [convert(parameters, vin)[3][1] for vin in inputs]
        axis.plot(inputs, residues, linewidth=0.8, label=name)
    for trip in (-0.125, 0.125):
        axis.axvline(trip, color="0.7", linewidth=0.6)
    axis.set_xlabel("input (V, differential)")
    axis.set_ylabel("first residue (V)")
    axis.set_title("Model, 1.5-bit stage transfer", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def plot_linearity(curves, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for name, (dnl, inl) in curves.items():
        codes = np.arange(1, len(dnl) + 1)
        top.plot(codes, dnl, linewidth=0.5, label=name)
        bottom.plot(np.arange(1, len(inl) + 1), inl, linewidth=0.5, label=name)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("Model, slow ramp without noise, nominal runs", fontsize=9)
    top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def plot_spectrum(spectra, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    frequency = np.arange(POINTS // 2 + 1) * RATE / POINTS / 1e3
    for name, codes in spectra.items():
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        level = 10 * np.log10(np.maximum(power / power.max(), 1e-20))
        axis.plot(frequency, level, linewidth=0.6, label=name)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dB from the sine)")
    axis.set_title(f"Model, {LEVEL_DBFS:g} dBFS sine in bin {CYCLES}, {POINTS} points", fontsize=9)
    axis.set_ylim(-130, 5)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# error_budget.py : error and noise budget of the converter
# ==============================================================================

import math
import tomllib
from collections.abc import Mapping
from os import PathLike
from typing import NamedTuple

BOLTZMANN    = 1.380649e-23   # J/K
ZERO_CELSIUS = 273.15         # K
EVERY_CORNER = "every corner"


class Row(NamedTuple):
    label: str
    value: float
    unit:  str
    basis: str
    shown: str = ""


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def lsb_size(full_scale, bits):
    """Size of one code step, full scale / 2^bits."""
    return positive("full_scale", full_scale) / 2 ** bits


def quantization_noise(lsb):
    """Quantization noise LSB / sqrt(12)."""
    return positive("lsb", lsb) / math.sqrt(12)


def kelvin(celsius):
    """Absolute temperature of a temperature in degrees Celsius."""
    if not celsius > -ZERO_CELSIUS:
        raise ValueError(f"temperature {celsius} C is not above absolute zero")
    return celsius + ZERO_CELSIUS


def kt_over_c_noise(temperature, capacitance):
    """Differential sampled noise sqrt(2 k T / C), with C on each side."""
    positive("temperature", temperature)
    positive("capacitance", capacitance)
    return math.sqrt(2 * BOLTZMANN * temperature / capacitance)


def halving_series(first, count):
    """Root sum of squares of count terms, each half the amplitude of the one before."""
    return first * math.sqrt(sum(0.25 ** i for i in range(count)))


def later_residue_noise(first_residue_noise, residue_count):
    """Amplifier noise of residues 2 to N referred to the input."""
    return halving_series(first_residue_noise / 2, residue_count - 1)


def root_sum_square(*values):
    """Root sum of squares of uncorrelated contributions."""
    return math.sqrt(sum(value ** 2 for value in values))


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def sine_rms(full_scale, level_dbfs):
    """rms of a sine at level_dbfs below a full scale given peak to peak."""
    return 10 ** (level_dbfs / 20) * full_scale / 2 / math.sqrt(2)


def sndr_db(signal, quantization, noise, distortion=0.0):
    """SNDR = 20 log10(signal / sqrt(quantization^2 + noise^2 + distortion^2))."""
    return 20 * math.log10(signal / root_sum_square(quantization, noise, distortion))


def noise_allowance(sndr, signal, quantization):
    """Noise and distortion beside quantization that just reach the given SNDR."""
    error = signal / 10 ** (sndr / 20)
    if error <= quantization:
        raise ValueError(f"an SNDR of {sndr} dB is out of reach with quantization alone")
    return math.sqrt(error ** 2 - quantization ** 2)


def distortion_room(allowance, noise):
    """Distortion that fits beside the noise, negative when the noise alone exceeds the allowance."""
    difference = allowance ** 2 - noise ** 2
    return math.copysign(math.sqrt(abs(difference)), difference)


# ------------------------------------------------------------------------------
# Static errors
# ------------------------------------------------------------------------------

def finite_gain_error(gain_db, feedback_factor):
    """Relative closed-loop gain error 1 / (A beta)."""
    return 1 / (10 ** (gain_db / 20) * positive("feedback_factor", feedback_factor))


def input_referred_residue_error(residue_error, residue_count):
    """An error of every residue referred to the input, sum of residue_error / 2^i."""
    return residue_error * sum(0.5 ** i for i in range(1, residue_count + 1))


def capacitor_mismatch(capacitance, density, coefficient):
    """One-sigma relative mismatch of one capacitor, coefficient / sqrt(area)."""
    area = positive("capacitance", capacitance) / positive("density", density)
    return coefficient / math.sqrt(area)


def ratio_mismatch(capacitor_sigma):
    """One-sigma mismatch of the ratio of two equal capacitors."""
    return math.sqrt(2) * capacitor_sigma


def comparator_redundancy(reference):
    """Threshold error that the 1.5-bit stage corrects, Vref / 4."""
    return reference / 4


def comparator_allowance(redundancy, amplifier_offset):
    """Redundancy left to the comparator beside twice the amplifier offset."""
    return redundancy - 2 * amplifier_offset


def residue_error_allowance(settling_error, gain_error, reference):
    """Largest error of one residue, the settling error plus the finite-gain error of a residue at Vref."""
    return settling_error + gain_error * reference


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def positive(name, value):
    """Value itself, or ValueError when it is not above zero."""
    if not value > 0:
        raise ValueError(f"{name} must be above zero, not {value}")
    return value


def number(name, value, minimum=None, above=None, maximum=None):
    """A finite float from an input value, or ValueError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"input '{name}' must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"input '{name}' must be finite, not {value}")
    if minimum is not None and value < minimum:
        raise ValueError(f"input '{name}' must be at least {minimum}, not {value}")
    if above is not None and value <= above:
        raise ValueError(f"input '{name}' must be above {above}, not {value}")
    if maximum is not None and value > maximum:
        raise ValueError(f"input '{name}' must be at most {maximum}, not {value}")
    return value


def integer(name, value, minimum):
    """An integer input of at least minimum, or ValueError."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"input '{name}' must be an integer, not {value!r}")
    if value < minimum:
        raise ValueError(f"input '{name}' must be at least {minimum}, not {value}")
    return value


def corner_values(name, value, **limits):
    """Values by corner from a number (every corner) or a table of corners."""
    if not isinstance(value, Mapping):
        return {EVERY_CORNER: number(name, value, **limits)}
    if not value:
        raise ValueError(f"input '{name}' is an empty table of corners")
    return {str(corner): number(f"{name}.{corner}", each, **limits)
            for corner, each in value.items()}


def paired_corners(tables):
    """Tables by corner extended so that every table covers the same corners."""
    corners = []
    for values in tables.values():
        corners += [corner for corner in values if corner != EVERY_CORNER and corner not in corners]
    if not corners:
        return tables

    paired = {}
    for name, values in tables.items():
        if EVERY_CORNER in values:
            paired[name] = {corner: values[EVERY_CORNER] for corner in corners}
            continue
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise ValueError(f"input '{name}' has no value at corner '{missing[0]}'")
        paired[name] = values
    return paired


def worst(values, pick=max):
    """Corner and value of the worst corner, the largest unless pick is min."""
    corner = pick(values, key=values.get)
    return corner, values[corner]


SCHEMA = {
    "full_scale":           dict(above=0),
    "bits":                 "integer",
    "reference":            dict(above=0),
    "residue_count":        "integer",
    "signal_dbfs":          dict(),
    "sndr_target_db":       dict(),
    "sndr_stretch_db":      dict(),
    "sample_capacitance":   dict(above=0),
    "temperature_celsius":  dict(above=-ZERO_CELSIUS),
    "amplifier_noise":      dict(minimum=0),
    "amplifier_gain_db":    dict(),
    "feedback_factor":      dict(above=0, maximum=1),
    "settling_error":       dict(minimum=0),
    "unit_capacitance":     dict(above=0),
    "capacitance_density":  dict(above=0),
    "mismatch_coefficient": dict(minimum=0),
    "amplifier_offset":     dict(minimum=0),
    "comparator_offset":    dict(minimum=0),
}


def load_inputs(inputs):
    """Inputs from a mapping or a TOML file, checked against the schema."""
    if isinstance(inputs, (str, PathLike)):
        try:
            with open(inputs, "rb") as file:
                inputs = tomllib.load(file)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"cannot read budget inputs {inputs}: {error}") from error
    if not isinstance(inputs, Mapping):
        raise ValueError(f"budget inputs must be a table, not {type(inputs).__name__}")

    unknown = sorted(set(inputs) - set(SCHEMA))
    if unknown:
        raise ValueError(f"unknown budget input '{unknown[0]}'")
    missing = [name for name in SCHEMA if name not in inputs]
    if missing:
        raise ValueError(f"budget input '{missing[0]}' is missing")

    checked = {}
    for name, limits in SCHEMA.items():
        if limits == "integer":
            checked[name] = integer(name, inputs[name], minimum=1)
        else:
            checked[name] = corner_values(name, inputs[name], **limits)
    return checked


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def single(inputs, name):
    """An input that must hold one value for every corner."""
    values = inputs[name]
    if list(values) != [EVERY_CORNER]:
        raise ValueError(f"input '{name}' takes one value, not a table of corners")
    return values[EVERY_CORNER]


def at(corner):
    """Corner note for the basis column."""
    return "" if corner == EVERY_CORNER else f", {corner}"


def budget(inputs):
    """Table of error and noise contributions from a mapping or a TOML file of inputs."""
    inputs = load_inputs(inputs)
    full_scale   = single(inputs, "full_scale")
    reference    = single(inputs, "reference")
    bits         = inputs["bits"]
    residues     = inputs["residue_count"]
    table        = {}

    # Quantization
    lsb = lsb_size(full_scale, bits)
    quantization = quantization_noise(lsb)
    table["lsb"] = Row("LSB", lsb, "V", f"{full_scale:g} V / 2^{bits}", shown="uV")
    table["quantization"] = Row("quantization", quantization, "V rms", "LSB / sqrt(12)")

    # Input sample, temperature and capacitance paired by corner
    sampling = paired_corners({"temperature_celsius": inputs["temperature_celsius"],
                               "sample_capacitance":  inputs["sample_capacitance"]})
    sampled = {corner: kt_over_c_noise(kelvin(celsius), sampling["sample_capacitance"][corner])
               for corner, celsius in sampling["temperature_celsius"].items()}
    corner, kt_over_c = worst(sampled)
    capacitance = sampling["sample_capacitance"][corner]
    celsius = sampling["temperature_celsius"][corner]
    table["kt_over_c"] = Row("kT/C of the input sample", kt_over_c, "V rms",
                             f"2kT/C, {capacitance * 1e12:g} pF per side, {celsius:g} C{at(corner)}")

    # Amplifier and in-loop switches
    # The .noise figure already holds the sampling bank's switches, which sit in the loop,
    # so the residue samples add no kT/C term of their own.
    corner, amplifier_first = worst(inputs["amplifier_noise"])
    amplifier_later = later_residue_noise(amplifier_first, residues)
    table["amplifier_first"] = Row("amplifier, first residue", amplifier_first, "V rms",
                                   f".noise of the amplify configuration{at(corner)}")
    table["amplifier_later"] = Row("amplifier, later residues", amplifier_later, "V rms",
                                   f"residues 2 to {residues}, halved per residue")

    noise = {"kt_over_c": kt_over_c, "amplifier_first": amplifier_first,
             "amplifier_later": amplifier_later}
    total = root_sum_square(*noise.values())
    largest, _ = worst(noise)
    table["total_noise"] = Row("total noise", total, "V rms", "root sum of squares")
    table["largest_noise"] = Row("largest noise contribution", noise[largest], "V rms",
                                 table[largest].label)

    # SNDR at the target and the stretch
    signal_dbfs = single(inputs, "signal_dbfs")
    signal = sine_rms(full_scale, signal_dbfs)
    table["signal"] = Row("signal", signal, "V rms", f"sine at {signal_dbfs:g} dBFS", shown="mV rms")
    table["sndr"] = Row("SNDR, noise and quantization", sndr_db(signal, quantization, total),
                        "dB", "before distortion")
    for name in ("sndr_target_db", "sndr_stretch_db"):
        sndr = single(inputs, name)
        allowance = noise_allowance(sndr, signal, quantization)
        key = name.removesuffix("_db")
        table[f"allowance_{key}"] = Row(f"allowance at {sndr:g} dB", allowance, "V rms",
                                        "noise and distortion beside quantization")
        table[f"distortion_{key}"] = Row(f"room for distortion at {sndr:g} dB",
                                         distortion_room(allowance, total), "V rms",
                                         "allowance less total noise, root sum of squares")

    # Finite gain
    # At full scale every residue sits at Vref, so the static errors of all residues add.
    corner, gain_db = worst(inputs["amplifier_gain_db"], pick=min)
    feedback_factor = single(inputs, "feedback_factor")
    gain_error = finite_gain_error(gain_db, feedback_factor)
    table["gain_error"] = Row("finite gain error", gain_error, "ratio",
                              f"1/(A beta), {gain_db:g} dB, beta {feedback_factor:g}{at(corner)}")
    table["finite_gain"] = Row("finite gain", input_referred_residue_error(gain_error * reference, residues) / lsb,
                               "LSB", "eps Vref at each residue, halved per residue")

    # Capacitor ratio
    unit = single(inputs, "unit_capacitance")
    capacitor_sigma = capacitor_mismatch(unit, single(inputs, "capacitance_density"),
                                         single(inputs, "mismatch_coefficient"))
    ratio_sigma = ratio_mismatch(capacitor_sigma)
    table["ratio_sigma"] = Row("sigma(Cs/Cf)", ratio_sigma, "ratio",
                               f"cap_cmim, {unit * 1e12:g} pF each")
    table["capacitor_ratio"] = Row("capacitor ratio, one sigma",
                                   input_referred_residue_error(ratio_sigma * reference, residues) / lsb,
                                   "LSB", "sigma Vref at each residue, halved per residue")

    # Settling
    corner, settling = worst(inputs["settling_error"])
    table["settling"] = Row("settling", input_referred_residue_error(settling, residues) / lsb, "LSB",
                            f"{settling * 1e3:g} mV at each residue, halved per residue{at(corner)}")

    # One residue against 2 r - d Vref, the limit of the converter's residue error row
    table["residue_error"] = Row("residue error allowance", residue_error_allowance(settling, gain_error, reference),
                                 "V", f"settling plus 1/(A beta) of Vref at one residue{at(corner)}", shown="uV")

    # Comparator offset
    corner, amplifier_offset = worst(inputs["amplifier_offset"])
    allowance = comparator_allowance(comparator_redundancy(reference), amplifier_offset)
    table["comparator_allowance"] = Row("comparator offset allowance", allowance, "V",
                                        f"Vref / 4 less twice {amplifier_offset * 1e3:g} mV"
                                        f" of amplifier offset{at(corner)}")
    corner, comparator_sigma = worst(inputs["comparator_offset"])
    table["comparator_offset"] = Row("comparator offset, three sigma", 3 * comparator_sigma, "V",
                                     f"{comparator_sigma * 1e3:g} mV rms{at(corner)}")
    table["comparator_margin"] = Row("comparator margin", allowance - 3 * comparator_sigma, "V",
                                     "allowance less three sigma")
    return table


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

SHOWN = {
    "V rms":  (1e6, "uV rms", "{:9.1f}"),
    "mV rms": (1e3, "mV rms", "{:9.1f}"),
    "V":      (1e3, "mV",     "{:9.1f}"),
    "uV":     (1e6, "uV",     "{:9.1f}"),
    "ratio":  (1e2, "%",      "{:9.4f}"),
    "LSB":    (1,   "LSB",    "{:9.3f}"),
    "dB":     (1,   "dB",     "{:9.2f}"),
}


def format_table(table):
    """Text of the budget table, one contribution a line."""
    width = max(len(row.label) for row in table.values())
    lines = [f"{'contribution':<{width}}  {'value':>9}  {'unit':<6}  basis"]
    for row in table.values():
        scale, unit, style = SHOWN[row.shown or row.unit]
        lines.append(f"{row.label:<{width}}  {style.format(row.value * scale)}  {unit:<6}  {row.basis}")
    return "\n".join(lines)

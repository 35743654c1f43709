# ==============================================================================
# test_budget.py : tests of the error and noise budget
# ==============================================================================

import math
import tomllib
from pathlib import Path

import pytest

from budget import budget
from budget.__main__ import MEASURED
from budget.error_budget import (capacitor_mismatch, comparator_allowance, comparator_redundancy,
                                 finite_gain_error, input_referred_residue_error, kelvin,
                                 kt_over_c_noise, later_residue_noise, lsb_size, noise_allowance,
                                 quantization_noise, ratio_mismatch, residue_error_allowance, sine_rms,
                                 sndr_db)
from model.converter import Parameters, input_noise

CASES = Path(__file__).parent / "cases"
NOMINAL = CASES / "budget_nominal.toml"
LSB = 1.0 / 1024


@pytest.fixture
def nominal():
    with open(NOMINAL, "rb") as file:
        return tomllib.load(file)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_kt_over_c_of_one_picofarad_at_105_celsius():
    assert kt_over_c_noise(kelvin(105.0), 1.0e-12) == pytest.approx(102.2e-6, rel=0.01)


def test_quantization_noise():
    assert quantization_noise(lsb_size(1.0, 10)) == pytest.approx(281.9e-6, rel=0.001)


def test_allowance_at_56_db():
    signal = sine_rms(1.0, -1.0)
    quantization = quantization_noise(LSB)
    allowance = noise_allowance(56.0, signal, quantization)
    assert allowance == pytest.approx(412e-6, rel=0.01)
    assert sndr_db(signal, quantization, allowance) == pytest.approx(56.0, abs=1e-9)


def test_later_residues_halve():
    assert later_residue_noise(130e-6, 2) == pytest.approx(65e-6)
    assert later_residue_noise(130e-6, 9) == pytest.approx(130e-6 / math.sqrt(3), rel=0.001)


def test_static_errors():
    gain_error = finite_gain_error(70.0, 0.45)
    ratio_sigma = ratio_mismatch(capacitor_mismatch(0.5e-12, 1.5e-3, 1.0e-8))
    assert gain_error == pytest.approx(7.03e-4, rel=0.001)
    assert input_referred_residue_error(gain_error * 0.5, 1) / LSB == pytest.approx(0.180, rel=0.01)
    assert input_referred_residue_error(gain_error * 0.5, 9) / LSB == pytest.approx(0.359, rel=0.01)
    assert ratio_sigma == pytest.approx(7.75e-4, rel=0.001)
    assert comparator_allowance(comparator_redundancy(0.5), 10e-3) == pytest.approx(0.105)
    assert residue_error_allowance(0.5e-3, gain_error, 0.5) == pytest.approx(0.852e-3, rel=0.001)


def test_nominal_file():
    table = budget(NOMINAL)
    assert table["quantization"].value == pytest.approx(281.9e-6, rel=0.001)
    assert table["kt_over_c"].value == pytest.approx(102.2e-6, rel=0.01)
    assert table["total_noise"].value == pytest.approx(181.6e-6, rel=0.01)
    assert table["allowance_sndr_target"].value == pytest.approx(412e-6, rel=0.01)
    assert table["finite_gain"].value == pytest.approx(0.36, abs=0.01)
    assert table["capacitor_ratio"].value == pytest.approx(0.40, abs=0.01)
    assert table["comparator_offset"].value == pytest.approx(45e-3)
    assert table["residue_error"].value == pytest.approx(0.852e-3, rel=0.001)


# ------------------------------------------------------------------------------
# Worst cases in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("names", [("hot", "cold"), ("cold", "hot")])
def test_kt_over_c_pairs_corners(nominal, names):
    celsius = {"hot": 105.0, "cold": -20.0}
    capacitance = {"hot": 1.0e-12, "cold": 0.5e-12}
    nominal["temperature_celsius"] = {name: celsius[name] for name in names}
    nominal["sample_capacitance"] = {name: capacitance[name] for name in names}
    row = budget(nominal)["kt_over_c"]
    assert row.value == pytest.approx(kt_over_c_noise(kelvin(-20.0), 0.5e-12))
    assert "cold" in row.basis


@pytest.mark.parametrize("key, values, row, expected", [
    ("amplifier_gain_db", [70.0, 80.0], "gain_error", finite_gain_error(70.0, 0.45)),
    ("amplifier_noise", [100e-6, 160e-6], "amplifier_first", 160e-6),
    ("settling_error", [0.2e-3, 0.5e-3], "settling", input_referred_residue_error(0.5e-3, 9) / LSB),
    ("amplifier_offset", [5e-3, 20e-3], "comparator_allowance", 0.125 - 40e-3),
    ("comparator_offset", [10e-3, 15e-3], "comparator_offset", 45e-3),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_in_either_order(nominal, key, values, row, expected, reverse):
    values = values[::-1] if reverse else values
    nominal[key] = {f"corner_{i}": value for i, value in enumerate(values)}
    assert budget(nominal)[row].value == pytest.approx(expected)


@pytest.mark.parametrize("amplifier_noise, largest", [(50e-6, "kT/C"), (200e-6, "amplifier")])
def test_largest_noise(nominal, amplifier_noise, largest):
    nominal["amplifier_noise"] = amplifier_noise
    assert budget(nominal)["largest_noise"].basis.startswith(largest)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_input(nominal):
    del nominal["sample_capacitance"]
    with pytest.raises(ValueError, match="sample_capacitance"):
        budget(nominal)


def test_garbled_file():
    with pytest.raises(ValueError, match="budget_garbled"):
        budget(CASES / "budget_garbled.toml")


@pytest.mark.parametrize("key, value", [
    ("sample_capacitance", "1 pF"),
    ("sample_capacitance", -1.0e-12),
    ("temperature_celsius", {"typ": 27.0, "cold": -300.0}),
    ("amplifier_noise", float("nan")),
    ("bits", 10.5),
])
def test_bad_value(nominal, key, value):
    nominal[key] = value
    with pytest.raises(ValueError, match=key):
        budget(nominal)


def test_corner_missing_from_a_pair(nominal):
    nominal["sample_capacitance"] = {"typ": 1.0e-12}
    with pytest.raises(ValueError, match="slow_cold"):
        budget(nominal)


# ------------------------------------------------------------------------------
# This release's measured budget against the model
# ------------------------------------------------------------------------------

BY_CORNER = ("temperature_celsius", "sample_capacitance", "amplifier_noise", "settling_error")


@pytest.mark.parametrize("corner", ["typ", "slow_cold", "fast_hot"])
def test_measured_budget_adds_up_as_the_model(corner):
    with open(MEASURED, "rb") as file:
        inputs = tomllib.load(file)
    for key in BY_CORNER:
        inputs[key] = {corner: inputs[key][corner]}
    table = budget(inputs)

    # The model's held residue noise is twice the first residue's input share.
    parameters = Parameters(sample_noise=table["kt_over_c"].value,
                            residue_noise=2 * table["amplifier_first"].value)
    assert table["total_noise"].value == pytest.approx(input_noise(parameters), rel=1e-9)

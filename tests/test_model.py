# ==============================================================================
# test_model.py : tests of the model and its measurement code
# ==============================================================================

import numpy as np
import pytest

from model.converter import Parameters, convert, ideal_code, input_noise
from model.raw import RawError, read_figures, read_raw
from model.spectrum import coherent_sine, sndr_db

POINTS = 4096
CYCLES = 2039


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def raw_text(rows, points=None):
    points = len(rows) if points is None else points
    lines = ["Title: tracking", "Plotname: DC transfer characteristic", "Flags: real",
             "No. Variables: 2", f"No. Points: {points}", "Variables:",
             "\t0\tv(level)\tvoltage", "\t1\tresistance\tnotype", "Values:"]
    for index, (level, ohm) in enumerate(rows):
        lines += [f" {index}\t{level:.6e}", f"\t{ohm:.6e}"]
    return "\n".join(lines) + "\n"


ROWS = [(0.3 + 0.1 * i, 900.0 + 20 * i) for i in range(7)]


def test_raw_reads_every_point(tmp_path):
    path = tmp_path / "tracking.raw"
    path.write_text(raw_text(ROWS))
    vectors = read_raw(path)
    assert vectors["resistance"].tolist() == [ohm for _, ohm in ROWS]
    assert vectors["v(level)"][-1] == pytest.approx(0.9)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "tracking.raw"
    path.write_text(raw_text(ROWS[:5], points=7))
    with pytest.raises(RawError):
        read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "tracking.raw"
    path.write_text(raw_text(ROWS).replace("1.000000e+03", "1.00O000e+03"))
    with pytest.raises(RawError):
        read_raw(path)


def test_missing_figure_fails():
    with pytest.raises(RawError):
        read_figures("gain = 2.0\nsettling_fraction = nan\n", ["gain", "settling_fraction"])


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def quantised_sine(amplitude):
    levels, _ = coherent_sine(POINTS, CYCLES, amplitude, 500e3)
    return np.clip(np.floor((levels + 0.5) * 1024), 0, 1023)


def test_full_scale_sine_gives_ideal_sndr():
    assert sndr_db(quantised_sine(0.5), CYCLES) == pytest.approx(61.96, abs=0.05)


def test_sndr_tracks_amplitude():
    # Half the amplitude is 6 dB less signal over the same quantisation.
    assert sndr_db(quantised_sine(0.25), CYCLES) == pytest.approx(61.96 - 6.02, abs=0.3)


def test_wrong_bin_is_not_the_signal():
    assert sndr_db(quantised_sine(0.5), CYCLES - 1) < 0


def test_unreadable_record_fails():
    record = quantised_sine(0.5)
    record[7] = np.nan
    with pytest.raises(ValueError):
        sndr_db(record, CYCLES)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def worst_code_error(parameters):
    inputs = np.linspace(-0.499, 0.499, 2001)
    return max(abs(convert(parameters, vin)[0] - ideal_code(vin)) for vin in inputs)


def test_ideal_model_holds_every_code():
    assert worst_code_error(Parameters()) <= 1


def test_redundancy_absorbs_trip_errors():
    assert worst_code_error(Parameters(trip_high=0.165, trip_low=-0.09)) <= 1


def test_swapped_residue_sign_is_caught():
    # A DAC step of the wrong sign, as from outn - outp read as the residue.
    assert worst_code_error(Parameters(reference=-0.5)) > 100


def test_offset_moves_codes_down():
    shifted = Parameters(amp_offset=0.002)
    assert convert(shifted, 0.1)[0] < convert(Parameters(), 0.1)[0]


def test_noise_adds_over_residues():
    quiet = input_noise(Parameters(sample_noise=100e-6))
    loud = input_noise(Parameters(sample_noise=100e-6, residue_noise=400e-6))
    assert quiet == pytest.approx(100e-6)
    assert loud == pytest.approx((100e-6 ** 2 + 400e-6 ** 2 / 3 * (1 - 4.0 ** -9)) ** 0.5)

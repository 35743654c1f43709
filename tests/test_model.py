# ==============================================================================
# test_model.py : tests of the model and its measurement code
# ==============================================================================

import numpy as np
import pytest

from model.converter import Parameters, convert, ideal_code, input_noise
from model.curve import CURVE_FILE, ROOT, SOURCES, CurveError, corner_rows, stale_sources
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


# ------------------------------------------------------------------------------
# Residue curve
# ------------------------------------------------------------------------------

CURVE_LEVELS = np.round(np.arange(-0.5, 0.5001, 0.01), 6)
HARMONIC_BIN = 3 * CYCLES % POINTS     # the third harmonic folds to bin 2021


def curve_rows(residue):
    """Rows of a curve at every 10 mV of level u, with x = (u + d Vref) / 2."""
    return [[decision, level, (level + 0.5 * decision) / 2, residue(level)]
            for decision in (-1, 0, 1) for level in CURVE_LEVELS]


def sine_record(parameters, generator=None):
    levels, slopes = coherent_sine(POINTS, CYCLES, 0.5 * 10 ** (-1 / 20), 500e3)
    return levels, np.array([convert(parameters, level, slope, generator)[0]
                             for level, slope in zip(levels, slopes)])


def ideal_residues(vin):
    residues, residue = [], vin
    for _ in range(9):
        decision = int(residue > 0.125) + int(residue > -0.125) - 1
        residue = 2 * residue - 0.5 * decision
        residues.append(residue)
    return residues


def test_cubic_curve_sets_its_third_harmonic():
    # The curve is y = u + K u^3 at every decision, u = 2x - d Vref.
    #  1. Its line through u = +-0.4 V is (1 + 0.16 K) u, so the departure
    #     over the line's slope is K' (u^3 - 0.16 u) with K' = K / (1 + 0.16 K),
    #     and the model adds half of that to the stage input, as du/dx = 2.
    #  2. With G = 2 each residue becomes u_j + K' (u_j^3 - 0.16 u_j).
    #  3. An error in residue j reaches the input divided by 2^j, so to
    #     first order the code reads x + E(x) with
    #         E(x) = K' sum_j (u_j^3 - 0.16 u_j) / 2^j,   j = 1 .. 9,
    #     over the ideal residues u_j of x.
    #  4. The third harmonic's amplitude is E's DFT at bin 3 x 2039 over
    #     the record's samples, 2 |sum_n E(x_n) e^(-i 2 pi 6117 n / 4096)| / N.
    # Every residue folds, and the second gives three quarters of the sum at
    # -1 dBFS, so no one term stands for it.  K = 0.1 sets 0.336 mV, 0.34 LSB
    # and -62.4 dBc, far above the 2 uV that quantization leaves in the bin,
    # and small enough that the shifted later residues stay first order.
    cubic = 0.1
    reduced = cubic / (1 + 0.16 * cubic)
    levels, codes = sine_record(Parameters(residue_curve=curve_rows(lambda u: u + cubic * u ** 3)))

    residues = np.array([ideal_residues(level) for level in levels])
    weights = 2.0 ** -np.arange(1, 10)
    error = reduced * ((residues ** 3 - 0.16 * residues) * weights).sum(axis=1)
    expected = 2 * abs(np.fft.rfft(error)[HARMONIC_BIN]) / POINTS

    measured = 2 * abs(np.fft.rfft(codes)[HARMONIC_BIN]) / POINTS / 1024
    assert 20 * np.log10(measured / expected) == pytest.approx(0, abs=0.5)


def test_straight_curve_keeps_the_linear_sndr():
    # Parameters of a typ run
    typical = dict(reference=0.4996, gain=1.99929, dac_fraction=0.49982, trip_high=0.1329,
                   trip_low=-0.1210, amp_offset=0.00274, sample_noise=98e-6, residue_noise=342e-6)
    # A gain and offset of its own, which the run's replace
    straight = curve_rows(lambda u: 1.97 * u + 0.003)
    linear_sndr = sndr_db(sine_record(Parameters(**typical), np.random.default_rng(1))[1], CYCLES)
    curve_sndr = sndr_db(sine_record(Parameters(**typical, residue_curve=straight),
                                     np.random.default_rng(1))[1], CYCLES)
    assert curve_sndr == pytest.approx(linear_sndr, abs=0.1)


def test_curve_that_falls_stops_the_model():
    rows = curve_rows(lambda u: u)
    point = next(row for row in rows if row[0] == 1 and row[1] == 0.3)
    point[3] = 0.195
    with pytest.raises(CurveError, match=r"decision \+1 is not monotonic, its residue at level \+0\.300 V"):
        Parameters(residue_curve=rows)


def test_curve_missing_a_level_stops_the_model():
    rows = [row for row in curve_rows(lambda u: u) if not (row[0] == -1 and row[1] == 0.1)]
    with pytest.raises(CurveError, match=r"decision -1 has no point at level \+0\.100 V"):
        Parameters(residue_curve=rows)


def test_committed_curve_matches_its_sources():
    stale = stale_sources()
    assert not stale, (f"model/residue_curve.csv is older than {', '.join(stale)}: "
                       f"run make residue-curve and commit the file")
    for corner in ("typ", "slow_cold", "fast_hot"):
        Parameters(residue_curve=corner_rows(corner))


def test_changed_source_makes_the_curve_stale(tmp_path):
    for source in SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_bytes((ROOT / source).read_bytes())
    copy = tmp_path / "residue_curve.csv"
    copy.write_bytes(CURVE_FILE.read_bytes())
    (tmp_path / "cells/bank.spice").write_text("* a changed bank\n")
    assert "cells/bank.spice" in stale_sources(copy, tmp_path)

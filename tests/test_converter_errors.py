# ==============================================================================
# test_converter_errors.py : tests of the offset and gain measurement
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("converter_errors", ROOT / "scripts" / "converter_errors.py")
converter_errors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter_errors)

LSB = converter_errors.LSB


def centre(code):
    """Input at the centre of a code's step."""
    return (code + 0.5) * LSB - 0.5


def ideal(*codes):
    return {centre(code): code for code in codes}


def write_run(folder, vin, code, seed=None):
    run = folder / f"vin_{vin}_{seed}"
    run.mkdir(parents=True)
    section = "mos_tt_mismatch" if seed else "mos_tt"
    run.joinpath("run.sp").write_text(f"* run\n.lib /kit/cornerMOSlv.lib {section}\n"
                                      f".option seed={seed or 1} reltol=1e-4\n.param vin_diff={vin}\n")
    run.joinpath("run.log").write_text(f"ideal_code = 5.12e+02\ncode = {code:.9e}\ncode_error_lsb = 0\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_codes_give_no_error():
    offset, gain = converter_errors.offset_and_gain(ideal(256, 512, 768))
    assert offset == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(0, abs=1e-9)


def test_offset_of_three_codes_up():
    codes = {vin: code + 3 for vin, code in ideal(256, 512, 768).items()}
    offset, gain = converter_errors.offset_and_gain(codes)
    assert offset == pytest.approx(3.0, abs=1e-9)
    assert gain == pytest.approx(0, abs=1e-9)


def test_gain_of_ten_codes_across_half_scale():
    inputs = list(ideal(256, 512, 768))
    codes = dict(zip(inputs, (251, 512, 773)))
    offset, gain = converter_errors.offset_and_gain(codes)
    assert gain == pytest.approx(100 * 10 / 512, rel=1e-6)
    assert offset == pytest.approx(-0.5 * 10 / 512, abs=1e-6)


def test_reversed_codes_give_negative_gain():
    inputs = list(ideal(256, 512, 768))
    codes = dict(zip(inputs, (768, 512, 256)))
    _, gain = converter_errors.offset_and_gain(codes)
    assert gain == pytest.approx(-200, abs=0.5)


def test_case_run_is_read():
    draw, vin, code = converter_errors.read_run(CASES / "convert_runs" / "typ_vin_diff_0.0317383_sample_1" / "run.sp")
    assert (draw, vin, code) == ("seed 1", 0.0317383, 546)


# ------------------------------------------------------------------------------
# Worst draw in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("seed 1", "seed 2"), ("seed 2", "seed 1")])
def test_worst_offset_and_gain_in_both_orders(order):
    base = ideal(256, 512, 768)
    shifted = {"seed 1": {vin: code + 2 for vin, code in base.items()},
               "seed 2": {vin: code - 5 for vin, code in base.items()}}
    draws = {name: shifted[name] for name in order}
    lines = converter_errors.summary(draws)
    assert "offset_lsb = -5" in lines
    assert "worst offset: seed 2" in lines

    inputs = list(base)
    steep = {"seed 1": dict(zip(inputs, (255, 512, 769))), "seed 2": dict(zip(inputs, (259, 512, 765)))}
    draws = {name: steep[name] for name in order}
    lines = converter_errors.summary(draws)
    assert "worst gain error: seed 2" in lines
    assert f"gain_error_pct = {100 * -6 / 512:.4g}" in lines


def test_folder_of_runs(tmp_path):
    for vin, code in ideal(32, 544, 992).items():
        write_run(tmp_path, vin, code)
        write_run(tmp_path, vin, code + 1, seed=10001)
        write_run(tmp_path, vin, code - 2, seed=10002)
    draws = converter_errors.read_folder(tmp_path)
    assert set(draws) == {"nominal", "seed 10001", "seed 10002"}
    lines = converter_errors.summary(draws, list(ideal(32, 544, 992)), samples=2)
    assert "offset_lsb = -2" in lines


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_garbled_log_fails():
    with pytest.raises(ValueError, match="not a 10-bit code"):
        converter_errors.read_run(CASES / "convert_garbled" / "typ_vin_diff_0.0317383_sample_1" / "run.sp")
    assert converter_errors.main([str(CASES / "convert_garbled")]) == 1


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, centre(512), 512, seed=10001)
    next(tmp_path.glob("*/run.log")).unlink()
    with pytest.raises(ValueError, match="cannot read"):
        converter_errors.read_folder(tmp_path)


def test_missing_code_fails(tmp_path):
    write_run(tmp_path, centre(512), 512, seed=10001)
    log = next(tmp_path.glob("*/run.log"))
    log.write_text("convert: the transient stopped at 2.1e-06 s, so no figure is printed\n")
    with pytest.raises(ValueError, match="0 code lines"):
        converter_errors.read_folder(tmp_path)


def test_missing_input_fails(tmp_path):
    for vin, code in ideal(32, 544, 992).items():
        write_run(tmp_path, vin, code, seed=10001)
    write_run(tmp_path, centre(32), 32, seed=10002)
    with pytest.raises(ValueError, match="no run at"):
        converter_errors.summary(converter_errors.read_folder(tmp_path), list(ideal(32, 544, 992)))


def test_empty_folder_and_no_mismatch_fail(tmp_path):
    assert converter_errors.main([str(tmp_path)]) == 1
    for vin, code in ideal(32, 544, 992).items():
        write_run(tmp_path, vin, code)
    with pytest.raises(ValueError, match="no run with mismatch"):
        converter_errors.summary(converter_errors.read_folder(tmp_path))

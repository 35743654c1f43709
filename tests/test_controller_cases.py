# ==============================================================================
# test_controller_cases.py : the controller bench's cases against the model
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from model.converter import Parameters, corrected_code, ideal_code

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "controller_cases.txt"
GENERATOR = ROOT / "scripts" / "write_controller_cases.py"


def generator():
    spec = importlib.util.spec_from_file_location("write_controller_cases", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rows():
    """(highs, lows, code, vin, trip_high, trip_low) of each case line."""
    result = []
    for line in CASES.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        high, low, code, vin, trip_high, trip_low = line.split()
        result.append(([int(bit) for bit in high], [int(bit) for bit in low], int(code),
                       float(vin), float(trip_high), float(trip_low)))
    return result


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_case_file_is_what_the_generator_writes():
    assert CASES.read_text() == generator().case_text()


def test_codes_follow_their_decisions():
    for highs, lows, code, *_ in rows():
        assert len(highs) == len(lows) == 10
        assert code == corrected_code(highs, lows)


def test_dc_codes_within_one_lsb_of_ideal():
    ideal = Parameters()
    dc_inputs = generator().DC_INPUTS
    found = {}
    for _, _, code, vin, trip_high, trip_low in rows():
        if trip_high == ideal.trip_high and trip_low == ideal.trip_low and vin in dc_inputs:
            found[vin] = code
    assert sorted(found) == sorted(dc_inputs)
    for vin, code in found.items():
        assert abs(code - ideal_code(vin)) <= 1, vin


@pytest.mark.parametrize("vin, code", [(-0.6, 0), (0.6, 1023)])
def test_ends_clamp(vin, code):
    assert [case[2] for case in rows() if case[3] == vin] == [code]


def test_moved_trips_change_the_decisions():
    changed = 0
    ideal = {vin: (highs, lows) for highs, lows, _, vin, trip_high, _ in rows() if trip_high == 0.125}
    for highs, lows, _, vin, trip_high, _ in rows():
        if trip_high != 0.125 and vin in ideal and ideal[vin] != (highs, lows):
            changed += 1
    assert changed > 0

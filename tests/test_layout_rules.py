# ==============================================================================
# test_layout_rules.py : tests of the latch-up and wide-metal script
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def write(path, boxes):
    """A one-cell GDS of boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for pair, *corners in boxes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def finding(path, rule, layer):
    return next(one for one in rules.measure(path, "block") if one.rule == rule and one.layer == layer)


def nplus(x1, y1, x2, y2):
    return [(rules.ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [(rules.ACTIV, x1, y1, x2, y2), (rules.PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_nplus_near_a_tie_passes(tmp_path):
    path = write(tmp_path / "near.gds", nplus(0, 0, 2, 2) + tie(20, 0, 21, 2))
    assert finding(path, "LU.b", "Activ").count == 0


def test_nplus_far_from_a_tie_fails(tmp_path):
    path = write(tmp_path / "far.gds", nplus(0, 0, 2, 2) + tie(24, 0, 25, 2))
    assert finding(path, "LU.b", "Activ").count == 1


def test_every_part_of_a_long_strip_counts(tmp_path):
    # The tie's reach ends at x = 19 um, so 21 um of the strip lie beyond it.
    path = write(tmp_path / "strip.gds", nplus(0, 0, 40, 1) + tie(-2, 0, -1, 1))
    found = finding(path, "LU.b", "Activ")
    assert found.count == 1
    assert found.worst == pytest.approx(21 * 1, abs=0.1)


def test_nplus_inside_nwell_is_no_fet(tmp_path):
    path = write(tmp_path / "well.gds", nplus(0, 0, 2, 2) + [(rules.NWELL, -1, -1, 3, 3)] + tie(60, 0, 61, 2))
    assert finding(path, "LU.b", "Activ").count == 0


def test_tie_inside_nwell_is_no_substrate_tie(tmp_path):
    path = write(tmp_path / "welltie.gds", nplus(0, 0, 2, 2) + tie(5, 0, 6, 2) + [(rules.NWELL, 4, -1, 7, 3)])
    assert finding(path, "LU.b", "Activ").count == 1


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_and_neighbour(pair, width, length, gap, neighbour_width=0.2, neighbour_length=None):
    neighbour_length = length if neighbour_length is None else neighbour_length
    return [(pair, 0, 0, width, length),
            (pair, width + gap, 0, width + gap + neighbour_width, neighbour_length)]


@pytest.mark.parametrize("gap, count", [(0.20, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, gap, count):
    path = write(tmp_path / "m1.gds", wide_and_neighbour((8, 0), 0.5, 5, gap))
    assert finding(path, "M1.e", "Metal1").count == count


def test_metal1_short_run_passes(tmp_path):
    path = write(tmp_path / "m1run.gds", wide_and_neighbour((8, 0), 0.5, 5, 0.20, neighbour_length=0.9))
    assert finding(path, "M1.e", "Metal1").count == 0


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path):
    path = write(tmp_path / "m1narrow.gds", wide_and_neighbour((8, 0), 0.3, 5, 0.20))
    assert finding(path, "M1.e", "Metal1").count == 0


@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.25, 0)])
def test_metal3_beside_a_wide_line(tmp_path, gap, count):
    path = write(tmp_path / "m3.gds", wide_and_neighbour((30, 0), 0.5, 5, gap))
    assert finding(path, "Mn.e", "Metal3").count == count


@pytest.mark.parametrize("gap, count", [(0.5, 1), (0.65, 0)])
def test_metal5_beside_a_very_wide_line(tmp_path, gap, count):
    path = write(tmp_path / "m5.gds", wide_and_neighbour((67, 0), 12, 20, gap, neighbour_width=1))
    assert finding(path, "Mn.f", "Metal5").count == count


@pytest.mark.parametrize("gap, count", [(4.5, 1), (5.5, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, gap, count):
    path = write(tmp_path / "tm2.gds", wide_and_neighbour((134, 0), 6, 60, gap, neighbour_width=2))
    assert finding(path, "TM2.bR", "TopMetal2").count == count


@pytest.mark.parametrize("first, second", [(0.15, 0.19), (0.19, 0.15)])
def test_worst_space_is_the_smallest_in_either_order(tmp_path, first, second):
    boxes = wide_and_neighbour((10, 0), 0.5, 5, first)
    boxes += [((10, 0), -second - 0.2, 0, -second, 5)]
    path = write(tmp_path / "m2.gds", boxes)
    found = finding(path, "Mn.e", "Metal2")
    assert found.count == 2
    assert found.worst == pytest.approx(0.15, abs=1e-6)


def test_clean_layout_reports_no_worst(tmp_path):
    path = write(tmp_path / "clean.gds", wide_and_neighbour((10, 0), 0.5, 5, 0.3))
    assert finding(path, "Mn.e", "Metal2").worst == math.inf


# ------------------------------------------------------------------------------
# Inputs that can't be read
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    assert rules.main(["rules.py", str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert rules.main(["rules.py", str(path)]) == 2


def test_missing_cell_fails(tmp_path):
    path = write(tmp_path / "other.gds", nplus(0, 0, 1, 1) + tie(2, 0, 3, 1))
    assert rules.main(["rules.py", str(path), "ota"]) == 2


def test_violation_gives_exit_one(tmp_path):
    path = write(tmp_path / "bad.gds", nplus(0, 0, 2, 2) + tie(30, 0, 31, 2))
    assert rules.main(["rules.py", str(path), "block"]) == 1

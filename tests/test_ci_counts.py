# ==============================================================================
# test_ci_counts.py : per-bench run, iteration and instance counts
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ci_counts  # noqa: E402

INVERTER = """.subckt inverter out in vdd vss
XP out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XN out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends inverter
"""

BUFFER = """.subckt buffer out in vdd vss
Xfirst  middle in vdd vss inverter
Xsecond out
+ middle vdd vss inverter
XC      out vss cparasitic c=2f
.ends buffer
"""

LOG = """No. of Data Rows : 12
figure = 1
Total iterations = {iterations}
Total analysis time (seconds) = {seconds}
"""


def run_folder(root, bench, name, top, iterations=100, seconds=2.5):
    folder = root / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(INVERTER + BUFFER)
    (folder / "run.sp").write_text(f"title\n.include cells.spice\n{top}\n.control\ntran 1n 1u\n.endc\n.end\n")
    (folder / "run.log").write_text(LOG.format(iterations=iterations, seconds=seconds))
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_instances_through_every_level(tmp_path):
    top = "X1 a b vdd 0 buffer\nX2 c a vdd 0 buffer\nX3 c d vdd 0 inverter $ one more\nXM e f 0 0 sg13_lv_nmos w=1u l=1u"
    folder = run_folder(tmp_path, "settle", "typ", top)
    assert ci_counts.instances(folder / "run.sp") == 2 * 2 * 2 + 2 + 1


def test_a_second_definition_is_ignored(tmp_path):
    folder = run_folder(tmp_path, "settle", "typ", "X1 a b vdd 0 inverter")
    with open(folder / "cells.spice", "a") as cells:
        cells.write(INVERTER.replace("XN out", "XN2 out in vss vss sg13_lv_nmos w=1u l=1u\nXN out"))
    assert ci_counts.instances(folder / "run.sp") == 2


def test_runs_add_up_per_bench(tmp_path):
    run_folder(tmp_path, "settle", "typ", "X1 a b vdd 0 buffer", iterations=100, seconds=2.5)
    run_folder(tmp_path, "settle", "slow", "X1 a b vdd 0 buffer", iterations=300, seconds=4.0)
    run_folder(tmp_path, "startup", "typ", "X1 a b vdd 0 inverter", iterations=7, seconds=1.0)
    rows = ci_counts.table(tmp_path)
    assert rows["settle"] == {"runs": 2, "seconds": 6.5, "iterations": 400, "instances": 4}
    assert rows["startup"] == {"runs": 1, "seconds": 1.0, "iterations": 7, "instances": 2}


@pytest.mark.parametrize("order", [("buffer", "inverter"), ("inverter", "buffer")])
def test_largest_circuit_of_a_bench_in_either_order(tmp_path, order):
    run_folder(tmp_path, "convert", "a", f"X1 a b vdd 0 {order[0]}")
    run_folder(tmp_path, "convert", "b", f"X1 a b vdd 0 {order[1]}")
    assert ci_counts.table(tmp_path)["convert"]["instances"] == 4


def test_block_run_counts_for_its_command(tmp_path):
    folder = run_folder(tmp_path, "convert", "typ", "X1 a b vdd 0 buffer")
    block = folder / "stage_gain"
    block.mkdir()
    (block / "deck.sp").write_text(f"title\n.include {folder / 'cells.spice'}\nX1 a b vdd 0 inverter\n.end\n")
    (block / "ngspice.log").write_text(LOG.format(iterations=50, seconds=0.5))
    row = ci_counts.table(tmp_path)["convert"]
    assert (row["runs"], row["iterations"], row["instances"]) == (2, 150, 4)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_log_without_rusage_fails(tmp_path):
    folder = run_folder(tmp_path, "settle", "typ", "X1 a b vdd 0 buffer")
    (folder / "run.log").write_text("figure = 1\nTotal iterations = garbled\n")
    with pytest.raises(ci_counts.CountError):
        ci_counts.table(tmp_path)


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, "settle", "typ", "X1 a b vdd 0 buffer")
    (folder / "run.log").unlink()
    with pytest.raises(ci_counts.CountError):
        ci_counts.table(tmp_path)


def test_missing_include_fails(tmp_path):
    folder = run_folder(tmp_path, "settle", "typ", "X1 a b vdd 0 buffer")
    (folder / "cells.spice").unlink()
    with pytest.raises(ci_counts.CountError):
        ci_counts.table(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ci_counts.CountError):
        ci_counts.table(tmp_path)

# ==============================================================================
# test_merge_extracted.py : tests of the merged amplifier and bank extractions
# ==============================================================================
# The netlists come from make layout; a missing one fails.  The comparison
# reads both netlists with its own small parser, not the merge script's.

import importlib.util
import os
import re
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_extracted.py"
RAW    = ROOT / "build" / "extracted" / "ota.spice"
MERGED = ROOT / "build" / "extracted" / "ota_merged.spice"

spec = importlib.util.spec_from_file_location("merge_extracted", SCRIPT)
merge_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extracted)

MOS_MODELS  = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CLOCKS      = ("phase1", "phase2", "preset")
RELATIVE    = 0.005          # 0.5 %
ABSOLUTE    = 0.1e-15        # 0.1 fF
SIZE_SCALE  = {"u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15, "m": 1e-3, "": 1.0}

# ------------------------------------------------------------------------------
# Independent reader
# ------------------------------------------------------------------------------

def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    assert match, f"unreadable value {text}"
    return float(match.group(1)) * SIZE_SCALE[match.group(2).lower()]


def read(path):
    """Header, MOSFETs, capacitors and other lines of a flat netlist."""
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make layout")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    netlist = {"subckt": None, "mos": [], "caps": [], "fringe": [], "others": []}
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].lower() == ".ends":
            continue
        if tokens[0].lower() == ".subckt":
            netlist["subckt"] = tokens
        elif tokens[0].startswith("Cfringe_") and len(tokens) == 4:
            netlist["fringe"].append((tokens[1], tokens[2], value(tokens[3])))
        elif tokens[0][0] in "Cc" and len(tokens) == 4:
            netlist["caps"].append((tokens[1], tokens[2], float(tokens[3])))
        elif tokens[0][0] in "Xx" and len(tokens) > 5 and tokens[5] in MOS_MODELS:
            params = dict(token.split("=", 1) for token in tokens[6:])
            netlist["mos"].append({"nodes": tokens[1:5], "model": tokens[5], "params": params})
        else:
            netlist["others"].append(" ".join(tokens))
    return netlist


def net_capacitance(caps):
    """Total capacitance on each net and between each pair of nets."""
    total, pair = defaultdict(float), defaultdict(float)
    for a, b, farads in caps:
        total[a] += farads
        total[b] += farads
        pair[frozenset((a, b))] += farads
    return total, pair


def terminal_sets(devices):
    """Total w, finger count and per-node junction figures per terminal set."""
    sets = defaultdict(lambda: defaultdict(float))
    for device in devices:
        drain, gate, source, bulk = device["nodes"]
        params = device["params"]
        key = (device["model"], gate, bulk, frozenset((drain, source)))
        sizes = sets[key]
        sizes["w"] += value(params["w"])
        sizes["fingers"] += float(params.get("ng", 1))
        sizes[("area", drain)] += value(params["ad"])
        sizes[("area", source)] += value(params["as"])
        sizes[("perimeter", drain)] += value(params["pd"])
        sizes[("perimeter", source)] += value(params["ps"])
    return sets


def close(a, b):
    return abs(a - b) <= max(ABSOLUTE, RELATIVE * max(abs(a), abs(b)))


@pytest.fixture(scope="module")
def netlists():
    return read(RAW), read(MERGED)


# ------------------------------------------------------------------------------
# Magic's netlist against the merged one
# ------------------------------------------------------------------------------

def test_ports_kept(netlists):
    raw, merged = netlists
    assert merged["subckt"] == raw["subckt"]


def test_merged_header_names_the_script():
    first = MERGED.read_text().splitlines()[0] if MERGED.exists() else ""
    assert first.startswith("*") and "merge_extracted.py" in first and "Magic" in first


def test_total_capacitance_per_net(netlists):
    raw, merged = netlists
    raw_total, _ = net_capacitance(raw["caps"])
    merged_total, _ = net_capacitance(merged["caps"])
    assert set(raw_total) == set(merged_total)
    differ = [net for net in raw_total if not close(raw_total[net], merged_total[net])]
    assert not differ, f"total capacitance differs on {differ}"


def test_capacitance_to_clock_nets(netlists):
    raw, merged = netlists
    nets = {node for a, b, _ in raw["caps"] for node in (a, b)}
    clocks = sorted(net for net in nets if any(net == c or net.startswith(c + "_") for c in CLOCKS))
    for base in CLOCKS:
        assert base in clocks, f"clock net {base} not in the netlist"
        assert any(net.startswith(base + "_") for net in clocks), f"no local copy of {base}"
    print(f"clock nets: {' '.join(clocks)}")
    _, raw_pair = net_capacitance(raw["caps"])
    _, merged_pair = net_capacitance(merged["caps"])
    differ = []
    for clock in clocks:
        for net in nets - {clock}:
            pair = frozenset((clock, net))
            if not close(raw_pair.get(pair, 0.0), merged_pair.get(pair, 0.0)):
                differ.append(f"{clock}-{net}")
    assert not differ, f"clock coupling differs on {differ}"


def test_other_elements_unchanged(netlists):
    raw, merged = netlists
    assert Counter(merged["others"]) == Counter(raw["others"])
    assert [line for line in raw["others"] if " cap_cmim " in f" {line} "]


def test_width_per_terminal_set(netlists):
    raw, merged = netlists
    raw_sets, merged_sets = terminal_sets(raw["mos"]), terminal_sets(merged["mos"])
    print(f"MOSFET instances: {len(raw['mos'])} in Magic's netlist, {len(merged['mos'])} merged, "
          f"{len(raw_sets)} terminal sets")
    assert set(raw_sets) == set(merged_sets)
    differ = [key for key in raw_sets
              if any(not close(raw_sets[key][item] * 1e6, merged_sets[key][item] * 1e6)
                     for item in set(raw_sets[key]) | set(merged_sets[key]))]
    assert not differ, f"sizes differ on {differ}"
    assert len(merged["mos"]) < len(raw["mos"])


def test_fringe_of_the_merged_fingers(netlists):
    """Each terminal set of n LV instances gets n - 1 fingers' fringe back,
    gate to drain and gate to source."""
    raw, merged = netlists
    expected = defaultdict(float)
    instances = Counter()
    for device in raw["mos"]:
        drain, gate, source, bulk = device["nodes"]
        instances[(device["model"], gate, bulk, frozenset((drain, source)))] += 1
    for device in raw["mos"]:
        drain, gate, source, bulk = device["nodes"]
        key = (device["model"], gate, bulk, frozenset((drain, source)))
        finger = value(device["params"]["w"]) / float(device["params"].get("ng", 1))
        per_um = {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}.get(device["model"], 0.0)
        lost = per_um * finger * 1e6 * (instances[key] - 1) / instances[key]
        expected[frozenset((gate, drain))] += lost
        expected[frozenset((gate, source))] += lost
    found = defaultdict(float)
    for a, b, farads in merged["fringe"]:
        found[frozenset((a, b))] += farads
    assert merged["fringe"], "no fringe capacitor in the merged netlist"
    differ = [tuple(pair) for pair in set(expected) | set(found)
              if not close(expected.get(pair, 0.0), found.get(pair, 0.0))]
    assert not differ, f"fringe differs on {differ}"


@pytest.mark.parametrize("model, section, per_um", [
    ("sg13_lv_nmos", "sg13g2_lv_nmos_psp", "2e-16"),
    ("sg13_lv_pmos", "sg13g2_lv_pmos_psp", "1e-16"),
])
def test_fringe_matches_the_kit(model, section, per_um):
    cards = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    if not cards.exists():
        pytest.fail(f"{cards} is missing")
    text = cards.read_text()
    start = text.index(f".model {section} ")
    card = text[start:text.index(".model", start + 1)]
    assert re.search(rf"cfrw\s*=\s*'{per_um}\s*/\s*ng'", card)
    assert merge_extracted.FRINGE[model] == merge_extracted.Decimal(per_um)


def test_no_multiplier(netlists):
    _, merged = netlists
    assert not [d for d in merged["mos"] if "m" in {key.lower() for key in d["params"]}]


# ------------------------------------------------------------------------------
# The bank's netlists
# ------------------------------------------------------------------------------
# Every MIM unit stays its own instance, dummies shorted to vss too.

BANK_RAW    = ROOT / "build" / "extracted" / "bank.spice"
BANK_MERGED = ROOT / "build" / "extracted" / "bank_merged.spice"


@pytest.fixture(scope="module")
def bank():
    return read(BANK_RAW), read(BANK_MERGED)


def test_bank_units_kept(bank):
    raw, merged = bank
    units = [line for line in merged["others"] if " cap_cmim " in f" {line} "]
    schematic = (ROOT / "cells" / "bank.spice").read_text().count(" cap_cmim ")
    assert Counter(merged["others"]) == Counter(raw["others"])
    assert len([unit for unit in units if unit.split()[1:3] != ["vss", "vss"]]) == schematic


def test_bank_capacitance_per_net(bank):
    raw, merged = bank
    raw_total, raw_pair = net_capacitance(raw["caps"])
    merged_total, merged_pair = net_capacitance(merged["caps"])
    assert set(raw_pair) == set(merged_pair)
    differ = [net for net in raw_total if not close(raw_total[net], merged_total[net])]
    assert not differ, f"total capacitance differs on {differ}"


def test_bank_width_per_terminal_set(bank):
    raw, merged = bank
    raw_sets, merged_sets = terminal_sets(raw["mos"]), terminal_sets(merged["mos"])
    assert set(raw_sets) == set(merged_sets)
    assert all(close(raw_sets[key]["w"] * 1e6, merged_sets[key]["w"] * 1e6) for key in raw_sets)
    assert len(merged["mos"]) == len(raw_sets) < len(raw["mos"])


# ------------------------------------------------------------------------------
# Merge function on small netlists
# ------------------------------------------------------------------------------

HEADER = "* pair, extracted by Magic\n.subckt pair a b g vss\n"
FOOTER = "C0 a b 1.5e-15\nC1 g a 0.2e-15\n.ends pair\n"
FINGER = "X0 a g b vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1.5u w=1u l=0.13u pre_layout=0\n"


def merged_devices(text):
    merged, counts = merge_extracted.merge(text)
    rows = [line.split() for line in merged.splitlines() if " sg13_lv_nmos " in line]
    return merged, counts, [dict(token.split("=", 1) for token in row[6:]) | {"nodes": row[1:5]} for row in rows]


def test_opposite_fingers_merge():
    second = "X1 b g a vss sg13_lv_nmos ad=0.25p pd=1.8u as=0.35p ps=2.2u w=1u l=0.13u pre_layout=0\n"
    merged, counts, devices = merged_devices(HEADER + FINGER + second + FOOTER)
    assert counts == (2, 1)
    [device] = devices
    assert device["nodes"] == ["a", "g", "b", "vss"]
    assert value(device["w"]) == pytest.approx(2e-6)
    assert device["ng"] == "2"
    assert value(device["ad"]) == pytest.approx(0.65e-12)
    assert value(device["pd"]) == pytest.approx(4.2e-6)
    assert value(device["as"]) == pytest.approx(0.45e-12)
    assert value(device["ps"]) == pytest.approx(3.3e-6)
    assert device["pre_layout"] == "0"
    assert "m" not in device
    assert merged.startswith("* Generated by scripts/merge_extracted.py")
    assert "\nCfringe_d_X0 g a 0.2f\nCfringe_s_X0 g b 0.2f\n" in merged
    assert "C0 a b 1.5e-15\nC1 g a 0.2e-15\n" in merged
    assert "\n.subckt pair a b g vss\n" in merged


@pytest.mark.parametrize("second", [
    "X1 b g a vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u pre_layout=0\n",
    "X1 b g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1.5u w=1u l=0.15u pre_layout=0\n",
], ids=["finger_width", "length"])
def test_unequal_fingers_stay_apart(second):
    _, counts, devices = merged_devices(HEADER + FINGER + second + FOOTER)
    assert counts == (2, 2)
    assert [device["ng"] for device in devices] == ["1", "1"]


@pytest.mark.parametrize("line", [
    "X1 b g a vss sg13_lv_nmos ad=0.25p pd=1.8u as= ps=2.2u w=1u l=0.13u\n",
    "X1 b g a vss sg13_lv_nmos ad=0.25p pd=1.8u as=0.35p ps=2.2u w=1x l=0.13u\n",
    "X1 b g vss sg13_lv_nmos ad=0.25p pd=1.8u as=0.35p ps=2.2u w=1u l=0.13u\n",
    "X1 b g a vss sg13_lv_nmos ad=0.25p pd=1.8u as=0.35p w=1u l=0.13u\n",
    "C2 a 1e-15\n",
    "Q1 a b g npn13G2\n",
], ids=["empty_value", "bad_suffix", "three_nodes", "no_ps", "one_node", "unknown_element"])
def test_garbled_line_fails(line):
    with pytest.raises(merge_extracted.MergeError):
        merge_extracted.merge(HEADER + FINGER + line + FOOTER)


def test_garbled_netlist_exits_nonzero(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text(HEADER + FINGER + "X1 b g a vss sg13_lv_nmos ad=0.25p pd=\n" + FOOTER)
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 4" in result.stderr
    assert not target.exists()

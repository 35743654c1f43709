# ==============================================================================
# noise_contributors.py : residue noise ranked by silencing device groups
# ==============================================================================
"""Ranks the contributors to the residue noise that amp_offset reports.

    python3 scripts/noise_contributors.py RUN_FOLDER [--jobs N]

RUN_FOLDER is one run of amp_offset made by `signoff sim ... --schematic
--samples 0`.  Its deck is run again with one group of devices silenced at
a time: each MOS of the group takes a copy of the kit's model with its
thermal and flicker noise coefficients set to zero.  A group's share is
the total less the silenced total, in power.  ngspice's per-device noise
totals are wrong for the kit's OSDI devices, so they are not used.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT_NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
KIT_MODELS = KIT_NGSPICE / "models"

# PSP thermal and flicker noise coefficients
NOISE_PARAMETERS = ("fnto", "fntedgeo", "fntexcl", "nfalw", "nfblw", "nfclw", "nfaedgelw", "nfbedgelw", "nfcedgelw")

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
# Each group names (cell, instances) pairs.  Cells bank_a and bank_b are the
# two banks, split so each can be silenced alone.  A last run silences
# every MOS, so the residue left from the resistors is seen.
OTA_FIRST = ["XM1P", "XM1N"]
GROUPS = {
    "input pair":                      [("ota", OTA_FIRST)],
    "first-stage PMOS loads":          [("ota", ["XM7P", "XM7N"])],
    "NMOS cascodes":                   [("ota", ["XM3P", "XM3N"])],
    "PMOS cascodes":                   [("ota", ["XM5P", "XM5N"])],
    "tail":                            [("ota", ["XMT"])],
    "second stage":                    [("ota", ["XM6P", "XM6N", "XM8P", "XM8N"])],
    "CMFB switches and preset":        [("ota", ["*XS", "*XI"])],
    "bank A top-plate switches":       [("bank_a", ["XT3", "XT4"])],
    "bank A Cf switches":              [("bank_a", ["XB07", "XB08"])],
    "bank A d = 0 switches":           [("bank_a", ["XD5", "XD6"])],
    "bank A other switches":           [("bank_a", ["XT1", "XT2", "XB01", "XB02", "XB03", "XB04", "XB05", "XB06",
                                                     "XD1", "XD2", "XD3", "XD4"])],
    "bank B switches":                 [("bank_b", ["*X"])],
    "stage switches and comparators":  [("stage", ["XR1", "XR2", "XH1", "XH2", "XE1", "XS1", "XS2", "XS3", "XS4",
                                                    "XSIN", "XSIP"]), ("comparator", ["*X"])],
    "bias":                            [("bias", ["*X"])],
}
EVERY_MOS = "every MOS"


# ------------------------------------------------------------------------------
# Quiet devices
# ------------------------------------------------------------------------------

def quiet_library(folder):
    """The kit's MOS subcircuits as *_quiet copies whose models make no noise."""
    parameters = (KIT_MODELS / "sg13g2_moslv_parm.lib").read_text()
    pattern = re.compile(r"\b(" + "|".join(NOISE_PARAMETERS) + r")(\s*=\s*)([-+0-9.eE]+)")
    quiet, count = pattern.subn(lambda m: f"{m.group(1)}{m.group(2)}0.0", parameters)
    if count < 4 * len(NOISE_PARAMETERS):
        raise ValueError(f"only {count} noise coefficients found in the kit's MOS parameters")
    (folder / "quiet_parm.lib").write_text(quiet)

    text = (KIT_MODELS / "sg13g2_moslv_mod.lib").read_text()
    subcircuits = []
    for name in ("sg13_lv_nmos", "sg13_lv_pmos"):
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise ValueError(f"no subcircuit {name} in the kit's MOS models")
        body = match.group(0).replace(f".subckt {name} ", f".subckt {name}_quiet ", 1)
        body = body.replace(".include sg13g2_moslv_parm.lib", f".include {folder / 'quiet_parm.lib'}")
        subcircuits.append(body)
    return "\n".join(subcircuits) + "\n"


def silence(text, cell, instances):
    """Devices of `cell` silenced: MOS lines by name, tgate instances by
    their quiet copy.  A name starting with * silences every instance whose
    name starts with the rest."""
    match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {cell}")
    lines = match.group(0).splitlines()
    changed = 0
    for i, line in enumerate(lines):
        name = line.split()[0] if line.split() else ""
        if not any(name == item or (item.startswith("*") and name.startswith(item[1:])) for item in instances):
            continue
        new = re.sub(r" (sg13_lv_[np]mos) ", r" \1_quiet ", line)
        new = re.sub(r" (tgate\w*)$", r" \1_quiet", new.rstrip())
        new = re.sub(r" (sg13g2_\w+)$", r" \1_quiet", new)
        if new != line:
            lines[i] = new
            changed += 1
    if changed == 0:
        raise ValueError(f"no device of {instances} in {cell}")
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def quiet_copy(text, cell):
    """A copy of subcircuit `cell` named cell_quiet with every MOS silenced."""
    match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {cell}")
    body = match.group(0).replace(f".subckt {cell} ", f".subckt {cell}_quiet ", 1)
    return re.sub(r" (sg13_lv_[np]mos) ", r" \1_quiet ", body) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def split_banks(deck):
    """Banks A and B as cells of their own, each a copy of bank."""
    for bank in ("XBA", "XBB"):
        pattern = re.compile(rf"(?ms)^({bank} .*?)(\n(?!\+).*)")
        match = pattern.search(deck)
        if not match or not re.search(r" bank$", match.group(1)):
            raise ValueError(f"no instance {bank} of bank in the stage")
        renamed = re.sub(r" bank$", " bank_" + bank[-1].lower(), match.group(1))
        deck = deck[:match.start(1)] + renamed + deck[match.end(1):]
    return deck


def variant(run_folder, work, name, groups):
    cells = (run_folder / "cells.spice").read_text()
    deck = split_banks((run_folder / "run.sp").read_text())
    bank = re.search(r"(?ms)^\.subckt bank .*?^\.ends bank", cells)
    if not bank:
        raise ValueError("no subcircuit bank in cells.spice")
    for letter in ("a", "b"):
        cells += "\n" + bank.group(0).replace(".subckt bank ", f".subckt bank_{letter} ", 1).replace(
            ".ends bank", f".ends bank_{letter}") + "\n"
    quiet = quiet_library(work)
    for gate in re.findall(r"(?m)^\.subckt (tgate\w*) ", cells):
        cells += "\n" + quiet_copy(cells, gate)
    for cell in set(re.findall(r"(?m)^\.subckt (sg13g2_\w+)", cells)):
        cells += quiet_copy(cells, cell)

    for cell, instances in groups:
        if cell == "stage":
            deck = silence(deck, cell, instances)
        else:
            cells = silence(cells, cell, instances)

    folder = work / re.sub(r"\W+", "_", name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(quiet + cells)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text((KIT_NGSPICE / ".spiceinit").read_text())
    return folder


def noise(folder):
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"(?m)^amp_noise_uv\s*=\s*([-+0-9.eE]+)", result.stdout)
    if result.returncode != 0 or not found:
        raise RuntimeError(f"{folder}: no amp_noise_uv, see run.log")
    return float(found[-1])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    run_folder = Path(arguments.run_folder).resolve()
    work = run_folder / "contributors"
    work.mkdir(exist_ok=True)

    every = [(cell, ["*X"]) for cell in ("ota", "bank_a", "bank_b", "stage", "comparator", "bias")]
    cases = {"total": [], **GROUPS, EVERY_MOS: every}
    try:
        folders = {name: variant(run_folder, work, name, groups) for name, groups in cases.items()}
        with ThreadPoolExecutor(arguments.jobs) as pool:
            figures = dict(zip(folders, pool.map(noise, folders.values())))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"noise_contributors: {error}", file=sys.stderr)
        return 1

    total = figures["total"]
    print(f"{'group':<34} {'silenced uV':>12} {'share uV':>9} {'power %':>8}")
    shares = 0.0
    for name in [*GROUPS, EVERY_MOS]:
        share = max(total ** 2 - figures[name] ** 2, 0.0)
        if name in GROUPS:
            shares += share
        print(f"{name:<34} {figures[name]:12.1f} {share ** 0.5:9.1f} {100 * share / total ** 2:8.1f}")
    print(f"{'total':<34} {total:12.1f}")
    print(f"{'groups, root sum of squares':<34} {shares ** 0.5:12.1f} {'':>9} {100 * shares / total ** 2:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

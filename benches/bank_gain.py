# ==============================================================================
# bank_gain.py : stage gain on the extracted and schematic bank
# ==============================================================================
"""The bank's own bench.  stage_gain runs twice at signoff's corner and
sample, once on the netlist that signoff gives, where both banks are the
extracted layout, and once with the bank's schematic in their place.  The
amplifier closes the loop in both, on its own extraction.  The layout's
share of the stage gain error is the difference of the two gains."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks                         # noqa: E402
from model.raw import RawError, read_figures     # noqa: E402

FIGURES = ["gain", "gain_error_pct"]
STAGE   = f".include {ROOT}/cells/stage.spice"

# The stage's blocks that are not drawn yet come in as schematics, as the
# bias and the ladder do in ota_gain.  The extracted bank holds its own
# switches, so tgate serves the stage's hold and selector switches.
OTHERS = ["tgate", "tgate_small", "comparator", "ladder", "bias"]
CELLS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# A difference of 0.01 % wants a finer tolerance than stage_gain's own 1e-3,
# which moved its ratio error by 0.002 %.
TOLERANCE = (".option klu reltol=1e-3", ".option klu reltol=1e-4")


def renamed(text, old, new):
    """A netlist with subcircuit `old` defined and used as `new`."""
    text = re.sub(rf"^(\.subckt\s+){old}\b", rf"\g<1>{new}", text, flags=re.M | re.I)
    text = re.sub(rf"^(\.ends\s+){old}\b", rf"\g<1>{new}", text, flags=re.M | re.I)
    return re.sub(rf"(^X\S*\s.*\s){old}\s*$", rf"\g<1>{new}", text, flags=re.M)


def others():
    """The comparator's latch takes the kit's nor2 cell."""
    return "\n".join([f".include {CELLS}"] + [f".include {ROOT}/cells/{name}.spice" for name in OTHERS])


def schematic_stage(work):
    """The stage with the bank's schematic, as bank_schematic, beside it."""
    work.mkdir(parents=True, exist_ok=True)
    bank  = renamed((ROOT / "cells" / "bank.spice").read_text(), "bank", "bank_schematic")
    stage = (ROOT / "cells" / "stage.spice").read_text()
    stage = stage.replace("vddd vss bank\n", "vddd vss bank_schematic\n")
    if stage.count("bank_schematic") != 2:
        raise blocks.BlockError("the stage no longer holds two bank instances")
    (work / "stage.spice").write_text(bank + "\n" + stage)
    return f".include {work / 'stage.spice'}"


def gains():
    folder = blocks.environment()[2]
    results = {}
    stages = {"extracted": STAGE, "schematic": schematic_stage(folder / "schematic")}
    for name, stage in stages.items():
        edits = [TOLERANCE, (STAGE, others() + "\n" + stage)]
        work = folder / name
        output = blocks.simulate("stage_gain", work, edits=edits)
        try:
            results[name] = read_figures(output, FIGURES)
        except RawError as error:
            raise blocks.BlockError(f"stage_gain on the {name} bank: {error}, see {work / 'ngspice.log'}")
    return results


def main():
    try:
        results = gains()
    except blocks.BlockError as error:
        print(f"bank_gain: {error}", file=sys.stderr)
        return 1
    extracted, schematic = results["extracted"], results["schematic"]
    share = 100 * abs(extracted["gain"] - schematic["gain"]) / 2
    print(f"gain_error_pct = {extracted['gain_error_pct']:.6f}")
    print(f"schematic_gain_error_pct = {schematic['gain_error_pct']:.6f}")
    print(f"layout_gain_error_pct = {share:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

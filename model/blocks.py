# ==============================================================================
# blocks.py : block benches at the sign-off's corner and seed
# ==============================================================================
"""Runs the project's block benches through the header and netlist that
signoff gives a command, so each parameter comes from the transistors at the
same corner and mismatch sample."""

import os
import subprocess
from pathlib import Path

from .raw import RawError, read_figures

ROOT = Path(__file__).resolve().parent.parent


class BlockError(RuntimeError):
    pass


def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set: run the model as a signoff command bench") from error


def deck(bench, header, netlist):
    """The bench's own deck behind the corner's header and the cells."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def run(bench, names):
    """Figures named by `names` from one run of a bench, in its own folder."""
    header, netlist, folder = environment()
    work = folder / bench
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck(bench, header, netlist))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{bench}: ngspice exited with {result.returncode}, see {work / 'run.log'}")
    try:
        return read_figures(result.stdout, names), work
    except RawError as error:
        raise BlockError(f"{bench}: {error}, see {work / 'run.log'}") from error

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
    """The bench's own deck behind the corner's header and the cells.

    The header is copied in, so the deck alone names its corner, seed and
    parameters, as the decks that signoff writes do.
    """
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join([lines[0], header.read_text().rstrip(), f".include {netlist}", *body, ""])


def simulate(bench, work, deck_name="deck.sp", log_name="ngspice.log", edits=()):
    """One ngspice run of a bench in `work`; its standard output.  Each
    (old, new) pair of `edits` must change the deck."""
    header, netlist, _ = environment()
    work.mkdir(parents=True, exist_ok=True)
    text = deck(bench, header, netlist)
    for old, new in edits:
        if old not in text:
            raise BlockError(f"{bench}: no line {old!r} to change")
        text = text.replace(old, new)
    (work / deck_name).write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=work, capture_output=True, text=True)
    (work / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{bench}: ngspice exited with {result.returncode}, see {work / log_name}")
    return result.stdout


def run(bench, names, edits=()):
    """Figures named by `names` from one run of a bench, in a folder of the
    caller's own run."""
    work = environment()[2] / bench
    output = simulate(bench, work, edits=edits)
    try:
        return read_figures(output, names), work
    except RawError as error:
        raise BlockError(f"{bench}: {error}, see {work / 'ngspice.log'}") from error


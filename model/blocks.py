# ==============================================================================
# blocks.py : block benches at the sign-off's corner and seed
# ==============================================================================
"""Runs the project's block benches through the header and netlist that
signoff gives a command, so each parameter comes from the transistors at the
same corner and mismatch sample."""

import fcntl
import hashlib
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


def figures(bench, output, names, work):
    """Figures named by `names` from a run's output, or a BlockError that
    points at the run's log in `work`."""
    try:
        return read_figures(output, names)
    except RawError as error:
        raise BlockError(f"{bench}: {error}, see {work / 'ngspice.log'}") from error


def run(bench, names):
    """Figures named by `names` from one run of a bench, in its own folder."""
    work = environment()[2] / bench
    return figures(bench, simulate(bench, work), names, work), work


# ------------------------------------------------------------------------------
# Runs shared between inputs
# ------------------------------------------------------------------------------
# The convert bench's block runs depend on the corner and the mismatch
# sample, not on the input, so the sixteen inputs of one corner and sample
# would make sixteen identical runs.  The first run of a deck simulates it
# in a folder named by the deck's content, under a lock, and the others
# read its output.  The folder lies in the sign-off's own output, which each
# sign-off empties, so no result outlives the run that made it.

def content_key(bench, edits=()):
    """sha256 of the deck as simulated, with the netlist's path replaced by
    its content and the input's own header lines left out when the bench
    never reads the input, so two runs share a key only when they simulate
    alike."""
    header, netlist, _ = environment()
    text = deck(bench, header, netlist)
    for old, new in edits:
        text = text.replace(old, new)
    text = text.replace(str(netlist), hashlib.sha256(netlist.read_bytes()).hexdigest())
    if "vin_diff" not in (ROOT / "benches" / f"{bench}.sp").read_text():
        text = "\n".join(line for line in text.splitlines() if "vin_diff" not in line)
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def shared(bench, names, edits=()):
    """Figures named by `names` from the shared run of a bench; the run's
    folder is written to shared_runs.txt in the caller's own folder."""
    work = environment()[2]
    store = work.parents[2] / "shared_runs" / f"{bench}_{content_key(bench, edits)}"
    store.mkdir(parents=True, exist_ok=True)
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        finished = store / "output.txt"
        if finished.exists():
            output = finished.read_text()
        else:
            output = simulate(bench, store, edits=edits)
            finished.write_text(output)
    with open(work / "shared_runs.txt", "a") as note:
        note.write(f"{bench} {store}\n")
    return figures(bench, output, names, store)

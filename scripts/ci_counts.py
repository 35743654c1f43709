# ==============================================================================
# ci_counts.py : runs, analysis time, iterations and instances per bench
# ==============================================================================
"""Reads the ngspice runs of a sign-off's output folder and prints, per
bench, the runs, the analysis time and Newton iterations that each deck's
rusage line reported, and the MOSFET instances of its largest circuit.
ngspice's analysis time is elapsed, not CPU, time, so it grows when the
host's cores are shared.  A convert attempt that stopped on its time step
quits before its rusage line and is not counted.  The iteration and
instance counts do not move with the host."""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOSFETS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
USAGE = {
    "seconds":    re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M),
    "iterations": re.compile(r"^Total iterations = (\d+)", re.M),
}
DECKS = (("run.sp", "run.log"), ("deck.sp", "ngspice.log"))


class CountError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def lines(path, seen=None):
    """Logical lines of a netlist and the files it includes, kit
    libraries left out."""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise CountError(f"{path}: no such netlist")
    joined = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split("$")[0].rstrip() if not raw.startswith("*") else ""
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        elif text:
            joined.append(text)
    result = []
    for text in joined:
        words = text.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            target = Path(words[1].strip("'\""))
            target = target if target.is_absolute() else path.parent / target
            if not str(target).startswith("/opt/pdk") and "$PDK_ROOT" not in words[1]:
                result += lines(target, seen)
        else:
            result.append(text)
    return result


def instances(deck):
    """MOSFET instances that the deck's top level holds, through every
    subcircuit level."""
    subcircuits, top, current = {}, [], None
    for text in lines(deck):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            # ngspice keeps the first definition of a name and ignores the rest
            current = [] if words[1].lower() in subcircuits else subcircuits.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif keyword == ".control":
            break
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise CountError(f"{deck}: no subcircuit in {text!r}")
            (top if current is None else current).append(names[-1].lower())

    memo = {}
    def count(name, depth=0):
        if name in MOSFETS:
            return 1
        if name not in subcircuits or depth > 50:
            return 0
        if name not in memo:
            memo[name] = sum(count(child, depth + 1) for child in subcircuits[name])
        return memo[name]
    return sum(count(name) for name in top)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def usage(log):
    text = log.read_text(errors="replace")
    figures = {}
    for name, pattern in USAGE.items():
        found = pattern.findall(text)
        if not found:
            raise CountError(f"{log}: no rusage line for {name}")
        figures[name] = float(found[-1])
    return figures


def bench_runs(folder):
    """(bench, deck, log) of every ngspice run under a sign-off folder.  A
    block run inside a command bench counts for the command's bench."""
    runs = []
    for deck_name, log_name in DECKS:
        for deck in sorted(folder.rglob(deck_name)):
            log = deck.with_name(log_name)
            bench = deck.relative_to(folder).parts[0]
            runs.append((bench, deck, log))
    return runs


def table(folder):
    rows = defaultdict(lambda: {"runs": 0, "seconds": 0.0, "iterations": 0, "instances": 0})
    for bench, deck, log in bench_runs(folder):
        if not log.is_file():
            raise CountError(f"{deck}: no log beside it")
        figures = usage(log)
        row = rows[bench]
        row["runs"]       += 1
        row["seconds"]    += figures["seconds"]
        row["iterations"] += int(figures["iterations"])
        row["instances"]   = max(row["instances"], instances(deck))
    if not rows:
        raise CountError(f"{folder}: no ngspice run found")
    return dict(rows)


def main(argv):
    if len(argv) != 2:
        print("usage: ci_counts.py SIGNOFF_SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = table(Path(argv[1]))
    except CountError as error:
        print(f"ci_counts: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<18}{'runs':>6}{'elapsed s':>12}{'iterations':>12}{'MOSFETs':>9}")
    for bench in sorted(rows, key=lambda name: -rows[name]["seconds"]):
        row = rows[bench]
        print(f"{bench:<18}{row['runs']:>6}{row['seconds']:>12.0f}{row['iterations']:>12}{row['instances']:>9}")
    total = {key: sum(row[key] for row in rows.values()) for key in ("runs", "seconds", "iterations")}
    print(f"{'total':<18}{total['runs']:>6}{total['seconds']:>12.0f}{total['iterations']:>12}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

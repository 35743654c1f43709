# ==============================================================================
# controller_bench.py : runs the controller's bench and reset test in Icarus
# ==============================================================================
"""Compiles and runs tests/controller_bench.sv and tests/controller_reset.sv.

Works in $SIGNOFF_DIR/controller, or build/controller outside signoff, and
prints "mismatches = N" and "unknown_outputs = N".  It exits non-zero when
a compilation or a simulation fails or a figure is missing, so a bench
that cannot run never reads as a pass.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "controller.sv"
CASES = ROOT / "tests" / "cases" / "controller_cases.txt"

#  top                 source                   figure
RUNS = [
    ("controller_bench", "controller_bench.sv", "mismatches"),
    ("controller_reset", "controller_reset.sv", "unknown_outputs"),
]


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "controller" if base else ROOT / "build" / "controller"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def simulate(folder, top, source, figure):
    """Value of the figure, or an error message."""
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    compiled = run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top,
                    str(DESIGN), str(ROOT / "tests" / source)], folder / f"{top}.compile.log")
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        return None, f"{top}: iverilog failed with status {compiled.returncode}"

    simulated = run(["vvp", "-n", str(image), f"+cases={CASES}"], folder / f"{top}.log")
    for line in simulated.stdout.splitlines():
        if not re.match(rf"^\s*{figure}\s*=", line) and "$finish called" not in line:
            print(f"{top}: {line}")
    sys.stderr.write(simulated.stderr)
    if simulated.returncode != 0:
        return None, f"{top}: vvp failed with status {simulated.returncode}"

    values = re.findall(rf"^\s*{figure}\s*=\s*(\d+)\s*$", simulated.stdout, re.MULTILINE)
    if len(values) != 1:
        return None, f"{top}: printed {figure} {len(values)} times, not once"
    return int(values[0]), None


def main():
    folder = work_folder()
    errors = []
    for top, source, figure in RUNS:
        value, error = simulate(folder, top, source, figure)
        if error:
            errors.append(error)
        else:
            print(f"{figure} = {value}")
    for error in errors:
        print(error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

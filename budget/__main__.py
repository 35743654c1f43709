# ==============================================================================
# __main__.py : print the error budget table
# ==============================================================================

import argparse
import sys
from pathlib import Path

from .error_budget import budget, format_table

MEASURED = Path(__file__).resolve().parent / "measured.toml"


def main(arguments=None):
    """Print the budget of an input file, this release's measured one by default."""
    parser = argparse.ArgumentParser(prog="python3 -m budget", description="error and noise budget")
    parser.add_argument("inputs", nargs="?", default=MEASURED, help="TOML file of budget inputs")
    options = parser.parse_args(arguments)
    try:
        table = budget(options.inputs)
    except ValueError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(format_table(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())

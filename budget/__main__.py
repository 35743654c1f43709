# ==============================================================================
# __main__.py : print the error budget table
# ==============================================================================

import argparse
import sys
from pathlib import Path

from .error_budget import budget, format_table

NOMINAL = Path(__file__).resolve().parent.parent / "tests" / "cases" / "budget_nominal.toml"


def main(arguments=None):
    """Print the budget of an input file, the nominal one by default."""
    parser = argparse.ArgumentParser(prog="python3 -m budget", description="error and noise budget")
    parser.add_argument("inputs", nargs="?", default=NOMINAL, help="TOML file of budget inputs")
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

"""Command lines shared by the per-cell build steps."""

import argparse
import sys


def per_cell(description, step, errors, argv=None):
    """Runs step(cell, root) for each cell named; the first error stops with exit 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            print(step(cell, args.root))
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0

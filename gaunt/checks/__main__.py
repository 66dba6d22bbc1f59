"""Command line of the layout checks."""

import argparse
import sys
from pathlib import Path

from gaunt import tech
from gaunt.checks import CheckError, run


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.checks",
                                     description="Substrate ring, paired route, current-density and path-resistance checks on a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--top", help="top cell; the parameter file's cell by default")
    parser.add_argument("--figures", action="store_true", help="also print the measured route lengths and via counts")
    args = parser.parse_args(argv)
    figures, summary = [], []
    try:
        findings = run(args.gds, args.parameters, args.top, figures, summary)
    except (CheckError, tech.KitError) as error:
        print(f"gaunt.checks: {error}", file=sys.stderr)
        print("layout checks: not run")
        return 2
    if args.figures:
        for line in figures:
            print(line)
    for line in summary:
        print(line)
    for line in findings:
        print(line)
    print(f"layout checks: {len(findings)} failures" if findings else "layout checks: pass")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())

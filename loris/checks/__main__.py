"""Run the layout checks on a GDS, one line per check (exit 0 pass, 1 fail, 2 unreadable input)."""

import argparse
import os
import sys

from ..intent import LOGIC
from . import CHECKS, LOGIC_CHECKS, InputError, extraction


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m loris.checks", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--intent", help="intent JSON (default: GDS path with .json)")
    parser.add_argument("--only", action="append", choices=sorted(CHECKS), help="run only this check")
    args = parser.parse_args(argv)
    intent = args.intent or os.path.splitext(args.gds)[0] + ".json"
    try:
        extracted = extraction(args.gds, intent)
    except InputError as error:
        print(f"input FAIL {error}")
        return 2

    failed = False
    for name, check in CHECKS.items():
        if args.only and name not in args.only:
            continue
        if extracted.intent.get("kind") == LOGIC and name not in LOGIC_CHECKS:
            print(f"{name} FAIL the intent is a logic cell's, which has no unit groups")
            failed = True
            continue
        result = check(extracted)
        print(result.line())
        failed |= not result.ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

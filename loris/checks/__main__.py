"""python3 -m loris.checks GDS [--intent JSON] [--only NAME ...]

Prints `CHECKNAME PASS ...` or `CHECKNAME FAIL ...`, one line per check. Exit status:
0 every check passes, 1 a check fails, 2 the input cannot be read (then one line
`input FAIL ...`). Without --intent, the JSON beside the GDS (same stem) is read.
"""

import argparse
import os
import sys

from . import CHECKS, InputError, extraction


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m loris.checks", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--intent", help="intent JSON (default: GDS path with .json)")
    ap.add_argument("--only", action="append", choices=sorted(CHECKS), help="run only this check")
    args = ap.parse_args(argv)
    intent = args.intent or os.path.splitext(args.gds)[0] + ".json"
    try:
        ex = extraction(args.gds, intent)
    except InputError as e:
        print(f"input FAIL {e}")
        return 2
    failed = False
    for name, fn in CHECKS.items():
        if args.only and name not in args.only:
            continue
        r = fn(ex)
        print(r.line())
        failed |= not r.ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

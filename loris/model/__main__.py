"""python3 -m loris.model COMMAND: figures of the hand models."""

import argparse
import sys
from decimal import Decimal, localcontext

from . import budget, drift, headroom, kaneko, ladder, loop, measure, mirror, supply

REPORTS = {
    "mirror": (mirror, "the 4:1 mirrors by hand at the locked corners"),
    "ladder": (ladder, "the M-2M ladder's leg and code mismatch"),
    "budget": (budget, "the row-5 mismatch budget per term"),
    "drift": (drift, "full-scale drift of R_R with V_REF ideal"),
    "supply": (supply, "current out of VSS at full scale"),
    "headroom": (headroom, "the output stack's margins at the locked corners"),
    "loop": (loop, "the reference loop's gain and poles, and the op-amp's offset"),
}


def _decimal(value):
    with localcontext() as context:
        context.prec = 50
        return format(Decimal(value.numerator) / Decimal(value.denominator), "f")


def table(args):
    for code, value in enumerate(kaneko.table()):
        print(code, _decimal(value))
    return 0


def static(args):
    try:
        figures = measure.static(args.file)
    except measure.MeasureError as error:
        print(f"static: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures.lines()))
    return 0


def report(args):
    print("\n".join(REPORTS[args.command][0].report()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m loris.model", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", metavar="COMMAND", required=True)
    commands.add_parser("table", help="the 128 magnitudes y in I_u").set_defaults(run=table)
    command = commands.add_parser("static", help="static error figures from the static bench output")
    command.add_argument("file")
    command.set_defaults(run=static)
    for name, (_, text) in REPORTS.items():
        commands.add_parser(name, help=text).set_defaults(run=report)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())

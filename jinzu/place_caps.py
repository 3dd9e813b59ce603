import os
import sys

from jinzu.layout.caps import UNITS, CapError, CapRequest, make_plan, parse_counts
from jinzu.place_pair import draw
from jinzu.layout.pair import PairError

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "layout", "caps_main.py")


def add_arguments(parser):
    parser.add_argument("counts", metavar="C1:C2:C3:CF",
                        help="units of one bank, e.g. 16:15:32:32; C2 as 2^n - 1 units or its bits, e.g. 8+4+2+1")
    parser.add_argument("--unit", default="cap_cmim", choices=sorted(UNITS), help="unit device (default: cap_cmim)")
    parser.add_argument("--w", default="4.5u", help="width of one unit (default: 4.5u)")
    parser.add_argument("--l", default="4.5u", help="length of one unit (default: 4.5u)")
    parser.add_argument("--banks", type=int, default=2, help="banks sharing the centroid; the array draws 2")
    parser.add_argument("--cell", default="bbg_adder", help="cell that holds the array (default: bbg_adder)")
    parser.add_argument("--name", default="array", help="name of the array; the cell drawn is CELL__caps_NAME")
    parser.add_argument("--no-labels", action="store_true", help="write no pin labels on the terminals")
    parser.add_argument("--output", required=True, help="GDS file to write")


def build_request(args):
    if args.banks != 2:
        raise CapError(f"--banks {args.banks}: the array draws two banks, which share one centroid")
    request = CapRequest(counts=parse_counts(args.counts), unit=args.unit, w=args.w, l=args.l,
                         banks=("A", "B"), cell=args.cell, name=args.name).check()
    make_plan(request.counts, request.banks)
    return request


def run(args):
    try:
        request = build_request(args)
    except (CapError, PairError) as error:
        print(f"jinzu place caps: {error}", file=sys.stderr)
        return 2
    payload = {"counts": request.counts.text(), "unit": request.unit, "w": request.w, "l": request.l,
               "banks": list(request.banks), "cell": request.cell, "name": request.name, "labels": not args.no_labels}
    return draw(SCRIPT, payload, args.output, "jinzu place caps")

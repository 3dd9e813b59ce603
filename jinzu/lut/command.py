import os
import shlex
import sys

from jinzu.lut import sweep


def add_arguments(parser):
    parser.add_argument("device", metavar="DEVICE", help=f"one of {', '.join(sweep.DEVICES)}")
    parser.add_argument("--L", dest="lengths", required=True, metavar="A:B|LIST",
                        help="lengths in um, A:B for about six a decade from A to B, or a list 0.13,0.5,2")
    parser.add_argument("--corners", required=True, metavar="LIST",
                        help=f"processes ({', '.join(sweep.PROCESSES)}), each with an optional @TEMP, "
                             "e.g. tt@27,ss@-40")
    parser.add_argument("--temp", default="27", help="temperature in C of a process given without @TEMP (default 27)")
    parser.add_argument("--W", dest="widths", default="0.5,1,2,4,8", metavar="LIST",
                        help="finger widths in um (default 0.5,1,2,4,8)")
    parser.add_argument("--grid", choices=sorted(sweep.GRIDS), default="fine",
                        help="bias grid: fine (VGS in 25 mV, VDS in 50 mV, VSB in 0.1 V) or coarse "
                             "(75 mV, 150 mV, 0.4 V over the same span)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at a time (default: cores)")
    parser.add_argument("--output", default="build/lut", metavar="DIR",
                        help="folder for the tables (default build/lut)")
    parser.add_argument("--run-dir", default="build/lut/run", metavar="DIR",
                        help="folder for the ngspice runs, one subfolder per worker (default build/lut/run)")


def run(args):
    try:
        if args.device not in sweep.DEVICES:
            raise sweep.LutError(f"unknown device {args.device!r}, give one of {', '.join(sweep.DEVICES)}")
        lengths = sweep.parse_lengths(args.lengths)
        widths = sweep.parse_widths(args.widths)
        corners = sweep.parse_corners(args.corners, sweep.parse_number(args.temp, "--temp"))
        if args.jobs is None or args.jobs < 1:
            raise sweep.LutError("--jobs must be at least 1")
    except sweep.LutError as error:
        print(f"jinzu lut: {error}", file=sys.stderr)
        return 2

    command = "python -m jinzu " + shlex.join(args.argv)
    try:
        summary = sweep.generate(args.device, lengths, widths, corners, args.grid, args.output, args.run_dir,
                                 args.jobs, command)
    except sweep.LutError as error:
        print(f"jinzu lut: {error}", file=sys.stderr)
        return 1
    for line in summary.lines():
        print(line, flush=True)
    return 0

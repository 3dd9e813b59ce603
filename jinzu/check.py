from jinzu import placement


def add_arguments(parser):
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to check (default: every cell named in a [[pair]] entry)")
    parser.add_argument("--gds", default="build/gds", metavar="DIR",
                        help="folder that holds CELL.gds (default: build/gds)")
    parser.add_argument("--spec", default="specs/bbg.toml", metavar="FILE",
                        help="placement inputs with the [[pair]] entries (default: specs/bbg.toml)")


def run(args):
    report = placement.check(args.spec, args.gds, args.cells)
    for line in report.lines():
        print(line, flush=True)
    return 0 if report.passed else 1

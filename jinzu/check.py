from jinzu import antenna, placement

CHECKS = ("placement", "antenna")


def add_arguments(parser):
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to check (default: placement takes every cell named in a [[pair]] entry, "
                             "antenna every cell of --config)")
    parser.add_argument("--gds", default="build/gds", metavar="DIR",
                        help="folder that holds CELL.gds for the placement check (default: build/gds)")
    parser.add_argument("--spec", default="specs/bbg.toml", metavar="FILE",
                        help="placement inputs with the [[pair]] entries (default: specs/bbg.toml)")
    parser.add_argument("--only", choices=CHECKS,
                        help="run one check (default: placement, then antenna)")
    parser.add_argument("--config", default="signoff/bbg.toml", metavar="FILE",
                        help="signoff configuration whose cells and layouts the antenna check takes "
                             "(default: signoff/bbg.toml)")
    parser.add_argument("--run-dir", default="build/check/antenna", metavar="DIR",
                        help="folder for the antenna runs, one subfolder per cell (default: build/check/antenna)")


def run(args):
    passed = True
    if args.only in (None, "placement"):
        report = placement.check(args.spec, args.gds, args.cells)
        for line in report.lines():
            print(line, flush=True)
        passed = passed and report.passed
    if args.only in (None, "antenna"):
        report = antenna.check(args.config, args.cells, args.run_dir)
        for line in report.lines():
            print(line, flush=True)
        passed = passed and report.passed
    return 0 if passed else 1

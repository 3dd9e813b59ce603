from pathlib import Path

from jinzu import antenna, node_f, pending, placement, score

CHECKS = ("placement", "antenna", "node_f", "prediction")


def add_arguments(parser):
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to check (default: placement takes every cell named in a [[pair]] or [[caps]] entry, "
                             "antenna every cell of --config; the node F check always takes bbg_adder and the "
                             "prediction score bbg_bias and bbg_amp)")
    parser.add_argument("--gds", default="build/gds", metavar="DIR",
                        help="folder that holds CELL.gds for the placement check (default: build/gds)")
    parser.add_argument("--spec", default="specs/bbg.toml", metavar="FILE",
                        help="placement inputs with the [[pair]] and [[caps]] entries (default: specs/bbg.toml)")
    parser.add_argument("--only", choices=CHECKS,
                        help="run one check (default: placement, antenna, then prediction)")
    parser.add_argument("--config", default="signoff/bbg.toml", metavar="FILE",
                        help="signoff configuration whose cells and layouts the antenna check takes, and whose "
                             "[spice] options and corners the prediction score takes (default: signoff/bbg.toml)")
    parser.add_argument("--run-dir", default="build/check/antenna", metavar="DIR",
                        help="folder for the antenna runs, one subfolder per cell (default: build/check/antenna)")
    parser.add_argument("--extracted", default="build/extracted/bbg_adder.spice", metavar="FILE",
                        help="extracted netlist of bbg_adder, as signoff extract writes it, for the node F check "
                             "(default: build/extracted/bbg_adder.spice)")
    parser.add_argument("--adder", default="design/bbg_adder.spice", metavar="FILE",
                        help="schematic of bbg_adder, whose capacitor names give each bank's nodes "
                             "(default: design/bbg_adder.spice)")
    parser.add_argument("--predictions", default="build/size/bbg_amp.json", metavar="FILE",
                        help="operating points predicted by jinzu size amp (default: build/size/bbg_amp.json)")
    parser.add_argument("--pending", default="signoff/pending", metavar="FILE",
                        help="open items with the jinzu:score: rows (default: signoff/pending)")
    parser.add_argument("--score-dir", default="build/score", metavar="DIR",
                        help="folder for the ngspice runs of the score, one subfolder per corner "
                             "(default: build/score)")
    parser.add_argument("--rst", metavar="FILE",
                        help="also write the table of the prediction score as an RST grid table")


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
    if args.only in (None, "node_f"):
        try:
            listed = set(pending.read(args.pending))
        except pending.PendingError as problem:
            print(f"FAIL node F: {problem}", flush=True)
            listed, passed = set(), False
        report = node_f.check(args.extracted, args.adder, listed=listed)
        for line in report.lines():
            print(line, flush=True)
        passed = passed and report.passed
    if args.only in (None, "prediction"):
        passed = run_score(args) and passed
    return 0 if passed else 1


def run_score(args):
    report = score.score(args.predictions, args.pending, args.config, args.score_dir)
    lines = report.lines()
    for line in lines[:-1]:
        print(line, flush=True)
    passed = report.passed
    if args.rst and report.problem is None:
        command = (f"jinzu check bbg --only prediction --predictions {args.predictions} "
                   f"--pending {args.pending} --rst {args.rst}")
        try:
            Path(args.rst).parent.mkdir(parents=True, exist_ok=True)
            Path(args.rst).write_text(score.rst_table(report.rows, command))
        except OSError as problem:
            print(f"FAIL prediction: {args.rst} cannot be written: {problem}", flush=True)
            lines[-1] = f"{score.FAILED}: the table was not written"
            passed = False
    print(lines[-1], flush=True)
    return passed

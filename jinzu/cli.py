import argparse
import importlib
import sys

# subcommands that exist; each module gives add_arguments(parser) and run(args)
BUILT = {
    ("place", "pair"): "jinzu.place_pair",
    ("place", "caps"): "jinzu.place_caps",
    ("check", "bbg"): "jinzu.check",
    ("check", "voltages"): "jinzu.voltages",
    ("size", "amp"): "jinzu.size_amp",
    ("size", "adder"): "jinzu.size_adder",
    ("lut", None): "jinzu.lut.command",
    ("mismatch", "amp"): "jinzu.mismatch_amp",
}

# subcommands of the tool that are not written yet, with their pending keys
PLANNED = {
    ("size", "pump"): "jinzu:size_pump",
}


def build_parser():
    parser = argparse.ArgumentParser(prog="jinzu", description="sizing and placement for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    groups = {}

    def group(name):
        if name not in groups:
            sub = commands.add_parser(name)
            groups[name] = sub.add_subparsers(dest="target", required=True)
        return groups[name]

    for (name, target), key in PLANNED.items():
        if target is None:
            sub = commands.add_parser(name)
            sub.add_argument("rest", nargs=argparse.REMAINDER)
        else:
            sub = group(name).add_parser(target)
            sub.add_argument("rest", nargs=argparse.REMAINDER)
        sub.set_defaults(planned=key)

    for (name, target), module_name in BUILT.items():
        sub = commands.add_parser(name) if target is None else group(name).add_parser(target)
        module = importlib.import_module(module_name)
        module.add_arguments(sub)
        sub.set_defaults(module=module)
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = build_parser().parse_args(argv)
    args.argv = argv
    planned = getattr(args, "planned", None)
    if planned:
        words = " ".join(w for w in (args.command, getattr(args, "target", None)) if w)
        print(f"jinzu {words}: not built yet (pending row {planned})", file=sys.stderr)
        return 2
    return args.module.run(args) or 0

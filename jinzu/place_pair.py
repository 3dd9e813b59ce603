import argparse
import dataclasses
import json
import os
import shutil
import subprocess
import sys
import tempfile

from jinzu.layout.pair import PairError, PairRequest, request_from_spec

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "layout", "pair_main.py")


def add_arguments(parser):
    parser.add_argument("--spec", help="sizing file with a [[pair]] list, e.g. specs/bbg.toml")
    parser.add_argument("--cell", help="cell that holds the pair, e.g. bbg_amp")
    parser.add_argument("--pair", help="name of the pair, e.g. input; the cell drawn is CELL__pair_PAIR")
    parser.add_argument("--device", help="sg13_lv_nmos or sg13_lv_pmos")
    parser.add_argument("--w", help="width of one unit, e.g. 4u")
    parser.add_argument("--l", help="length of one unit, e.g. 4.8u")
    parser.add_argument("--pattern", help="unit order, e.g. ABBA")
    parser.add_argument("--dummies", type=int, help="dummy units in all, half at each end")
    parser.add_argument("--guard", action=argparse.BooleanOptionalAction, default=None,
                        help="draw a tie ring around the units (--no-guard leaves it out)")
    for net, default in (("gate-a", "GA"), ("gate-b", "GB"), ("drain-a", "DA"), ("drain-b", "DB"),
                         ("source", "S"), ("body", "")):
        parser.add_argument(f"--{net}", help=f"net name (default without a spec: {default or 'the source'})")
    parser.add_argument("--no-labels", action="store_true", help="write no pin labels on the rails")
    parser.add_argument("--output", required=True, help="GDS file to write")


def build_request(args):
    if not args.cell or not args.pair:
        raise PairError("give --cell and --pair")
    if args.spec:
        request = request_from_spec(args.spec, args.cell, args.pair)
    else:
        if not args.device or not args.w or not args.l:
            raise PairError("without --spec give --device, --w and --l")
        request = PairRequest(cell=args.cell, name=args.pair, device=args.device, w=args.w, l=args.l)
    overrides = {
        "device": args.device, "w": args.w, "l": args.l, "pattern": args.pattern,
        "dummies": args.dummies, "guard": args.guard,
        "gate_a": args.gate_a, "gate_b": args.gate_b, "drain_a": args.drain_a,
        "drain_b": args.drain_b, "source": args.source, "body": args.body,
    }
    changes = {key: value for key, value in overrides.items() if value is not None}
    return dataclasses.replace(request, **changes).check()


def klayout_environment():
    env = dict(os.environ)
    if not env.get("KLAYOUT_PATH"):
        root = env.get("PDK_ROOT")
        if not root:
            raise PairError("set PDK_ROOT (or KLAYOUT_PATH) so that klayout finds the SG13_dev PCells")
        env["KLAYOUT_PATH"] = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")
    return env


def draw(script, payload, output, command_name):
    """Run a KLayout drawing script with a JSON request; 0 when it wrote the output, else the exit status."""
    try:
        env = klayout_environment()
    except PairError as error:
        print(f"{command_name}: {error}", file=sys.stderr)
        return 2
    klayout = os.environ.get("KLAYOUT", "klayout")
    if shutil.which(klayout) is None:
        print(f"{command_name}: {klayout} is not on PATH", file=sys.stderr)
        return 2
    command = [klayout, "-zz", "-r", script, "-rd", f"request={json.dumps(payload)}", "-rd", f"output={output}"]
    # the kit's PCell library writes and deletes fixed file names in the temporary folder, so two KLayout runs
    # that share one race each other; every run gets a folder of its own
    with tempfile.TemporaryDirectory(prefix="klayout-") as folder:
        result = subprocess.run(command, env={**env, "TMPDIR": folder})
    if result.returncode != 0:
        print(f"{command_name}: klayout failed with exit code {result.returncode}", file=sys.stderr)
        return 1
    return 0


def run(args):
    try:
        request = build_request(args)
    except PairError as error:
        print(f"jinzu place pair: {error}", file=sys.stderr)
        return 2
    return draw(SCRIPT, {"pair": dataclasses.asdict(request), "labels": not args.no_labels}, args.output,
                "jinzu place pair")

import sys


def add_arguments(parser):
    parser.add_argument("--pattern", default="ABBA")


def run(args):
    print("jinzu place pair: not built yet", file=sys.stderr)
    return 2

import sys


def add_arguments(parser):
    parser.add_argument("gds", nargs="*")


def run(args):
    print("jinzu check bbg: not built yet", file=sys.stderr)
    return 2

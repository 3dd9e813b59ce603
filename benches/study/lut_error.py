import argparse
import math
import sys

from jinzu.lut import load
from jinzu.lut.probe import deviation, largest
from jinzu.lut.sweep import LutError

NAMES = ("id", "gm", "gds", "gm_id", "cgg", "ft")

# gate voltages from weak to strong inversion, on the fine grid and halfway between its points
BIASES = {
    "on the bias grid": [(vgs, 0.6, 0.0) for vgs in (0.3, 0.45, 0.6, 0.9)],
    "between bias points": [(vgs, 0.625, 0.05) for vgs in (0.3125, 0.4625, 0.6125, 0.9125)],
}


def middles(axis):
    return [round(math.sqrt(low * high), 2) for low, high in zip(axis[:-1], axis[1:])]


def study(table, folder):
    results = {}
    for label, biases in BIASES.items():
        rows = [deviation(table, l, w, vgs, vds, vsb, folder, NAMES)
                for l in middles(table.lengths) for w in middles(table.widths) for vgs, vds, vsb in biases]
        results[label] = rows
    return results


# threshold roll-off makes the shortest lengths the hardest to interpolate, so they are reported apart
SHORT = 0.3


def report(table, results):
    lines = []
    for (label, every), short in ((item, short) for item in results.items() for short in (True, False)):
        rows = [row for row in every if (row["l"] < SHORT) == short]
        band = f"l < {SHORT:g}" if short else f"l >= {SHORT:g}"
        lines.append(f"{table.device} {table.process}@{table.temp:g}, lengths and widths between grid points, "
                     f"{band}, {label}, {len(rows)} points")
        for name in NAMES:
            worst = largest(rows, name)
            mean = sum(abs(row[name]) for row in rows) / len(rows)
            lines.append(f"  {name:6} largest {100 * worst[name]:+6.2f} % at l={worst['l']:g} w={worst['w']:g} "
                         f"vgs={worst['vgs']:g} vds={worst['vds']:g} vsb={worst['vsb']:g}, "
                         f"mean {100 * mean:.2f} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="interpolation error of the tables against ngspice op")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--corner", default="tt@27")
    parser.add_argument("--run-dir", default="build/lut/op")
    args = parser.parse_args(argv)
    process, _, temp = args.corner.partition("@")
    try:
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            table = load(args.tables, device, process, float(temp or 27))
            for line in report(table, study(table, args.run_dir)):
                print(line, flush=True)
    except (OSError, ValueError, LutError) as error:
        print(f"lut_error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

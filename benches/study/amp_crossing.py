"""Crossing study of the amplifier: the amp bench on the extracted netlists at ss, ff, sf and fs, at -40 and
125 C, with slow and fast capacitors, each at 0.9 and 1.32 V, through signoff sim on a scratch copy of the
signoff configuration that adds one [[corner]] for each process, temperature and capacitor corner.

Runs outside CI, after `signoff run signoff/bbg.toml --only drc,lvs,pex` has extracted the cells. Prints one
line for each crossing and supply with the amplifier's figures, and the rows that signoff finds missed at each
crossing with the supply of the worst value; a crossing whose figures are not all printed, or a run that exits
non-zero without a missed row, is named and the script exits 1. Missed rows alone do not change the exit code.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

PROCESSES = ("ss", "ff", "sf", "fs")
TEMPS = (-40, 125)
CAPS = ("wcs", "bcs")
SUPPLIES = (0.9, 1.32)
FIGURES = ("gain_db", "fc_khz", "pm_deg", "iq_ua", "isink_ua", "isource_ua", "offset_mv", "vout_low_mv",
           "vout_high_drop_mv", "reset_mv")
RUN = re.compile(r"^amp (?P<corner>\S+) vdd=(?P<vdd>[0-9.]+): (?P<values>.*)$", re.MULTILINE)
ROW = re.compile(r"^row (?P<row>\w+), (?P<state>met|missed)\b.*?(?: at \S+ vdd=(?P<vdd>[0-9.]+))?;", re.MULTILINE)


def corner_name(process, temp, cap):
    return f"x_{process}_{'m40' if temp < 0 else temp}_{cap}"


def scratch_config(source, target):
    """The signoff configuration with one [[corner]] per crossing of process, temperature and capacitors."""
    text = Path(source).read_text()
    extra = []
    for process in PROCESSES:
        for temp in TEMPS:
            for cap in CAPS:
                extra.append(f'[[corner]]\nname = "{corner_name(process, temp, cap)}"\nprocess = "{process}"\n'
                             f'vdd = 1.2\ntemp = {temp}\ncap = "{cap}"\n')
    # the corners go before the first table that is not a corner, so that they are top-level entries
    head, _, rest = text.partition("\n[spice]")
    if not rest:
        sys.exit("amp_crossing: no [spice] table in the configuration")
    Path(target).write_text(head + "\n" + "\n".join(extra) + "\n[spice]" + rest)


def parse(output):
    """Figures of each run, keyed by (corner, vdd), and the rows missed."""
    runs = {}
    for found in RUN.finditer(output):
        values = {}
        for item in found.group("values").split(", "):
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise ValueError(f"unreadable figure {item!r}")
        runs[(found.group("corner"), float(found.group("vdd")))] = values
    missed = [f"{found.group('row')} (worst at {found.group('vdd')} V)" for found in ROW.finditer(output)
              if found.group("state") == "missed"]
    return runs, missed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/bbg.toml")
    parser.add_argument("--folder", default="build/study/amp_crossing")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "bbg.toml"
    scratch_config(args.config, config)
    status = 0
    supplies = ",".join(f"{v:g}" for v in SUPPLIES)
    print("process temp vdd cap " + " ".join(FIGURES))
    for process in PROCESSES:
        for temp in TEMPS:
            for cap in CAPS:
                name = corner_name(process, temp, cap)
                result = subprocess.run(["signoff", "sim", str(config), "amp", "--corner", name, "--at",
                                         f"vdd={supplies}", "--samples", "0"], capture_output=True, text=True,
                                        stdin=subprocess.DEVNULL)
                output = result.stdout + result.stderr
                (folder / f"{name}.out").write_text(output)
                try:
                    runs, missed = parse(output)
                except ValueError as error:
                    print(f"{name}: {error}")
                    status = 1
                    continue
                for vdd in SUPPLIES:
                    values = runs.get((name, vdd))
                    # signoff sim exits non-zero when a row is missed; without a missed row that is a failure
                    failed = result.returncode != 0 and not missed
                    if failed or values is None or any(f not in values for f in FIGURES):
                        print(f"{name} vdd={vdd:g}: failed or incomplete, see {folder / (name + '.out')}")
                        status = 1
                        continue
                    print(f"{process} {temp} {vdd:g} {cap} " + " ".join(f"{values[f]:.4g}" for f in FIGURES))
                print(f"{name} missed: {', '.join(missed) or 'none'}")
    return status


if __name__ == "__main__":
    sys.exit(main())

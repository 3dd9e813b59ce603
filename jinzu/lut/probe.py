import math
import os
import re
from pathlib import Path

import numpy as np

from jinzu.lut import sweep
from jinzu.lut.table import derive

PRINTED = re.compile(r"^(\S+) = (\S+)$")


def operating_point(device, l, w, vgs, vds, vsb=0.0, process="tt", temp=27.0, folder="build/lut/op"):
    """one ngspice op of a single transistor, in the table's units and conventions"""
    if device not in sweep.DEVICES:
        raise sweep.LutError(f"{device!r} is not one of {', '.join(sweep.DEVICES)}")
    models = sweep.kit_root()
    run = sweep.Run(device, float(l), float(w), sweep.Corner(process, float(temp)))
    name = f"op of {run.name} at vgs={vgs:g} vds={vds:g} vsb={vsb:g}"
    names = sweep.vectors(device) + [f"@{sweep.instance(device)}[fug]"]
    text = "\n".join(sweep.circuit(run, models, vgs, vds, vsb) +
                     ["op", f"print {' '.join(names)}", f"echo {sweep.DONE}", ".endc", ".end", ""])

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = sweep.ngspice(folder, text, name, models, dict(os.environ, PDK=sweep.KIT))
    printed = {}
    for line in log.splitlines():
        found = PRINTED.match(line.strip())
        if found and found.group(1) in names:
            try:
                printed[found.group(1)] = float(found.group(2))
            except ValueError:
                raise sweep.RunFailed(f"{name}: {found.group(1)} is {found.group(2)!r}, not a number")
    missing = [vector for vector in names if vector not in printed]
    if missing:
        raise sweep.RunFailed(f"{name}: ngspice printed no {', '.join(missing)}")
    if not np.isfinite(list(printed.values())).all():
        raise sweep.RunFailed(f"{name}: a printed value is not finite")

    sign = sweep.polarity(device)
    for vector, expected in zip(names[:3], (sign * vds, sign * vgs, -sign * vsb)):
        if abs(printed[vector] - expected) > 1e-6:
            raise sweep.RunFailed(f"{name}: {vector} is {printed[vector]:g}, not {expected:g}")
    read = {quantity: printed[vector] for quantity, vector in zip(sweep.READ, names[3:])}
    values = derive({key: float(value) for key, value in sweep.assemble(read, run.width).items()})
    values["fug"] = printed[names[-1]]
    return values


def deviation(table, l, w, vgs, vds, vsb, folder, names=("id", "gm", "gds", "gm_id", "cgg", "ft")):
    """relative error of the table's interpolation against ngspice at one point, with the point"""
    found = table.point(l, w, vgs, vds, vsb)
    direct = operating_point(table.device, l, w, vgs, vds, vsb, table.process, table.temp, folder)
    errors = {name: found[name] / direct[name] - 1 if direct[name] != 0 else math.inf for name in names}
    return {"l": l, "w": w, "vgs": vgs, "vds": vds, "vsb": vsb} | errors


def largest(rows, name):
    if not rows:
        raise ValueError(f"no points to take the largest {name} error from")
    for row in rows:
        if name not in row or not math.isfinite(row[name]):
            raise ValueError(f"the {name} error at {row} is missing or not finite")
    return max(rows, key=lambda row: abs(row[name]))

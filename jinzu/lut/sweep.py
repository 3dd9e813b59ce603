import math
import os
import multiprocessing
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jinzu.lut.table import QUANTITIES, Table

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MIN_LENGTH = 0.13
MIN_WIDTH = 0.15
LENGTHS_PER_DECADE = 6
DONE = "jinzu lut sweep done"

# a failure condition only: a fine run takes about a second, and the iteration limits itl1 and itl2
# of each deck bound the work
GUARD_SECONDS = 900

# operating-point values of the PSP instance, whose cgg, cgs and cgd leave out the overlap charge, so cgsol
# and cgdol are added to them
READ = ("ids", "gm", "gds", "gmb", "vdss", "vth", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb")

# run folder of a worker process, claimed when the pool starts it
worker_folder = None

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
MODEL_REVISION = re.compile(r"^\*\s*Model:\s*(.+?)\s*\*?\s*$.*?^\*\s*Revision:\s*(\S+)", re.MULTILINE | re.DOTALL)


class LutError(Exception):
    pass


class RunFailed(LutError):
    pass


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return [round(self.start + k * self.step, 6) for k in range(count)]


@dataclass(frozen=True)
class Grid:
    name: str
    vgs: Sweep
    vds_first: float
    vds: Sweep
    vsb: tuple

    def axes(self):
        return {
            "vsb": np.array(self.vsb, dtype=float),
            "vds": np.array([self.vds_first] + self.vds.values(), dtype=float),
            "vgs": np.array(self.vgs.values(), dtype=float),
        }

    def points(self):
        axes = self.axes()
        return len(axes["vsb"]) * len(axes["vds"]) * len(axes["vgs"])


# the coarse grid spans the same voltages and keeps a committed test table small
GRIDS = {
    "fine": Grid("fine", Sweep(0.0, 1.65, 0.025), 0.025, Sweep(0.05, 1.65, 0.05),
                 tuple(round(-0.4 + 0.1 * k, 6) for k in range(9))),
    "coarse": Grid("coarse", Sweep(0.0, 1.65, 0.075), 0.025, Sweep(0.15, 1.65, 0.15), (-0.4, 0.0, 0.4)),
}


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float

    @property
    def label(self):
        return f"{self.process}@{self.temp:g}"


@dataclass(frozen=True)
class Run:
    device: str
    length: float
    width: float
    corner: Corner

    @property
    def name(self):
        return f"{self.device} L={self.length:g} W={self.width:g} {self.corner.label}"


def parse_number(text, what):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise LutError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LutError(f"{what}: {text!r} is not a finite number")
    return value


def length_grid(low, high):
    decades = math.log10(high / low)
    count = max(1, round(LENGTHS_PER_DECADE * decades))
    inner = {round(low * (high / low) ** (k / count), 2) for k in range(1, count)}
    return sorted({low, high} | {value for value in inner if low < value < high})


def parse_lengths(text):
    if ":" in text:
        parts = text.split(":")
        if len(parts) != 2:
            raise LutError(f"--L {text!r}: give A:B or a list A,B,C")
        low, high = (parse_number(part, "--L") for part in parts)
        if not high > low:
            raise LutError(f"--L {text!r}: B must be greater than A")
    else:
        lengths = parse_list(text, "--L")
        low = lengths[0]
    if low < MIN_LENGTH:
        raise LutError(f"--L {text!r}: {low:g} um is below the kit's minimum length of {MIN_LENGTH:g} um")
    return length_grid(low, high) if ":" in text else lengths


def parse_list(text, option):
    values = [parse_number(part, option) for part in text.split(",")]
    if len(set(values)) != len(values):
        raise LutError(f"{option} {text!r}: a value is repeated")
    return sorted(values)


def parse_widths(text):
    widths = parse_list(text, "--W")
    if widths[0] < MIN_WIDTH:
        raise LutError(f"--W {text!r}: {widths[0]:g} um is below the kit's minimum width of {MIN_WIDTH:g} um")
    return widths


def parse_corners(text, temp):
    corners = []
    for part in text.split(","):
        process, _, given = part.strip().partition("@")
        if process not in PROCESSES:
            raise LutError(f"--corners {text!r}: {process!r} is not one of {', '.join(PROCESSES)}")
        corner = Corner(process, parse_number(given, "--corners") if given else temp)
        if corner in corners:
            raise LutError(f"--corners {text!r}: {corner.label} is repeated")
        corners.append(corner)
    return corners


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LutError("set PDK_ROOT to the folder that holds ihp-sg13g2")
    models = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file() or not (models / "models" / "cornerMOSlv.lib").is_file():
        raise LutError(f"no ngspice models of {KIT} under {models}")
    return models


def model_revision(models):
    header = (models / "models" / "sg13g2_moslv_mod.lib").read_text(errors="replace")[:4000]
    found = MODEL_REVISION.search(header)
    return f"{found.group(1)}, revision {found.group(2)}" if found else None


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LutError(f"ngspice -v failed: {error}")
    found = re.search(r"ngspice-(\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise LutError("ngspice -v gave no version")
    return found.group(1)


def instance(device):
    return f"n.xm1.n{device}"


def vectors(device):
    return ["v(d)", "v(g)", "v(b)"] + [f"@{instance(device)}[{name}]" for name in READ]


def polarity(device):
    return 1 if device == "sg13_lv_nmos" else -1


def circuit(run, models, vgs=0.0, vds=0.0, vsb=0.0):
    # the source sits at ground, and a PMOS takes negative gate and drain voltages and a positive body
    sign = polarity(run.device)
    return [
        f"jinzu lut {run.name}",
        f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_{run.corner.process}",
        f".temp {run.corner.temp:g}",
        ".option itl1=100 itl2=50",
        f"vd d 0 {sign * vds:g}",
        f"vg g 0 {sign * vgs:g}",
        f"vb b 0 {-sign * vsb:g}",
        f"xm1 d g 0 b {run.device} w={run.width:g}u l={run.length:g}u ng=1",
        ".control",
        "set num_threads=1",
        "option numdgt=7",
    ]


def deck(run, grid, models):
    sign = polarity(run.device)
    axes = grid.axes()
    names = " ".join(vectors(run.device))
    vgs = grid.vgs
    lines = circuit(run, models) + ["set wr_singlescale", "set wr_vecnames", f"save {names}"]

    # the first drain point is off the drain step, so it gets a sweep of its own
    gate = f"vg {sign * vgs.start:g} {sign * vgs.stop:g} {sign * vgs.step:g}"
    drains = [
        ("first", f"vd {sign * grid.vds_first:g} {sign * grid.vds_first:g} {sign * grid.vds.step:g}"),
        ("rest", f"vd {sign * grid.vds.start:g} {sign * grid.vds.stop:g} {sign * grid.vds.step:g}"),
    ]
    for index, vsb in enumerate(axes["vsb"]):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for part, drain in drains:
            lines.append(f"dc {gate} {drain}")
            lines.append(f"wrdata {data_file(index, part)} {names}")
            lines.append("destroy all")
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def data_file(index, part):
    return f"vsb{index}_{part}.txt"


def read_block(path, run, names, count):
    if not path.is_file():
        raise RunFailed(f"{run.name}: ngspice wrote no {path.name}")
    rows = path.read_text(errors="replace").split("\n")
    while rows and not rows[-1].strip():
        rows.pop()
    if not rows or rows[0].split() != ["v-sweep"] + names:
        raise RunFailed(f"{run.name}: {path.name} does not have the columns {' '.join(names)}")
    if len(rows) - 1 != count:
        raise RunFailed(f"{run.name}: {path.name} has {len(rows) - 1} points, {count} expected")
    for number, row in enumerate(rows[1:]):
        if len(row.split()) != len(names) + 1:
            raise RunFailed(f"{run.name}: {path.name} line {number + 2} does not have {len(names) + 1} columns")
    try:
        values = np.array("\n".join(rows[1:]).split(), dtype=float).reshape(count, len(names) + 1)
    except ValueError:
        raise RunFailed(f"{run.name}: {path.name} holds a value that is not a number")
    if not np.isfinite(values).all():
        raise RunFailed(f"{run.name}: {path.name} holds a value that is not finite")
    return values[:, 1:]


def check_bias(run, values, expected, what):
    if not np.allclose(values, expected, rtol=0, atol=1e-6):
        raise RunFailed(f"{run.name}: the {what} of the sweep is not the table's axis")


def parse_run(folder, run, grid):
    sign = polarity(run.device)
    axes = grid.axes()
    names = vectors(run.device)
    nvgs, nvds = len(axes["vgs"]), len(axes["vds"])
    raw = np.empty((len(names) - 3, len(axes["vsb"]), nvds, nvgs))
    for index, vsb in enumerate(axes["vsb"]):
        parts = [read_block(folder / data_file(index, "first"), run, names, nvgs),
                 read_block(folder / data_file(index, "rest"), run, names, nvgs * (nvds - 1))]
        block = np.concatenate(parts).reshape(nvds, nvgs, len(names))
        check_bias(run, sign * block[:, :, 0], axes["vds"][:, None] * np.ones(nvgs), "drain voltage")
        check_bias(run, sign * block[:, :, 1], np.ones(nvds)[:, None] * axes["vgs"], "gate voltage")
        check_bias(run, -sign * block[:, :, 2], np.full((nvds, nvgs), vsb), "body voltage")
        raw[:, index] = np.moveaxis(block[:, :, 3:], -1, 0)
    quantities = assemble(dict(zip(READ, raw)), run.width)
    if not (quantities["id"] > 0).all():
        raise RunFailed(f"{run.name}: id is not positive at every point of the sweep")
    return quantities


def assemble(read, width):
    quantities = {
        "id": read["ids"], "gm": read["gm"], "gds": read["gds"], "gmb": read["gmb"],
        "vdsat": read["vdss"], "vth": read["vth"],
        "cgg": read["cgg"] + read["cgsol"] + read["cgdol"],
        "cgs": read["cgs"] + read["cgsol"], "cgd": read["cgd"] + read["cgdol"], "cgb": read["cgb"],
    }
    for name in PER_WIDTH:
        quantities[name] = quantities[name] / width
    return quantities


def ngspice(folder, text, name, models, environment):
    for stale in folder.glob("*"):
        stale.unlink()
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, errors="replace", timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"{name}: ngspice did not finish within {GUARD_SECONDS} s")
    except OSError as error:
        raise RunFailed(f"{name}: ngspice could not be started: {error}")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise RunFailed(f"{name}: ngspice exited with status {done.returncode} (log in {folder})")
    for line in log.splitlines():
        if re.search(r"\berror\b|doAnalyses|aborted|singular|not converge", line, re.IGNORECASE):
            raise RunFailed(f"{name}: ngspice reported {line.strip()!r}")
    if DONE not in log:
        raise RunFailed(f"{name}: ngspice stopped before the end of the deck (log in {folder})")
    return log


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def claim_folder(folders):
    global worker_folder
    worker_folder = folders.get()


def simulate(run, grid, models, environment):
    # a worker process runs one ngspice at a time, so its own child time is that of the run
    start, cpu = time.monotonic(), child_seconds()
    ngspice(worker_folder, deck(run, grid, models), run.name, models, environment)
    seconds, cpu = time.monotonic() - start, child_seconds() - cpu
    quantities = parse_run(worker_folder, run, grid)
    return {name: values.astype(np.float32) for name, values in quantities.items()}, seconds, cpu


def generate(device, lengths, widths, corners, grid_name, output, run_dir, jobs, command, progress=None):
    if device not in DEVICES:
        raise LutError(f"{device!r} is not one of {', '.join(DEVICES)}")
    grid = GRIDS[grid_name]
    models = kit_root()
    version = ngspice_version()
    revision = model_revision(models)
    environment = dict(os.environ, PDK=KIT)

    folders = multiprocessing.Queue()
    for slot in range(jobs):
        folder = Path(run_dir) / f"worker{slot}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(folder)

    runs = [Run(device, length, width, corner) for corner in corners for length in lengths for width in widths]
    results = {}
    core_seconds = 0.0
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs, initializer=claim_folder, initargs=(folders,)) as pool:
        pending = {pool.submit(simulate, run, grid, models, environment): run for run in runs}
        while pending:
            finished, _ = wait(pending, return_when=FIRST_EXCEPTION)
            for future in finished:
                run = pending.pop(future)
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                results[run], seconds, cpu = future.result()
                core_seconds += cpu
                print(f"[{len(results)}/{len(runs)}] {run.name} {seconds:.1f} s", file=progress or sys.stderr,
                      flush=True)
    wall = time.monotonic() - started

    Path(output).mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        data = {}
        for name in QUANTITIES:
            data[name] = np.array([[results[Run(device, length, width, corner)][name] for width in widths]
                                   for length in lengths], dtype=np.float32)
        meta = {
            "command": command, "kit": KIT, "models": revision, "device": device,
            "process": corner.process, "temp": corner.temp, "ngspice": version, "grid": grid.name,
            "per_width": list(PER_WIDTH),
            "voltages": "magnitudes referred to the source, so a positive vsb is reverse body bias",
            "capacitance": "cgg, cgs and cgd include the overlap capacitances cgsol and cgdol",
        }
        table = Table(device, corner.process, corner.temp, np.array(lengths), np.array(widths),
                      grid.axes(), data, meta)
        path = Path(output) / table.file_name()
        table.save(path)
        path.with_suffix(".txt").write_text(table.describe())
        written.append(path)

    points = len(runs) * grid.points()
    return Summary(written, points, core_seconds, wall)


@dataclass
class Summary:
    files: list
    points: int
    core_seconds: float
    wall_seconds: float

    def lines(self):
        rate = self.points / self.core_seconds if self.core_seconds > 0 else math.inf
        lines = [f"wrote {path} ({path.stat().st_size / 1e6:.2f} MB)" for path in self.files]
        lines.append(f"{self.points} table points in {self.core_seconds:.1f} core-s of ngspice, "
                     f"{rate:.0f} points per core-second, {self.wall_seconds:.1f} s wall time")
        return lines

import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from jinzu import tomlfile
from jinzu.layout import schematic
from jinzu.pending import PendingError, read as read_open_items
from jinzu.placement import count

FAILED = "prediction score failed"
PASSED = "prediction score passed"
KIT = "ihp-sg13g2"
CELLS = ("bbg_bias", "bbg_amp")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PSP = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
QUANTITIES = ("ids", "gm", "gds", "vgs", "vds", "vsb")
PREDICTED = ("id", "gm", "vgs", "vds", "vsb")
LIMIT = 0.15
ROW_PREFIX = "jinzu:score:"
CORNER_NAME = re.compile(r"[A-Za-z0-9_]+")
END = "score end"
PRINTED = re.compile(r"(\S+) = (\S+)")
FAULT = re.compile(r"^\s*error\b|simulation\(s\) aborted|solution failed", re.IGNORECASE)

# the machine is shared, so two corners at a time
JOBS = 2

# the closed dc loop of the amplifier bench, set again before the op so that new defaults
# in the bench cannot move the operating point that is scored
OP_CASE = (("dx", "0"), ("kloop", "1"), ("rhold", "1e12"), ("ileak", "1u"), ("rst", "1"))


class ScoreError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    def same_as(self, other):
        return (self.process == other.process and math.isclose(self.temp, other.temp, abs_tol=1e-9)
                and math.isclose(self.vdd, other.vdd, abs_tol=1e-9))

    def describe(self):
        return f"mos_{self.process}, {number(self.temp)} C, VDD {number(self.vdd)} V"


@dataclass
class Transistor:
    cell: str
    name: str
    model: str

    @property
    def key(self):
        return f"{self.cell}.{self.name}"

    def vector(self, instance, quantity):
        return f"@n.{instance}.{self.name}.{PSP[self.model]}[{quantity}]".lower()


@dataclass
class Setup:
    options: str
    corners: list


@dataclass
class Bench:
    netlist: list
    instances: dict
    nets: dict


@dataclass
class Predictions:
    path: str
    generator: str
    corners: dict
    devices: dict


@dataclass
class Operating:
    corner: Corner
    run_dir: Path
    nodes: dict
    devices: dict


@dataclass
class Row:
    device: str
    corner: str
    predicted_id: float
    simulated_id: float
    predicted_gm: float
    simulated_gm: float

    @property
    def id_error(self):
        return error(self.predicted_id, self.simulated_id)

    @property
    def gm_error(self):
        return error(self.predicted_gm, self.simulated_gm)


@dataclass
class Verdict:
    device: str
    state: str
    text: str

    def line(self):
        return f"{self.state} prediction {self.device}: {self.text}"


@dataclass
class Report:
    predictions: Predictions | None = None
    runs: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    verdicts: list = field(default_factory=list)
    problem: str | None = None

    @property
    def passed(self):
        return self.problem is None and bool(self.verdicts) and all(v.state != "FAIL" for v in self.verdicts)

    def lines(self):
        if self.problem is not None:
            return [f"FAIL prediction: {self.problem}", f"{FAILED}: nothing was scored"]
        lines = [f"prediction score of {self.predictions.path} ({self.predictions.generator})"]
        for run in self.runs:
            offset = run.nodes["INN"] - run.nodes["INP"]
            lines.append(f"corner {run.corner.name}: {run.corner.describe()}, offset {offset * 1e3:+.3f} mV, "
                         f"run in {run.run_dir}")
        lines += text_table(self.rows)
        lines += [verdict.line() for verdict in self.verdicts]

        worst = worst_row(self.rows)
        tail = f"worst gm error {percent(worst.gm_error)} ({worst.device} at {worst.corner})"
        devices = len(self.verdicts)
        corners = count(len(self.runs), "corner")
        if self.passed:
            listed = sum(v.state == "MISS" for v in self.verdicts)
            lines.append(f"{PASSED}: {count(devices, 'device')} at {corners}, {devices - listed} within "
                         f"{LIMIT * 100:.0f} % of gm, {listed} listed {'miss' if listed == 1 else 'misses'}; {tail}")
        else:
            failed = [v.device for v in self.verdicts if v.state == "FAIL"]
            named = ", ".join(failed[:4]) + (f" and {len(failed) - 4} more" if len(failed) > 4 else "")
            lines.append(f"{FAILED}: {len(failed)} of {count(devices, 'device')} ({named}); {tail}")
        return lines


def number(value):
    return f"{value:g}"


def percent(value):
    return f"{value * 100:+.1f} %"


def error(predicted, simulated):
    if simulated == 0:
        return 0.0 if predicted == 0 else math.inf
    return predicted / simulated - 1


def misses(row):
    return abs(row.gm_error) > LIMIT


def worst_row(rows):
    return max(rows, key=lambda row: abs(row.gm_error))


# inputs

def read_setup(config_path):
    config_path = Path(config_path)
    data = tomlfile.load(config_path, ScoreError)
    spice = data.get("spice", {})
    options = spice.get("options", "") if isinstance(spice, dict) else None
    if not isinstance(options, str):
        raise ScoreError(f"{config_path}: [spice] options must be a string")

    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise ScoreError(f"{config_path}: include must be a path or a list of paths")
    entries = list(data.get("corner", []))
    for name in includes:
        entries += tomlfile.load(name, ScoreError).get("corner", [])

    corners = []
    for entry in entries:
        try:
            corners.append(Corner(str(entry["name"]), entry["process"], float(entry["temp"]), float(entry["vdd"])))
        except (KeyError, TypeError, ValueError) as problem:
            raise ScoreError(f"{config_path}: a [[corner]] entry cannot be read: {problem!r}") from None
    if not corners:
        raise ScoreError(f"{config_path} and its includes list no [[corner]]")
    return Setup(options, corners)


def read_devices(design="design"):
    devices = {}
    for cell in CELLS:
        try:
            _, found = schematic.read(Path(design) / f"{cell}.spice", cell)
        except schematic.SchematicError as problem:
            raise ScoreError(str(problem)) from None
        for name, device in found.items():
            if device.model not in PSP:
                raise ScoreError(f"{cell}.{name} is a {device.model}, which the score cannot read")
            transistor = Transistor(cell, name, device.model)
            devices[transistor.key] = transistor
    if not devices:
        raise ScoreError(f"{design} holds no transistor of {' or '.join(CELLS)}")
    return devices


def read_bench(path, design="design"):
    """Element lines of the bench, the instance of each cell and the nets on bbg_amp's ports."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise ScoreError(f"{path} cannot be read: {problem}") from None

    netlist = []
    for line in text.splitlines()[1:]:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword in (".control", ".end"):
            break
        netlist.append(line)

    instances = {}
    nets = {}
    for line in netlist:
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 2 or not words[0].lower().startswith("x") or words[-1] not in CELLS:
            continue
        cell = words[-1]
        if cell in instances:
            raise ScoreError(f"{path} places {cell} twice")
        instances[cell] = words[0].lower()
        try:
            ports, _ = schematic.read(Path(design) / f"{cell}.spice", cell)
        except schematic.SchematicError as problem:
            raise ScoreError(str(problem)) from None
        if len(words) - 2 != len(ports):
            raise ScoreError(f"{path}: {words[0]} gives {len(words) - 2} nets to the {len(ports)} ports of {cell}")
        nets[cell] = dict(zip(ports, (net.lower() for net in words[1:-1])))
    for cell in CELLS:
        if cell not in instances:
            raise ScoreError(f"{path} places no {cell}")
    return Bench(netlist, instances, nets["bbg_amp"])


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_predictions(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ScoreError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise ScoreError(f"{path} is not a JSON file: {problem}") from None
    if not isinstance(data, dict):
        raise ScoreError(f"{path} holds no JSON object")
    for key, kind in (("generator", str), ("corners", dict), ("devices", dict)):
        if not isinstance(data.get(key), kind):
            raise ScoreError(f"{path} has no '{key}' {'string' if kind is str else 'object'}")

    corners = {}
    for name, entry in data["corners"].items():
        if not CORNER_NAME.fullmatch(name):
            raise ScoreError(f"{path}: corner name '{name}' cannot name a run folder")
        if not isinstance(entry, dict) or entry.get("process") not in PROCESSES:
            raise ScoreError(f"{path}: corner {name} needs a process, one of {', '.join(PROCESSES)}")
        if not finite(entry.get("temp")) or not finite(entry.get("vdd")) or entry["vdd"] <= 0:
            raise ScoreError(f"{path}: corner {name} needs a numeric temp and a positive vdd")
        corners[name] = Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]))
    if not corners:
        raise ScoreError(f"{path} lists no corner")

    devices = {}
    for key, entries in data["devices"].items():
        if not isinstance(entries, dict):
            raise ScoreError(f"{path}: {key} holds no object of corners")
        missing = [name for name in corners if name not in entries]
        if missing:
            raise ScoreError(f"{path}: {key} has no prediction at {', '.join(missing)}")
        unknown = [name for name in entries if name not in corners]
        if unknown:
            raise ScoreError(f"{path}: {key} has a prediction at {', '.join(unknown)}, which is not in 'corners'")
        devices[key] = {}
        for name, values in entries.items():
            if not isinstance(values, dict):
                raise ScoreError(f"{path}: {key} at {name} holds no object")
            for quantity in PREDICTED:
                if not finite(values.get(quantity)):
                    raise ScoreError(f"{path}: {key} at {name} has no finite number '{quantity}'")
            for quantity in ("id", "gm"):
                if values[quantity] < 0:
                    raise ScoreError(f"{path}: {key} at {name} has a negative {quantity}; "
                                     "predictions are magnitudes")
            devices[key][name] = {quantity: float(values[quantity]) for quantity in PREDICTED}
    return Predictions(str(path), data["generator"], corners, devices)


def cover(predictions, devices, required):
    """Fail unless the predictions hold every device of the schematics and every corner of the configuration."""
    missing = [key for key in devices if key not in predictions.devices]
    if missing:
        raise ScoreError(f"{predictions.path} has no prediction for {', '.join(missing)}")
    unknown = [key for key in predictions.devices if key not in devices]
    if unknown:
        raise ScoreError(f"{predictions.path} predicts {', '.join(unknown)}, which is in neither schematic")
    for corner in required:
        if not any(corner.same_as(other) for other in predictions.corners.values()):
            raise ScoreError(f"{predictions.path} has no corner at {corner.name} ({corner.describe()})")


def read_pending(path):
    try:
        rows = read_open_items(path)
    except PendingError as problem:
        raise ScoreError(str(problem)) from None
    return {key[len(ROW_PREFIX):]: reason for key, reason in rows.items() if key.startswith(ROW_PREFIX)}


# simulation

def find_kit(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ScoreError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT
    for needed in (kit / "libs.tech/ngspice/.spiceinit", kit / "libs.tech/ngspice/models/cornerMOSlv.lib"):
        if not needed.is_file():
            raise ScoreError(f"{needed} not found")
    return kit


def deck(corner, devices, bench, setup, kit, design="design"):
    lines = [f"* prediction score at {corner.name}, {corner.describe()}",
             f".lib {kit / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_{corner.process}"]
    if setup.options:
        lines.append(f".option {setup.options}")
    lines += [f".temp {number(corner.temp)}", f".param vdd={number(corner.vdd)}"]
    lines += [f".include {(Path(design) / f'{cell}.spice').resolve()}" for cell in CELLS]
    lines += bench.netlist

    lines += [".control", "set num_threads=1"]
    lines += [f"alterparam {name}={value}" for name, value in OP_CASE]
    lines += ["reset", "op"]
    lines.append("print " + " ".join(f"v({bench.nets[port]})" for port in ("INP", "INN", "VAMP")))
    for transistor in devices.values():
        instance = bench.instances[transistor.cell]
        lines.append("print " + " ".join(transistor.vector(instance, q) for q in QUANTITIES))
    lines += [f"echo {END}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(run_dir):
    log = run_dir / "run.log"
    environment = dict(os.environ, PDK=KIT)
    with open(log, "w") as output:
        try:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=output,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment).returncode
        except OSError as problem:
            raise ScoreError(f"ngspice cannot be started: {problem}") from None
    text = log.read_text(errors="replace")
    if code != 0:
        last = [line for line in text.splitlines() if line.strip()]
        raise ScoreError(f"ngspice exited with {code} in {run_dir}" + (f", last output: {last[-1]}" if last else ""))
    return text


def parse_output(text, devices, bench, where):
    lines = text.splitlines()
    for line in lines:
        if FAULT.search(line):
            raise ScoreError(f"{where}: ngspice says '{line.strip()}'")
    if not any(line.strip().startswith("No. of Data Rows") for line in lines):
        raise ScoreError(f"{where}: no operating point was written")
    if END not in (line.strip() for line in lines):
        raise ScoreError(f"{where}: the output stops before '{END}'")

    wanted = {}
    for port in ("INP", "INN", "VAMP"):
        wanted[f"v({bench.nets[port]})"] = (None, port, f"v({bench.nets[port]})")
    for transistor in devices.values():
        instance = bench.instances[transistor.cell]
        for quantity in QUANTITIES:
            wanted[transistor.vector(instance, quantity)] = (transistor.key, quantity, f"{transistor.key} {quantity}")

    found = {}
    for line in lines:
        match = PRINTED.fullmatch(line.strip())
        if not match or match.group(1).lower() not in wanted:
            continue
        name, text_value = match.group(1).lower(), match.group(2)
        if name in found:
            raise ScoreError(f"{where}: {name} is printed twice")
        try:
            value = float(text_value)
        except ValueError:
            raise ScoreError(f"{where}: {name} = '{text_value}' is not a number") from None
        if not math.isfinite(value):
            raise ScoreError(f"{where}: {name} is {text_value}")
        found[name] = value

    missing = [wanted[name][2] for name in wanted if name not in found]
    if missing:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise ScoreError(f"{where}: missing {shown}")

    nodes = {}
    values = {key: {} for key in devices}
    for name, (owner, quantity, _) in wanted.items():
        (nodes if owner is None else values[owner])[quantity] = found[name]
    return nodes, values


def simulate(corner, devices, bench, setup, kit, run_dir, runner=run_ngspice, design="design"):
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    (run_dir / "run.sp").write_text(deck(corner, devices, bench, setup, kit, design))
    text = runner(run_dir)
    nodes, values = parse_output(text, devices, bench, f"{corner.name} ({run_dir})")
    return Operating(corner, run_dir, nodes, values)


def simulate_all(corners, devices, bench, setup, kit, run_root, runner=run_ngspice, design="design"):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(simulate, corner, devices, bench, setup, kit, Path(run_root) / corner.name,
                               runner, design) for corner in corners]
    runs, problems = [], []
    for future in futures:
        try:
            runs.append(future.result())
        except ScoreError as problem:
            problems.append(str(problem))
    if problems:
        raise ScoreError("; ".join(problems))
    return runs


# comparison

def compare(predictions, runs, devices):
    rows = []
    for key in devices:
        for run in runs:
            predicted = predictions.devices[key][run.corner.name]
            simulated = run.devices[key]
            rows.append(Row(key, run.corner.name, predicted["id"], simulated["ids"],
                            predicted["gm"], simulated["gm"]))
    return rows


def judge(rows, pending, devices):
    verdicts = []
    for key in devices:
        worst = worst_row([row for row in rows if row.device == key])
        where = f"worst gm error {percent(worst.gm_error)} at {worst.corner}"
        listed = key in pending
        if misses(worst) and listed:
            verdicts.append(Verdict(key, "MISS", f"{where}, a listed miss"))
        elif misses(worst):
            verdicts.append(Verdict(key, "FAIL", f"{where}, past {LIMIT * 100:.0f} % "
                                                 f"and no pending row {ROW_PREFIX}{key}"))
        elif listed:
            verdicts.append(Verdict(key, "FAIL", f"{where}, within {LIMIT * 100:.0f} %, "
                                                 f"but pending row {ROW_PREFIX}{key} is left"))
        else:
            verdicts.append(Verdict(key, "PASS", where))
    for key in pending:
        if key not in devices:
            verdicts.append(Verdict(key, "FAIL", f"pending row {ROW_PREFIX}{key} names no device of "
                                                 f"{' or '.join(CELLS)}"))
    return verdicts


def score(predictions_path, pending_path, config_path="signoff/bbg.toml", run_root="build/score",
          design="design", bench_path="benches/amp.sp", runner=run_ngspice, kit=None):
    report = Report()
    try:
        setup = read_setup(config_path)
        devices = read_devices(design)
        bench = read_bench(bench_path, design)
        predictions = read_predictions(predictions_path)
        cover(predictions, devices, setup.corners)
        pending = read_pending(pending_path)
        kit = kit or find_kit()
        runs = simulate_all(list(predictions.corners.values()), devices, bench, setup, kit, run_root,
                            runner, design)
    except ScoreError as problem:
        report.problem = str(problem)
        return report
    report.predictions = predictions
    report.runs = runs
    report.rows = compare(predictions, runs, devices)
    report.verdicts = judge(report.rows, pending, devices)
    return report


# tables

HEADER = ("Device", "Corner", "ID predicted", "ID simulated", "ID error",
          "gm predicted", "gm simulated", "gm error")
PREFIXES = ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def si(value, unit):
    value = float(f"{value:.4g}")
    for scale, prefix in PREFIXES:
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def cells(rows):
    return [(row.device, row.corner, si(row.predicted_id, "A"), si(row.simulated_id, "A"),
             percent(row.id_error), si(row.predicted_gm, "S"), si(row.simulated_gm, "S"),
             percent(row.gm_error)) for row in rows]


def widths(table):
    return [max(len(entry[i]) for entry in table) for i in range(len(HEADER))]


def text_table(rows):
    table = [HEADER, *cells(rows)]
    sizes = widths(table)
    return ["  ".join(entry.ljust(size) for entry, size in zip(line, sizes)).rstrip() for line in table]


def rst_table(rows, command):
    table = [HEADER, *cells(rows)]
    sizes = widths(table)

    def rule(mark):
        return "+" + "+".join(mark * (size + 2) for size in sizes) + "+"

    def line(entry):
        return "|" + "|".join(f" {text.ljust(size)} " for text, size in zip(entry, sizes)) + "|"

    lines = [f".. generated by {command}", "", rule("-"), line(HEADER), rule("=")]
    for entry in table[1:]:
        lines += [line(entry), rule("-")]
    return "\n".join(lines) + "\n"

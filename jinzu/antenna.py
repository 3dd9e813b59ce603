import os
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from jinzu import tomlfile

from jinzu.placement import count, um

FAILED = "antenna check failed"
PASSED = "antenna check passed"
KIT = "ihp-sg13g2"
DRC_FOLDER = Path("libs.tech/klayout/tech/drc")
RUNNER = DRC_FOLDER / "run_drc.py"
DECK = DRC_FOLDER / "rule_decks/antenna.drc"
ACTIV = (1, 0)
GATPOLY = (5, 0)
CELL_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.-]*")

# a failure condition only: the kit deck takes about 4 s on each bbg cell
TIMEOUT = 600

# the deck's thread count; the machine is shared, so two at most
THREADS = 2

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = rf"{NUMBER},{NUMBER}"
CONTOUR = rf"\({POINT}(?:;{POINT})*\)"
TWO_POINTS = rf"\({POINT};{POINT}\)"
SHAPES = {
    "polygon": (re.compile(rf"{CONTOUR}(?:/{CONTOUR})*"), db.DPolygon),
    "box": (re.compile(TWO_POINTS), db.DBox),
    "edge": (re.compile(TWO_POINTS), db.DEdge),
    "edge-pair": (re.compile(rf"{TWO_POINTS}[/|]{TWO_POINTS}"), db.DEdgePair),
}
SHAPE_VALUE = re.compile(r"([a-z-]+): (.*)", re.DOTALL)
PROPERTY_VALUE = re.compile(r"\[#?([^\]]+)\] ([a-z]+): (.*)", re.DOTALL)
LIMIT = re.compile(rf"[=:]\s*({NUMBER})\.?\s*$")

# property that holds the cumulative ratio each Ant.b/e/d/f rule of the deck compares
METALS = {"Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
          "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2"}
VIAS = {"Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
        "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2"}


class ConfigError(Exception):
    pass


class KitError(Exception):
    pass


class RunError(Exception):
    pass


@dataclass
class Kit:
    command: list


@dataclass
class Marker:
    rule: str
    cell: str
    multiplicity: int
    x: float
    y: float
    ratio: float | None = None


@dataclass
class Result:
    top: str
    limits: dict
    markers: list

    @property
    def violations(self):
        return sum(marker.multiplicity for marker in self.markers)

    def rules(self):
        found = {}
        for marker in self.markers:
            found.setdefault(marker.rule, []).append(marker)
        totals = {rule: sum(marker.multiplicity for marker in markers) for rule, markers in found.items()}
        return sorted(found.items(), key=lambda entry: -totals[entry[0]]), totals


@dataclass
class Entry:
    cell: str
    passed: bool | None
    text: str
    violations: int | None = None

    def line(self):
        if self.passed is None:
            return f"note: antenna {self.cell}: {self.text}"
        return f"{'PASS' if self.passed else 'FAIL'} antenna {self.cell}: {self.text}"


@dataclass
class Report:
    entries: list = field(default_factory=list)

    def add(self, cell, passed, text, violations=None):
        self.entries.append(Entry(cell, passed, text, violations))

    @property
    def items(self):
        return [entry for entry in self.entries if entry.passed is not None]

    @property
    def passed(self):
        return bool(self.items) and all(item.passed for item in self.items)

    def lines(self):
        lines = [entry.line() for entry in self.entries]
        items = self.items
        if self.passed:
            lines.append(f"{PASSED}: {count(len(items), 'cell')}, no violation")
            return lines
        if not items:
            lines.append(f"{FAILED}: nothing was checked")
            return lines
        failed = [item for item in items if not item.passed]
        last = f"{FAILED}: {len(failed)} of {len(items)} cells failed ({', '.join(item.cell for item in failed)})"
        counted = [item for item in failed if item.violations]
        if counted:
            worst = max(counted, key=lambda item: item.violations)
            last += f"; most violations in {worst.cell} ({worst.violations})"
        lines.append(last)
        return lines


def figure(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


# cells and their layouts

def read_cells(path):
    path = Path(path)
    data = tomlfile.load(path, ConfigError)

    library = data.get("library")
    if not isinstance(library, dict):
        raise ConfigError(f"{path} has no [library] table")
    names = library.get("cells")
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ConfigError(f"{path}: [library] cells must be a list of cell names")
    template = library.get("layout")
    if template is not None and not isinstance(template, str):
        raise ConfigError(f"{path}: [library] layout must be a string")

    overrides = data.get("cell", [])
    if not isinstance(overrides, list) or not all(isinstance(entry, dict) for entry in overrides):
        raise ConfigError(f"{path}: 'cell' must be an array of tables ([[cell]])")
    layouts = {name: template for name in names}
    for number, entry in enumerate(overrides, 1):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise ConfigError(f"{path} [[cell]] entry {number} has no name")
        layouts.setdefault(name, template)
        if "layout" in entry:
            if not isinstance(entry["layout"], str):
                raise ConfigError(f"{path} [[cell]] {name}: layout must be a string")
            layouts[name] = entry["layout"]
    if not layouts:
        raise ConfigError(f"{path} lists no cell")
    return layouts


def layout_path(cell, template):
    if template is None:
        raise ConfigError("no layout is given in [library] or [[cell]]")
    text = template.replace("{cell}", cell)
    # signoff also expands $PDK_ROOT and [vars] entries, which no bbg layout path uses
    if "$" in text or "{" in text or "}" in text:
        raise ConfigError(f"layout path '{template}' holds a variable this check does not expand")
    return Path(text)


# kit

def find_kit(pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT
    if not kit.is_dir():
        raise KitError(f"PDK_ROOT={pdk_root} holds no {KIT} folder")
    runner = kit / RUNNER
    deck = kit / DECK
    for needed in (runner, deck):
        if not needed.is_file():
            raise KitError(f"{needed} not found")
    if shutil.which("klayout") is None:
        raise KitError("klayout is not on PATH, and the kit runner calls it")
    return Kit([sys.executable, str(runner)])


# layout

def read_top(path, cell):
    if not path.is_file():
        raise RunError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RunError(f"{path} cannot be read: {error}") from error
    top = layout.cell(cell)
    if top is None or not top.is_top():
        raise RunError(f"cell {cell} is {'not found' if top is None else 'not a top cell'} in {path}")
    if top.bbox().empty():
        raise RunError(f"cell {cell} in {path} is empty")

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    return (region(GATPOLY) & region(ACTIV)).merged().count()


# runner

def run_deck(kit, path, cell, run_dir, timeout):
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [*kit.command, f"--path={path}", f"--topcell={cell}", "--antenna_only",
               f"--run_dir={run_dir}", f"--density_thr={THREADS}"]
    log = run_dir / "runner.out"
    # the kit's PCell library writes and deletes fixed file names in the temporary folder when KLayout starts,
    # so the run keeps its own inside its run folder
    temporary = run_dir / "tmp"
    temporary.mkdir()
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       start_new_session=True, env={**os.environ, "TMPDIR": str(temporary.resolve())})
        except OSError as error:
            raise RunError(f"runner cannot be started: {error}") from error
        # the runner starts klayout through a shell, so the whole group must go on a timeout
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
            raise RunError(f"runner timed out after {timeout} s (output in {log})") from None

    databases = sorted(run_dir.glob("*.lyrdb"))
    if code not in (0, 1):
        raise RunError(f"runner exited with {code}{last_words(log)}")
    if not databases:
        raise RunError(f"runner exited with {code} and wrote no result database (.lyrdb) in {run_dir}"
                       f"{last_words(log)}")
    if len(databases) > 1:
        raise RunError(f"runner wrote {len(databases)} result databases in {run_dir}, one was expected")
    return code, databases[0]


def last_words(log):
    try:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return ""
    return f", last output: {lines[-1]}" if lines else ", no output"


# result database

def read_database(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise RunError(f"{path} cannot be parsed: {error}") from error
    if root.tag != "report-database":
        raise RunError(f"{path} is not a result database (root element <{root.tag}>)")

    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise RunError(f"{path} has no <categories> or no <items> section")
    limits = {}
    collect_categories(categories, "", limits, path)

    markers = []
    for number, item in enumerate(items.findall("item"), 1):
        try:
            markers.append(read_item(item, limits))
        except ValueError as error:
            raise RunError(f"{path} item {number} cannot be parsed: {error}") from error
    top = (root.findtext("top-cell") or "").strip()
    return Result(top, limits, markers)


def collect_categories(parent, prefix, limits, path):
    for category in parent.findall("category"):
        name = unquote(category.findtext("name") or "")
        if not name:
            raise RunError(f"{path} has a category without a name")
        full = f"{prefix}{name}"
        match = LIMIT.search(category.findtext("description") or "")
        limits[full] = float(match.group(1)) if match else None
        nested = category.find("categories")
        if nested is not None:
            collect_categories(nested, f"{full}.", limits, path)


def unquote(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        return text[1:-1]
    return text


def read_item(item, limits):
    rule = unquote(item.findtext("category") or "")
    if rule not in limits:
        raise ValueError(f"category '{rule}' is not listed in the database")
    cell = (item.findtext("cell") or "").strip()
    if not cell:
        raise ValueError("no cell")
    multiplicity = (item.findtext("multiplicity") or "").strip()
    if not multiplicity.isdigit() or int(multiplicity) < 1:
        raise ValueError(f"multiplicity '{multiplicity}' is not a count")

    box = db.DBox()
    properties = {}
    values = item.find("values")
    for value in [] if values is None else values.findall("value"):
        text = (value.text or "").strip()
        found = PROPERTY_VALUE.fullmatch(text)
        if found:
            name, kind, content = found.groups()
            if kind in ("float", "int"):
                try:
                    properties[name] = float(content)
                except ValueError:
                    raise ValueError(f"property {name} '{content}' is not a number") from None
            continue
        found = SHAPE_VALUE.fullmatch(text)
        if not found or found.group(1) not in SHAPES:
            raise ValueError(f"value '{text[:60]}' is neither a marker shape nor a property")
        kind, content = found.groups()
        pattern, shape = SHAPES[kind]
        if not pattern.fullmatch(content.replace(" ", "")):
            raise ValueError(f"{kind} '{content[:60]}' does not parse")
        box += shape.from_s(content).bbox()
    if box.empty():
        raise ValueError("no marker shape")

    centre = box.center()
    return Marker(rule, cell, int(multiplicity), centre.x, centre.y, properties.get(ratio_key(rule)))


def ratio_key(rule):
    family, _, layer = rule.partition("_")
    if family in ("Ant.b", "Ant.e"):
        return METALS.get(layer)
    if family in ("Ant.d", "Ant.f"):
        return VIAS.get(layer)
    return None


def describe(result, top):
    ordered, totals = result.rules()
    parts = []
    for rule, markers in ordered:
        first = markers[0]
        text = f"{rule} {totals[rule]} at {um(first.x)},{um(first.y)} um"
        if first.cell != top:
            text += f" in {first.cell}"
        if first.ratio is not None:
            text += f", ratio {figure(first.ratio)}"
            if result.limits.get(rule) is not None:
                text += f" (limit {figure(result.limits[rule])})"
        parts.append(text)
    return f"{count(result.violations, 'violation')} ({'; '.join(parts)})"


# whole check

def check(config_path, cells=None, run_root="build/check/antenna", kit=None, timeout=TIMEOUT):
    report = Report()
    try:
        layouts = read_cells(config_path)
    except ConfigError as error:
        report.add("config", False, str(error))
        return report

    chosen = list(cells) if cells else list(layouts)
    if kit is None:
        try:
            kit = find_kit()
        except KitError as error:
            for cell in chosen:
                report.add(cell, False, f"not run: {error}")
            return report

    for cell in chosen:
        if cell not in layouts:
            report.add(cell, False, f"cell {cell} is not listed in {config_path}")
            continue
        if layouts[cell] == "":
            report.add(cell, None, f"no layout in {config_path}, skipped")
            continue
        if not CELL_NAME.fullmatch(cell):
            report.add(cell, False, "cell name cannot name a run folder")
            continue
        try:
            path = layout_path(cell, layouts[cell])
            check_cell(report, kit, path, cell, Path(run_root) / cell, timeout)
        except (ConfigError, RunError) as error:
            report.add(cell, False, str(error))
        except Exception as error:
            report.add(cell, False, f"check stopped: {type(error).__name__}: {error}")
    return report


def check_cell(report, kit, path, cell, run_dir, timeout):
    gates = read_top(path, cell)
    code, database = run_deck(kit, path.resolve(), cell, run_dir.resolve(), timeout)
    result = read_database(database)
    if result.top != cell:
        raise RunError(f"{database} is for top cell '{result.top}', not {cell}")
    if result.violations:
        report.add(cell, False, describe(result, cell), result.violations)
    elif code != 0:
        raise RunError(f"runner exited with {code}, but {database} lists no violation"
                       f"{last_words(run_dir / 'runner.out')}")
    elif gates:
        report.add(cell, True, "0 violations", 0)
    else:
        report.add(cell, True, "0 violations (no gate, GatPoly over Activ, in the layout)", 0)

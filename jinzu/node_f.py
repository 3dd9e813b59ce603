import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from jinzu.layout import caps, schematic

FAILED = "node F check failed"
PASSED = "node F check passed"

# typical cap_cmim of the kit's ngspice model: cap_carea and CJSW of cmim_core
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18

# Cp_F against C3 + CF, the gain error budget of node F
BUDGET_PCT = 0.5

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumakgt])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, where):
    """A SPICE number with an optional scale letter: '2.5e-16', '0.25f', '4.5u'."""
    match = NUMBER.match(text.strip())
    if match is None:
        raise NetlistError(f"{where}: {text!r} is not a number")
    number = float(match[1])
    if match[2]:
        number *= SCALE[match[2].lower()]
    if not math.isfinite(number):
        raise NetlistError(f"{where}: {text!r} is not a finite number")
    return number


@dataclass
class Extracted:
    """Parasitic capacitors (net, net, farad) and MIM units (plus, minus, w um, l um) of one subcircuit."""

    ports: list
    wires: list = field(default_factory=list)
    units: list = field(default_factory=list)


def read_extracted(path, cell):
    """The subcircuit cell of an extracted netlist; net names are compared in upper case."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise NetlistError(f"{path}: cannot be read: {problem}") from problem
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])

    found = None
    for number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == cell:
                found = Extracted([w.upper() for w in words[2:]])
            continue
        if keyword == ".ends":
            if found is not None:
                return found
            continue
        if found is None:
            continue
        if keyword[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"{where}: {words[0]} needs two nets and a value")
            farad = value(words[3], where)
            if farad < 0:
                raise NetlistError(f"{where}: {words[0]} is negative")
            found.wires.append((words[1].upper(), words[2].upper(), farad))
        elif keyword[0] == "x" and len(words) > 3 and words[3] == "cap_cmim":
            params = dict(w.split("=", 1) for w in words[4:] if "=" in w)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: {words[0]} has no w or l")
            w = value(params["w"], where) * 1e6
            l = value(params["l"], where) * 1e6
            found.units.append((words[1].upper(), words[2].upper(), w, l))
    if found is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    raise NetlistError(f"{path}: {cell} has no .ends")


def unit_farad(w, l):
    return AREA_F_PER_UM2 * w * l + PERIMETER_F_PER_UM * 2 * (w + l)


@dataclass
class Node:
    """Node F of one bank as extracted."""

    bank: str
    net: str
    design: float
    parasitic: float
    to_summing: float
    to_plate: float
    largest: list

    @property
    def percent(self):
        return 100 * self.parasitic / self.design


def measure(extracted, bank):
    """Cp_F of a bank: the wiring capacitance of node F to every net but its own C3 and CF plates."""
    node_f, summing, plate_f = bank.node_f.upper(), bank.summing.upper(), bank.plate_f.upper()
    design = sum(unit_farad(w, l) for plus, minus, w, l in extracted.units
                 if plus == node_f and minus in (summing, plate_f))
    if design <= 0:
        raise NetlistError(f"bank {bank.letter}: no C3 or CF unit on {bank.node_f} in the extracted netlist")
    others = {}
    to_summing = to_plate = 0.0
    for a, b, farad in extracted.wires:
        if node_f not in (a, b) or a == b:
            continue
        other = b if a == node_f else a
        if other == summing:
            to_summing += farad
        elif other == plate_f:
            to_plate += farad
        else:
            others[other] = others.get(other, 0.0) + farad
    largest = sorted(others.items(), key=lambda item: (-item[1], item[0]))[:5]
    return Node(bank.letter, bank.node_f, design, sum(others.values()), to_summing, to_plate, largest)


@dataclass
class Report:
    lines_: list = field(default_factory=list)
    nodes: list = field(default_factory=list)
    passed: bool = False

    def lines(self):
        return list(self.lines_)


def femto(farad):
    return f"{farad * 1e15:.2f} fF"


ROW_PREFIX = "jinzu:node_f:"


def check(extracted_path, schematic_path, cell="bbg_adder", budget_pct=BUDGET_PCT, listed=()):
    """Judge Cp_F of every bank of cell against budget_pct of its C3 + CF; a bank over it passes only when
    listed as jinzu:node_f:NET in the open items, and a listed bank within it fails."""
    report = Report()
    try:
        _, _, capacitors = schematic.read_with_capacitors(schematic_path, cell)
        banks = caps.read_banks(capacitors).banks
        extracted = read_extracted(extracted_path, cell)
        nodes = [measure(extracted, bank) for bank in banks]
    except (schematic.SchematicError, caps.CapError, NetlistError) as problem:
        report.lines_ += [f"FAIL node F: {problem}", f"{FAILED}: the input could not be judged"]
        return report

    rows = {key[len(ROW_PREFIX):] for key in listed if key.startswith(ROW_PREFIX)}
    report.nodes = nodes
    verdicts = []
    for node in nodes:
        within = node.percent <= budget_pct
        if within and node.net in rows:
            word, ok = "FAIL", False
            tail = f"; within budget, but the open item {ROW_PREFIX}{node.net} is left"
        elif within:
            word, ok, tail = "PASS", True, ""
        elif node.net in rows:
            word, ok, tail = "LISTED", True, f"; over budget, listed as {ROW_PREFIX}{node.net}"
        else:
            word, ok, tail = "FAIL", False, ""
        verdicts.append(ok)
        others = ", ".join(f"{net} {femto(farad)}" for net, farad in node.largest) or "none"
        report.lines_.append(
            f"{word} node F of bank {node.bank} ({node.net}): Cp_F {femto(node.parasitic)} is "
            f"{node.percent:.3f} % of C3 + CF = {femto(node.design)}, budget {budget_pct:g} %; "
            f"largest {others}; wiring to the summing node {femto(node.to_summing)}, to CF's plate "
            f"{femto(node.to_plate)}{tail}")
    for net in sorted(rows - {node.net for node in nodes}):
        report.lines_.append(f"FAIL node F: the open item {ROW_PREFIX}{net} names no node F of {cell}")
        verdicts.append(False)
    worst = max(nodes, key=lambda n: (n.percent, n.bank))
    report.passed = all(verdicts)
    word = PASSED if report.passed else FAILED
    report.lines_.append(f"{word}: largest Cp_F {worst.percent:.3f} % of C3 + CF in bank {worst.bank}")
    return report

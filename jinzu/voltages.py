import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICES = (NMOS, PMOS)

# kit cells that hold no MOS device
PASSIVE = ("cap_cmim",)

GROUND = ("0", "gnd")
PAIRS = (("VGS", "g", "s"), ("VGD", "g", "d"), ("VGB", "g", "b"), ("VDS", "d", "s"))
TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}

# time points taken at once, which bounds the memory of a long run
BLOCK = 4096

FAILED = "device voltage check failed"
PASSED = "device voltage check passed"


class VoltageError(ValueError):
    pass


def add_arguments(parser):
    parser.add_argument("--raw", required=True, metavar="FILE",
                        help="ngspice raw file of the run's node voltages, binary or ascii, as the deck's "
                             "'write FILE allv' leaves it")
    parser.add_argument("--deck", required=True, metavar="FILE",
                        help="the bench deck that made the run; its first line is the title")
    parser.add_argument("--netlist", action="append", default=[], metavar="FILE",
                        help="a netlist of the cells that the run included, schematic or extracted "
                             "(signoff passes $SIGNOFF_NETLIST); may be given more than once")
    parser.add_argument("--vdd", default="vdd", metavar="NODE",
                        help="top-level node to which the NWell ring and nBuLay of an isolated p-well are tied "
                             "(default: vdd)")
    parser.add_argument("--vss", default="0", metavar="NODE",
                        help="top-level node of the p-substrate (default: 0)")
    parser.add_argument("--max-vdev", type=float, metavar="VOLTS",
                        help="also fail when vdev_max_v is above this")
    parser.add_argument("--max-forward", type=float, metavar="VOLTS",
                        help="also fail when vjunction_max_v is above this")


# raw file

def read_raw(path):
    """Names, types and values (points by vectors) of the vectors in the one plot of an ngspice raw file, time first."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise VoltageError(f"{path}: cannot be read: {error.strerror or error}") from None

    header = {}
    variables = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise VoltageError(f"{path}: the header ends before the data")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise VoltageError(f"{path}: the header is not text") from None
        position = end + 1
        key, colon, rest = line.partition(":")
        key = key.strip().lower()
        if not colon and not key:
            continue
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise VoltageError(f"{path}: the list of variables ends early")
                words = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(words) < 3 or words[0] != str(len(variables)):
                    raise VoltageError(f"{path}: variable {len(variables)} is garbled")
                variables.append((words[1], words[2].lower()))
            continue
        if not colon:
            raise VoltageError(f"{path}: header line {line[:40]!r} is garbled")
        header[key] = rest.strip()

    flags = header.get("flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise VoltageError(f"{path}: the plot is not real (flags {header.get('flags', 'missing')!r})")
    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(variables) != count:
        raise VoltageError(f"{path}: {len(variables)} variables listed against {count}")
    if variables[0] != ("time", "time"):
        raise VoltageError(f"{path}: the first vector is {variables[0][0]}, not the time of a transient")

    body = data[position:]
    if key == "binary":
        if len(body) != count * points * 8:
            raise VoltageError(f"{path}: {len(body)} bytes of data, where {points} points of {count} vectors "
                               f"need {count * points * 8}")
        values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        values = _ascii_values(body, count, points, path)

    if not np.all(np.isfinite(values)):
        raise VoltageError(f"{path}: a value is not a finite number")
    time = values[:, 0]
    if time[0] < 0 or np.any(np.diff(time) < 0):
        raise VoltageError(f"{path}: the time does not rise")
    return [name for name, _ in variables], [kind for _, kind in variables], values


def _count(header, key, path):
    text = header.get(key)
    if text is None or not text.isdigit() or int(text) < (2 if key == "no. variables" else 1):
        raise VoltageError(f"{path}: '{key}' is missing or garbled")
    return int(text)


def _ascii_values(body, count, points, path):
    try:
        words = body.decode("ascii").split()
    except UnicodeDecodeError:
        raise VoltageError(f"{path}: the values are not text") from None
    if len(words) != points * (count + 1):
        raise VoltageError(f"{path}: {len(words)} words of values, where {points} points of {count} vectors "
                           f"need {points * (count + 1)}")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(index != str(n) for n, index in enumerate(table[:, 0])):
        raise VoltageError(f"{path}: the points are not numbered in order")
    try:
        return table[:, 1:].astype(float)
    except ValueError:
        raise VoltageError(f"{path}: a value is not a number") from None


def node_columns(path, names, kinds):
    """Column of each node voltage, by node name in lower case, from names such as v(xdut.net) or xdut.net."""
    columns = {}
    for column, (name, kind) in enumerate(zip(names, kinds)):
        if column == 0 or kind != "voltage":
            continue
        name = name.lower()
        match = re.fullmatch(r"v\((.+)\)", name)
        node = match[1] if match else name
        if node in columns:
            raise VoltageError(f"{path}: node {node} is written twice")
        columns[node] = column
    return columns


# netlists

@dataclass
class Element:
    name: str
    nodes: list
    cell: str
    where: str


@dataclass
class Subcircuit:
    ports: list
    elements: list


@dataclass
class Mos:
    name: str
    model: str
    nodes: dict

    def node(self, terminal):
        return self.nodes[terminal]


WORD = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|=|[^\s=]+")


def _words(line):
    """Words of a line, with 'key = value' joined into one word."""
    words = []
    pending = False
    for word in WORD.findall(line):
        if word == "=" and words:
            words[-1] += "="
            pending = True
        elif pending:
            words[-1] += word
            pending = False
        else:
            words.append(word)
    return words


def _lines(path, title):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VoltageError(f"{path}: cannot be read: {getattr(error, 'strerror', None) or error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = re.split(r"(?:^|\s)[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise VoltageError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def read_netlists(deck, netlists):
    """Subcircuits, top-level X elements and global nodes of the netlists and then the deck.

    The first definition of a subcircuit wins, as in ngspice, where the run includes the cells ahead of the deck.
    """
    subckts = {}
    top = []
    globals_ = set()
    for path, title in [(path, False) for path in netlists] + [(deck, True)]:
        current = None
        in_control = False
        for number, line in _lines(path, title):
            where = f"{path}:{number}"
            words = _words(line)
            keyword = words[0].lower()
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword == ".end":
                break
            elif keyword == ".subckt":
                if current is not None:
                    raise VoltageError(f"{where}: .subckt inside another subcircuit")
                if len(words) < 2:
                    raise VoltageError(f"{where}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word.lower())
                current = (words[1].lower(), Subcircuit(ports, []))
            elif keyword == ".ends":
                if current is None:
                    raise VoltageError(f"{where}: .ends outside a subcircuit")
                subckts.setdefault(*current)
                current = None
            elif keyword == ".global":
                globals_.update(word.lower() for word in words[1:])
            elif keyword[0] == "x":
                positional = []
                for word in words:
                    if "=" in word or word.lower() == "params:":
                        break
                    positional.append(word)
                if len(positional) < 3:
                    raise VoltageError(f"{where}: {words[0]} needs nodes and a subcircuit")
                element = Element(words[0].lower(), [w.lower() for w in positional[1:-1]], positional[-1].lower(),
                                  where)
                (current[1].elements if current else top).append(element)
        if current is not None:
            raise VoltageError(f"{path}: {current[0]} has no .ends")
    return subckts, top, globals_


def flatten(deck, netlists=()):
    """Every MOS device of the run, named and with its nodes named as ngspice flattens them (xdut.x1.net)."""
    subckts, top, globals_ = read_netlists(deck, netlists)
    devices = []

    def walk(elements, prefix, ports, stack):
        def node(name):
            if name in GROUND:
                return "0"
            if name in globals_:
                return name
            if name in ports:
                return ports[name]
            return f"{prefix}.{name}" if prefix else name

        for element in elements:
            path = f"{prefix}.{element.name}" if prefix else element.name
            nodes = [node(name) for name in element.nodes]
            if element.cell in DEVICES:
                if len(nodes) != 4:
                    raise VoltageError(f"{element.where}: {element.name} gives {len(nodes)} nodes to {element.cell}, "
                                       "which has drain, gate, source and bulk")
                devices.append(Mos(path, element.cell, dict(zip("dgsb", nodes))))
            elif element.cell in subckts:
                if element.cell in stack:
                    raise VoltageError(f"{element.where}: {element.cell} instances itself")
                child = subckts[element.cell]
                if len(nodes) != len(child.ports):
                    raise VoltageError(f"{element.where}: {element.name} gives {len(nodes)} nodes to the "
                                       f"{len(child.ports)} ports of {element.cell}")
                walk(child.elements, path, dict(zip(child.ports, nodes)), stack + [element.cell])
            elif element.cell not in PASSIVE:
                raise VoltageError(f"{element.where}: {element.name} instances {element.cell}, "
                                   "which no netlist defines")

    walk(top, "", {}, [])
    if not devices:
        raise VoltageError(f"no {NMOS} or {PMOS} device in {', '.join(map(str, [*netlists, deck]))}")
    return devices


# junctions

@dataclass
class Junction:
    """A p-n junction, forward-biased while its anode is above its cathode."""

    anode: str
    cathode: str
    text: str


def junctions(devices, vdd, vss):
    """Source and drain junctions of every device, then the wells by the rule of the regions.

    A PMOS bulk net is an NWell over the p-substrate at vss. An NMOS bulk net other than vss is an isolated
    p-well in an NWell ring and nBuLay at vdd, which sit in the substrate too.
    """
    found = []
    for device in devices:
        for terminal in "sd":
            if device.model == NMOS:
                anode, cathode = device.node("b"), device.node(terminal)
            else:
                anode, cathode = device.node(terminal), device.node("b")
            found.append(Junction(anode, cathode, f"{TERMINALS[terminal]} {device.node(terminal)} to bulk "
                                                  f"{device.node('b')} of {device.name} ({device.model})"))
    wells = {}
    for device in devices:
        bulk = device.node("b")
        if device.model == PMOS:
            wells.setdefault((vss, bulk), f"NWell {bulk} over the substrate at {vss}")
        elif bulk != vss:
            wells.setdefault((bulk, vdd), f"isolated p-well {bulk} to its NWell ring at {vdd}")
            wells.setdefault((vss, vdd), f"NWell ring and nBuLay at {vdd} over the substrate at {vss}")
    found += [Junction(anode, cathode, text) for (anode, cathode), text in wells.items()]
    return found


# the check

@dataclass
class Peak:
    volts: float
    text: str
    time: float


@dataclass
class Result:
    device: Peak
    forward: Peak
    reverse: Peak
    devices: list
    junctions: list
    points: int
    end: float

    @property
    def vdev_max(self):
        return self.device.volts

    @property
    def forward_max(self):
        return max(self.forward.volts, 0.0)

    @property
    def reverse_max(self):
        return max(self.reverse.volts, 0.0)


def _largest(values, time, pick, base, best):
    """The largest entry of a block of points by columns, kept in best when it beats it."""
    flat = int(np.argmax(values))
    row, column = divmod(flat, values.shape[1])
    volts = float(values[row, column])
    if best is None or volts > best[0]:
        return volts, pick(column), float(time[base + row])
    return best


def measure(raw, deck, netlists=(), vdd="vdd", vss="0"):
    names, kinds, values = read_raw(raw)
    columns = node_columns(raw, names, kinds)
    devices = flatten(deck, netlists)
    vdd, vss = vdd.lower(), vss.lower()
    vss = "0" if vss in GROUND else vss
    all_junctions = junctions(devices, vdd, vss)

    zero = values.shape[1]

    def column(node, who):
        if node == "0":
            return zero
        if node not in columns:
            raise VoltageError(f"{who}: node {node} has no vector in {raw}")
        return columns[node]

    column(vdd, "the supply of the NWell rings")
    column(vss, "the substrate")
    terminals = {t: np.array([column(d.node(t), f"{d.name} ({d.model}), {TERMINALS[t]}") for d in devices])
                 for t in "dgsb"}
    anodes = np.array([column(j.anode, j.text) for j in all_junctions])
    cathodes = np.array([column(j.cathode, j.text) for j in all_junctions])

    time = values[:, 0]
    device = forward = reverse = None
    for base in range(0, len(time), BLOCK):
        rows = values[base:base + BLOCK]
        block = np.hstack([rows, np.zeros((len(rows), 1))])
        for pair, a, b in PAIRS:
            across = np.abs(block[:, terminals[a]] - block[:, terminals[b]])
            device = _largest(across, time, lambda k, pair=pair, a=a, b=b: (pair, devices[k], a, b), base, device)
        bias = block[:, anodes] - block[:, cathodes]
        forward = _largest(bias, time, lambda k: all_junctions[k], base, forward)
        reverse = _largest(-bias, time, lambda k: all_junctions[k], base, reverse)

    volts, (pair, mos, a, b), when = device
    text = (f"|{pair}| on {mos.name} ({mos.model}), {TERMINALS[a]} {mos.node(a)} and {TERMINALS[b]} {mos.node(b)}")
    return Result(Peak(volts, text, when), Peak(forward[0], forward[1].text, forward[2]),
                  Peak(reverse[0], reverse[1].text, reverse[2]), devices, all_junctions, len(time), float(time[-1]))


def nanoseconds(seconds):
    return f"{seconds * 1e9:.3f} ns"


def lines(result):
    """The figures as 'name = number' lines for signoff, then the worst cases on lines that are no figure."""
    nmos = sum(device.model == NMOS for device in result.devices)
    wells = len(result.junctions) - 2 * len(result.devices)
    return [
        f"vdev_max_v = {result.vdev_max:.4f}",
        f"vjunction_max_v = {result.forward_max:.4f}",
        f"vjunction_reverse_max_v = {result.reverse_max:.4f}",
        f"largest device voltage {result.vdev_max:.4f} V, {result.device.text}, at {nanoseconds(result.device.time)}",
        f"largest forward bias {result.forward.volts:.4f} V, {result.forward.text}, "
        f"at {nanoseconds(result.forward.time)}",
        f"largest reverse bias {result.reverse.volts:.4f} V, {result.reverse.text}, "
        f"at {nanoseconds(result.reverse.time)}",
        f"checked {len(result.devices)} devices ({nmos} {NMOS}, {len(result.devices) - nmos} {PMOS}), "
        f"{wells} well junctions, {result.points} time points up to {nanoseconds(result.end)}",
    ]


def run(args):
    try:
        result = measure(args.raw, args.deck, args.netlist, args.vdd, args.vss)
    except VoltageError as problem:
        print(f"{FAILED}: {problem}", file=sys.stderr, flush=True)
        return 1

    for line in lines(result):
        print(line, flush=True)
    over = []
    for figure, value, limit, option in (("vdev_max_v", result.vdev_max, args.max_vdev, "--max-vdev"),
                                         ("vjunction_max_v", result.forward_max, args.max_forward, "--max-forward")):
        if limit is not None and not value <= limit:
            print(f"FAIL {figure} {value:.4f} V is above {option} {limit:g} V", flush=True)
            over.append(figure)
    if over:
        print(f"{FAILED}: {' and '.join(over)} over the limit", flush=True)
        return 1
    print(PASSED, flush=True)
    return 0

from dataclasses import dataclass, field

from jinzu.layout.kit import CAPACITORS, MODELS


class SchematicError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def w(self):
        return self.params["w"]

    @property
    def l(self):
        return self.params["l"]


@dataclass
class Device(Element):
    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def body(self):
        return self.nets[3]

    @property
    def ng(self):
        return int(self.params.get("ng", 1))


@dataclass
class Capacitor(Element):
    """A capacitor with its top plate (PLUS) first, as the kit's LVS wants it."""

    @property
    def plus(self):
        return self.nets[0]

    @property
    def minus(self):
        return self.nets[1]


@dataclass
class Instance:
    name: str
    nets: list
    subckt: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)


@dataclass
class Gate:
    """One leaf gate of a flattened schematic: its path, its subcircuit and its ports' nets."""

    name: str
    kind: str
    nets: dict
    devices: dict


def _lines(text):
    """Logical lines with the number of their first physical line."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise SchematicError(f"line {number}: continuation with nothing to continue: {raw!r}")
            joined[-1][1] += " " + line.lstrip()[1:]
        else:
            joined.append([number, line.strip()])
    return joined


def _split(where, words):
    """Nets and model of an element line, then its parameters, which must all come last."""
    positional = []
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise SchematicError(f"{where}: garbled parameter {word!r}")
            params[key.lower()] = value
        elif params:
            raise SchematicError(f"{where}: {word!r} follows the parameters")
        else:
            positional.append(word)
    if not positional:
        raise SchematicError(f"{where}: no nets and no model")
    return positional[:-1], positional[-1], params


def _element(where, words, names, subckt):
    nets, model, params = _split(where, words[1:])
    name = words[0]
    if model in names:
        if params:
            raise SchematicError(f"{where}: {name} of {model} takes no parameters, found {sorted(params)}")
        if model == subckt.name:
            raise SchematicError(f"{where}: {name} instances its own subcircuit {model}")
        return Instance(name, nets, model)
    if model in CAPACITORS:
        if len(nets) != 2:
            raise SchematicError(f"{where}: {name} needs two nets and a model, found {len(nets)} nets")
        if params.get("m", "1") != "1":
            raise SchematicError(f"{where}: {name} has m={params['m']}; draw each unit as its own instance")
        for key in ("w", "l"):
            if key not in params:
                raise SchematicError(f"{where}: {name} has no {key}")
        return Capacitor(name, nets, model, params)
    if model not in MODELS:
        raise SchematicError(f"{where}: {name}: {model!r} is neither a subcircuit of this file nor a known device")
    if len(nets) != 4:
        raise SchematicError(f"{where}: {name} needs four nets and a model, found {len(nets)} nets")
    if params.get("m", "1") != "1":
        raise SchematicError(f"{where}: {name} has m={params['m']}; draw each unit as its own instance")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{where}: {name} has no {key}")
    return Device(name, nets, model, params)


def parse(path):
    """Every subcircuit of a SPICE file, with its transistors and its instances of other subcircuits."""
    try:
        with open(path) as handle:
            lines = _lines(handle.read())
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: cannot be read: {error}") from error

    names = {line.split()[1] for _, line in lines if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}
    subckts = {}
    current = None
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            if words[1] in subckts:
                raise SchematicError(f"{where}: {words[1]} is defined twice")
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w])
            continue
        if keyword == ".ends":
            if current is None:
                raise SchematicError(f"{where}: .ends outside a subcircuit")
            subckts[current.name] = current
            current = None
            continue
        if current is None:
            continue
        if keyword[0] not in "xm":
            raise SchematicError(f"{where}: {current.name}: cannot place {words[0]}")
        element = _element(where, words, names, current)
        if element.name in current.devices or element.name in current.instances or element.name in current.capacitors:
            raise SchematicError(f"{where}: {element.name} appears twice in {current.name}")
        if isinstance(element, Instance):
            current.instances[element.name] = element
        elif isinstance(element, Capacitor):
            current.capacitors[element.name] = element
        else:
            current.devices[element.name] = element
    if current is not None:
        raise SchematicError(f"{path}: {current.name} has no .ends")

    for subckt in subckts.values():
        for instance in subckt.instances.values():
            ports = subckts[instance.subckt].ports
            if len(instance.nets) != len(ports):
                raise SchematicError(f"{path}: {subckt.name}: {instance.name} gives {len(instance.nets)} nets "
                                     f"to the {len(ports)} ports of {instance.subckt}")
    return subckts


def _subckt(subckts, path, name):
    if name not in subckts:
        raise SchematicError(f"{path}: no subcircuit {name}")
    return subckts[name]


def read(path, subckt):
    """Ports and transistors of one transistor-level subcircuit, by instance name."""
    ports, devices, capacitors = read_with_capacitors(path, subckt)
    if capacitors:
        raise SchematicError(f"{path}: {subckt} holds capacitors {', '.join(sorted(capacitors)[:3])}; "
                             "take them with read_with_capacitors()")
    return ports, devices


def read_with_capacitors(path, subckt):
    """Ports, transistors and capacitors of one flat subcircuit, each by instance name."""
    found = _subckt(parse(path), path, subckt)
    if found.instances:
        raise SchematicError(f"{path}: {subckt} instances {', '.join(sorted(found.instances))}; "
                             "take its leaf gates with flatten()")
    return found.ports, dict(found.devices), dict(found.capacitors)


def flatten(path, top):
    """Ports of top and its leaf gates in netlist order, down through every level of own subcircuits.

    A leaf is a subcircuit of transistors only. Inner nets are named by instance path,
    XF0/M for net M inside XF0; nets on ports take the name from the level above.
    """
    subckts = parse(path)
    root = _subckt(subckts, path, top)
    if root.devices and root.instances:
        raise SchematicError(f"{path}: {top} mixes transistors and gates; "
                             f"put {', '.join(sorted(root.devices))} in a gate")
    gates = []

    def walk(subckt, prefix, nets, stack):
        if subckt.name in stack:
            raise SchematicError(f"{path}: {subckt.name} instances itself through {' > '.join(stack)}")

        def net(name):
            return nets.get(name, f"{prefix}/{name}" if prefix else name)

        if subckt.capacitors:
            raise SchematicError(f"{path}: {subckt.name} holds capacitors, which gate cells do not draw")
        if subckt.devices:
            if subckt.instances:
                raise SchematicError(f"{path}: {subckt.name} mixes transistors and gates")
            gates.append(Gate(prefix, subckt.name, {port: net(port) for port in subckt.ports}, subckt.devices))
            return
        for instance in subckt.instances.values():
            child = subckts[instance.subckt]
            inner = dict(zip(child.ports, (net(n) for n in instance.nets)))
            path_name = f"{prefix}/{instance.name}" if prefix else instance.name
            walk(child, path_name, inner, stack + [subckt.name])

    walk(root, "", {port: port for port in root.ports}, [])
    if not gates:
        raise SchematicError(f"{path}: {top} holds no gate")
    return root.ports, gates

from jinzu.layout import kit
from jinzu.layout.gates import RAILS
from jinzu.layout.schematic import Device, Gate


class LogicError(ValueError):
    pass


def _kind(device):
    return kit.MODELS[device.model]


def _other(device, net):
    """The end of a transistor's channel that is not net, or None when net is on neither end."""
    if device.drain == net:
        return device.source
    if device.source == net:
        return device.drain
    return None


def _local(name, device, drain, gate, source, body):
    return Device(name, [drain, gate, source, body], device.model, dict(device.params))


class _Pool:
    """The transistors still to be taken into gates, and where each net sits on a channel end."""

    def __init__(self, devices, blocked):
        self.left = dict(devices)
        self.blocked = set(blocked)

    def uses(self, net):
        """Channel ends on net, over every transistor still left."""
        return [d for d in self.left.values() for end in (d.drain, d.source) if end == net]

    def gate_uses(self, net):
        return [d for d in self.left.values() if d.gate == net]

    def of(self, kind):
        return [d for d in self.left.values() if _kind(d) == kind]

    def take(self, *devices):
        for device in devices:
            del self.left[device.name]


def _series(pool, kind, rail):
    """Pairs (first, second, middle, far) of one kind in series from rail; the middle net joins only those two."""
    found = []
    for first in pool.of(kind):
        middle = _other(first, rail)
        if middle is None or middle in RAILS or middle in pool.blocked:
            continue
        users = pool.uses(middle)
        if len(users) != 2 or pool.gate_uses(middle):
            continue
        second = next((d for d in users if d is not first), None)
        if second is None or _kind(second) != kind:
            continue
        far = _other(second, middle)
        if far is None or far in RAILS:
            continue
        found.append((first, second, middle, far))
    return found


def _two_input(pool, gates, kind, series_kind, parallel_kind, series_rail, parallel_rail):
    for first, second, _, out in _series(pool, series_kind, series_rail):
        if first.name not in pool.left or second.name not in pool.left:
            continue
        parallel = [d for d in pool.of(parallel_kind) if _other(d, parallel_rail) == out]
        a = next((d for d in parallel if d.gate == first.gate), None)
        b = next((d for d in parallel if d.gate == second.gate and d is not a), None)
        if a is None or b is None:
            continue
        pool.take(first, second, a, b)
        if series_kind == "nmos":
            devices = {
                "XMNA": _local("XMNA", first, "N1", "A", "VSS", "VSS"),
                "XMNB": _local("XMNB", second, "Y", "B", "N1", "VSS"),
                "XMPA": _local("XMPA", a, "Y", "A", "VDD", "VDD"),
                "XMPB": _local("XMPB", b, "Y", "B", "VDD", "VDD"),
            }
        else:
            devices = {
                "XMNA": _local("XMNA", a, "Y", "A", "VSS", "VSS"),
                "XMNB": _local("XMNB", b, "Y", "B", "VSS", "VSS"),
                "XMPA": _local("XMPA", first, "N1", "A", "VDD", "VDD"),
                "XMPB": _local("XMPB", second, "Y", "B", "N1", "VDD"),
            }
        nets = {"A": first.gate, "B": second.gate, "Y": out, "VDD": "VDD", "VSS": "VSS"}
        gates.append(Gate(_name(first, second, a, b), kind, nets, devices))


def _name(*devices):
    return "+".join(d.name for d in devices)


def find(devices, ports, outside=()):
    """Leaf gates of a flat list of core transistors, drawn by the gate cells of jinzu.layout.gates.

    Series pairs come first (nand2, nor2), then inverters, transmission gates, stacks of two
    pmos from a port and single nmos pull-downs. The net between two series devices must be
    inner, joined to nothing else: no port and none of the nets in outside, which other
    elements of the cell reach. A transistor that fits none stops the search with its name, and
    so does one with several fingers outside a transmission gate.
    """
    for device in devices.values():
        supply = "VSS" if _kind(device) == "nmos" else "VDD"
        if device.body != supply:
            raise LogicError(f"{device.name}: body on {device.body}, a core gate needs {supply}")

    pool = _Pool(devices, set(ports) | set(outside))
    gates = []
    _two_input(pool, gates, "bbg_nand2", "nmos", "pmos", "VSS", "VDD")
    _two_input(pool, gates, "bbg_nor2", "pmos", "nmos", "VDD", "VSS")

    # inverters: one nmos from VSS and one pmos from VDD on the same gate and output
    for n in sorted(pool.of("nmos"), key=lambda d: d.name):
        out = _other(n, "VSS")
        if out is None or out in RAILS or n.name not in pool.left:
            continue
        p = next((d for d in sorted(pool.of("pmos"), key=lambda d: d.name)
                  if _other(d, "VDD") == out and d.gate == n.gate), None)
        if p is None:
            continue
        pool.take(n, p)
        devices_of = {"XMN": _local("XMN", n, "Y", "A", "VSS", "VSS"), "XMP": _local("XMP", p, "Y", "A", "VDD", "VDD")}
        gates.append(Gate(_name(n, p), "bbg_inv", {"A": n.gate, "Y": out, "VDD": "VDD", "VSS": "VSS"}, devices_of))

    # transmission gates: an nmos and a pmos across the same two nets
    for n in sorted(pool.of("nmos"), key=lambda d: d.name):
        if n.name not in pool.left:
            continue
        sides = {n.drain, n.source}
        matches = [d for d in pool.of("pmos") if {d.drain, d.source} == sides]
        if len(matches) > 1:
            raise LogicError(f"{n.name}: {', '.join(sorted(d.name for d in matches))} all pass the same nets")
        if not matches:
            continue
        p = matches[0]
        pool.take(n, p)
        a, y = n.source, n.drain
        devices_of = {"XMN": _local("XMN", n, "Y", "EN", "A", "VSS"), "XMP": _local("XMP", p, "Y", "ENB", "A", "VDD")}
        nets = {"A": a, "Y": y, "EN": n.gate, "ENB": p.gate, "VDD": "VDD", "VSS": "VSS"}
        gates.append(Gate(_name(n, p), "bbg_tg", nets, devices_of))

    # stacks: two pmos in series from a port that is not a rail, the lower gate often on a rail
    for supply in [p for p in ports if p not in RAILS]:
        for upper, lower, _, out in _series(pool, "pmos", supply):
            if upper.name not in pool.left or lower.name not in pool.left:
                continue
            pool.take(upper, lower)
            devices_of = {"XMPA": _local("XMPA", upper, "N1", "A", "S", "VDD"),
                          "XMPB": _local("XMPB", lower, "Y", "B", "N1", "VDD")}
            nets = {"S": supply, "A": upper.gate, "B": lower.gate, "Y": out, "VDD": "VDD", "VSS": "VSS"}
            gates.append(Gate(_name(upper, lower), "bbg_pstack", nets, devices_of))

    # pull-downs: a single nmos from VSS
    for n in sorted(pool.of("nmos"), key=lambda d: d.name):
        out = _other(n, "VSS")
        if out is None or out in RAILS:
            continue
        pool.take(n)
        devices_of = {"XMN": _local("XMN", n, "Y", "A", "VSS", "VSS")}
        gates.append(Gate(n.name, "bbg_pulldown", {"A": n.gate, "Y": out, "VDD": "VDD", "VSS": "VSS"}, devices_of))

    if pool.left:
        raise LogicError(f"{', '.join(sorted(pool.left))} fit no gate cell")
    for gate in gates:
        for name in gate.name.split("+"):
            if devices[name].ng != 1 and gate.kind != "bbg_tg":
                raise LogicError(f"{name}: ng={devices[name].ng}; only a transmission gate draws more than one finger")
    order = {name: index for index, name in enumerate(devices)}
    gates.sort(key=lambda g: min(order[n] for n in g.name.split("+")))
    return gates

import math
from dataclasses import dataclass, field

import klayout.db as db

from jinzu.layout import kit

# every pin sits on a column centre, so Metal3 risers of neighbouring pins keep their space
PITCH = 0.51
RAILS = ("VDD", "VSS")

# vertical plan of a row, from the VSS rail centre at y = 0; the nmos stay 0.30 um clear of the
# tie's pSD, and the middle fits a 0.29 um pad 0.18 um clear of the strips above and below
NMOS_BOTTOM = 0.48
MIDDLE = 0.65
PIN_RISE = 0.325
TAP_TO_PMOS = 0.33
TAP_HALF = kit.TAP_WIDTH / 2
PSD_OVER_GATE = 0.30
TG_LANE = 0.15

PAD_M1 = (0.32, 0.29)
PAD_M2 = (0.29, 0.50)
LINK_M1 = 0.16
LINK_M2 = 0.29
INNER_STRIP = 0.20
POLY_STUB = 0.16
CUT_INSET = kit.CONT_SPACE / 2
ACTIV_SPACE = 0.21
STRIP_INSET = 0.15
END_TRIM = 0.30
# strips of a device with several fingers take two Via1 rows, this far from the Activ's ends to the cut's edge
STRIP_VIA = 0.10
FINGER_HEIGHT = 2 * (STRIP_VIA + kit.VIA_PAD) + 0.21


class GateError(ValueError):
    pass


@dataclass
class Pin:
    port: str
    x: float
    y: float


@dataclass
class GateCell:
    cell: db.Cell
    columns: int
    pins: list = field(default_factory=list)


@dataclass
class Frame:
    """Heights shared by every cell of a row: nmos top-aligned, pmos bottom-aligned."""

    nmos_top: float
    pmos_bottom: float
    pmos_top: float
    vdd: float

    @classmethod
    def fit(cls, gates):
        wn = wp = 0.0
        for gate in gates:
            for device in gate.devices.values():
                width = kit.um(device.w) / device.ng
                if kit.MODELS.get(device.model) == "nmos":
                    wn = max(wn, width)
                else:
                    wp = max(wp, width)
        nmos_top = kit.snap_up(NMOS_BOTTOM + wn)
        pmos_bottom = nmos_top + MIDDLE
        pmos_top = kit.snap_up(pmos_bottom + wp)
        return cls(nmos_top, pmos_bottom, pmos_top, pmos_top + TAP_TO_PMOS + TAP_HALF)

    @property
    def pin(self):
        return self.nmos_top + PIN_RISE

    @property
    def low(self):
        return self.nmos_top + TG_LANE

    @property
    def high(self):
        return self.pmos_bottom - TG_LANE

    @property
    def well_bottom(self):
        return self.pmos_bottom - kit.NWELL_OVER_PACTIV

    @property
    def well_top(self):
        return self.vdd + TAP_HALF + kit.NWELL_OVER_TAP

    def rail(self, net):
        return {"VSS": 0.0, "VDD": self.vdd}[net]


def column(k):
    return (k + 0.5) * PITCH


def box(cell, spec, x, y, width, height):
    return kit.rect(cell, spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Drawing:
    """One gate cell under construction: devices, rails, contacts and pins."""

    def __init__(self, layout, name, gate, frame):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.gate = gate
        self.frame = frame
        self.pins = []

    def net(self, port):
        return self.gate.nets[port]

    def device(self, name, fingers=False):
        device = self.gate.devices.get(name)
        if device is None:
            raise GateError(f"{self.gate.kind} {self.gate.name}: no device {name}")
        if device.ng != 1 and not fingers:
            raise GateError(f"{self.gate.kind} {self.gate.name}: {name} has ng={device.ng}; only the transmission "
                            "gate draws more than one finger")
        return device

    def mos(self, name, left, fingers=False):
        """Place a device with its left strip centred on x = left; returns its Activ, gates and strip centres."""
        device = self.device(name, fingers)
        pcell = kit.device_cell(self.layout, device.model, device.w, device.l, device.ng)
        activ = kit.activ_box(pcell)
        strips = sorted(b.center().x for b in kit.boxes(pcell, kit.METAL1))
        gates = sorted(kit.boxes(pcell, kit.GATPOLY), key=lambda b: b.left)
        if len(gates) != device.ng or len(strips) != device.ng + 1:
            raise GateError(f"{name}: the PCell drew {len(gates)} gates and {len(strips)} strips")
        if kit.MODELS[device.model] == "nmos":
            dy = self.frame.nmos_top - activ.top
        else:
            dy = self.frame.pmos_bottom - activ.bottom
        trans = db.DTrans(kit.snap(left - strips[0]), kit.snap(dy))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return Mos(name, device, activ.transformed(trans), [g.transformed(trans) for g in gates],
                   [x + trans.disp.x for x in strips])

    def rails(self, columns, trim=(0.0, 0.0)):
        """Ties and rails over the whole width; trim pulls the ties in from a row's open end."""
        width = columns * PITCH
        frame = self.frame
        left, right = trim[0], width - trim[1]
        for net, kind in (("VSS", "ptap"), ("VDD", "ntap")):
            y = frame.rail(net)
            kit.rect(self.cell, kit.ACTIV, left, y - TAP_HALF, right, y + TAP_HALF)
            inner = db.DBox(left + CUT_INSET, y - TAP_HALF + kit.CONT_ENCLOSURE,
                            right - CUT_INSET, y + TAP_HALF - kit.CONT_ENCLOSURE)
            kit.cuts(self.cell, kit.CONT, inner, kit.CONT_SIZE, kit.CONT_SPACE)
            metal = kit.TAP_METAL / 2
            kit.rect(self.cell, kit.METAL1, 0, y - metal, width, y + metal)
            if kind == "ptap":
                grow = TAP_HALF + kit.PSD_OVER_TAP
                kit.rect(self.cell, kit.PSD, 0, y - grow, width, y + grow)
        kit.rect(self.cell, kit.NWELL, 0, frame.well_bottom, width, frame.well_top)
        kit.rect(self.cell, kit.PSD, 0, frame.pmos_bottom - PSD_OVER_GATE, width, frame.pmos_top + PSD_OVER_GATE)

    def to_rail(self, mos, x):
        """A source strip run on to its rail."""
        net = mos.device.source
        if net not in RAILS:
            raise GateError(f"{mos.name}: source {net} is not a rail")
        y = self.frame.rail(net)
        edge = mos.activ.center().y
        kit.rect(self.cell, kit.METAL1, x - LINK_M1 / 2, min(y, edge), x + LINK_M1 / 2, max(y, edge))

    def tie(self, x, y, net):
        rail = self.frame.rail(net)
        kit.rect(self.cell, kit.METAL1, x - LINK_M1 / 2, min(y, rail), x + LINK_M1 / 2, max(y, rail))

    def gate_contact(self, mos, x, y, upward):
        """Poly from every gate finger to a bar with a contact at (x, y) in the middle of the row, with a Metal1 pad on it."""
        for gate in mos.gates:
            if upward:
                kit.rect(self.cell, kit.GATPOLY, gate.left, mos.activ.top, gate.right, y + POLY_STUB / 2)
            else:
                kit.rect(self.cell, kit.GATPOLY, gate.left, y - POLY_STUB / 2, gate.right, mos.activ.bottom)
        left, right = min(g.left for g in mos.gates), max(g.right for g in mos.gates)
        kit.rect(self.cell, kit.GATPOLY, min(x, left), y - POLY_STUB / 2, max(x, right), y + POLY_STUB / 2)
        self.contact(x, y)

    def join_gates(self, nmos, pmos, x):
        """Both gates run into one poly stub at pin height, with a contact on it at x; the lengths may differ."""
        y = self.frame.pin
        half = kit.POLY_PAD / 2
        kit.rect(self.cell, kit.GATPOLY, nmos.gate.left, nmos.activ.top, nmos.gate.right, y + half)
        kit.rect(self.cell, kit.GATPOLY, pmos.gate.left, y - half, pmos.gate.right, pmos.activ.bottom)
        left = min(x, nmos.gate.left, pmos.gate.left)
        right = max(x, nmos.gate.right, pmos.gate.right)
        kit.rect(self.cell, kit.GATPOLY, left, y - half, right, y + half)
        self.contact(x, y)

    def contact(self, x, y):
        box(self.cell, kit.GATPOLY, x, y, kit.POLY_PAD, kit.POLY_PAD)
        box(self.cell, kit.CONT, x, y, kit.CONT_SIZE, kit.CONT_SIZE)
        box(self.cell, kit.METAL1, x, y, *PAD_M1)

    def join_drains(self, nmos_x, pmos_x, x):
        """Metal1 up from an nmos strip and down from a pmos strip, meeting at pin height and running on to x."""
        y = self.frame.pin
        half = LINK_M1 / 2
        kit.rect(self.cell, kit.METAL1, nmos_x - half, self.frame.nmos_top - 0.1, nmos_x + half, y + half)
        kit.rect(self.cell, kit.METAL1, pmos_x - half, y - half, pmos_x + half, self.frame.pmos_bottom + 0.1)
        kit.rect(self.cell, kit.METAL1, min(nmos_x, pmos_x, x) - half, y - half, max(nmos_x, pmos_x, x) + half, y + half)

    def strip_via(self, mos, x):
        """Via1 in the middle of a strip, with Metal1 and Metal2 pads."""
        y = mos.activ.center().y
        box(self.cell, kit.METAL1, x, y, kit.VIA_PAD, kit.VIA_PAD)
        box(self.cell, kit.VIA1, x, y, kit.VIA_SIZE, kit.VIA_SIZE)
        box(self.cell, kit.METAL2, x, y, kit.VIA_PAD, kit.VIA_PAD)
        return y

    def pin(self, port, x, y, pad_centre=None):
        """Pin on Metal2: a Via1 at (x, y) on the Metal1 there, and a Metal2 pad for the riser's Via2."""
        box(self.cell, kit.METAL1, x, y, *PAD_M1)
        box(self.cell, kit.VIA1, x, y, kit.VIA_SIZE, kit.VIA_SIZE)
        box(self.cell, kit.METAL2, x, y if pad_centre is None else pad_centre, *PAD_M2)
        self.signal(port, x, y)

    def signal(self, port, x, y):
        """A pin where a riser lands on Metal2 already drawn."""
        if self.net(port) in RAILS:
            raise GateError(f"{self.gate.kind} {self.gate.name}: {port} on {self.net(port)}; "
                            "only the enables of a transmission gate tie to a rail")
        self.pins.append(Pin(port, x, y))

    def link_m2(self, x0, y0, x1, y1):
        half = LINK_M2 / 2
        kit.rect(self.cell, kit.METAL2, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def finish(self, columns, trim=(0.0, 0.0)):
        self.rails(columns, trim)
        return GateCell(self.cell, columns, self.pins)


@dataclass
class Mos:
    name: str
    device: object
    activ: db.DBox
    gates: list
    strips: list

    @property
    def gate(self):
        return self.gates[0]


def _check_pair(drawing, nmos, pmos, gate_port, stacked=False):
    n, p = drawing.device(nmos), drawing.device(pmos)
    if n.gate != gate_port or p.gate != gate_port:
        raise GateError(f"{drawing.gate.name}: {nmos} and {pmos} are not both driven by {gate_port}")
    if stacked and kit.um(n.l) != kit.um(p.l):
        raise GateError(f"{drawing.gate.name}: {nmos} and {pmos} differ in length, which the stacked gate cannot line up")


def _chain(drawing, stages):
    """Inverters in series, input A on the first column and output Y on the first column past the last drain.

    Each stage has its sources on its left strip and its input contact on its left column;
    a drain runs over Metal1 at pin height to the next stage's input or to the Y pin.
    """
    y = drawing.frame.pin
    left = 0
    placed = []
    for index, (nmos, pmos) in enumerate(stages):
        source = "A" if index == 0 else drawing.device(stages[index - 1][0]).drain
        _check_pair(drawing, nmos, pmos, source)
        n = drawing.mos(nmos, column(left))
        p = drawing.mos(pmos, column(left))
        if n.device.drain != p.device.drain:
            raise GateError(f"{drawing.gate.name}: {nmos} and {pmos} drive different nets")
        drawing.to_rail(n, n.strips[0])
        drawing.to_rail(p, p.strips[0])
        drawing.join_gates(n, p, column(left))
        placed.append((n, p))
        right = max(n.activ.right, p.activ.right)
        left = _next_column(right + ACTIV_SPACE + STRIP_INSET)
    if placed[-1][0].device.drain != "Y":
        raise GateError(f"{drawing.gate.name}: the last stage does not drive Y")

    for (n, p), following in zip(placed, placed[1:]):
        drawing.join_drains(n.strips[1], p.strips[1], following[0].strips[0])
    n, p = placed[-1]
    last = _next_column(max(n.strips[1], p.strips[1]))
    drawing.join_drains(n.strips[1], p.strips[1], column(last))

    # a drain link just short of the output column leaves a Metal1 notch beside the pin pad, so fill it to the pad's height
    near = min(n.strips[1], p.strips[1])
    if column(last) - near > 1e-6:
        kit.rect(drawing.cell, kit.METAL1, near - LINK_M1 / 2, y - PAD_M1[1] / 2, column(last), y + PAD_M1[1] / 2)
    drawing.pin("A", column(0), y)
    drawing.pin("Y", column(last), y)
    right = max(n.activ.right, p.activ.right) + ACTIV_SPACE / 2
    return drawing.finish(max(last + 1, math.ceil(right / PITCH - 1e-6)))


def inv(layout, name, gate, frame):
    return _chain(Drawing(layout, name, gate, frame), [("XMN", "XMP")])


def delay(layout, name, gate, frame):
    return _chain(Drawing(layout, name, gate, frame), [("XMN1", "XMP1"), ("XMN2", "XMP2")])


def _two_inputs(layout, name, gate, frame):
    # inputs A and B each drive one nmos below one pmos, the B pair sharing a strip with the A pair
    drawing = Drawing(layout, name, gate, frame)
    _check_pair(drawing, "XMNA", "XMPA", "A", stacked=True)
    _check_pair(drawing, "XMNB", "XMPB", "B", stacked=True)
    na = drawing.mos("XMNA", column(0))
    nb = drawing.mos("XMNB", na.strips[1])
    pa = drawing.mos("XMPA", column(0))
    pb = drawing.mos("XMPB", pa.strips[1])
    _on_grid(gate, nb.strips[1], 2)
    return drawing, na, nb, pa, pb


def nor2(layout, name, gate, frame):
    drawing, na, nb, pa, pb = _two_inputs(layout, name, gate, frame)
    drawing.to_rail(na, na.strips[0])
    drawing.to_rail(nb, nb.strips[1])
    drawing.to_rail(pa, pa.strips[0])
    y = frame.pin
    drawing.join_gates(na, pa, column(0))
    drawing.join_gates(nb, pb, column(2))
    drawing.pin("A", column(0), y, pad_centre=y - (PAD_M2[1] - PAD_M1[1]) / 2)
    drawing.pin("B", column(2), y, pad_centre=y - (PAD_M2[1] - PAD_M1[1]) / 2)

    # output: nmos drains up to the pin, pmos drain over Metal2
    kit.rect(drawing.cell, kit.METAL1, column(1) - LINK_M1 / 2, frame.nmos_top - 0.1, column(1) + LINK_M1 / 2, y)
    drawing.pin("Y", column(1), y)
    top = drawing.strip_via(pb, column(2))
    drawing.link_m2(column(1), y, column(1), top)
    drawing.link_m2(column(1), top, column(2), top)
    return drawing.finish(3)


def nand2(layout, name, gate, frame):
    drawing, na, nb, pa, pb = _two_inputs(layout, name, gate, frame)
    drawing.to_rail(na, na.strips[0])
    drawing.to_rail(pa, pa.strips[1])

    # the strip between the series nmos joins nothing, and alone it is under the Metal1 area rule
    inner = na.activ
    kit.rect(drawing.cell, kit.METAL1, na.strips[1] - INNER_STRIP / 2, inner.bottom, na.strips[1] + INNER_STRIP / 2, inner.top)
    y = frame.pin
    drawing.join_gates(na, pa, column(0))
    drawing.join_gates(nb, pb, column(2))
    bottom = drawing.strip_via(nb, column(2))
    top = drawing.strip_via(pa, column(0))
    drawing.strip_via(pb, column(2))
    drawing.pin("A", column(0), y, pad_centre=y - (PAD_M2[1] - PAD_M1[1]) / 2)
    drawing.pin("B", column(2), y, pad_centre=(top + bottom) / 2)

    # output: both pmos drains and the lower nmos drain meet over Metal2 at the middle column
    drawing.pin("Y", column(1), y)
    drawing.link_m2(column(1), bottom, column(1), top)
    drawing.link_m2(column(1), bottom, column(2), bottom)
    drawing.link_m2(column(0), top, column(2), top)
    return drawing.finish(3)


def tg(layout, name, gate, frame):
    drawing = Drawing(layout, name, gate, frame)
    n = drawing.mos("XMN", column(1), fingers=True)
    p = drawing.mos("XMP", column(1), fingers=True)
    for mos in (n, p):
        _on_grid(gate, mos.strips[-1], len(mos.strips))
        if {mos.device.drain, mos.device.source} != {"A", "Y"}:
            raise GateError(f"{gate.name}: {mos.name} does not pass A to Y")
    if n.device.gate != "EN" or p.device.gate != "ENB":
        raise GateError(f"{gate.name}: XMN must take EN and XMP ENB")
    if len(n.gates) == len(p.gates) == 1:
        # both sides over Metal2, each strip pair a column of its own
        for port, index in (("A", 0), ("Y", 1)):
            x = n.strips[index]
            low = drawing.strip_via(n, x)
            high = drawing.strip_via(p, x)
            drawing.link_m2(x, low, x, high)
            drawing.signal(port, x, frame.pin)
    else:
        _fingers(drawing, n, p)
    last = max(len(n.strips), len(p.strips)) + 1

    # enables: nmos gates left, pmos gates right; a tied enable runs to its rail in Metal1
    for port, mos, x, y, upward in (("EN", n, column(0), frame.low, True), ("ENB", p, column(last), frame.high, False)):
        drawing.gate_contact(mos, x, y, upward)
        net = drawing.net(port)
        if net in RAILS:
            drawing.tie(x, y, net)
        else:
            drawing.pin(port, x, y)
    return drawing.finish(last + 1)


def _fingers(drawing, n, p):
    """Strips of a transmission gate with several fingers: even strips A, odd strips Y.

    Each device joins its A strips in a Metal2 bar low in its Activ and its Y strips in one high in it.
    Y passes from the nmos to the pmos in its first column, and A in its first column and in the last
    column that holds an A strip, where the pmos A bar, cut for Y, ends. So A and Y run side by side
    only across the middle of the row, which keeps the coupling between them small.
    """
    gate = drawing.gate
    for mos in (n, p):
        if mos.activ.height() < FINGER_HEIGHT:
            raise GateError(f"{gate.name}: {mos.name} has fingers of {mos.activ.height():.2f} um; several fingers "
                            f"need {FINGER_HEIGHT} um for two Via1 rows")
    inset = STRIP_VIA + kit.VIA_PAD / 2
    low_n, high_n = n.activ.bottom + inset, n.activ.top - inset
    low_p, high_p = p.activ.bottom + inset, p.activ.top - inset
    xs = [column(1 + k) for k in range(max(len(n.strips), len(p.strips)))]
    last_a = len(xs) - 1 - (len(xs) - 1) % 2
    for mos, low, high in ((n, low_n, high_n), (p, low_p, high_p)):
        for k in range(len(mos.strips)):
            _strip_via(drawing, xs[k], low if k % 2 == 0 else high)
        last_y = len(mos.strips) - 1 - len(mos.strips) % 2
        drawing.link_m2(xs[1], high, xs[last_y], high)
    drawing.link_m2(xs[0], low_n, xs[last_a], low_n)
    if last_a >= 2:
        drawing.link_m2(xs[2], low_p, xs[last_a], low_p)
        drawing.link_m2(xs[last_a], low_n, xs[last_a], low_p)
    drawing.link_m2(xs[0], low_n, xs[0], low_p)
    drawing.link_m2(xs[1], high_n, xs[1], high_p)
    drawing.signal("A", xs[0], drawing.frame.pin)
    drawing.signal("Y", xs[1], drawing.frame.pin)


def _strip_via(drawing, x, y):
    box(drawing.cell, kit.METAL1, x, y, kit.VIA_PAD, kit.VIA_PAD)
    box(drawing.cell, kit.VIA1, x, y, kit.VIA_SIZE, kit.VIA_SIZE)
    box(drawing.cell, kit.METAL2, x, y, kit.VIA_PAD, kit.VIA_PAD)


def pulldown(layout, name, gate, frame):
    # a lone nmos drawn as the nmos half of an inverter: gate contact on the left column, drain to Y
    drawing = Drawing(layout, name, gate, frame)
    device = drawing.device("XMN")
    if device.gate != "A" or device.drain != "Y" or device.source != "VSS":
        raise GateError(f"{gate.name}: XMN must pull Y to VSS from gate A")
    n = drawing.mos("XMN", column(0))
    drawing.to_rail(n, n.strips[0])
    y = frame.pin
    half = kit.POLY_PAD / 2
    kit.rect(drawing.cell, kit.GATPOLY, n.gate.left, n.activ.top, n.gate.right, y + half)
    kit.rect(drawing.cell, kit.GATPOLY, min(column(0), n.gate.left), y - half, max(column(0), n.gate.right), y + half)
    drawing.contact(column(0), y)
    last = _next_column(n.strips[1])
    link = LINK_M1 / 2
    kit.rect(drawing.cell, kit.METAL1, n.strips[1] - link, frame.nmos_top - 0.1, n.strips[1] + link, y + link)
    kit.rect(drawing.cell, kit.METAL1, n.strips[1] - link, y - link, column(last) + link, y + link)
    drawing.pin("A", column(0), y)
    drawing.pin("Y", column(last), y)
    right = n.activ.right + ACTIV_SPACE / 2
    return drawing.finish(max(last + 1, math.ceil(right / PITCH - 1e-6)))


def pstack(layout, name, gate, frame):
    # two pmos in series from S to Y on shared diffusion, each end over Metal2 to its pin;
    # the upper gate's contact is on the left column, the lower one's on the right column
    drawing = Drawing(layout, name, gate, frame)
    upper, lower = drawing.device("XMPA"), drawing.device("XMPB")
    if (upper.source, upper.gate, lower.gate, lower.drain) != ("S", "A", "B", "Y") or upper.drain != lower.source:
        raise GateError(f"{gate.name}: XMPA must run from S to XMPB, gated by A, and XMPB on to Y, gated by B")
    pa = drawing.mos("XMPA", column(1))
    pb = drawing.mos("XMPB", pa.strips[1])
    _on_grid(gate, pb.strips[1], 3)
    for port, mos, x in (("S", pa, pa.strips[0]), ("Y", pb, pb.strips[1])):
        top = drawing.strip_via(mos, x)
        drawing.link_m2(x, frame.pin, x, top)
        drawing.signal(port, x, frame.pin)
    for port, mos, x, y in (("A", pa, column(0), frame.high), ("B", pb, column(4), frame.low)):
        drawing.gate_contact(mos, x, y, upward=False)
        net = drawing.net(port)
        if net in RAILS:
            drawing.tie(x, y, net)
        else:
            drawing.pin(port, x, y)
    return drawing.finish(5)


def antenna(layout, name, gate, frame):
    # an nmos with every terminal on VSS adds gate area to a VSS net that carries much metal
    drawing = Drawing(layout, name, gate, frame)
    device = drawing.device("XMN")
    if set(device.nets) != {"VSS"}:
        raise GateError(f"{gate.name}: XMN must have every terminal on VSS")
    n = drawing.mos("XMN", column(0))
    for x in n.strips:
        drawing.tie(x, n.activ.center().y, "VSS")
    last = _next_column(n.strips[1] + PITCH)
    y = frame.low
    kit.rect(drawing.cell, kit.GATPOLY, n.gate.left, n.activ.top, n.gate.right, y + POLY_STUB / 2)
    kit.rect(drawing.cell, kit.GATPOLY, n.gate.left, y - POLY_STUB / 2, column(last), y + POLY_STUB / 2)
    drawing.contact(column(last), y)
    drawing.tie(column(last), y, "VSS")
    return drawing.finish(last + 1)


def _next_column(x):
    """Index of the first column whose centre is at or right of x."""
    k = 0
    while column(k) < x - 1e-6:
        k += 1
    return k


def _on_grid(gate, x, k):
    if abs(x - column(k)) > 1e-6:
        raise GateError(f"{gate.name}: strip at {x:.3f} is off column {k}; unit devices keep l = 0.13u")


DRAW = {"bbg_inv": inv, "bbg_nor2": nor2, "bbg_nand2": nand2, "bbg_tg": tg, "bbg_delay": delay, "bbg_delay_bank": delay,
        "bbg_pulldown": pulldown, "bbg_pstack": pstack, "bbg_antenna": antenna}


class Library:
    """Gate cells drawn once for each kind, size and set of tied enables, and shared by every such gate."""

    def __init__(self, layout, prefix, frame):
        self.layout = layout
        self.prefix = prefix
        self.frame = frame
        self.cells = {}
        self.names = set()

    def name(self, base):
        name = f"{self.prefix}__{base}"
        count = 1
        while name in self.names:
            count += 1
            name = f"{self.prefix}__{base}_{count}"
        self.names.add(name)
        return name

    def key(self, gate):
        sizes = tuple(sorted((name, d.model, kit.um(d.w), kit.um(d.l), d.ng) for name, d in gate.devices.items()))
        tied = tuple(sorted((port, net) for port, net in gate.nets.items() if net in RAILS))
        return gate.kind, sizes, tied

    def get(self, gate):
        if gate.kind not in DRAW:
            raise GateError(f"{gate.name}: no layout for {gate.kind}; gate cells exist for {', '.join(sorted(DRAW))}")
        key = self.key(gate)
        if key not in self.cells:
            tied = "_on" if any(port in ("EN", "ENB", "B") for port, _ in key[2]) else ""
            name = self.name(gate.kind.removeprefix("bbg_") + tied)
            self.cells[key] = DRAW[gate.kind](self.layout, name, gate, self.frame)
        return self.cells[key]

    def filler(self, columns):
        """Rails only, for a gap inside a row."""
        key = ("filler", columns)
        if key not in self.cells:
            drawing = Drawing(self.layout, self.name(f"filler_{columns}"), None, self.frame)
            self.cells[key] = drawing.finish(columns)
        return self.cells[key]

    def end(self, columns, side):
        """Rails only, with the ties pulled in from the open side, for the ends of a row."""
        key = ("end", columns, side)
        if key not in self.cells:
            drawing = Drawing(self.layout, self.name(f"end_{side}"), None, self.frame)
            trim = (END_TRIM, 0.0) if side == "left" else (0.0, END_TRIM)
            self.cells[key] = drawing.finish(columns, trim)
        return self.cells[key]

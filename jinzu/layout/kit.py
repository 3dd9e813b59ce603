import math

import klayout.db as db

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
GRID = 0.005

# instances of the units of a matched pair carry this GDS property: "jinzu role=A", "=B" or "=dummy"
ROLE_KEY = 1

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)

METAL = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

# rule values of the kit's deck, in um
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07
VIA_SIZE = 0.19
VIA_PAD = 0.29
# a via pad stretched to the 0.144 um2 area rule of Metal2 to Metal5
AREA_PAD = (0.29, 0.50)
POLY_PAD = 0.30
TAP_WIDTH = 0.30
TAP_METAL = 0.26
PSD_OVER_TAP = 0.03
NWELL_OVER_TAP = 0.24
NWELL_OVER_PACTIV = 0.31

# drawing conventions of the generators
STRIP = 0.21
TRACK = 0.30
TRACK_PITCH = 0.60
GATE_BAR = (0.20, 0.50)
GATE_POLY = (0.18, 0.52)
GATE_CONT = (0.27, 0.43)
GATE_PAD = 0.32

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "nmos": "nmos", "pmos": "pmos"}
CAPACITORS = {"cap_cmim": "cmim"}


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout


def library():
    lib = db.Library.library_by_name(LIBRARY)
    if lib is None:
        raise RuntimeError(
            f"PCell library {LIBRARY} is not loaded: run inside klayout with KLAYOUT_PATH "
            "pointing at the kit's libs.tech/klayout")
    return lib


def um(value):
    """'4.8u' or 4.8 -> 4.8 (um); a bare string number is taken in um."""
    if isinstance(value, (int, float)):
        return float(value)
    text = str(value).strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    number = float(text)
    return number * 1e6 if number < 1e-3 else number


def device_cell(layout, model, w, l, ng=1):
    name = MODELS.get(model, model)
    params = {"w": f"{um(w):g}u", "l": f"{um(l):g}u", "ng": str(int(ng))}
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        library()
        raise RuntimeError(f"PCell {name} of {LIBRARY} could not be made with {params}")
    return cell


def capacitor_cell(layout, model, w, l):
    name = CAPACITORS.get(model, model)
    params = {"w": f"{um(w):g}u", "l": f"{um(l):g}u"}
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        library()
        raise RuntimeError(f"PCell {name} of {LIBRARY} could not be made with {params}")
    return cell


def layer(cell, spec):
    return cell.layout().layer(*spec)


def rect(cell, spec, x0, y0, x1, y1):
    box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(cell, spec)).insert(box)
    return box


def cuts(cell, spec, box, size, space):
    """Fill box (the region that may hold cuts) with a centred array of square cuts."""
    pitch = size + space
    nx = int((box.width() + space + 1e-6) // pitch)
    ny = int((box.height() + space + 1e-6) // pitch)
    if nx < 1 or ny < 1:
        raise ValueError(f"no {size} um cut fits in {box}")
    left = box.left + snap_down((box.width() - (nx * size + (nx - 1) * space)) / 2)
    bottom = box.bottom + snap_down((box.height() - (ny * size + (ny - 1) * space)) / 2)
    for i in range(nx):
        for j in range(ny):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(cell, spec, x, y, x + size, y + size)
    return nx * ny


def via(cell, cut, lower, upper, x, y):
    half = VIA_SIZE / 2
    pad = VIA_PAD / 2
    rect(cell, cut, x - half, y - half, x + half, y + half)
    rect(cell, lower, x - pad, y - pad, x + pad, y + pad)
    rect(cell, upper, x - pad, y - pad, x + pad, y + pad)


def via1(cell, x, y):
    via(cell, VIA1, METAL1, METAL2, x, y)


def via2(cell, x, y):
    via(cell, VIA2, METAL2, METAL3, x, y)


def via3(cell, x, y):
    via(cell, VIA3, METAL3, METAL4, x, y)


def via4(cell, x, y):
    via(cell, VIA4, METAL4, METAL5, x, y)


def stack(cell, x, y, lower, upper):
    """Vias from Metal lower up to Metal upper at one point; the metals between get pads that meet the area rule."""
    for level in range(lower, upper):
        via(cell, VIAS[level], METAL[level], METAL[level + 1], x, y)
    for level in range(lower + 1, upper):
        area_pad(cell, level, x, y)


def area_pad(cell, metal, x, y):
    rect(cell, METAL[metal], x - AREA_PAD[0] / 2, y - AREA_PAD[1] / 2, x + AREA_PAD[0] / 2, y + AREA_PAD[1] / 2)


VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}


def track(cell, x0, x1, y, metal=2):
    return rect(cell, METAL[metal], x0, y - TRACK / 2, x1, y + TRACK / 2)


def riser(cell, x, y0, y1, metal=3):
    return rect(cell, METAL[metal], x - TRACK / 2, y0, x + TRACK / 2, y1)


def pin(cell, box, text, metal=2):
    """Port label: a pin shape on the metal's pin layer and a text at its centre."""
    rect(cell, PIN[metal], box.left, box.bottom, box.right, box.top)
    centre = box.center()
    cell.shapes(layer(cell, LABEL[metal])).insert(db.DText(text, db.DTrans(centre.x, centre.y)))


def tap(cell, kind, x0, y0, x1, y1):
    """Straight substrate (ptap) or well (ntap) tie; the box is the tie's Activ."""
    box = rect(cell, ACTIV, x0, y0, x1, y1)
    inner = box.enlarged(-CONT_ENCLOSURE, -CONT_ENCLOSURE)
    cuts(cell, CONT, inner, CONT_SIZE, CONT_SPACE)
    inset = (TAP_WIDTH - TAP_METAL) / 2
    rect(cell, METAL1, box.left + inset, box.bottom + inset, box.right - inset, box.top - inset)
    if kind == "ptap":
        grown = box.enlarged(PSD_OVER_TAP, PSD_OVER_TAP)
        rect(cell, PSD, grown.left, grown.bottom, grown.right, grown.top)
    elif kind == "ntap":
        grown = box.enlarged(NWELL_OVER_TAP, NWELL_OVER_TAP)
        rect(cell, NWELL, grown.left, grown.bottom, grown.right, grown.top)
    else:
        raise ValueError(f"unknown tap kind {kind}")
    return box


def _corners(box):
    return [db.DPoint(box.left, box.bottom), db.DPoint(box.left, box.top),
            db.DPoint(box.right, box.top), db.DPoint(box.right, box.bottom)]


def guard_ring(cell, kind, inner, well_ring=False):
    """Closed tie ring around the box inner; returns the ring's outer box.

    An ntap ring fills its NWell over the inside as well, unless well_ring asks for a ring of NWell.
    """
    t = TAP_WIDTH
    outer = inner.enlarged(t, t)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    ring = db.DPolygon(outer)
    ring.insert_hole(_corners(inner))
    cell.shapes(layer(cell, ACTIV)).insert(ring)

    # contacts along the sides, kept clear of the corner rows
    for side in sides[:2]:
        cuts(cell, CONT, side.enlarged(-CONT_ENCLOSURE, -CONT_ENCLOSURE), CONT_SIZE, CONT_SPACE)
    clearance = CONT_SPACE - CONT_ENCLOSURE
    for side in sides[2:]:
        region = db.DBox(side.left + CONT_ENCLOSURE, side.bottom + clearance,
                         side.right - CONT_ENCLOSURE, side.top - clearance)
        cuts(cell, CONT, region, CONT_SIZE, CONT_SPACE)

    inset = (t - TAP_METAL) / 2
    metal = db.DPolygon(outer.enlarged(-inset, -inset))
    metal.insert_hole(_corners(inner.enlarged(inset, inset)))
    cell.shapes(layer(cell, METAL1)).insert(metal)

    if kind == "ptap":
        implant = db.DPolygon(outer.enlarged(PSD_OVER_TAP, PSD_OVER_TAP))
        implant.insert_hole(_corners(inner.enlarged(-PSD_OVER_TAP, -PSD_OVER_TAP)))
        cell.shapes(layer(cell, PSD)).insert(implant)
    elif kind == "ntap" and well_ring:
        well = db.DPolygon(outer.enlarged(NWELL_OVER_TAP, NWELL_OVER_TAP))
        well.insert_hole(_corners(inner.enlarged(-NWELL_OVER_TAP, -NWELL_OVER_TAP)))
        cell.shapes(layer(cell, NWELL)).insert(well)
    elif kind == "ntap":
        grown = outer.enlarged(NWELL_OVER_TAP, NWELL_OVER_TAP)
        rect(cell, NWELL, grown.left, grown.bottom, grown.right, grown.top)
    else:
        raise ValueError(f"unknown tap kind {kind}")
    return outer


def boxes(cell, spec):
    index = cell.layout().find_layer(*spec)
    if index is None:
        return []
    # the pmos PCell draws its strips and gates twice
    unique = {}
    for shape in cell.each_shape(index):
        if shape.is_box():
            box = shape.dbox
            unique[(box.left, box.bottom, box.right, box.top)] = box
    return list(unique.values())


def activ_box(cell):
    return max(boxes(cell, ACTIV), key=lambda b: b.area())


class Mos:
    """A kit transistor with its gate fingers strapped on one side and its strips on the other.

    (x, y) is the lower left corner of the Activ. The gate strap is above the Activ
    and the source and drain strips leave downwards, or the other way round with flip.
    """

    def __init__(self, cell, model, w, l, ng=1, x=0.0, y=0.0, flip=False, role=None):
        self.cell = cell
        self.model = model
        self.pcell = device_cell(cell.layout(), model, w, l, ng)
        activ = activ_box(self.pcell)
        if flip:
            trans = db.DTrans(0, True, x - activ.left, y + activ.top)
        else:
            trans = db.DTrans(0, False, x - activ.left, y - activ.bottom)
        self.trans = trans
        self.instance = cell.insert(db.DCellInstArray(self.pcell.cell_index(), trans))
        if role is not None:
            self.instance.set_property(ROLE_KEY, f"jinzu role={role}")
        self.activ = activ.transformed(trans)
        # The gate strap keeps clear of all the PCell's Activ and Metal1. Under 0.16 um of width the PCell
        # widens the Activ at the contacts, and their Metal1 reaches past the channel.
        self.outer = db.DBox()
        for box in boxes(self.pcell, ACTIV) + boxes(self.pcell, METAL1):
            self.outer += box.transformed(trans)
        self.gates = sorted((b.transformed(trans) for b in boxes(self.pcell, GATPOLY)), key=lambda b: b.left)
        self.strips = sorted((b.transformed(trans) for b in boxes(self.pcell, METAL1)), key=lambda b: b.left)
        if len(self.gates) != int(ng) or len(self.strips) != int(ng) + 1:
            raise RuntimeError(f"{model} w={w} l={l} ng={ng}: the PCell drew "
                               f"{len(self.gates)} gates and {len(self.strips)} strips")
        self.flip = flip
        self.side = -1 if flip else 1
        self.gate_bar = None

    @property
    def gate_edge(self):
        return self.outer.bottom if self.flip else self.outer.top

    @property
    def strip_edge(self):
        return self.activ.top if self.flip else self.activ.bottom

    def at(self, offset):
        return self.gate_edge + self.side * offset

    def strip_x(self, index):
        return self.strips[index].center().x

    def sources(self):
        return list(range(0, len(self.strips), 2))

    def drains(self):
        return list(range(1, len(self.strips), 2))

    def strap_gates(self, metal_span=None):
        """Poly bar over every finger end, contacts over each finger, a Metal1 bar on top."""
        pads = []
        for gate in self.gates:
            centre = gate.center().x
            half = max(gate.width(), POLY_PAD) / 2
            pads.append((snap(centre - half), snap(centre + half)))
        left = min(p[0] for p in pads)
        right = max(p[1] for p in pads)
        rect(self.cell, GATPOLY, left, self.at(GATE_POLY[0]), right, self.at(GATE_POLY[1]))
        # fingers of a narrow device end short of the bar
        for gate in self.gates:
            end = gate.bottom if self.flip else gate.top
            if abs(end - self.at(GATE_POLY[0])) > 1e-6:
                rect(self.cell, GATPOLY, gate.left, end, gate.right, self.at(GATE_POLY[0]))
        for pad_left, pad_right in pads:
            region = db.DBox(pad_left + CONT_ENCLOSURE, min(self.at(GATE_CONT[0]), self.at(GATE_CONT[1])),
                             pad_right - CONT_ENCLOSURE, max(self.at(GATE_CONT[0]), self.at(GATE_CONT[1])))
            cuts(self.cell, CONT, region, CONT_SIZE, CONT_SPACE)
        if right - left < GATE_PAD:
            middle = (left + right) / 2
            left, right = snap_down(middle - GATE_PAD / 2), snap_down(middle - GATE_PAD / 2) + GATE_PAD
        if metal_span is not None:
            left, right = min(left, metal_span[0]), max(right, metal_span[1])
        self.gate_bar = rect(self.cell, METAL1, left, self.at(GATE_BAR[0]), right, self.at(GATE_BAR[1]))
        return self.gate_bar

    def gate_to(self, x, y):
        """Metal1 from the gate bar to a Via1 at (x, y) on an M2 track."""
        bar = self.gate_bar
        near = bar.top if self.side > 0 else bar.bottom
        rect(self.cell, METAL1, x - STRIP / 2, near - self.side * 0.05, x + STRIP / 2, y + self.side * VIA_PAD / 2)
        via1(self.cell, x, y)

    def strip_to(self, index, y, via=True):
        """Widen a source or drain strip and run it out of the Activ to y, with a Via1 there."""
        x = self.strip_x(index)
        edge = self.strip_edge
        end = y - self.side * VIA_PAD / 2 if via else y
        rect(self.cell, METAL1, x - STRIP / 2, edge, x + STRIP / 2, end)
        if via:
            via1(self.cell, x, y)

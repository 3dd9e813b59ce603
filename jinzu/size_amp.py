import copy
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field

from jinzu import pending, tomlfile
from jinzu.layout import kit, schematic
from jinzu.lut import OutOfTable, load

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
GRID = 0.1
SUPPLY_ROW = "jinzu:size_amp:supply_ends"
SATURATION_MARGIN = 0.05
COPY_FINGERS_PER_SIDE = 4


class SizingError(ValueError):
    pass


def add_arguments(parser):
    parser.add_argument("--spec", default="specs/bbg.toml", metavar="FILE",
                        help="sizing inputs with the [amp] section (default: specs/bbg.toml)")
    parser.add_argument("--tables", metavar="DIR",
                        help="folder of the gm/ID tables (default: the spec's tables entry)")
    parser.add_argument("--predictions", default="build/size/bbg_amp.json", metavar="FILE",
                        help="operating points predicted at the spec's corners (default: build/size/bbg_amp.json)")
    parser.add_argument("--pending", default="signoff/pending", metavar="FILE",
                        help=f"open items, where {SUPPLY_ROW} lists rows missed at a supply end (default: signoff/pending)")
    parser.add_argument("--check", action="store_true",
                        help="write nothing into design/; fail if the schematics hold other sizes")


@dataclass
class Size:
    model: str
    w: float
    l: float
    ng: int = 1
    dvt: float = 0.0
    beta: float = 1.0

    @property
    def finger(self):
        return self.w / self.ng


@dataclass
class Point:
    vgs: float
    vds: float
    id: float
    gm: float
    gds: float
    cgg: float
    vdsat: float


@dataclass
class Design:
    sizes: dict
    notes: list = field(default_factory=list)


def snap(value, step=GRID):
    return round(round(value / step) * step, 6)


def root(function, low, high, what, tolerance=1e-7, count=100):
    """False position with the Illinois step, for a function that changes sign between low and high."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise SizingError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    side = 0
    for _ in range(count):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle == 0 or high - low < tolerance:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
        if abs(high - low) < tolerance:
            return middle
    raise SizingError(f"{what}: no convergence in {count} steps between {low:.6g} and {high:.6g}")


class Corner:
    """Tables of both devices at one process and temperature, evaluated for a sized device."""

    def __init__(self, folder, name, process, temp, vdd):
        self.name, self.process, self.temp, self.vdd = name, process, temp, vdd
        # table points by device and bias: the units of a side and the repeated solves ask for the same ones
        self.memo = {}
        try:
            self.tables = {model: load(folder, model, process, temp) for model in (NMOS, PMOS)}
        except (OSError, ValueError) as error:
            raise SizingError(f"tables for {process} at {temp} C in {folder}: {error} "
                              f"(make tables builds those of the spec's corners)") from error

    def at(self, size, vgs, vds):
        """A device's point; dvt raises the threshold magnitude and beta scales the current factor."""
        key = (size.model, size.l, size.finger, vgs - size.dvt, vds)
        p = self.memo.get(key)
        if p is None:
            try:
                p = self.tables[size.model].point(l=size.l, w=size.finger, vgs=vgs - size.dvt, vds=vds, vsb=0.0)
            except OutOfTable as error:
                raise SizingError(f"{self.name} at {self.vdd} V: {error}") from error
            self.memo[key] = p
        scale = size.w * size.beta
        return Point(vgs, vds, p["id"] * scale, p["gm"] * scale, p["gds"] * scale, p["cgg"] * size.w, p["vdsat"])

    def current(self, size, vgs, vds):
        return self.at(size, vgs, vds).id

    def with_supply(self, vdd):
        other = copy.copy(self)
        other.vdd, other.name = vdd, f"{self.name}@{vdd:g}V"
        return other


def read_spec(path):
    spec = tomlfile.load(path, SizingError)
    amp = spec.get("amp")
    if not isinstance(amp, dict):
        raise SizingError(f"{path}: no [amp] section")
    need = ["cell", "bias_cell", "tables", "rows", "ibias", "vdd", "ileak", "cc", "cl", "noise_gain", "sigma_vos",
            "sigma_margin", "drive_step", "margin", "cx_max", "corner", "pair", "load", "copy", "sink", "diode",
            "output", "mirror"]
    missing = [key for key in need if key not in amp]
    if missing:
        raise SizingError(f"{path}: [amp] has no {', '.join(missing)}")
    for corner in amp["corner"]:
        for key in ("name", "process", "temp", "vdd"):
            if key not in corner:
                raise SizingError(f"{path}: an [[amp.corner]] has no {key}")
    return amp


def read_rows(path, cell):
    """Limits of the amplifier's rows of the signoff configuration, keyed by figure."""
    config = tomlfile.load(path, SizingError)
    rows = {}
    for row in config.get("spec", []):
        if row.get("cell") != cell or "samples" in row:
            continue
        figure = row.get("figure", "")
        if not figure.startswith("amp."):
            continue
        rows[figure.split(".", 1)[1]] = (row.get("min"), row.get("max"), row.get("name"))
    for figure in ("gain_db", "fc_khz", "pm_deg", "iq_ua", "isink_ua", "isource_ua"):
        if figure not in rows:
            raise SizingError(f"{path}: no row of {cell} on amp.{figure}")
    return rows


# one side of a current mirror or a pair, sized for a gm/ID at a current

def size_for(corner, model, gm_id, current, l, vds, finger_max, checked=True):
    """Width of a single finger; the table's width axis is followed until the width settles."""
    table = corner.tables[model]
    low, high = table.widths[0], table.widths[-1]
    w = min(4.0, finger_max)
    for _ in range(20):
        try:
            sized = table.size(gm_id=gm_id, id=current, l=l, w_finger=min(max(w, low), high), vds=vds, vsb=0.0)
        except OutOfTable as error:
            raise SizingError(f"{model} at L = {l} um for gm/ID = {gm_id}: {error}") from error
        if sized.w > finger_max:
            if checked:
                raise SizingError(f"{model} at L = {l} um for gm/ID = {gm_id}: W = {sized.w:.2f} um is over "
                                  f"the single-finger limit of {finger_max} um")
            return sized.w
        if abs(sized.w - w) < 1e-3:
            break
        w = sized.w
    if checked and not low <= sized.w <= high:
        raise SizingError(f"{model} at L = {l} um for gm/ID = {gm_id}: W = {sized.w:.2f} um is outside the "
                          f"table's widths, {low} to {high} um")
    return sized.w


def size_by_area(corner, model, gm_id, current, area, vds, finger_max):
    """Length and width of a single-finger unit of a given gate area at a gm/ID."""
    lengths = corner.tables[model].lengths

    def excess(l):
        return size_for(corner, model, gm_id, current, l, vds, finger_max, checked=False) * l - area

    l = root(excess, max(lengths[0], 0.5), lengths[-1] * 0.75, f"{model} unit of {area:.1f} um2 at gm/ID = {gm_id}")
    l = snap(l + GRID / 2 - 1e-9)
    w = snap(size_for(corner, model, gm_id, current, l, vds, finger_max))
    return Size(model, w, l)


def size(amp, corners):
    sizes = {}
    notes = []
    nominal = corners[0]
    ibias = amp["ibias"]
    pair, load_spec = amp["pair"], amp["load"]

    # offset budget: pair and load share the design sigma
    design_sigma = amp["sigma_vos"] * amp["sigma_margin"]
    sigma_pair = design_sigma * math.sqrt(pair["share"])
    sigma_load = design_sigma * math.sqrt(load_spec["share"]) * pair["gm_id"] / load_spec["gm_id"]
    mismatch = amp["mismatch"]
    area_pair = (mismatch[NMOS] / (sigma_pair * 1e3)) ** 2
    area_load = (mismatch[PMOS] / (sigma_load * 1e3)) ** 2
    notes.append(f"design sigma {design_sigma * 1e3:.3f} mV: pair unit {sigma_pair * 1e3:.3f} mV needs "
                 f"{area_pair:.1f} um2, load unit {sigma_load * 1e3:.3f} mV needs {area_load:.1f} um2")

    # units of the pair and the load at the nominal corner
    vds_pair = pair["vds"]
    unit = size_by_area(nominal, NMOS, pair["gm_id"], ibias, area_pair, vds_pair, pair["finger_max"])
    load_unit = size_by_area(nominal, PMOS, load_spec["gm_id"], ibias, area_load, load_spec["vds"],
                             load_spec["finger_max"])
    for name in ("XM1A", "XM1B", "XM2A", "XM2B"):
        sizes[("amp", name)] = unit
    for name in ("XM3A", "XM3B", "XM4A", "XM4B"):
        sizes[("amp", name)] = load_unit
    sizes[("bias", "XMB5")] = unit

    # copy of the inn side and the part of the inp side it is reduced by, at the least copy; size_output
    # searches the others
    set_copy(sizes, amp, min(amp["copy"]["fingers"]), max(amp["sink"]["quiescent"]))

    # bias mirrors
    mirror = amp["mirror"]
    for name, model in (("XMB1", NMOS), ("XMB2", NMOS), ("XMB3", PMOS), ("XMB4", PMOS)):
        w = snap(size_for(nominal, model, mirror["gm_id"], ibias, mirror["l"], mirror["vds"], mirror["finger_max"]))
        sizes[("bias", name)] = Size(model, w, mirror["l"])

    # sink diode; the output pair follows from the operating point
    diode = amp["diode"]
    sizes[("amp", "XM6")] = Size(NMOS, diode["w"], diode["l"])
    return Design(sizes, notes)


def set_copy(sizes, amp, fingers, share):
    """XM5 copies fingers / 4 of the inn side in fingers of half a load unit, and XMS takes away the same
    part of the inp side less the quiescent share, so that the diode keeps that share at balance."""
    units = amp["pair"]["units"]
    unit, load_unit = sizes[("amp", "XM1A")], sizes[("amp", "XM3A")]
    copy = fingers / COPY_FINGERS_PER_SIDE
    sizes[("amp", "XM5")] = Size(PMOS, snap(copy * units * load_unit.w), load_unit.l, fingers)
    fraction = (copy - share) * units
    if fraction <= 0:
        raise SizingError(f"a copy of {fingers} fingers leaves XMS nothing to take away")
    count = math.ceil(fraction)
    sizes[("amp", "XMS")] = Size(NMOS, snap(count * unit.w), snap(unit.l * count / fraction), count)


# operating point of the bench's closed loop, read from the tables

LOW = 0.0251
INN_SIDE = ("XM1A", "XM1B")
INP_SIDE = ("XM2A", "XM2B")
DIODE_SIDE = ("XM3A", "XM3B")
OUTPUT_SIDE = ("XM4A", "XM4B")


@dataclass
class Operation:
    corner: object
    vdd: float
    vbias: float
    vx: float
    nodes: dict
    points: dict
    clamped: list = field(default_factory=list)


def bias_point(corner, sizes, vdd, ibias):
    s = lambda name: sizes[("bias", name)]
    top = vdd - LOW
    vg1 = root(lambda v: corner.current(s("XMB1"), v, v) - ibias, LOW, top, "XMB1 diode")
    vsg3 = root(lambda v: corner.current(s("XMB2"), vg1, vdd - v) - corner.current(s("XMB3"), v, v),
                LOW, top, "XMB3 diode")
    vbias = root(lambda v: corner.current(s("XMB4"), vsg3, vdd - v) - corner.current(s("XMB5"), v, v),
                 LOW, top, "VBIAS")
    nodes = {"IBIAS": vg1, "NP": vdd - vsg3, "VBIAS": vbias}
    points = {
        "bbg_bias.XMB1": corner.at(s("XMB1"), vg1, vg1),
        "bbg_bias.XMB2": corner.at(s("XMB2"), vg1, vdd - vsg3),
        "bbg_bias.XMB3": corner.at(s("XMB3"), vsg3, vsg3),
        "bbg_bias.XMB4": corner.at(s("XMB4"), vsg3, vdd - vbias),
        "bbg_bias.XMB5": corner.at(s("XMB5"), vbias, vbias),
    }
    return vbias, nodes, points


def amp_point(corner, sizes, amp, vdd, vbias, vx, vamp):
    """Node voltages and device points of bbg_amp with INN at vx and VAMP held at vamp."""
    s = lambda name: sizes[("amp", name)]
    top = vdd - LOW
    clamped = []

    def side(names, vgs, vds):
        return sum(corner.current(s(name), vgs, vds) for name in names)

    vd1 = root(lambda v: side(INN_SIDE, vx, v) - side(DIODE_SIDE, vdd - v, vdd - v), LOW, top, "D1")

    # the reset switches are off but leak: XMR1 from VDD into CMP and XMR2 from D5 to VSS, with their gates
    # at their sources (the sizing tests' schematics may hold no reset switches)
    def leak(name, vds):
        return corner.current(s(name), 0.0, vds) if ("amp", name) in sizes else 0.0

    def d5(v):
        return (corner.current(s("XM5"), vdd - vd1, vdd - v) - corner.current(s("XMS"), vbias, v)
                - corner.current(s("XM6"), v, v) - leak("XMR2", v))
    if d5(LOW) < 0:
        vd5 = LOW
        clamped.append("D5")
    else:
        vd5 = root(d5, LOW, top, "D5")

    def cmp(v):
        return side(INP_SIDE, vbias, v) - side(OUTPUT_SIDE, vdd - vd1, vdd - v) - leak("XMR1", vdd - v)
    if cmp(LOW) > 0:
        vcmp = LOW
        clamped.append("CMP")
    elif cmp(top) < 0:
        vcmp = top
        clamped.append("CMP")
    else:
        vcmp = root(cmp, LOW, top, "CMP")

    nodes = {"D1": vd1, "D5": vd5, "CMP": vcmp, "VAMP": vamp}
    gates = {"XM1A": (vx, vd1), "XM1B": (vx, vd1), "XM2A": (vbias, vcmp), "XM2B": (vbias, vcmp),
             "XMS": (vbias, vd5), "XM6": (vd5, vd5), "XMN": (vd5, vamp)}
    sources = {"XM3A": (vdd - vd1, vdd - vd1), "XM3B": (vdd - vd1, vdd - vd1), "XM4A": (vdd - vd1, vdd - vcmp),
               "XM4B": (vdd - vd1, vdd - vcmp), "XM5": (vdd - vd1, vdd - vd5), "XMP": (vdd - vcmp, vdd - vamp)}
    points = {}
    for name, (vgs, vds) in {**gates, **sources}.items():
        points[f"bbg_amp.{name}"] = corner.at(s(name), vgs, vds)
    return nodes, points, clamped


def operate(corner, sizes, amp, vdd, step=None):
    """The closed loop when step is None, else INN at VBIAS + step with VAMP held at VDD/2."""
    vbias, bias_nodes, bias_points = bias_point(corner, sizes, vdd, amp["ibias"])
    vamp = vdd / 2

    def balance(vx):
        _, points, _ = amp_point(corner, sizes, amp, vdd, vbias, vx, vamp)
        return points["bbg_amp.XMP"].id + amp["ileak"] - points["bbg_amp.XMN"].id

    if step is None:
        vx = root(balance, vbias - 0.03, vbias + 0.03, f"closed loop at {corner.name}, {vdd} V")
    else:
        vx = vbias + step
    nodes, points, clamped = amp_point(corner, sizes, amp, vdd, vbias, vx, vamp)
    return Operation(corner, vdd, vbias, vx, {**bias_nodes, **nodes, "X": vx}, {**bias_points, **points}, clamped)


def figures(operation, amp):
    """The amplifier bench's figures from the tables, by the design calculation of the amplifier notes."""
    p = operation.points
    units = amp["pair"]["units"]
    gm1 = units * p["bbg_amp.XM1A"].gm
    g1 = units * (p["bbg_amp.XM2A"].gds + p["bbg_amp.XM4A"].gds)
    gm3 = units * p["bbg_amp.XM3A"].gm
    gmp, gmn = p["bbg_amp.XMP"].gm, p["bbg_amp.XMN"].gm
    g2 = p["bbg_amp.XMP"].gds + p["bbg_amp.XMN"].gds
    gd5 = p["bbg_amp.XM6"].gm + p["bbg_amp.XM5"].gds + p["bbg_amp.XMS"].gds + p["bbg_amp.XM6"].gds
    k = p["bbg_amp.XM5"].gm / gm3 * gmn / gd5
    a0 = gm1 / g2 * (gmp / g1 + k)
    cc, cl = amp["cc"], amp["cl"]
    c_d1 = 2 * units * p["bbg_amp.XM3A"].cgg + p["bbg_amp.XM5"].cgg
    f_zero = gmp / (2 * math.pi * (k - 1) * cc)
    f_out = gmp / (2 * math.pi * cl)
    f_d1 = gm3 / (2 * math.pi * c_d1)

    def magnitude(f):
        return gm1 / (2 * math.pi * f * cc) * math.hypot(1, f / f_zero) / math.hypot(1, f / f_out)

    fc = math.exp(root(lambda x: magnitude(math.exp(x)) - amp["noise_gain"], math.log(1e3), math.log(1e9), "crossover"))
    lag = 90 - math.degrees(math.atan(fc / f_zero)) + math.degrees(math.atan(fc / f_out)) + math.degrees(math.atan(fc / f_d1))
    iq = units * (p["bbg_amp.XM1A"].id + p["bbg_amp.XM2A"].id) + p["bbg_amp.XM5"].id + p["bbg_amp.XMP"].id
    return {"gain_db": 20 * math.log10(a0), "fc_khz": fc / 1e3, "pm_deg": 180 - lag, "iq_ua": iq * 1e6,
            "offset_mv": (operation.vx - operation.vbias) * 1e3, "k": k, "cx_pf": units * p["bbg_amp.XM1A"].cgg * 1e12}


def drive(corner, sizes, amp, vdd):
    step = amp["drive_step"]
    sink = operate(corner, sizes, amp, vdd, step)
    source = operate(corner, sizes, amp, vdd, -step)
    isink = sink.points["bbg_amp.XMN"].id - sink.points["bbg_amp.XMP"].id
    isource = source.points["bbg_amp.XMP"].id - source.points["bbg_amp.XMN"].id
    return {"isink_ua": isink * 1e6, "isource_ua": isource * 1e6}, sink.clamped + source.clamped


# output stage: the copy and the sink mirror ratio from the rows over the supply range, XMP at the load's
# current per square

def points_of(corners, amp, crossings=()):
    """Every (name, corner, vdd, margined) that the rows must hold: each corner at its own supply and at both
    ends of the range, and each crossing at both ends; a crossing given with margin = false is held at the
    rows' own limits, every other point with the design margins."""
    points = [(corner.name, corner, corner.vdd, True) for corner in corners]
    for corner in corners:
        for vdd in amp["vdd"]:
            probe = corner.with_supply(vdd)
            points.append((probe.name, probe, vdd, True))
    for corner in crossings:
        for vdd in amp["vdd"]:
            probe = corner.with_supply(vdd)
            points.append((probe.name, probe, vdd, getattr(corner, "margined", True)))
    return points


def evaluate(sizes, amp, points, rows=None, margins=None):
    """Predicted figures at every point, and the drive cases that left the tables' range. With rows, the
    evaluation stops at the first point that misses one, and returns what it has with that point's misses;
    the margins apply at the points that carry them."""
    results, clamps = {}, []
    for name, corner, vdd, margined in points:
        at, clamped = drive(corner, sizes, amp, vdd)
        results[name] = {**figures(operate(corner, sizes, amp, vdd), amp), **at}
        clamps += [(name, node) for node in clamped]
        if rows is not None:
            misses = row_misses({name: results[name]}, rows, (margins or {}) if margined else {})
            if misses:
                return results, clamps, misses
    return results, clamps, []


def size_output(design, amp, corners, rows, crossings=()):
    """For each quiescent share and copy, the least sink mirror ratio that meets every row but the offset with
    its margin at every point, then XMP centred for the offset (center); of the pairs that then meet every row,
    the one with the least quiescent current at its worst point. The quiescent current only grows with the
    ratio, so a ratio that misses amp_iq ends the search of its share and copy."""
    sizes = design.sizes
    output = amp["output"]
    diode = sizes[("amp", "XM6")]
    load_unit = sizes[("amp", "XM3A")]
    nominal = corners[0]
    points = points_of(corners, amp, crossings)
    iq_row = rows["iq_ua"][2]
    # XMP, which sets the systematic offset, is chosen after the ratio, so the ratio search leaves the offset out
    search_rows = {figure: row for figure, row in rows.items() if figure != "offset_mv"}
    tried, candidates = [], []
    for share in amp["sink"]["quiescent"]:
        for fingers in amp["copy"]["fingers"]:
            set_copy(sizes, amp, fingers, share)
            for ratio in range(output["ratio_min"], output["ratio_max"] + 1, output["ratio_step"]):
                w_n = snap(ratio * diode.w)
                sizes[("amp", "XMN")] = Size(NMOS, w_n, output["l"], max(1, round(w_n / output["nmos_finger"])))
                if ("amp", "XMP") not in sizes:
                    sizes[("amp", "XMP")] = Size(PMOS, output["pmos_finger"] * 4, output["l"], 4)
                for _ in range(3):
                    operation = operate(nominal, sizes, amp, nominal.vdd)
                    load = operation.points["bbg_amp.XM3A"]
                    per_square = load.id / (load_unit.w / load_unit.l)
                    squares = operation.points["bbg_amp.XMP"].id / per_square
                    count = max(1, round(squares * output["l"] / output["pmos_finger"]))
                    sizes[("amp", "XMP")] = Size(PMOS, snap(count * output["pmos_finger"]), output["l"], count)
                _, _, misses = evaluate(sizes, amp, points, search_rows, amp["margin"])
                if misses:
                    tried.append((share, fingers, ratio, misses[0]))
                    if any(line.startswith(iq_row + " ") for line in misses):
                        break
                    continue
                centred = center(sizes, amp, points, rows)
                if centred is None:
                    tried.append((share, fingers, ratio, f"no XMP within {output['center']} fingers meets every row"))
                    break
                start, count, results, clamps = centred
                worst_iq = max(values["iq_ua"] for values in results.values())
                tried.append((share, fingers, ratio, f"meets every row with XMP of {count} fingers, iq at most "
                                                    f"{worst_iq:.2f} uA"))
                candidates.append((fingers, ratio, copy.deepcopy(sizes), worst_iq, results, clamps, share, start))
                break
    if not candidates:
        lines = "; ".join(f"share {q}, copy {f}, ratio {r}: {m}" for q, f, r, m in tried)
        raise SizingError(f"no copy, share and sink mirror ratio meet the amplifier's rows: {lines}")
    fingers, ratio, best, worst_iq, results, clamps, share, start = least_quiescent(candidates)
    sizes.clear()
    sizes.update(best)
    for q, f, r, state in tried:
        design.notes.append(f"share {q}, copy {f} fingers, sink mirror ratio {r}: {state}")
    offsets = ", ".join(f"{name} {results[name]['offset_mv']:+.3f}" for name, _, _, margined in points if margined)
    design.notes.append(f"chosen: quiescent share {share}, copy {fingers} fingers, sink mirror ratio {ratio} and "
                        f"XMP of {sizes[('amp', 'XMP')].ng} fingers (from {start} at the load's current per "
                        f"square), the least quiescent current ({worst_iq:.2f} uA) of the {len(candidates)} that "
                        f"meet every row at {len(points)} points, with the margin {amp['margin']} wherever a point "
                        f"carries it; systematic offset {offsets} mV")
    for name, node in sorted(set(clamps)):
        design.notes.append(f"{name}: {node} held at the tables' first drain voltage of {LOW * 1e3:.1f} mV in a "
                            f"drive case")
    return results


def center(sizes, amp, points, rows):
    """XMP moved by up to output.center fingers from its count at the load's current per square, to the count
    whose largest systematic offset over the corners and their supply ends is least, among the counts that
    meet every row; (start count, count, results, clamps), or None when no count does. XMP is left at the
    chosen count."""
    output = amp["output"]
    names = [name for name, _, _, margined in points if margined]
    start = sizes[("amp", "XMP")].ng
    passing = {}
    for count in range(max(1, start - output["center"]), start + output["center"] + 1):
        sizes[("amp", "XMP")] = Size(PMOS, snap(count * output["pmos_finger"]), output["l"], count)
        found, found_clamps, misses = evaluate(sizes, amp, points, rows, amp["margin"])
        if not misses:
            passing[count] = (found, found_clamps)
    if not passing:
        sizes[("amp", "XMP")] = Size(PMOS, snap(start * output["pmos_finger"]), output["l"], start)
        return None
    count = least_offset({count: found for count, (found, _) in passing.items()}, names)
    sizes[("amp", "XMP")] = Size(PMOS, snap(count * output["pmos_finger"]), output["l"], count)
    return (start, count) + passing[count]


def least_offset(by_count, names):
    """The finger count whose largest |offset| over the named points is least; on a tie, the fewer fingers."""
    if not by_count:
        raise SizingError("no XMP finger count to choose from")
    return min(by_count, key=lambda count: (max(abs(by_count[count][name]["offset_mv"]) for name in names), count))


def least_quiescent(candidates):
    """The candidate (fingers, ratio, sizes, worst iq, ...) with the least worst iq; on a tie, the smaller copy."""
    if not candidates:
        raise SizingError("no candidate to choose from")
    return min(candidates, key=lambda candidate: (candidate[3], candidate[0]))


def row_misses(results, rows, margins):
    """Rows missed by predicted figures; a margin scales a row's limit towards the safe side."""
    misses = []
    for corner, values in results.items():
        for figure, (low, high, name) in rows.items():
            if figure not in values:
                continue
            value = values[figure]
            margin = margins.get(figure, 1.0)
            if low is not None and value < (low * margin if low > 0 else low / margin):
                misses.append(f"{name} {value:.4g} at {corner}")
            if high is not None and value > (high / margin if high > 0 else high * margin):
                misses.append(f"{name} {value:.4g} at {corner}")
    return misses


# the schematics carry the sizes; only the sized devices' w, l and ng are rewritten

SIZED_LINE = re.compile(r"^(?P<name>X\w+)(?P<nets>(\s+\S+){5})(?P<rest>.*)$", re.IGNORECASE)


def rewrite(path, sizes, generator):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SizingError(f"{path}: the first line is not a comment")
    title = lines[0].split(";")[0]
    out = [f"{title}; sizes written by {generator}"]
    seen = set()
    for line in lines[1:]:
        match = SIZED_LINE.match(line)
        name = match.group("name").upper() if match else None
        if name in sizes:
            size = sizes[name]
            params = dict(word.split("=", 1) for word in match.group("rest").split() if "=" in word)
            params.update({"w": f"{size.w:g}u", "l": f"{size.l:g}u", "ng": str(size.ng)})
            line = f"{match.group('name')}{match.group('nets')} " + " ".join(f"{k}={v}" for k, v in params.items())
            seen.add(name)
        out.append(line)
    missing = sorted(set(sizes) - seen)
    if missing:
        raise SizingError(f"{path}: no device line for {', '.join(missing)}")
    return "\n".join(out) + "\n"


def other_devices(path, cell, sized):
    """Sizes of the devices that the sizer keeps as drawn (the reset switches)."""
    _, devices = schematic.read(path, cell)
    return {name: Size(device.model, kit.um(device.w), kit.um(device.l), device.ng)
            for name, device in devices.items() if name not in sized}


def kit_mismatch():
    """Threshold mismatch of the lv devices in mV um, from the kit's ngspice mismatch parameters."""
    root_folder = os.environ.get("PDK_ROOT")
    if not root_folder:
        raise SizingError("PDK_ROOT is not set")
    path = os.path.join(root_folder, "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SizingError(f"the kit's mismatch parameters: {error}") from error
    values = {}
    for model, key in ((NMOS, "sg13g2_lv_nmos_delvto_mm"), (PMOS, "sg13g2_lv_pmos_delvto_mm")):
        found = re.search(rf"^\.param\s+{key}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if not found:
            raise SizingError(f"{path}: no {key}")
        values[model] = float(found.group(1)) * 1e3
    return values


def reset_points(corner, sizes, operation):
    """The reset switches with RST_N high: all off but the inverter's pull-down, which carries the leakage."""
    n = operation.nodes
    vdd = operation.vdd
    s = lambda name: sizes[("amp", name)]
    points = {
        "bbg_amp.XMI1": corner.at(s("XMI1"), 0.0, vdd),
        "bbg_amp.XMR1": corner.at(s("XMR1"), 0.0, vdd - n["CMP"]),
        "bbg_amp.XMR2": corner.at(s("XMR2"), 0.0, n["D5"]),
        "bbg_amp.XMR3": corner.at(s("XMR3"), 0.0, n["VAMP"]),
    }
    leak = points["bbg_amp.XMI1"].id
    points["bbg_amp.XMI2"] = Point(vdd, 0.0, leak, 0.0, 0.0, 0.0, 0.0)
    return points


def point_record(point):
    return {"id": point.id, "gm": point.gm, "gds": point.gds, "vgs": point.vgs, "vds": point.vds, "vsb": 0.0}


def run(args):
    generator = f"jinzu size amp --spec {args.spec}"
    try:
        amp = read_spec(args.spec)
        amp["mismatch"] = kit_mismatch()
        rows = read_rows(amp["rows"], amp["cell"])
        folder = args.tables or amp["tables"]
        corners = [Corner(folder, c["name"], c["process"], c["temp"], c["vdd"]) for c in amp["corner"]]
        paths = {"amp": f"design/{amp['cell']}.spice", "bias": f"design/{amp['bias_cell']}.spice"}

        design = size(amp, corners)
        sized = {name for part, name in design.sizes if part == "amp"} | {"XMP", "XMN"}
        for name, other in other_devices(paths["amp"], amp["cell"], sized).items():
            if not name.startswith(("XMI", "XMR")):
                raise SizingError(f"{paths['amp']}: {name} is neither sized nor a reset switch")
            design.sizes[("amp", name)] = other
        crossings = []
        for entry in amp.get("crossing", []):
            crossing = Corner(folder, entry["name"], entry["process"], entry["temp"], amp["vdd"][0])
            crossing.margined = bool(entry.get("margin", True))
            crossings.append(crossing)
        evaluated = size_output(design, amp, corners, rows, crossings)
        results = {corner.name: evaluated[corner.name] for corner in corners}
        ends = {name: values for name, values in evaluated.items() if name not in results}
        unmet = row_misses(ends, rows, {})
        loaded = [name for name, values in {**results, **ends}.items() if values["cx_pf"] > amp["cx_max"] * 1e12]
        if loaded:
            raise SizingError(f"the INN units put more than {amp['cx_max'] * 1e12:g} pF on X at {', '.join(loaded)}")

        predictions = {"generator": generator, "corners": {}, "devices": {}}
        for corner in corners:
            operation = operate(corner, design.sizes, amp, corner.vdd)
            predictions["corners"][corner.name] = {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd}
            points = {**operation.points, **reset_points(corner, design.sizes, operation)}
            for name, point in points.items():
                predictions["devices"].setdefault(name, {})[corner.name] = point_record(point)
        predictions["figures"] = results
        predictions["supply_ends"] = ends
        predictions["unmet_at_supply_ends"] = unmet

        texts = {}
        for part, path in paths.items():
            chosen = {name: size for (where, name), size in design.sizes.items() if where == part}
            texts[path] = rewrite(path, chosen, generator)
    except SizingError as error:
        print(f"jinzu size amp: {error}", file=sys.stderr)
        return 1

    report(design, results, ends, unmet)
    try:
        supply_ends_listed(unmet, pending_keys(args.pending), args.pending)
    except SizingError as error:
        print(f"jinzu size amp: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.predictions) or ".", exist_ok=True)
    with open(args.predictions, "w") as handle:
        json.dump(predictions, handle, indent=1, sort_keys=True)
    differ = []
    for path, text in texts.items():
        with open(path) as handle:
            if handle.read() != text:
                differ.append(path)
    if not args.check:
        for path in differ:
            with open(path, "w") as handle:
                handle.write(texts[path])
    if args.check and differ:
        print(f"jinzu size amp: the sizes in {', '.join(differ)} differ from the sizer's; run it without --check",
              file=sys.stderr)
        return 1
    state = "checked" if args.check else f"{len(differ)} of {len(texts)} rewritten"
    print(f"predictions written to {args.predictions}; schematics {state}: {', '.join(texts)}")
    return 0


def supply_ends_listed(unmet, listed, path):
    """A miss at a supply end must have its open item, and the item must name a miss."""
    if unmet and SUPPLY_ROW not in listed:
        raise SizingError(f"rows missed at a supply end and no row {SUPPLY_ROW} in {path}")
    if not unmet and SUPPLY_ROW in listed:
        raise SizingError(f"{path} lists {SUPPLY_ROW} but every row is met at both supply ends")


def pending_keys(path):
    try:
        return set(pending.read(path))
    except pending.PendingError as error:
        raise SizingError(str(error)) from error


def report(design, results, ends, unmet):
    for note in design.notes:
        print(note)
    print(f"{'device':<14} {'model':<13} {'w um':>7} {'l um':>6} {'ng':>3}")
    for (part, name), size in sorted(design.sizes.items()):
        print(f"{part + '.' + name:<14} {size.model:<13} {size.w:7.2f} {size.l:6.2f} {size.ng:3d}")
    columns = ["gain_db", "fc_khz", "pm_deg", "iq_ua", "isink_ua", "isource_ua", "offset_mv", "cx_pf"]
    print(f"{'corner':<14} " + " ".join(f"{c:>10}" for c in columns))
    for name, values in {**results, **ends}.items():
        print(f"{name:<14} " + " ".join(f"{values[c]:10.3f}" for c in columns))
    for line in unmet:
        print(f"not met at a supply end: {line}")
    if unmet:
        print(f"listed in the open items as {SUPPLY_ROW} when the run passes")

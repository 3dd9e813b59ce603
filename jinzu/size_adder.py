import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jinzu import pending, size_amp, tomlfile
from jinzu.layout import schematic
from jinzu.lut import OutOfTable
from jinzu.size_amp import NMOS, PMOS, Size, SizingError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PREFIX = "jinzu:size_adder:"
BANKS = ("A", "B")
BITS = (1, 2, 4, 8)
UNIT_GRID = 0.05
WIDTH_GRID = 0.1
MODELS_DIR = ("ihp-sg13g2", "libs.tech", "ngspice", "models")

NEED = ("cell", "rows", "tables", "vref", "phase", "load", "unit_w", "unit_margin", "area_max", "c1_units",
        "c2_units", "c3_units", "cf_units", "cp_f_share", "cp_f_wiring", "settle_lsb", "settle_lsb_driven", "leakage",
        "injection", "gate_above_vlow", "switch", "logic")
SWITCH_NEED = ("l", "w_min", "w_max", "finger_max", "plate_pmos_ratio", "reset_widening")
FLOATING = ("XS2", "XS3")
LOGIC_NEED = ("l", "nmos", "pmos", "driver")


def add_arguments(parser):
    parser.add_argument("--spec", default="specs/bbg.toml", metavar="FILE",
                        help="sizing inputs with the [adder] and [amp] sections (default: specs/bbg.toml)")
    parser.add_argument("--tables", metavar="DIR",
                        help="folder of the gm/ID tables (default: the spec's tables entry)")
    parser.add_argument("--pending", default="signoff/pending", metavar="FILE",
                        help=f"open items, where {PREFIX}* rows list what the sizes miss (default: signoff/pending)")
    parser.add_argument("--check", action="store_true",
                        help="write nothing into design/; fail if the schematic differs from the generated one")


# inputs

def positive(section, key, where):
    value = section.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: {key} must be a positive number, found {value!r}")
    return float(value)


def read_spec(path):
    data = tomlfile.load(path, SizingError)
    adder = data.get("adder")
    if not isinstance(adder, dict):
        raise SizingError(f"{path}: no [adder] section")
    missing = [key for key in NEED if key not in adder]
    if missing:
        raise SizingError(f"{path}: [adder] has no {', '.join(missing)}")
    for key in ("vref", "phase", "load", "unit_w", "unit_margin", "area_max", "cp_f_share", "cp_f_wiring",
                "settle_lsb", "settle_lsb_driven", "leakage", "injection", "gate_above_vlow"):
        positive(adder, key, f"{path}: [adder]")
    for key in ("c1_units", "c2_units", "c3_units", "cf_units"):
        value = adder[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizingError(f"{path}: [adder] {key} must be a whole number of units, found {value!r}")
    if adder["c2_units"] != sum(BITS):
        raise SizingError(f"{path}: [adder] c2_units is {adder['c2_units']}, the bits {BITS} make {sum(BITS)}")
    steps = adder["unit_w"] / UNIT_GRID
    if abs(steps - round(steps)) > 1e-6:
        raise SizingError(f"{path}: [adder] unit_w = {adder['unit_w']} is not on the {UNIT_GRID} um grid")
    for name, need in (("switch", SWITCH_NEED), ("logic", LOGIC_NEED)):
        section = adder[name]
        if not isinstance(section, dict):
            raise SizingError(f"{path}: [adder.{name}] is not a table")
        for key in need:
            if key not in section:
                raise SizingError(f"{path}: [adder.{name}] has no {key}")
            positive(section, key, f"{path}: [adder.{name}]")
    if adder["switch"]["w_min"] > adder["switch"]["w_max"]:
        raise SizingError(f"{path}: [adder.switch] w_min is above w_max")
    amp = data.get("amp")
    if not isinstance(amp, dict) or not isinstance(amp.get("vdd"), list) or not amp["vdd"]:
        raise SizingError(f"{path}: [amp] has no list of supply ends vdd")
    return adder


@dataclass
class SignCorner:
    name: str
    process: str
    temp: float
    vdd: float
    cap: str


@dataclass
class Limits:
    corners: list
    lowest: float
    highest: float
    error: float
    error_mc: float
    mc_corners: list
    amp_gain: float
    amp_offset: float
    amp_sigma: float


def read_limits(path):
    """Corners and the rows the adder answers to, from the signoff configuration and its includes."""
    config = tomlfile.load(path, SizingError)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list):
        raise SizingError(f"{path}: include must be a path or a list of paths")
    corners, rows = list(config.get("corner", [])), list(config.get("spec", []))
    for name in includes:
        included = tomlfile.load(name, SizingError)
        corners += included.get("corner", [])
        rows += included.get("spec", [])

    found = []
    for entry in corners:
        try:
            found.append(SignCorner(str(entry["name"]), str(entry["process"]), float(entry["temp"]),
                                    float(entry["vdd"]), str(entry.get("cap", "typ"))))
        except (KeyError, TypeError, ValueError) as problem:
            raise SizingError(f"{path}: a [[corner]] cannot be read: {problem!r}") from None
    if not found:
        raise SizingError(f"{path} and its includes list no [[corner]]")

    # stretch rows gate nothing; a row held over more supplies or temperatures keeps its limits
    plain = [row for row in rows if not row.get("stretch")]

    def bound(figure, key, samples=False):
        values = [row[key] for row in plain if row.get("figure") == figure and key in row
                  and ("samples" in row) == samples]
        if not values or not all(isinstance(value, (int, float)) for value in values):
            raise SizingError(f"{path}: no row on {figure} with a {key}{' over samples' if samples else ''}")
        return values

    mc_rows = [row for row in plain if row.get("figure") in ("ends.error_lowest_mv", "ends.error_highest_mv")
               and "samples" in row]
    if not mc_rows:
        raise SizingError(f"{path}: no Monte Carlo row on ends.error_lowest_mv or ends.error_highest_mv")
    mc_corners = sorted({name for row in mc_rows for name in row.get("corners", [c.name for c in found])})
    error_mc = min(min(abs(row.get("min", math.inf)), abs(row.get("max", math.inf))) for row in mc_rows)
    errors = bound("ends.error_max_mv", "max") + bound("transfer.error_max_mv", "max")
    offsets = bound("amp.offset_mv", "max") + [-value for value in bound("amp.offset_mv", "min")]
    return Limits(found, min(bound("transfer.vpw_lowest", "max")), max(bound("transfer.vpw_highest", "min")),
                  min(errors) * 1e-3, error_mc * 1e-3, mc_corners, 10 ** (max(bound("amp.gain_db", "min")) / 20),
                  max(offsets) * 1e-3, max(bound("amp.offset_mv", "max", samples=True)) / 3 * 1e-3)


# the kit's capacitor and junction parameters

@dataclass
class Junction:
    bottom: float
    sti: float
    gate: float
    built_in: tuple = (1.0, 1.0, 1.0)
    grading: tuple = (0.0, 0.0, 0.0)


@dataclass
class Kit:
    carea: dict
    cjsw: float
    cap_sigma: float
    junctions: dict
    geometry: dict


def kit_text(root, name):
    path = Path(root, *MODELS_DIR, name)
    try:
        return path, path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"the kit's {name} cannot be read: {error}") from None


def product(text, where):
    try:
        return math.prod(float(factor) for factor in text.split("*"))
    except ValueError:
        raise SizingError(f"{where}: {text!r} is not a product of numbers") from None


def read_kit(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")

    path, text = kit_text(root, "cornerCAP.lib")
    carea = {}
    for corner in ("typ", "bcs", "wcs"):
        section = re.search(rf"^\.LIB cap_{corner}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL)
        value = section and re.search(r"^\.param cap_carea\s*=\s*(\S+)", section.group(1), re.MULTILINE)
        if not value:
            raise SizingError(f"{path}: no cap_carea in section cap_{corner}")
        # the cap_cmim subcircuit hands the model its size in um as bare numbers, so these are per um2 and per um
        carea[corner] = product(value.group(1), path)

    path, text = kit_text(root, "capacitors_mod.lib")
    found = re.search(r"^\.model cmim_core C \(.*\bCJSW=(\S+?)\)", text, re.MULTILINE)
    if not found:
        raise SizingError(f"{path}: no CJSW in the cmim_core model")
    cjsw = product(found.group(1), path)

    path, text = kit_text(root, "capacitors_mod_mismatch.lib")
    found = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)", text)
    if not found:
        raise SizingError(f"{path}: no agauss spread of cap_carea_mm")
    cap_sigma = float(found.group(1))

    path, parm = kit_text(root, "sg13g2_moslv_parm.lib")
    corner_path, corners = kit_text(root, "cornerMOSlv.lib")
    mod_path, mod = kit_text(root, "sg13g2_moslv_mod.lib")
    junctions, geometry = {}, {}
    for model, prefix in ((NMOS, "sg13g2_lv_nmos"), (PMOS, "sg13g2_lv_pmos")):
        section = re.search(rf"^\.model {prefix}_psp psp103va(.*?)(?=^\.model|\Z)", parm, re.MULTILINE | re.DOTALL)
        if not section:
            raise SizingError(f"{path}: no model {prefix}_psp")
        base = {}
        for key in ("cjorbot", "cjorsti", "cjorgat"):
            value = re.search(rf"\b{key}\s*=\s*'([0-9.eE+-]+)\*{prefix}_{key}'", section.group(1))
            if not value:
                raise SizingError(f"{path}: no {key} of {prefix}_psp")
            base[key] = float(value.group(1))
        shape = {}
        for key in ("vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat"):
            value = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)\s", section.group(1))
            if not value:
                raise SizingError(f"{path}: no {key} of {prefix}_psp")
            shape[key] = float(value.group(1))
        line = re.search(rf"^\.subckt {model} d g s b\s*\n\+(.*)$", mod, re.MULTILINE)
        if not line:
            raise SizingError(f"{mod_path}: no subcircuit {model}")
        words = dict(word.split("=", 1) for word in line.group(1).split() if "=" in word)
        try:
            geometry[model] = tuple(float(words[key]) * 1e6 for key in ("z1", "z2", "wmin"))
        except (KeyError, ValueError):
            raise SizingError(f"{mod_path}: {model} has no z1, z2 or wmin") from None
        for process in ("tt", "ss", "ff", "sf", "fs"):
            section = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL", corners, re.MULTILINE | re.DOTALL)
            if not section:
                raise SizingError(f"{corner_path}: no section mos_{process}")
            scale = {}
            for key in base:
                value = re.search(rf"^\s*\.param {prefix}_{key}\s*=\s*([0-9.eE+-]+)", section.group(1), re.MULTILINE)
                if not value:
                    raise SizingError(f"{corner_path}: mos_{process} has no {prefix}_{key}")
                scale[key] = float(value.group(1))
            # F/m2 and F/m to F/um2 and F/um
            junctions[(model, process)] = Junction(
                base["cjorbot"] * scale["cjorbot"] * 1e-12, base["cjorsti"] * scale["cjorsti"] * 1e-6,
                base["cjorgat"] * scale["cjorgat"] * 1e-6, (shape["vbirbot"], shape["vbirsti"], shape["vbirgat"]),
                (shape["pbot"], shape["psti"], shape["pgat"]))
    return Kit(carea, cjsw, cap_sigma, junctions, geometry)


def unit_capacitance(kit, w, cap="typ"):
    return kit.carea[cap] * w * w + kit.cjsw * 4 * w


def junction_capacitance(kit, size, process, side, reverse=0.0):
    """Junction of one side of a device at a reverse bias, with the kit's own diffusion areas and perimeters
    and the PSP junction's built-in voltages and grading."""
    z1, z2, wmin = kit.geometry[size.model]
    junction = kit.junctions[(size.model, process)]
    ng = size.ng
    finger = max(size.w / ng, wmin)
    if ng % 2 == 1:
        area = finger * (z1 + (ng - 1) / 2 * z2)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
    elif side == "drain":
        area = finger * z2 / 2 * ng
        perimeter = (finger + z2) * ng
    else:
        area = finger * (2 * z1 + max(0, (ng - 2) / 2) * z2)
        perimeter = 2 * (finger * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2)
    parts = (junction.bottom * area, junction.sti * perimeter, junction.gate * size.w)
    return sum(part * (1 + reverse / vbi) ** -grading
               for part, vbi, grading in zip(parts, junction.built_in, junction.grading))


def dummy_count(counts):
    """Dummy units listed in the schematic: none, since signoff's LVS drops capacitors with both plates on VSS
    and the array's dummies are drawn so (Capacitor array)."""
    return 0


# evaluation points: each signoff corner at its own supply and at the supply ends

@dataclass
class Point:
    name: str
    corner: object
    process: str
    temp: float
    vdd: float
    cap: str
    signoff: bool
    vbias: float = 0.0
    r_vbias: float = 0.0
    cx: float = 0.0
    c_inp: float = 0.0
    lookups: dict = field(default_factory=dict, repr=False)


def amp_sizes(amp, folder="design"):
    sizes = {}
    for part, cell in (("amp", amp["cell"]), ("bias", amp["bias_cell"])):
        try:
            found = size_amp.other_devices(Path(folder) / f"{cell}.spice", cell, set())
        except schematic.SchematicError as error:
            raise SizingError(str(error)) from None
        for name, size in found.items():
            sizes[(part, name)] = size
    return sizes


def make_points(limits, folder, amp, sizes):
    points = []
    for sign in limits.corners:
        corner = size_amp.Corner(folder, sign.name, sign.process, sign.temp, sign.vdd)
        supplies = [sign.vdd] + [float(v) for v in amp["vdd"] if abs(float(v) - sign.vdd) > 1e-9]
        for vdd in supplies:
            probe = corner if vdd == sign.vdd else corner.with_supply(vdd)
            point = Point(probe.name, probe, sign.process, sign.temp, vdd, sign.cap, vdd == sign.vdd)
            operation = size_amp.operate(probe, sizes, amp, vdd)
            units = amp["pair"]["units"]
            p = operation.points
            point.vbias = operation.vbias
            point.r_vbias = 1 / (p["bbg_bias.XMB5"].gm + p["bbg_bias.XMB5"].gds + p["bbg_bias.XMB4"].gds)
            point.cx = units * p["bbg_amp.XM1A"].cgg
            point.c_inp = units * p["bbg_amp.XM2A"].cgg
            points.append(point)
    return points


# device figures from the tables

def lookup(point, size, vgs, vds, vsb, clamp=False):
    table = point.corner.tables[size.model]
    if clamp:
        vsb = min(max(vsb, table.vsb[0]), table.vsb[-1])
    vds = max(vds, table.vds[0])
    key = (size.model, size.l, round(size.finger, 9), round(vgs, 9), round(vds, 9), round(vsb, 9))
    if key not in point.lookups:
        try:
            point.lookups[key] = table.point(l=size.l, w=size.finger, vgs=vgs, vds=vds, vsb=vsb)
        except OutOfTable as error:
            raise SizingError(f"{size.model} w={size.w:g}u l={size.l:g}u at {point.name}: {error}") from None
    return point.lookups[key]


def in_body_range(point, size, vsb):
    table = point.corner.tables[size.model]
    return table.vsb[0] - 1e-9 <= vsb <= table.vsb[-1] + 1e-9


def conductance(point, size, vgs, vsb):
    """ID / VDS at the tables' first drain voltage, the large-signal conductance over the last 25 mV of a reset;
    a device whose body bias is past the tables is not counted."""
    if size is None or vgs <= 0 or not in_body_range(point, size, vsb):
        return 0.0
    vds = float(point.corner.tables[size.model].vds[0])
    return lookup(point, size, vgs, vds, vsb)["id"] / vds * size.w


def off_current(point, size, vgs, vds, vsb):
    """Subthreshold channel current of an off device; below VGS = 0 the tables' slope at VGS = 0 is carried on."""
    if size is None or vds <= 0:
        return 0.0
    table = point.corner.tables[size.model]
    at_zero = lookup(point, size, 0.0, vds, vsb, clamp=True)["id"]
    if vgs >= 0:
        return at_zero * size.w
    step = float(table.vgs[2])
    above = lookup(point, size, step, vds, vsb, clamp=True)["id"]
    slope = math.log(above / at_zero) / step if above > at_zero else 0.0
    return at_zero * math.exp(slope * vgs) * size.w


def gate_charge(point, size, low, high, vsb):
    """Charge per gate swing from low to high on the source side, the integral of cgs over VGS at
    the tables' first drain voltage; below VGS = 0 cgs is held at its value there."""
    if size is None:
        return 0.0
    grid = np.linspace(max(low, 0.0), high, 25) if high > 0 else np.array([0.0])
    values = [lookup(point, size, float(v), 0.0, vsb, clamp=True)["cgs"] for v in grid]
    charge = float(np.trapezoid(values, grid)) if len(grid) > 1 else 0.0
    if low < 0:
        charge += values[0] * (min(high, 0.0) - low)
    return charge * size.w


def terminal_capacitance(kit, point, size, side, vsb):
    if size is None:
        return 0.0
    overlap = lookup(point, size, 0.0, 0.0, vsb, clamp=True)["cgd"] * size.w
    return junction_capacitance(kit, size, point.process, side) + overlap


def gate_capacitance(point, size, vgs, vsb):
    if size is None:
        return 0.0
    return lookup(point, size, vgs, 0.0, vsb, clamp=True)["cgg"] * size.w


# the switches

@dataclass
class Group:
    name: str
    node: str
    effect: float
    pass_net: str
    nmos: Size
    pmos: Size = None
    ratio: float = 0.0


def groups_of(adder):
    c1, c2 = adder["c1_units"], adder["c2_units"]
    span = max(c1, c2)
    groups = [Group("XS1", "X", c1 + c2, "VBIAS", None), Group("XS2", "SUM", c1 + c2, "VBIAS", None),
              Group("XS3", "F", span, "VREF", None)]
    for k, units in enumerate(BITS):
        groups += [Group(f"XR2_{k}", f"P2_{k}", units, "VREF", None), Group(f"XZ2_{k}", f"P2_{k}", units, "VSS", None)]
    groups += [Group("XR1", "P1", c1, "VREF", None), Group("XZ1", "P1", c1, "VSS", None),
               Group("XFP", "PF", span, "VPW", None), Group("XFN", "PF", span, "VSS", None)]
    return {group.name: group for group in groups}


def fingers(w, finger_max):
    """Fingers for a width; an even count puts the drain, the switched node, on the inner diffusions."""
    ng = max(1, math.ceil(w / finger_max - 1e-9))
    if ng > 1 and ng % 2:
        ng += 1
    return ng


def device(model, w, switch):
    w = size_amp.snap(w, WIDTH_GRID)
    return Size(model, w, switch["l"], fingers(w, switch["finger_max"]))


@dataclass
class Design:
    adder: dict
    kit: Kit
    groups: dict
    notes: list = field(default_factory=list)

    @property
    def w(self):
        return self.adder["unit_w"]

    def unit(self, point):
        return unit_capacitance(self.kit, self.w, point.cap)


def pass_voltage(design, group, point):
    return {"VBIAS": point.vbias, "VREF": design.adder["vref"], "VSS": 0.0}[group.pass_net]


def on_cases(design, group, point, limits):
    """(VGS, VSB) of the NMOS and (VSG, VBS) of the PMOS in each state the switch must conduct in."""
    vdd = point.vdd
    if group.name == "XFP":
        cases = []
        for vpw in (limits.lowest, 0.0, limits.highest):
            vlow = min(vpw, 0.0)
            cases.append(((vlow + vdd - vpw, vpw - vlow), None))
        return cases
    if group.name == "XFN":
        cases = []
        for vlow in (min(limits.lowest, 0.0), 0.0):
            high = min(vdd, vlow + design.adder["gate_above_vlow"])
            cases.append(((high, -vlow), None))
        return cases
    v = pass_voltage(design, group, point)
    if group.pmos is None:
        return [((vdd - v, v), None)]
    return [((vdd - v, v), (v, vdd - v))]


def group_conductance(design, group, point, limits):
    worst = math.inf
    for (vgs, vsb), p in on_cases(design, group, point, limits):
        g = conductance(point, group.nmos, vgs, vsb)
        if p is not None:
            g += conductance(point, group.pmos, p[0], p[1])
        worst = min(worst, g)
    return worst


def node_capacitances(design, point, limits):
    """Capacitance of every switched node to AC ground while its switch conducts, in F."""
    kit, g, a = design.kit, design.groups, design.adder
    cu = design.unit(point)
    vref, vbias, vdd = a["vref"], point.vbias, point.vdd

    def side(name, where, body_n, body_p):
        found = g[name]
        return (terminal_capacitance(kit, point, found.nmos, where, body_n)
                + terminal_capacitance(kit, point, found.pmos, where, body_p))

    c3, cf = a["c3_units"] * cu, a["cf_units"] * cu
    wiring = a["cp_f_wiring"] * (a["c3_units"] + a["cf_units"]) * unit_capacitance(kit, design.w)
    s_switches = side("XS1", "drain", vbias, vdd - vbias) + side("XS2", "drain", vbias, vdd - vbias)
    x_switches = 2 * side("XS1", "source", vbias, vdd - vbias)
    f_device = side("XS3", "drain", vref, vdd - vref)
    pf_switches = (terminal_capacitance(kit, point, g["XFP"].nmos, "drain", 0.0)
                   + terminal_capacitance(kit, point, g["XFN"].nmos, "drain", 0.0))
    nodes = {
        "SUM": (a["c1_units"] + a["c2_units"]) * cu + c3 + s_switches,
        "X": point.cx + x_switches,
        "F": c3 + cf + wiring + f_device,
        "PF": cf + pf_switches,
    }
    for k, units in enumerate(BITS):
        nodes[f"P2_{k}"] = (units * cu + side(f"XR2_{k}", "drain", vref, vdd - vref)
                            + side(f"XZ2_{k}", "drain", 0.0, 0.0))
    nodes["P1"] = a["c1_units"] * cu + side("XR1", "drain", vref, vdd - vref) + side("XZ1", "drain", 0.0, 0.0)
    held = c3 + wiring + f_device
    nodes["PF_amplifying"] = cf * held / (cf + held) + pf_switches
    # node F swings by about half of VPW round VREF, which sets the reverse bias of XS3's junctions
    swing = [vref + v * cf / (c3 + cf) for v in (limits.lowest, limits.highest)]
    f_range = []
    for vf in (min(swing), max(swing)):
        n, p = g["XS3"].nmos, g["XS3"].pmos
        f_range.append(junction_capacitance(kit, n, point.process, "drain", vf)
                       + lookup(point, n, 0.0, 0.0, vref, clamp=True)["cgd"] * n.w
                       + (junction_capacitance(kit, p, point.process, "drain", vdd - vf)
                          + lookup(point, p, 0.0, 0.0, vdd - vref, clamp=True)["cgd"] * p.w if p else 0.0))
    extra = {"s_switches": s_switches, "x_switches": x_switches, "f_device": f_device, "wiring": wiring,
             "pf_switches": pf_switches, "unit": cu, "c3": c3, "cf": cf, "f_least": min(f_range),
             "f_most": max(f_range)}
    return nodes, extra


def settle_limit(design, group):
    """Longest time constant that leaves the node's full effect at VPW within its share of an LSB."""
    share = design.adder["settle_lsb" if group.name in FLOATING else "settle_lsb_driven"]
    return design.adder["phase"] / math.log(group.effect / share)


def time_constant(design, group, point, limits, nodes=None):
    nodes = nodes or node_capacitances(design, point, limits)[0]
    node = "PF_amplifying" if group.name == "XFP" else group.node
    g = group_conductance(design, group, point, limits)
    return nodes[node] / g if g > 0 else math.inf


# charge injection, leakage, noise and gains at one point

def step(vref, charge_units, unit, c3, cf, node_f):
    """VPW for a charge of charge_units units times VREF on the summing node; node_f is all of F's capacitance."""
    return charge_units * vref * unit * node_f / (c3 * cf)


def noise_gain_of(grounded, c3, cf, node_f):
    """Input offset to VPW, with grounded the capacitance from the summing node and X to fixed voltages."""
    return (node_f * (grounded + c3) / c3 - c3) / cf


def ktc_of(temp, node_sum, node_f, c3, cf):
    """Sigma at VPW of the charges sampled on SUM and F, whose covariance is kT times the capacitance matrix."""
    gain_sum, gain_f = node_f / (c3 * cf), 1 / cf
    kt = BOLTZMANN * (temp + KELVIN)
    return math.sqrt(kt * (gain_sum ** 2 * node_sum + gain_f ** 2 * node_f - 2 * gain_sum * gain_f * c3))


def gains(design, point, limits, nodes=None, extra=None):
    if nodes is None:
        nodes, extra = node_capacitances(design, point, limits)
    c3, cf, f = extra["c3"], extra["cf"], nodes["F"]
    return {"SUM": f / (c3 * cf), "F": 1 / cf}


def noise_gain(design, point, limits, nodes=None, extra=None):
    """Input offset to VPW for a bank in amplification, with the INN gates and the switches on X and SUM."""
    if nodes is None:
        nodes, extra = node_capacitances(design, point, limits)
    a = design.adder
    grounded = (a["c1_units"] + a["c2_units"]) * extra["unit"] + point.cx + extra["s_switches"] + extra["x_switches"]
    return noise_gain_of(grounded, extra["c3"], extra["cf"], nodes["F"])


def injection(design, point, limits, nodes=None, extra=None):
    """Charge left on SUM and F by the reset switches opening and XS1 closing, and its error at VPW.

    Each side of a switch takes the integral of its cgs over the gate swing, half the channel and the
    whole overlap. XS1 draws its whole channel from the summing node and the X node when it closes and
    gives half back to X when it opens, so it leaves the opposite of an equal XS2."""
    g, a = design.groups, design.adder
    vdd, vbias, vref = point.vdd, point.vbias, a["vref"]

    def opening(group, v):
        n = gate_charge(point, group.nmos, -v, vdd - v, v)
        p = gate_charge(point, group.pmos, v - vdd, v, vdd - v) if group.pmos else 0.0
        return -n + p

    parts = {"XS2": opening(g["XS2"], vbias), "XS1": -opening(g["XS1"], vbias), "XS3": opening(g["XS3"], vref)}
    gain = gains(design, point, limits, nodes, extra)
    errors = {"XS2": -gain["SUM"] * parts["XS2"], "XS1": -gain["SUM"] * parts["XS1"], "XS3": -gain["F"] * parts["XS3"]}
    return parts, errors


def leakage(design, point, limits, nodes=None, extra=None):
    """Droop at VPW over one amplification phase from the off switches on the floating SUM and F."""
    g, a = design.groups, design.adder
    vdd, vbias, vref = point.vdd, point.vbias, a["vref"]
    vds = float(point.corner.tables[NMOS].vds[0])

    def off(group, low, high):
        span = max(high - low, vds)
        return (off_current(point, group.nmos, -low, span, low)
                + off_current(point, group.pmos, high - vdd, span, vdd - high))

    summing = off(g["XS2"], vbias, vbias) + off(g["XS1"], vbias, vbias)
    if nodes is None:
        nodes, extra = node_capacitances(design, point, limits)
    share = extra["cf"] / nodes["F"]
    node_f = max(off(g["XS3"], min(vref, vref + v * share), max(vref, vref + v * share))
                 for v in (limits.lowest, limits.highest))
    gain = gains(design, point, limits, nodes, extra)
    phase = a["phase"]
    return {"SUM": summing, "F": node_f}, {"SUM": phase * gain["SUM"] * summing, "F": phase * gain["F"] * node_f}


def ktc(design, point, limits, nodes=None, extra=None):
    if nodes is None:
        nodes, extra = node_capacitances(design, point, limits)
    return ktc_of(point.temp, nodes["SUM"], nodes["F"], extra["c3"], extra["cf"])


def reset_network(design, point, limits, with_source):
    """Slowest time constant of the biasing bank's SUM, F and PF, optionally with the VBIAS node behind XS2."""
    nodes, extra = node_capacitances(design, point, limits)
    g = design.groups
    c3, cf = extra["c3"], extra["cf"]
    ground_s = nodes["SUM"] - c3
    ground_f = nodes["F"] - c3 - cf
    ground_pf = nodes["PF"] - cf
    g_s = group_conductance(design, g["XS2"], point, limits)
    g_f = group_conductance(design, g["XS3"], point, limits)
    g_pf = group_conductance(design, g["XFN"], point, limits)
    if min(g_s, g_f, g_pf) <= 0:
        return math.inf
    size = 4 if with_source else 3
    cap, con = np.zeros((size, size)), np.zeros((size, size))

    def between(matrix, i, j, value):
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value

    cap[0, 0] += ground_s
    cap[1, 1] += ground_f
    cap[2, 2] += ground_pf
    between(cap, 0, 1, c3)
    between(cap, 1, 2, cf)
    con[1, 1] += g_f
    con[2, 2] += g_pf
    if with_source:
        cap[3, 3] += point.c_inp
        between(con, 0, 3, g_s)
        con[3, 3] += 1 / point.r_vbias
    else:
        con[0, 0] += g_s
    rates = np.linalg.eigvals(np.linalg.solve(cap, con))
    return float(1 / min(rates.real))


# sizing

def injection_ratio(design, group, points, candidates):
    """PMOS to NMOS width that leaves the least charge, over all points, on the node the TG lets float."""
    unit_n = Size(NMOS, 1.0, design.adder["switch"]["l"])
    unit_p = Size(PMOS, 1.0, design.adder["switch"]["l"])
    charges = []
    for point in points:
        v = pass_voltage(design, group, point)
        charges.append((gate_charge(point, unit_n, -v, point.vdd - v, v),
                        gate_charge(point, unit_p, v - point.vdd, v, point.vdd - v)))
    best = None
    for ratio in candidates:
        worst = max(abs(n - ratio * p) for n, p in charges)
        if best is None or worst < best[1] - 1e-21:
            best = (ratio, worst)
    return best[0]


def size_group(design, group, points, limits):
    """Smallest NMOS on the width grid whose node settles at every point, by bisection, as a wider switch
    settles faster; w_max and None when even that does not."""
    switch = design.adder["switch"]
    limit = settle_limit(design, group)

    def settles(step):
        w = switch["w_min"] + step * WIDTH_GRID
        group.nmos = device(NMOS, w, switch)
        group.pmos = device(PMOS, w * group.ratio, switch) if group.ratio else None
        return all(time_constant(design, group, point, limits) <= limit for point in points)

    low, high = 0, int(round((switch["w_max"] - switch["w_min"]) / WIDTH_GRID))
    if not settles(high):
        return None
    if settles(low):
        return switch["w_min"]
    while high - low > 1:
        middle = (low + high) // 2
        if settles(middle):
            high = middle
        else:
            low = middle
    settles(high)
    return group.nmos.w


def widen_reset(design, points, limits):
    """Widen XS2, then XS3, until SUM and F, coupled through C3, settle together.

    XS2 goes first and as far as reset_widening times its own size, since a wider XS3 adds to node F's
    parasitic and its charge injection."""
    switch = design.adder["switch"]
    limit = settle_limit(design, design.groups["XS2"])

    def settles(group, w):
        group.nmos = device(NMOS, min(w, switch["w_max"]), switch)
        group.pmos = device(PMOS, group.nmos.w * group.ratio, switch) if group.ratio else None
        return all(reset_network(design, point, limits, False) <= limit for point in points)

    for group, reach in ((design.groups["XS2"], switch["reset_widening"]), (design.groups["XS3"], math.inf)):
        base = group.nmos.w
        top = min(base * reach, switch["w_max"])
        if settles(group, base):
            return
        if not settles(group, top):
            continue
        low, high = base, top
        while high - low > WIDTH_GRID / 2:
            middle = (low + high) / 2
            if settles(group, middle):
                high = middle
            else:
                low = middle
        settles(group, high)
        return


def size(adder, kit, points, limits):
    design = Design(adder, kit, groups_of(adder))
    switch = adder["switch"]
    candidates = [round(0.5 + 0.05 * i, 2) for i in range(71)]
    for group in design.groups.values():
        group.nmos = device(NMOS, switch["w_min"], switch)
        if group.name in ("XS1", "XS2", "XS3"):
            group.ratio = injection_ratio(design, group, points, candidates)
        elif group.name.startswith("XR"):
            group.ratio = switch["plate_pmos_ratio"]
        if group.ratio:
            group.pmos = device(PMOS, switch["w_min"] * group.ratio, switch)

    # parasitics of each switch load the others' nodes, so size until the widths stay put
    for _ in range(6):
        before = {name: (group.nmos.w, group.pmos.w if group.pmos else 0) for name, group in design.groups.items()}
        for group in design.groups.values():
            size_group(design, group, points, limits)

        widen_reset(design, points, limits)

        # XS1 takes XS2's size where X alone needs less, so that their charges cancel on SUM
        s1, s2 = design.groups["XS1"], design.groups["XS2"]
        if s1.nmos.w < s2.nmos.w:
            s1.nmos, s1.pmos = s2.nmos, s2.pmos
        after = {name: (group.nmos.w, group.pmos.w if group.pmos else 0) for name, group in design.groups.items()}
        if after == before:
            break
    else:
        raise SizingError("the switch widths do not settle in six passes")

    outside = {}
    for name, group in design.groups.items():
        if group.pmos is not None:
            outside[name] = sum(any(p is not None and not in_body_range(point, group.pmos, p[1])
                                    for _, p in on_cases(design, group, point, limits)) for point in points)
    for count, where in ((len(points), "every point"), (None, "some points")):
        names = sorted(name for name, found in outside.items() if found and (found == count or count is None))
        if names:
            design.notes.append(f"the PMOS of {', '.join(names)} pass a node whose VBS is past the tables' body "
                                f"range at {where}, where they are left out of the on-resistance")
        for name in names:
            outside.pop(name)
    return design


# transfer at the signoff corners

@dataclass
class Transfer:
    point: str
    lsb_low: float
    lsb_high: float
    kick: float
    noise_gain: float
    offset: dict
    ends: dict
    sigma: dict
    errors: dict
    reach: dict


def transfer(design, point, limits, figures):
    a = design.adder
    nodes, extra = node_capacitances(design, point, limits)
    cu, c3, cf = extra["unit"], extra["c3"], extra["cf"]
    gain_low = step(a["vref"], 1, cu, c3, cf, c3 + cf + extra["f_least"])
    gain_high = step(a["vref"], 1, cu, c3, cf, c3 + cf + extra["f_most"] + extra["wiring"])
    kick = nodes["PF_amplifying"] / a["load"]
    ng = noise_gain(design, point, limits, nodes, extra)

    switches = abs(sum(figures.injection.values())) + sum(figures.leakage.values())
    kt = ktc(design, point, limits, nodes, extra)
    ends, sigma, errors, reach, offsets = {}, {}, {}, {}, {}
    for name, units, target, vamp in (("lowest", a["c1_units"], limits.lowest, point.vdd + limits.lowest),
                                      ("highest", a["c2_units"], limits.highest, limits.highest)):
        offsets[name] = switches + figures.residue[name]
        offset = ng * (limits.amp_offset + abs(vamp - point.vdd / 2) / limits.amp_gain) + offsets[name]
        small = units * gain_low * (1 - kick)
        large = units * gain_high
        ideal = abs(target)
        ends[name] = (small, large, offset)
        reach[name] = small - offset - ideal
        errors[name] = max(abs(large - ideal), abs(small - ideal)) + offset
        capacitor = ideal * design.kit.cap_sigma / design.w * math.sqrt(
            1 / units + (cf / (c3 + cf)) ** 2 / a["c3_units"] + (c3 / (c3 + cf)) ** 2 / a["cf_units"])
        sigma[name] = math.sqrt((ng * limits.amp_sigma) ** 2 + kt ** 2 + capacitor ** 2)
    return Transfer(point.name, gain_low, gain_high, kick, ng, offsets, ends, sigma, errors, reach)


def area(adder, w):
    """Array area with a ring of dummies round a near-square grid of both banks' units, an estimate."""
    units = 2 * (adder["c1_units"] + adder["c2_units"] + adder["c3_units"] + adder["cf_units"])
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    pitch = w + adder["unit_margin"]
    return (rows + 2) * (columns + 2) * pitch ** 2


# the schematic

def netlist(design, generator, dummies):
    a, g = design.adder, design.groups
    logic = a["logic"]
    w_unit = design.w

    def mos(name, drain, gate, source, body, size):
        return f"{name} {drain} {gate} {source} {body} {size.model} w={size.w:g}u l={size.l:g}u ng={size.ng}"

    n_logic = Size(NMOS, logic["nmos"], logic["l"])
    p_logic = Size(PMOS, logic["pmos"], logic["l"])
    n_driver = Size(NMOS, logic["driver"], logic["l"])
    p_driver = Size(PMOS, logic["driver"], logic["l"])

    def cap(name, plus, minus):
        return f"{name} {plus} {minus} cap_cmim w={w_unit:g}u l={w_unit:g}u"

    ports = ["VDD", "VSS", "VREF", "VBIAS", "X", "VPW", "VLOW", "VGH", "BKA", "BKA_B", "BKB", "BKB_B",
             "SA", "MA0", "MA1", "MA2", "MA3", "SB", "MB0", "MB1", "MB2", "MB3",
             "GPA", "GPB", "GNA", "GNB"]
    lines = [f"* generated by {generator}: bbg_adder, two banks of C1, C2, C3 and CF, core switches, "
             "CF's bottom-plate switches in the isolated p-well",
             f".subckt {a['cell']} {' '.join(ports)}"]
    for b in BANKS:
        s, f, bk, bkb, dn, dp = f"SUM{b}", f"F{b}", f"BK{b}", f"BK{b}_B", f"DN{b}", f"DP{b}"
        sign = f"S{b}"
        lines += [f"* bank {b}: summing node {s}, node F {f}",
                  mos(f"XS1N{b}", s, bk, "X", "VSS", g["XS1"].nmos),
                  mos(f"XS1P{b}", s, bkb, "X", "VDD", g["XS1"].pmos),
                  mos(f"XS2N{b}", s, bkb, "VBIAS", "VSS", g["XS2"].nmos),
                  mos(f"XS2P{b}", s, bk, "VBIAS", "VDD", g["XS2"].pmos),
                  mos(f"XS3N{b}", f, bkb, "VREF", "VSS", g["XS3"].nmos),
                  mos(f"XS3P{b}", f, bk, "VREF", "VDD", g["XS3"].pmos),
                  f"* bank {b}: plate phase, two inverters after {bk}",
                  mos(f"XDN{b}N", dn, bk, "VSS", "VSS", n_logic),
                  mos(f"XDN{b}P", dn, bk, "VDD", "VDD", p_logic),
                  mos(f"XDP{b}N", dp, dn, "VSS", "VSS", n_logic),
                  mos(f"XDP{b}P", dp, dn, "VDD", "VDD", p_logic)]
        plates = [(f"2{b}{k}", f"M{b}{k}", dn, f"XR2_{k}", f"XZ2_{k}", f"bit {k} plate P2{b}{k}") for k in range(4)]
        plates.append((f"1{b}", sign, dp, "XR1", "XZ1", f"sign plate P1{b}"))
        for tag, bit, phase, r, z, what in plates:
            gate, middle, inverted, plate = f"G{tag}", f"G{tag}M", f"H{tag}", f"P{tag}"
            lines += [f"* bank {b}: {what} to VREF when {phase} and {bit} are high, else VSS",
                      mos(f"XG{tag}NA", middle, phase, "VSS", "VSS", n_logic),
                      mos(f"XG{tag}NB", gate, bit, middle, "VSS", n_logic),
                      mos(f"XG{tag}PA", gate, phase, "VDD", "VDD", p_logic),
                      mos(f"XG{tag}PB", gate, bit, "VDD", "VDD", p_logic),
                      mos(f"XH{tag}N", inverted, gate, "VSS", "VSS", n_logic),
                      mos(f"XH{tag}P", inverted, gate, "VDD", "VDD", p_logic),
                      mos(f"XR{tag}N", plate, inverted, "VREF", "VSS", g[r].nmos),
                      mos(f"XR{tag}P", plate, gate, "VREF", "VDD", g[r].pmos),
                      mos(f"XZ{tag}", plate, gate, "VSS", "VSS", g[z].nmos)]
        pf, gs, gm = f"PF{b}", f"GS{b}", f"GM{b}"
        lines += [f"* bank {b}: CF's bottom plate {pf}, to VPW while amplifying and to VSS while biasing, "
                  "in the isolated p-well",
                  mos(f"XFP{b}", pf, f"GP{b}", "VPW", "VLOW", g["XFP"].nmos),
                  mos(f"XFN{b}", pf, gs, "VSS", "VLOW", g["XFN"].nmos),
                  mos(f"XDU{b}", gm, dp, "VGH", "VDD", p_driver),
                  mos(f"XDL{b}", gs, "VSS", gm, "VDD", p_driver),
                  mos(f"XDD{b}", gs, f"GN{b}", "VLOW", "VLOW", n_driver),
                  f"* bank {b}: capacitors, PLUS on the top plate"]
        for k, units in enumerate(BITS):
            lines += [cap(f"XC2{b}{k}_{i}", s, f"P2{b}{k}") for i in range(units)]
        lines += [cap(f"XC1{b}_{i}", s, f"P1{b}") for i in range(a["c1_units"])]
        lines += [cap(f"XC3{b}_{i}", f, s) for i in range(a["c3_units"])]
        lines += [cap(f"XCF{b}_{i}", f, pf) for i in range(a["cf_units"])]
    if dummies:
        lines.append("* dummy units of the array, both plates on VSS")
        lines += [cap(f"XCD_{i}", "VSS", "VSS") for i in range(dummies)]
    lines.append(f".ends {a['cell']}")
    return "\n".join(lines) + "\n"


# figures of the design at every point, and what they miss

@dataclass
class Figures:
    nodes: dict
    extra: dict
    taus: dict
    charges: dict
    injection: dict
    currents: dict
    leakage: dict
    residue: dict
    ktc: float
    noise_gain: float
    vbias_tau: float
    reset_tau: float


def point_figures(design, point, limits):
    nodes, extra = node_capacitances(design, point, limits)
    taus = {name: time_constant(design, group, point, limits, nodes) for name, group in design.groups.items()}
    charges, errors = injection(design, point, limits, nodes, extra)
    currents, droop = leakage(design, point, limits, nodes, extra)
    lsb = design.adder["vref"] / 16
    phase = design.adder["phase"]
    residue = {}
    for end, moving in (("lowest", ("XR1", "XZ1")), ("highest", tuple(f"X{s}2_{k}" for s in "RZ" for k in range(4)))):
        names = ("XS1", "XS2", "XS3", "XFP", "XFN") + moving
        residue[end] = sum(design.groups[name].effect * lsb * math.exp(-phase / taus[name]) for name in names)
    return Figures(nodes, extra, taus, charges, errors, currents, droop, residue,
                   ktc(design, point, limits, nodes, extra), noise_gain(design, point, limits, nodes, extra),
                   reset_network(design, point, limits, True), reset_network(design, point, limits, False))


@dataclass
class Result:
    figures: dict
    transfers: dict
    margins: dict
    worst: dict
    misses: dict
    area: float


def worst_of(values):
    """Key and value of the largest value; ties keep the first."""
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def evaluate(design, points, limits):
    a = design.adder
    figures = {point.name: point_figures(design, point, limits) for point in points}
    margins, worst, misses = {}, {}, {}

    for name, group in design.groups.items():
        point, tau = worst_of({p: f.taus[name] for p, f in figures.items()})
        margins[name] = settle_limit(design, group) / tau
        worst[name] = point
        if margins[name] < 1:
            misses[name] = (f"{name} settles its node with tau = {tau * 1e9:.3g} ns at {point} against "
                            f"{settle_limit(design, group) * 1e9:.3g} ns")

    limit = settle_limit(design, design.groups["XS2"])
    for key, attribute, what in (("vbias", "vbias_tau", "the summing node's reset through XS2 and VBIAS"),
                                 ("reset_network", "reset_tau", "the biasing bank's SUM, F and PF together")):
        point, tau = worst_of({p: getattr(f, attribute) for p, f in figures.items()})
        margins[key], worst[key] = limit / tau, point
        if tau > limit:
            misses[key] = f"{what} has tau = {tau * 1e9:.3g} ns at {point} against {limit * 1e9:.3g} ns"

    point, droop = worst_of({p: sum(f.leakage.values()) for p, f in figures.items()})
    margins["leakage"], worst["leakage"] = a["leakage"] / droop if droop else math.inf, point
    if droop > a["leakage"]:
        misses["leakage"] = f"droop of {droop * 1e3:.3g} mV at VPW at {point} against {a['leakage'] * 1e3:g} mV"

    point, charge = worst_of({p: abs(sum(f.injection.values())) for p, f in figures.items()})
    margins["injection"], worst["injection"] = a["injection"] / charge if charge else math.inf, point
    if charge > a["injection"]:
        misses["injection"] = (f"charge injection moves VPW by {charge * 1e3:.3g} mV at {point} against "
                               f"{a['injection'] * 1e3:g} mV")

    point, share = worst_of({p: (f.extra["f_device"] + f.extra["wiring"]) / (f.extra["c3"] + f.extra["cf"])
                             for p, f in figures.items()})
    margins["cp_f"], worst["cp_f"] = a["cp_f_share"] / share, point
    if share > a["cp_f_share"]:
        device_share = share - a["cp_f_wiring"]
        misses["cp_f"] = (f"node F's parasitic is {share * 100:.2f} % of C3 + CF at {point}, XS3 alone "
                          f"{device_share * 100:.2f} %, against {a['cp_f_share'] * 100:g} %")

    transfers = {}
    for point in points:
        if point.signoff:
            transfers[point.name] = transfer(design, point, limits, figures[point.name])
    reach = {f"{name} {end}": t.reach[end] for name, t in transfers.items() for end in t.reach}
    key, value = worst_of({k: -v for k, v in reach.items()})
    margins["span"], worst["span"] = -value, key
    if value > 0:
        misses["span"] = f"VPW falls {value * 1e3:.3g} mV short of its end at {key}"
    errors = {f"{name} {end}": t.errors[end] for name, t in transfers.items() for end in t.errors}
    key, value = worst_of(errors)
    margins["error"], worst["error"] = limits.error / value, key
    if value > limits.error:
        misses["error"] = f"output error of {value * 1e3:.3g} mV at {key} against {limits.error * 1e3:g} mV"
    mc = {f"{name} {end}": t.errors[end] + 3 * t.sigma[end] for name, t in transfers.items()
          if name in limits.mc_corners for end in t.errors}
    if not mc:
        raise SizingError(f"no corner of the Monte Carlo rows ({', '.join(limits.mc_corners)}) is a signoff corner")
    key, value = worst_of(mc)
    margins["error_mc"], worst["error_mc"] = limits.error_mc / value, key
    if value > limits.error_mc:
        misses["error_mc"] = (f"output error with 3 sigma of {value * 1e3:.3g} mV at {key} against "
                              f"{limits.error_mc * 1e3:g} mV")

    array = area(a, design.w)
    margins["area"] = a["area_max"] / array
    if array > a["area_max"]:
        misses["area"] = f"the array with a ring of dummies takes about {array:.0f} um2 against {a['area_max']:g} um2"
    return Result(figures, transfers, margins, worst, misses, array)


def misses_listed(misses, listed, path):
    """Each miss must have its open item, and each open item of the sizer must name a miss."""
    keys = {PREFIX + name for name in misses}
    ours = {key for key in listed if key.startswith(PREFIX)}
    unlisted = sorted(keys - ours)
    if unlisted:
        raise SizingError(f"missed and not listed in {path}: {', '.join(unlisted)}")
    stale = sorted(ours - keys)
    if stale:
        raise SizingError(f"{path} lists {', '.join(stale)}, which the sizes meet")


# report

def gate_loads(design, point):
    """Gate capacitance that each bank phase drives in the adder, switches on."""
    g, a = design.groups, design.adder
    vdd, vbias, vref = point.vdd, point.vbias, a["vref"]
    logic = a["logic"]
    n_logic, p_logic = Size(NMOS, logic["nmos"], logic["l"]), Size(PMOS, logic["pmos"], logic["l"])
    true = (gate_capacitance(point, g["XS1"].nmos, vdd - vbias, vbias)
            + gate_capacitance(point, g["XS2"].pmos, vbias, vdd - vbias)
            + gate_capacitance(point, g["XS3"].pmos, vref, vdd - vref)
            + gate_capacitance(point, n_logic, vdd, 0.0) + gate_capacitance(point, p_logic, vdd, 0.0))
    complement = (gate_capacitance(point, g["XS1"].pmos, vbias, vdd - vbias)
                  + gate_capacitance(point, g["XS2"].nmos, vdd - vbias, vbias)
                  + gate_capacitance(point, g["XS3"].nmos, vdd - vref, vref))
    return true, complement


def table(header, rows):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    line = lambda row: "  ".join(str(cell).rjust(width) if i else str(cell).ljust(width)
                                 for i, (cell, width) in enumerate(zip(row, widths)))
    return "\n".join([line(header)] + [line(row) for row in rows])


def describe(size):
    return "-" if size is None else f"{size.w:g}/{size.l:g} x{size.ng}"


def report(design, points, limits, result):
    a, kit = design.adder, design.kit
    fig = result.figures
    print(f"unit {design.w:g} x {design.w:g} um: " + ", ".join(
        f"{unit_capacitance(kit, design.w, cap) * 1e15:.2f} fF {cap}" for cap in ("typ", "bcs", "wcs")))
    print(f"units per bank: C1 {a['c1_units']}, C2 {a['c2_units']} ({'+'.join(str(b) for b in reversed(BITS))}), "
          f"C3 {a['c3_units']}, CF {a['cf_units']}; designed gain "
          f"{16 * (1 / a['c3_units'] + 1 / a['cf_units']) - 1:+.2%} without node F's parasitic")
    print(table(("point", "VBIAS V", "R VBIAS kOhm", "Cx fF"),
                [(point.name, f"{point.vbias:.3f}", f"{point.r_vbias / 1e3:.1f}", f"{point.cx * 1e15:.1f}")
                 for point in points]))
    tt = next(point for point in points if point.signoff)
    extra = fig[tt.name].extra
    budget = a["cp_f_share"] * (extra["c3"] + extra["cf"])
    print(f"Cp_F budget at {tt.name}: {budget * 1e15:.2f} fF ({a['cp_f_share']:.1%} of C3 + CF), of which the "
          f"wiring {extra['wiring'] * 1e15:.2f} fF; XS3 puts {extra['f_device'] * 1e15:.2f} fF on F")
    rows = []
    for name, t in result.transfers.items():
        f = fig[name]
        rows.append((name, f"{t.lsb_low * 1e3:.3f}", f"{t.lsb_high * 1e3:.3f}", f"{t.noise_gain:.3f}",
                     f"{t.kick:.2%}", f"{f.ktc * 3e3:.3f}",
                     f"{t.offset['lowest'] * 1e3:.2f}, {t.offset['highest'] * 1e3:.2f}",
                     f"{-t.ends['lowest'][1]:.4f} to {-t.ends['lowest'][0]:.4f}",
                     f"{t.ends['highest'][0]:.4f} to {t.ends['highest'][1]:.4f}",
                     f"{t.errors['lowest'] * 1e3:.2f}", f"{t.errors['highest'] * 1e3:.2f}",
                     f"{3 * t.sigma['lowest'] * 1e3:.2f}"))
    print(table(("corner", "LSB mV", "with wiring", "noise gain", "kick", "kT/C 3s mV", "switches mV",
                 "code -16 V", "code +15 V", "error -16 mV", "error +15 mV", "random 3s mV"), rows))

    rows = []
    reach = result.margins["span"]
    rows = [("span, beyond the end", f"{reach * 1e3:+.2f}", "0", f"{reach * 1e3:+.2f} mV", result.worst["span"])]
    for key, limit in (("error", limits.error), ("error_mc", limits.error_mc)):
        margin = result.margins[key]
        rows.append((key, f"{limit / margin * 1e3:.2f}", f"{limit * 1e3:g}", f"{margin:.3f}", result.worst[key]))
    print(table(("row", "worst mV", "limit mV", "margin", "worst at"), rows))

    rows = []
    for name, group in design.groups.items():
        point = next(p for p in points if p.name == result.worst[name])
        g = group_conductance(design, group, point, limits)
        node = "PF_amplifying" if name == "XFP" else group.node
        rows.append((name, describe(group.nmos), describe(group.pmos), group.node,
                     f"{fig[point.name].nodes[node] * 1e15:.1f}", f"{1e-3 / g:.1f}" if g else "inf",
                     f"{fig[point.name].taus[name] * 1e9:.2f}", f"{settle_limit(design, group) * 1e9:.2f}",
                     f"{result.margins[name]:.2f}", point.name))
    print(table(("switch", "nmos w/l xng", "pmos w/l xng", "node", "C fF", "R kOhm", "tau ns", "limit ns",
                 "margin", "worst at"), rows))

    rows = []
    for key, what in (("vbias", "SUM through XS2 and VBIAS"), ("reset_network", "SUM, F and PF of a biasing bank")):
        tau = getattr(fig[result.worst[key]], "vbias_tau" if key == "vbias" else "reset_tau")
        rows.append((key, what, f"{tau * 1e9:.1f}", f"{settle_limit(design, design.groups['XS2']) * 1e9:.1f}",
                     f"{result.margins[key]:.2f}", result.worst[key]))
    print(table(("network", "nodes", "tau ns", "limit ns", "margin", "worst at"), rows))

    rows = []
    for key in ("leakage", "injection"):
        f = fig[result.worst[key]]
        if key == "leakage":
            parts = f"SUM {f.leakage['SUM'] * 1e3:.3g} mV ({f.currents['SUM'] * 1e12:.3g} pA), " \
                    f"F {f.leakage['F'] * 1e3:.3g} mV ({f.currents['F'] * 1e12:.3g} pA)"
            value = sum(f.leakage.values())
        else:
            parts = ", ".join(f"{name} {f.injection[name] * 1e3:+.3g} mV ({f.charges[name] * 1e15:+.3g} fC)"
                              for name in ("XS2", "XS1", "XS3"))
            value = abs(sum(f.injection.values()))
        rows.append((key, f"{value * 1e3:.3g}", f"{a[key] * 1e3:g}", f"{result.margins[key]:.2f}",
                     result.worst[key], parts))
    print(table(("floating nodes", "at VPW mV", "budget mV", "margin", "worst at", "parts"), rows))
    print("PMOS to NMOS ratio of the reset TGs for the least injected charge: " + ", ".join(
        f"{name} {design.groups[name].ratio:g}" for name in ("XS1", "XS2", "XS3")))

    point = next(p for p in points if p.name == result.worst["XFP"])
    pole = 1 / (2 * math.pi * fig[point.name].taus["XFP"])
    print(f"XFP with CF's series capacitance puts a pole at {pole / 1e6:.2f} MHz in the loop at {point.name}")
    true, complement = gate_loads(design, tt)
    print(f"gate load of one bank on BKb {true * 1e15:.1f} fF and on BKb_B {complement * 1e15:.1f} fF at {tt.name}")
    print(f"array with a ring of dummies about {result.area:.0f} um2 (limit {a['area_max']:g} um2), "
          f"pitch {design.w + a['unit_margin']:g} um; dummy units in the schematic: {dummy_count(None)}")
    rows = []
    for w in sorted({round(3.0 + 0.5 * i, 2) for i in range(7)} | {design.w}):
        trial = Design({**a, "unit_w": w}, kit, design.groups)
        f = point_figures(trial, tt, limits)
        rows.append((f"{w:g}", f"{unit_capacitance(kit, w) * 1e15:.1f}", f"{f.noise_gain:.3f}",
                     f"{3 * f.noise_gain * limits.amp_sigma * 1e3:.2f}", f"{3 * f.ktc * 1e3:.3f}",
                     f"{area(a, w):.0f}"))
    print(table(("unit w um", "Cu fF", "noise gain", "offset 3s mV", "kT/C 3s mV", "array um2"), rows))
    for note in design.notes:
        print(note)
    for name, text in result.misses.items():
        print(f"not met: {PREFIX}{name}: {text}")


def run(args):
    generator = f"jinzu size adder --spec {args.spec}"
    try:
        adder = read_spec(args.spec)
        amp = size_amp.read_spec(args.spec)
        limits = read_limits(adder["rows"])
        kit = read_kit()
        folder = args.tables or adder["tables"]
        points = make_points(limits, folder, amp, amp_sizes(amp))
        design = size(adder, kit, points, limits)
        result = evaluate(design, points, limits)
        counts = {key: adder[key] for key in ("c1_units", "c2_units", "c3_units", "cf_units")}
        text = netlist(design, generator, dummy_count(counts))
    except SizingError as error:
        print(f"jinzu size adder: {error}", file=sys.stderr)
        return 1

    report(design, points, limits, result)
    try:
        misses_listed(result.misses, set(pending.read(args.pending)), args.pending)
    except (SizingError, pending.PendingError) as error:
        print(f"jinzu size adder: {error}", file=sys.stderr)
        return 1
    try:
        print(write_schematic(Path("design") / f"{adder['cell']}.spice", text, args.check))
    except SizingError as error:
        print(f"jinzu size adder: {error}", file=sys.stderr)
        return 1
    return 0


def write_schematic(path, text, check):
    old = path.read_text() if path.is_file() else None
    if check:
        if old != text:
            raise SizingError(f"{path} differs from the generated schematic; run it without --check")
        return f"{path} checked"
    if old != text:
        path.write_text(text)
    return f"{path} {'written' if old != text else 'unchanged'}"

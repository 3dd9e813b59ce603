import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jinzu.layout import kit, pair, schematic
from jinzu.layout.route import Tracks, write_cell

CELL = "bbg_amp"
GAP = 0.60
PMOS_GAP = 0.70
RISER_GAP = 0.55

# sizes, nets and ports come from the schematic, the pairs from the sizing file
netlist = globals().get("netlist") or os.path.join(ROOT, "design", f"{CELL}.spice")
ports, devices = schematic.read(netlist, CELL)
spec = os.path.join(ROOT, "specs", "bbg.toml")
requests = {name: pair.request_from_spec(spec, CELL, name) for name in ("input", "load")}

# row order, left to right, with each device's drain and gate level
nmos_row = ["XMS", "XM6", "XMR2", "XMI2", "XMR3", "XMN"]
pmos_row = ["XM5", "XMR1", "XMI1", "XMP"]
levels_of = {
    "XMS": ("nmos_drain", "nmos_gate"), "XM6": ("nmos_drain", "channel_low"), "XMR2": ("nmos_drain", "channel_high"), "XMI2": ("nmos_drain", None),
    "XMR3": ("nmos_drain", "channel_high"), "XMN": ("nmos_drain", "channel_low"),
    "XM5": ("pmos_drain", "pmos_gate"), "XMR1": ("pmos_drain", "pmos_gate"), "XMI1": ("pmos_drain_2", "pmos_gate"), "XMP": ("pmos_drain_2", "pmos_gate"),
}


def check_pair(request):
    for letter, names, drain, gate in (("A", request.instances_a, request.drain_a, request.gate_a),
                                       ("B", request.instances_b, request.drain_b, request.gate_b)):
        for name in names:
            device = devices.get(name)
            if device is None:
                raise RuntimeError(f"pair {request.name}: {name} is not in the schematic")
            wanted = (device.model, kit.um(device.w), kit.um(device.l), device.ng,
                      device.drain, device.gate, device.source, device.body)
            drawn = (request.device, kit.um(request.w), kit.um(request.l), 1,
                     drain, gate, request.source, request.body_net)
            if wanted != drawn:
                raise RuntimeError(f"pair {request.name} unit {letter} draws {drawn}, the schematic has {name} {wanted}")


def activ_width(name):
    device = devices[name]
    probe = kit.device_cell(layout, device.model, device.w, device.l, device.ng)
    return kit.activ_box(probe).width()


def finger(name):
    device = devices[name]
    return kit.um(device.w) / device.ng


def rail(placed_pair, trans, net, pick=min):
    boxes = [box.transformed(trans) for box in placed_pair.terminals[net]]
    return pick(boxes, key=lambda box: box.center().y)


for request in requests.values():
    check_pair(request)

layout = kit.new_layout()
top = layout.create_cell(CELL)

# input pair with its source rail on y = 0, load pair mirrored with its source rail on top
inner = pair.place_pair(layout, requests["input"])
outer = pair.place_pair(layout, requests["load"])
source_in = rail(inner, db.DTrans(), requests["input"].source)
inner_box = inner.cell.dbbox()
inner_trans = db.DTrans(-inner_box.left, -source_in.center().y)
top.insert(db.DCellInstArray(inner.cell.cell_index(), inner_trans))

input_gate_y = rail(inner, inner_trans, requests["input"].gate_b).center().y
levels = {
    "vss": 0.0,
    "nmos_drain": rail(inner, inner_trans, requests["input"].drain_b).center().y,
    "nmos_drain_2": rail(inner, inner_trans, requests["input"].drain_a).center().y,
    "input_gate": rail(inner, inner_trans, requests["input"].gate_a).center().y,
    "nmos_gate": input_gate_y,
    "channel_low": input_gate_y + kit.TRACK_PITCH,
    "channel_high": input_gate_y + 2 * kit.TRACK_PITCH,
}

# the load pair sits as low as its well and the channel allow
mirror = db.DTrans(0, True, 0.0, 0.0)
outer_box = outer.cell.dbbox().transformed(mirror)
gate_rail = rail(outer, mirror, requests["load"].gate_a).center().y
tie_top = inner.ring.transformed(inner_trans).top
lift = max(tie_top + kit.NWELL_OVER_TAP - outer_box.bottom,
           levels["channel_high"] + kit.TRACK_PITCH + 0.2 - gate_rail)
lift = kit.snap_up(lift)
pmos_xm5 = 0.5
outer_left = pmos_xm5 + activ_width("XM5") + 0.5
outer_trans = db.DTrans(0, True, outer_left - outer_box.left, lift)
top.insert(db.DCellInstArray(outer.cell.cell_index(), outer_trans))
levels["pmos_gate"] = rail(outer, outer_trans, requests["load"].gate_a).center().y
levels["pmos_drain_2"] = rail(outer, outer_trans, requests["load"].drain_a, pick=max).center().y
levels["pmos_drain"] = rail(outer, outer_trans, requests["load"].drain_b).center().y
levels["vdd"] = rail(outer, outer_trans, requests["load"].source).center().y
tracks = Tracks(top, levels)

for placed_pair, trans, request in ((inner, inner_trans, requests["input"]), (outer, outer_trans, requests["load"])):
    for net, boxes in placed_pair.terminals.items():
        for box in boxes:
            box = box.transformed(trans)
            level = next(name for name, y in levels.items() if abs(y - box.center().y) < 1e-6)
            tracks.reach(level, net, box.left, box.right, pad=0.0)
    for net, x, low, high in placed_pair.risers:
        ends = [trans * db.DPoint(x, low), trans * db.DPoint(x, high)]
        tracks.keep_out(net, ends[0].x, min(p.y for p in ends), max(p.y for p in ends))

# nmos row: gates up to c1, strips down; pmos row mirrored below the well tie
nmos_top = levels["nmos_gate"] - 0.35
pmos_bottom = levels["pmos_gate"] + 0.35
placed = {}
x = inner_box.width() + 0.5
for name in nmos_row:
    device = devices[name]
    placed[name] = kit.Mos(top, device.model, device.w, device.l, device.ng, x=x, y=nmos_top - finger(name))
    x = placed[name].activ.right + (2 * RISER_GAP + kit.TRACK_PITCH if name == "XMI2" else GAP)

for name, mos in placed.items():
    if mos.activ.bottom < levels["nmos_drain"] + 0.35:
        raise RuntimeError(f"{name} is {finger(name)} um wide a finger, too wide for the nmos row")

pmos_x = {
    "XM5": pmos_xm5,
    "XMI1": placed["XMI2"].activ.left,
    "XMP": placed["XMR3"].activ.left,
}
pmos_x["XMR1"] = pmos_x["XMI1"] - PMOS_GAP - activ_width("XMR1")
for name in pmos_row:
    device = devices[name]
    placed[name] = kit.Mos(top, device.model, device.w, device.l, device.ng, x=pmos_x[name], y=pmos_bottom, flip=True)

for name in pmos_row:
    if placed[name].activ.top > levels["pmos_drain_2"] - 0.35:
        raise RuntimeError(f"{name} is {finger(name)} um wide a finger, too wide for the pmos row")

# ties and well
nmos_left = placed[nmos_row[0]].activ.left
nmos_right = max(placed[n].activ.right for n in nmos_row)
tap_low = inner.ring.transformed(inner_trans).bottom + kit.TAP_WIDTH / 2
tap_high = outer.ring.transformed(outer_trans).top - kit.TAP_WIDTH / 2
half = kit.TAP_WIDTH / 2
kit.tap(top, "ptap", nmos_left, tap_low - half, nmos_right, tap_low + half)
pmos_groups = [["XM5"], ["XMR1", "XMI1", "XMP"]]
for group in pmos_groups:
    left = min(placed[n].activ.left for n in group)
    right = max(placed[n].activ.right for n in group)
    kit.tap(top, "ntap", left, tap_high - half, right, tap_high + half)
    tracks.reach("vdd", "VDD", left, right)
tracks.reach("vss", "VSS", nmos_left, nmos_right)
pmos_left = min(placed[n].activ.left for n in pmos_row)
pmos_right = max(placed[n].activ.right for n in pmos_row)
kit.rect(top, kit.NWELL, pmos_left - kit.NWELL_OVER_PACTIV, pmos_bottom - kit.NWELL_OVER_PACTIV,
         pmos_right + kit.NWELL_OVER_PACTIV, tap_high + half + kit.NWELL_OVER_TAP)

# device terminals
for name, mos in placed.items():
    device = devices[name]
    nmos = name in nmos_row
    rail_level, tap_y = ("vss", tap_low) if nmos else ("vdd", tap_high)
    supply = "VSS" if nmos else "VDD"
    if device.source != supply or device.body != supply:
        raise RuntimeError(f"{name}: source {device.source} and body {device.body} are not {supply}")
    drain_level, gate_level = levels_of[name]
    mos.strap_gates()
    for index in mos.sources():
        tracks.tie(mos, index, rail_level, supply, tap_y)
    for index in mos.drains():
        tracks.strip(mos, index, drain_level, device.drain)
    if gate_level is not None:
        bar = mos.gate_bar
        x = bar.center().x if bar.width() < 1.0 else bar.left + 0.5
        tracks.gate(mos, gate_level, device.gate, x=kit.snap(x))

# inverter input: the nmos gate bar straight up to the pmos gate bar
if devices["XMI2"].gate != devices["XMI1"].gate:
    raise RuntimeError("XMI1 and XMI2 no longer share a gate")
x = placed["XMI2"].gate_bar.center().x
kit.rect(top, kit.METAL1, x - kit.STRIP / 2, placed["XMI2"].gate_bar.top - 0.05,
         x + kit.STRIP / 2, placed["XMI1"].gate_bar.bottom + 0.05)

# risers
pair_gaps = [unit.activ.right + pair.UNIT_GAP / 2 for _, unit in inner.units[:-1]]
pair_gaps = [kit.snap(inner_trans.disp.x + g) for g in pair_gaps]
outer_span = outer_box.transformed(db.DTrans(outer_trans.disp.x, 0.0))
free = [g for g in pair_gaps if outer_span.left + 1.0 < g < outer_span.right - 1.0]
tracks.riser(requests["input"].drain_a, free[0], ["nmos_drain_2", "pmos_gate"])
tracks.riser(requests["input"].drain_b, free[-1], ["nmos_drain", "pmos_drain"])

xm5 = placed["XM5"]
tracks.riser(devices["XM5"].drain, kit.snap((xm5.strip_x(0) + xm5.strip_x(1)) / 2), ["pmos_drain", "channel_low"])
tracks.riser(devices["XMS"].drain, kit.snap(placed["XMS"].activ.right + GAP / 2), ["nmos_drain", "channel_low"])

x_rst = kit.snap(placed["XMI2"].activ.right + RISER_GAP)
tracks.riser(devices["XMI2"].drain, x_rst, ["nmos_drain", "channel_high", "pmos_drain_2"])
tracks.riser(devices["XMR1"].drain, x_rst + kit.TRACK_PITCH, ["pmos_drain", "pmos_gate"])

xmn = placed["XMN"]
for index in range(0, len(xmn.gates), 2):
    tracks.riser(devices["XMN"].drain, kit.snap(xmn.gates[index].center().x), ["nmos_drain", "pmos_drain_2"])
tracks.draw()

# ports
wires = {
    "VSS": tracks.segment("vss", "VSS"),
    "VDD": tracks.segment("vdd", "VDD"),
    requests["input"].gate_a: rail(inner, inner_trans, requests["input"].gate_a),
    requests["input"].gate_b: rail(inner, inner_trans, requests["input"].gate_b),
    devices["XMN"].drain: tracks.segment("nmos_drain", devices["XMN"].drain),
    devices["XMR1"].drain: tracks.segment("pmos_drain", devices["XMR1"].drain),
    devices["XMR1"].gate: tracks.segment("pmos_gate", devices["XMR1"].gate),
}
output = globals().get("output") or os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
write_cell(layout, top, wires, ports, output)

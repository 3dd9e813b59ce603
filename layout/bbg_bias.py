import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jinzu.layout import kit, schematic
from jinzu.layout.route import Tracks, write_cell

CELL = "bbg_bias"
GAP = 0.40

# sizes, nets and ports come from the schematic
netlist = globals().get("netlist") or os.path.join(ROOT, "design", f"{CELL}.spice")
ports, devices = schematic.read(netlist, CELL)
nmos_row = ["XMB1", "XMB2", "XMB5"]
pmos_above = {"XMB3": "XMB2", "XMB4": "XMB5"}

layout = kit.new_layout()
top = layout.create_cell(CELL)


def size(name):
    device = devices[name]
    return kit.um(device.w) / device.ng, kit.um(device.l)


# vertical plan, bottom to top
levels = {"vss": 0.0, "nmos_drain": 0.60}
nmos_top = kit.snap(levels["nmos_drain"] + 0.35 + max(size(n)[0] for n in nmos_row))
levels["nmos_gate"] = nmos_top + 0.35
levels["pmos_gate"] = levels["nmos_gate"] + kit.TRACK_PITCH
pmos_bottom = levels["pmos_gate"] + 0.35
pmos_top = pmos_bottom + max(size(n)[0] for n in pmos_above)
levels["pmos_drain"] = pmos_top + 0.60
levels["vdd"] = levels["pmos_drain"] + 0.60
tracks = Tracks(top, levels)

# devices
placed = {}
x = 0.0
for name in nmos_row:
    device = devices[name]
    width = size(name)[0]
    placed[name] = kit.Mos(top, device.model, device.w, device.l, device.ng, x=x, y=nmos_top - width)
    x = placed[name].activ.right + GAP
for name, below in pmos_above.items():
    device = devices[name]
    probe = kit.device_cell(layout, device.model, device.w, device.l, device.ng)
    activ_width = kit.activ_box(probe).width()
    centre = placed[below].activ.center().x
    placed[name] = kit.Mos(top, device.model, device.w, device.l, device.ng,
                           x=kit.snap(centre - activ_width / 2), y=pmos_bottom, flip=True)

# ties
nmos_left = min(placed[n].activ.left for n in nmos_row)
nmos_right = max(placed[n].activ.right for n in nmos_row)
pmos_left = min(placed[n].activ.left for n in pmos_above)
pmos_right = max(placed[n].activ.right for n in pmos_above)
half = kit.TAP_WIDTH / 2
kit.tap(top, "ptap", nmos_left, levels["vss"] - half, nmos_right, levels["vss"] + half)
kit.tap(top, "ntap", pmos_left, levels["vdd"] - half, pmos_right, levels["vdd"] + half)
tracks.reach("vss", "VSS", nmos_left, nmos_right)
tracks.reach("vdd", "VDD", pmos_left, pmos_right)
well = (pmos_left - kit.NWELL_OVER_PACTIV, pmos_bottom - kit.NWELL_OVER_PACTIV,
        pmos_right + kit.NWELL_OVER_PACTIV, levels["vdd"] + half + kit.NWELL_OVER_TAP)
kit.rect(top, kit.NWELL, *well)

# terminals
for name, mos in placed.items():
    device = devices[name]
    side, supply = ("nmos", "VSS") if name in nmos_row else ("pmos", "VDD")
    if device.source != supply or device.body != supply:
        raise RuntimeError(f"{name}: source {device.source} and body {device.body} are not {supply}")
    mos.strap_gates()
    for index in mos.sources():
        tracks.strip(mos, index, supply.lower(), supply)
    for index in mos.drains():
        tracks.strip(mos, index, f"{side}_drain", device.drain)
    tracks.gate(mos, f"{side}_gate", device.gate, x=kit.snap(mos.gate_bar.left + 0.5))

# risers: each net from the drain below to the gates and drains above
tracks.riser(devices["XMB1"].drain, kit.snap(placed["XMB1"].activ.center().x), ["nmos_drain", "nmos_gate"])
tracks.riser(devices["XMB2"].drain, kit.snap(placed["XMB2"].activ.center().x), ["nmos_drain", "pmos_gate", "pmos_drain"])
tracks.riser(devices["XMB5"].drain, kit.snap(placed["XMB5"].activ.center().x), ["nmos_drain", "nmos_gate", "pmos_drain"])
tracks.draw()

# ports
wires = {
    "VSS": tracks.segment("vss", "VSS"),
    "VDD": tracks.segment("vdd", "VDD"),
    devices["XMB1"].drain: tracks.segment("nmos_drain", devices["XMB1"].drain),
    devices["XMB5"].drain: tracks.segment("nmos_drain", devices["XMB5"].drain),
}
output = globals().get("output") or os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
write_cell(layout, top, wires, ports, output)

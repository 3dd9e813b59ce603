import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jinzu.layout import channel, kit, schematic
from jinzu.layout.gates import Frame, Library
from jinzu.layout.route import write_cell

CELL = "bbg_clkgen"
ROWS = int(globals().get("rows") or 3)

# gates and their sizes come from the schematic, flattened to the leaf gates
netlist = globals().get("netlist") or os.path.join(ROOT, "design", f"{CELL}.spice")
ports, gates = schematic.flatten(netlist, CELL)

layout = kit.new_layout()
top = layout.create_cell(CELL)
frame = Frame.fit(gates)
library = Library(layout, CELL, frame)

rows = channel.place(channel.arrange(gates, library, ROWS, ports), library, ROWS)
plan = channel.plan(rows, ports)
tracks, straps = channel.draw(top, plan, frame)
print(f"{CELL}: {len(gates)} gates in {len(rows)} rows of {rows[0].columns} columns, "
      f"tracks per channel {plan.counts}, {sum(map(len, plan.climbs.values()))} climbs between rows")

output = globals().get("output") or os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
write_cell(layout, top, channel.wires(plan, tracks, straps, ports), ports, output)

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from jinzu.layout import kit, pair

# klayout -rd request=JSON -rd output=GDS
fields = json.loads(globals()["request"])
output = globals()["output"]

layout = kit.new_layout()
placed = pair.place_pair(layout, pair.PairRequest(**fields["pair"]))
if fields.get("labels", True):
    pair.label_terminals(placed)
os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
box = placed.cell.dbbox()
print(f"{placed.request.cell_name}: {len(placed.units)} units at {placed.pitch:.3f} um pitch, "
      f"{box.width():.2f} x {box.height():.2f} um, written to {output}")

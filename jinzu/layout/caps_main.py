import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from jinzu.layout import caps, kit

# klayout -rd request=JSON -rd output=GDS
fields = json.loads(globals()["request"])
output = globals()["output"]

request = caps.CapRequest(counts=caps.parse_counts(fields["counts"]), unit=fields["unit"], w=fields["w"], l=fields["l"],
                          banks=tuple(fields["banks"]), cell=fields["cell"], name=fields["name"])
layout = kit.new_layout()
placed = caps.place_caps(layout, request, labels=fields.get("labels", True))
for index in [cell.cell_index() for cell in layout.top_cells() if cell.cell_index() != placed.cell.cell_index()]:
    layout.prune_cell(index, -1)
os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
plan, box = placed.plan, placed.bbox
active = sum(1 for unit in placed.units.values() if unit.capacitor != "dummy")
print(f"{placed.cell.name}: {request.counts.text()} in {plan.columns} x {len(plan.rows)} slots, {active} units and "
      f"{plan.dummies} dummies ({plan.spares} spare slots) at {placed.pitch[0]:.2f} x {placed.pitch[1]:.2f} um, "
      f"{box.width():.2f} x {box.height():.2f} um = {box.area():.1f} um2, written to {output}")

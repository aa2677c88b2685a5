import os
from pathlib import Path

import pya

view = pya.CellView.active()
layout = view.layout()
top = view.cell
die = top.bbox()

# The kit fills only inside the holes of EdgeSeal, which a block has none of, so a frame
# around the die stands in for the seal ring while the fill runs and is removed afterwards.
seal = layout.layer(39, 0)
if not top.shapes(seal).is_empty():
    raise SystemExit("the block already holds EdgeSeal shapes")
frame = pya.Polygon(die.enlarged(pya.Point(1000, 1000)))
frame.insert_hole(die)
top.shapes(seal).insert(frame)

macros = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "macros"
for area in ("ActGatP", "Metal", "TopMetal"):
    pya.Macro(str(macros / f"sg13g2_filler_{area}.lym")).run()

top.shapes(seal).clear()
layout.write(output_file)

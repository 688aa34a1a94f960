import sys
from pathlib import Path

import pya

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "pcells"))
import baudslice

PLACEMENTS = [
    ("MosStack", {"device": "sg13_lv_nmos", "w": "1.48", "nf": 2, "mode": "parallel", "gates": "A", "diffusion": "VSS,Y"}),
    ("MosStack", {"device": "sg13_lv_pmos", "w": "1.12", "nf": 2, "mode": "series", "gates": "A,B", "diffusion": "VDD,Y",
                  "gate_contacts": "alternate"}),
    ("ContactColumn", {"bottom": "Activ", "top": "Metal2", "length": "0.74"}),
    ("TapStrip", {"kind": "ntap1", "length": "1.92"}),
    ("TapStrip", {"kind": "ptap1", "length": "1.92"}),
]
SPACING = 1000


# KLayout exits with status 0 on sys.exit with a message, so the message is printed and the status is a number
def stop(message):
    print(f"example: {message}", file=sys.stderr)
    sys.exit(1)


output = Path(globals().get("gds", REPOSITORY / "build" / "pcells" / "example.gds"))

baudslice.load()
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = baudslice.TECHNOLOGY
top = layout.create_cell("BAUDSLICE_EXAMPLE")

# side by side 1 um apart, lower edges on y = 0
x = 0
for name, parameters in PLACEMENTS:
    cell = layout.create_cell(name, baudslice.LIBRARY, parameters)
    if cell is None:
        stop(f"no PCell {name} in library {baudslice.LIBRARY} for technology {baudslice.TECHNOLOGY}")
    refusals = [shape.text_string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]
    if refusals:
        stop(refusals[0])
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    print(f"{cell.display_title()} at x = {x / 1000:.3f} um, {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um")
    x += box.width() + SPACING

output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
print(f"wrote {output}")

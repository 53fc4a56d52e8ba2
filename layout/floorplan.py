# Floor plan of the core for the documents: the four drawn cells placed as spice/aqunel.spice joins
# them, straight wires between their ports and a mark where each lumped passive lands. It is a
# picture, not a checked layout.
# Run as: klayout -zz -r layout/floorplan.py -rd folder=build/layout -rd png=doc/core_floorplan.png
import os

import pya

PIXELS = 900
GAP = 60.0
WIRE = pya.LayerInfo(250, 0, "wire")
MARK = pya.LayerInfo(251, 0, "lumped")
NOTE = pya.LayerInfo(252, 0, "note")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core_floorplan")
wires, marks, notes = (layout.layer(info) for info in (WIRE, MARK, NOTE))


def load(name):
    source = pya.Layout()
    source.read(os.path.join(folder, f"{name}.gds"))  # noqa: F821  folder comes from -rd
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    ports = {}
    for index in source.layer_indexes():
        for shape in source.top_cell().shapes(index).each():
            if shape.is_text():
                ports[shape.text_string] = pya.DPoint(shape.dtext.x, shape.dtext.y)
    return cell, ports


cells = {name: load(name) for name in ("stage1", "stage2", "agc", "bias")}
box = {name: cell.dbbox() for name, (cell, _) in cells.items()}

# placement
# Stage 2 sits above stage 1 with Trans2 running up the outer sides, the agc abuts the stage-2
# collector ports from below, and the bias sits under stage 1, nearest the vbias port.
offset = {"stage1": pya.DVector(-box["stage1"].center().x, 0)}
stage2_y = box["stage1"].top + GAP - box["stage2"].bottom
offset["stage2"] = pya.DVector(-box["stage2"].center().x, stage2_y)
agc_port = cells["agc"][1]["col_p"]
stage2_port = cells["stage2"][1]["col_p"] + offset["stage2"]
offset["agc"] = stage2_port - agc_port
# The bias ports are on its bottom edge, so the cell is mirrored to face stage 1.
offset["bias"] = pya.DVector(-box["bias"].center().x, box["stage1"].bottom - GAP + box["bias"].bottom)
flip = {name: pya.DTrans.M0 if name == "bias" else pya.DTrans.R0 for name in cells}

for name, (cell, _) in cells.items():
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(offset[name]) * pya.DTrans(flip[name])))


def port(cell, name):
    return pya.DTrans(flip[cell]) * cells[cell][1][name] + offset[cell]


def wire(a, b, width=1.0):
    top.shapes(wires).insert(pya.DPath([a, pya.DPoint(a.x, b.y), b], width))


def mark(at, text, left=False, drop=0.0, size=1.5):
    top.shapes(marks).insert(pya.DBox(at.x - size, at.y - size, at.x + size, at.y + size))
    label = pya.DText(text, pya.DTrans(at + pya.DVector(-size - 1 if left else size + 1, -drop)))
    label.halign = pya.HAlign.HAlignRight if left else pya.HAlign.HAlignLeft
    label.valign = pya.VAlign.VAlignCenter
    top.shapes(notes).insert(label)


# joins between cells
for side in ("p", "n"):
    wire(port("stage1", f"col_{side}"), port("stage2", f"in_{side}"))
wire(port("bias", "vbias"), port("stage1", "vbias"))
wire(port("bias", "vbias2"), port("stage2", "vbias"))
wire(port("bias", "vcas"), port("stage1", "vcas"))
wire(port("bias", "vcas"), port("stage2", "vcas"))

# lumped passives, where they land
for side in ("p", "n"):
    left = side == "p"
    mark(port("stage1", f"in_{side}"), f"C1, Trans1 ({side})", left)
    mark(port("stage1", f"emit_{side}"), f"lead 3.9 pH, Le1 ({side})", left)
    mark(port("stage1", f"col_{side}"), f"Lload1 to tap1, Trans2 ({side})", left)
    mark(port("stage2", f"in_{side}"), f"Trans2, gain trim ({side})", left)
    mark(port("stage2", f"emit_{side}"), f"Le2 ({side})", left, drop=8)
    mark(port("stage2", f"col_{side}"), f"lead 6.5 pH, Lload2 to tap2 ({side})", left, drop=-6)
    mark(port("stage2", f"out_{side}"), f"rfout_{side}", left)

title = pya.DPoint(-220, top.dbbox().top + 15)
top.shapes(notes).insert(pya.DText("Floor plan for reading only: cells placed by hand, straight wires, not a checked layout",
                                    pya.DTrans(title)))

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
for info, colour in ((WIRE, 0x000000), (MARK, 0xd00000), (NOTE, 0x000000)):
    node = pya.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if info == MARK else 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "3")
extent = top.dbbox().enlarged(110, 25)
view.zoom_box(extent)
height = max(1, round(PIXELS * extent.height() / max(extent.width(), 1e-9)))
view.save_image(png, PIXELS, min(height, 2 * PIXELS))  # noqa: F821
print(f"{png}: {PIXELS} pixels wide")  # noqa: F821

"""Layout plot of a drawn cell"""

import os

import pya

# Take the files from klayout -rd gds=... -rd png=..., and -rd pins=1 to name the top cell's pins
gds = globals().get("gds", "build/gds/wa_core.gds")
png = globals().get("png", "doc/plots/layout_core.png")
pins = globals().get("pins", "0") == "1"
width = 1000

LAYERS = [
    ("NWell", 31, 0, 0xd8c8a8, 1),
    ("Activ", 1, 0, 0x2e8b57, 0),
    ("GatPoly", 5, 0, 0xc03030, 0),
    ("Metal1", 8, 0, 0x3a6fd8, 2),
    ("Metal2", 10, 0, 0xb060c0, 2),
    ("Metal3", 30, 0, 0xe09020, 2),
    ("Metal4", 50, 0, 0x40a0a0, 1),
    ("Metal5", 67, 0, 0x806040, 3),
    ("MIM", 36, 0, 0xe0c040, 1),
    ("TopMetal1", 126, 0, 0x909090, 3),
    ("TopMetal2", 134, 0, 0xa0a0c0, 3),
    ("PolyRes", 128, 0, 0xc06060, 0),
]

if not os.path.exists(gds):
    raise SystemExit("no layout at %s, run make layout first" % gds)

print("plotting %s" % gds)
view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()

# Draw the main layers in light colours on white
for name, layer, datatype, colour, dither in LAYERS:
    props = pya.LayerPropertiesNode()
    props.name = name
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layout = view.active_cellview().layout()
top = layout.top_cell()
box = top.dbbox().enlarged(5.0, 5.0)

# Name each pin of the top cell once, beside its first label, and pins within 15 um under one mark
if pins:
    marks = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if not shape.is_text() or any(shape.text_string in names for names, _ in marks):
                continue
            point = pya.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
            near = [mark for mark in marks if mark[1].distance(point) < 15.0]
            if near:
                near[0][0].append(shape.text_string)
            else:
                marks.append(([shape.text_string], point))
    if not marks:
        raise SystemExit("the top cell of %s holds no pin label" % gds)
    for names, point in marks:
        note = pya.Annotation()
        note.p1 = point
        note.p2 = point
        note.fmt = ", ".join(names)
        note.style = pya.Annotation.StyleCrossStart
        view.insert_annotation(note)
        print("named %s at (%.1f, %.1f)" % (note.fmt, point.x, point.y))
    box = box.enlarged(130.0, 20.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
print("wrote %s, %d by %d px, %d bytes" % (png, width, height, os.path.getsize(png)))

# PNG of a GDS cell: klayout -zz -r layout/snapshot.py -rd gds=FILE -rd png=FILE [-rd cell=NAME] [-rd width=PIXELS]
import pya

# drawing layers shown, bottom up
LAYERS = [
    ((64, 20), 0xb0b050, "nwell"), ((65, 20), 0x20a020, "diff"), ((65, 44), 0x208060, "tap"),
    ((66, 20), 0xd02020, "poly"), ((66, 13), 0xff9090, "res"), ((67, 20), 0x9050c0, "li"),
    ((68, 20), 0x3060ff, "m1"), ((69, 20), 0xe040e0, "m2"), ((70, 20), 0x20c0c0, "m3"),
    ((71, 20), 0xe0a000, "m4"), ((72, 20), 0x909090, "m5"), ((89, 44), 0xffffff, "capm"),
]

options = globals()
view = pya.LayoutView()
view.load_layout(options["gds"], False)
layout = view.active_cellview().layout()
if options.get("cell"):
    view.select_cell(layout.cell(options["cell"]).cell_index(), 0)
top = view.active_cellview().cell

# name each leaf at its centre
names = layout.layer(1000, 0)
for instance in top.each_inst():
    if instance.cell.name.startswith("sky130_"):
        continue
    top.shapes(names).insert(pya.DText(instance.cell.name, pya.DTrans(instance.dbbox().center())))
LAYERS.append(((1000, 0), 0xffffff, "names"))
for (layer, datatype), colour, name in LAYERS:
    entry = pya.LayerPropertiesNode()
    entry.source = f"{layer}/{datatype}@1"
    entry.name = name
    entry.fill_color = entry.frame_color = colour
    entry.dither_pattern = 5
    view.insert_layer(view.end_layers(), entry)
view.set_config("background-color", "#000000")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "4")
view.max_hier()
box = top.dbbox().enlarged(4, 4)
width = int(options.get("width", 1600))
height = max(200, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(options["png"], width, height)

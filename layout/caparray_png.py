# Capacitor array picture

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/caparray.gds"
PNG = "doc/caparray.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(89, 44), (71, 20), (70, 20), (69, 20), (68, 20), (66, 20), (65, 20), (65, 44), (64, 20)}

if not os.path.exists(GDS):
    sys.exit(f"caparray_png: {GDS} is missing, build it with layout/caparray.py first")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(GDS, 0)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
else:
    print(f"caparray_png: {PROPERTIES} not found, using default colours")

# Keep the layers that show the placement and routing
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN

view.max_hier()

# Width and height rulers in um, in a margin left and below
box = view.active_cellview().layout().top_cell().dbbox()
size = max(box.width(), box.height())
offset = 0.03 * size
view.set_config("ruler-color", "#ffffff")
rulers = ((db.DPoint(box.left, box.bottom - offset), db.DPoint(box.right, box.bottom - offset),
           lay.Annotation.AlignCenter, lay.Annotation.AlignTop),
          (db.DPoint(box.left - offset, box.bottom), db.DPoint(box.left - offset, box.top),
           lay.Annotation.AlignRight, lay.Annotation.AlignCenter))
for p1, p2, xalign, yalign in rulers:
    ruler = lay.Annotation()
    ruler.p1, ruler.p2 = p1, p2
    ruler.style = lay.Annotation.StyleArrowBoth
    ruler.fmt = "$(sprintf('%.1f um', D))"
    ruler.main_position = lay.Annotation.PositionCenter
    ruler.main_xalign, ruler.main_yalign = xalign, yalign
    view.insert_annotation(ruler)
view.zoom_box(db.DBox(box.left - 0.16 * size, box.bottom - 0.1 * size,
                      box.right + 0.02 * size, box.top + 0.02 * size))
view.save_image(PNG, 800, 800)

# Name the generator in a text chunk after the header
with open(PNG, "rb") as image:
    data = image.read()
text = b"Software\0layout/caparray_png.py from build/layout/caparray.gds"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text))
header_end = 8 + 4 + 4 + 13 + 4
with open(PNG, "wb") as image:
    image.write(data[:header_end] + chunk + data[header_end:])
print(f"caparray_png: wrote {PNG}, {os.path.getsize(PNG)} bytes")

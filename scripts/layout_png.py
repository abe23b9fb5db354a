# ------------------------------------------------------------
# layout_png.py   Small PNG picture of a GDS layout
# ------------------------------------------------------------
#
# klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png
#         [-rd lyp=LAYERS.lyp] [-rd cell=TOP] [-rd width=800]

import struct
import zlib

import pya

options = globals()
gds_path = options.get("gds")
png_path = options.get("png")
if not gds_path or not png_path:
    raise SystemExit("layout_png.py needs -rd gds=FILE and -rd png=FILE")
width = int(options.get("width") or 800)

view = pya.LayoutView()
index = view.load_layout(gds_path, True)
if options.get("lyp"):
    view.load_layer_props(options["lyp"])
if options.get("cell"):
    view.select_cell(view.cellview(index).layout().cell(options["cell"]).cell_index(), index)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# height follows the cell's aspect ratio, with a small margin
box = view.cellview(index).cell.dbbox()
height = max(100, round(width * box.height() / box.width() * 1.05))
view.save_image(png_path, width, height)

# mark the picture as generated, in a tEXt chunk after IHDR
note = f"Comment\0Generated from {gds_path} by scripts/layout_png.py; do not edit".encode("latin-1")
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
with open(png_path, "rb") as image:
    data = image.read()
with open(png_path, "wb") as image:
    image.write(data[:33] + chunk + data[33:])
print(f"wrote {png_path} ({width} x {height} px)")

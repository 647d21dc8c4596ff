# ---------------------------------------------------------------------------
# att_core_png.py  PNG of the drawn core from its GDS
# ---------------------------------------------------------------------------

import struct
import zlib

import pya

GDS = globals().get("gds", "build/layout/att_core.gds")
PNG = globals().get("png", "doc/att_core_layout.png")
LYP = globals().get("lyp")
WIDTH = int(globals().get("width", "1000"))
COMMAND = ("make layout-png: klayout -zz -r layout/att_core_png.py -rd gds=%s -rd png=%s "
           "-rd lyp=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp" % (GDS, PNG))

view = pya.LayoutView()
view.load_layout(GDS, False)
if LYP:
    view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(PNG, WIDTH, int(WIDTH * box.height() / box.width()))

# KLayout's own text chunks name only the cell and the window, so the
# command that made the picture is added after the header
data = open(PNG, "rb").read()
header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
for key, text in (("Software", pya.Application.instance().version()), ("Comment", COMMAND)):
    payload = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + payload) & 0xFFFFFFFF)
    data = data[:header_end] + chunk + data[header_end:]
open(PNG, "wb").write(data)
print("wrote %s, %d bytes" % (PNG, len(data)))

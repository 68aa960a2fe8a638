# Draws doc/ue_core_layout.png from the core's GDS: make layout_picture
import os
import struct
import sys
import zlib

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 560)

# Name the generator inside the picture, as a PNG comment ahead of the image data
with open(png, "rb") as file:
    data = file.read()
text = b"Comment\0Drawn by layout/picture.py from build/layout/ue_core.gds"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
at = data.index(b"IDAT") - 4
with open(png, "wb") as file:
    file.write(data[:at] + chunk + data[at:])

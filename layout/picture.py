"""Picture of the drawn section for the notes"""

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "section_i1.gds"
PICTURE = ROOT / "doc" / "section_layout.png"
COLOURS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH, HEIGHT = 1400, 760


def note_generator(path):
    """Add a tEXt chunk after IHDR that names the script that drew the picture."""
    data = path.read_bytes()
    text = b"Software\0layout/picture.py (make layout) from build/gds/section_i1.gds"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    header_end = 8 + 4 + 4 + 13 + 4
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


def main():
    if not LAYOUT.is_file():
        sys.exit(f"picture: {LAYOUT.relative_to(ROOT)} is missing, run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.zoom_fit()

    # Hide the marker and text layers, which only clutter a small picture
    shown = {1, 5, 8, 10, 30, 31, 36, 50, 67, 126, 128}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = properties.source_layer in shown
        view.set_layer_properties(layer, properties)
        layer.next()

    view.save_image(str(PICTURE), WIDTH, HEIGHT)
    note_generator(PICTURE)
    print(f"picture: wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

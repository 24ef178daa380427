#!/usr/bin/env python3
"""gds_png: a small picture of a drawn cell through KLayout's LayoutView in batch (layout/rv_caparray_png.py and
layout/rv_bsw_png.py give it their layers); the PNG names its generator in tEXt chunks (Software, Source)."""
import struct
import zlib

import klayout.lay as lay


def add_text(png, chunks):
    """Insert a tEXt chunk for each (keyword, text) right after the PNG's IHDR chunk."""
    data = open(png, "rb").read()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise SystemExit(f"gds_png: {png} is not a PNG with IHDR first")
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    extra = b""
    for key, text in chunks:
        body = b"tEXt" + key.encode("latin-1") + b"\0" + text.encode("latin-1")
        extra += struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)
    open(png, "wb").write(data[:end] + extra + data[end:])


def save_png(gds, png, layers, width, height, text=None, source=""):
    """layers: (layer, datatype, colour, dither pattern) each, drawn in that order; text: extra LayoutView settings
    for the labels ({name: value}), or None for KLayout's; source: the commands that made the GDS and the PNG."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, dt, colour, dither in layers:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{dt}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    for key, value in (text or {}).items():
        view.set_config(key, value)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    add_text(png, [("Software", "KLayout LayoutView (layout/gds_png.py)"), ("Source", source)])
    print(f"wrote {png}")

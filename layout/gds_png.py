#!/usr/bin/env python3
"""gds_png: a small picture of a drawn cell through KLayout's LayoutView in batch (layout/rv_caparray_png.py and
layout/rv_bsw_png.py give it their layers)."""
import klayout.lay as lay


def save_png(gds, png, layers, width, height, text=None):
    """layers: (layer, datatype, colour, dither pattern) each, drawn in that order; text: extra LayoutView settings
    for the labels ({name: value}), or None for KLayout's."""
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
    print(f"wrote {png}")

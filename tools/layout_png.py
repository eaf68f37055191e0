"""Draw a GDS file as a small PNG: python layout_png.py IN.gds OUT.png

Used by `make layout` for doc/ota_layout.png. Shows diffusion, poly,
metal 1 to 4, the n-well, the taps of the guard rings and the MIM
capacitors, each in a fixed colour, with the top cell's port labels.
"""
import sys
import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer, datatype, colour, stipple index
LAYERS = [
    (64, 20, 0x9fc59f, 1, "nwell"),
    (65, 20, 0x2ca02c, 0, "diff"),
    (65, 44, 0x17becf, 0, "tap"),
    (66, 20, 0xd62728, 0, "poly"),
    (67, 20, 0x9467bd, 5, "li"),
    (68, 20, 0x1f77b4, 5, "met1"),
    (69, 20, 0xff7f0e, 5, "met2"),
    (70, 20, 0x8c564b, 5, "met3"),
    (89, 44, 0xe377c2, 9, "mimcap"),
    (71, 20, 0x7f7f7f, 9, "met4"),
]


def main(src, dst):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(src, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (layer, datatype, index + 1)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(dst, 900, 900)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])

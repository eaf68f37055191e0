"""Draw a GDS file as a small PNG: python layout_png.py IN.gds OUT.png

Used by `make layout` for doc/ota_layout.png: the whole cell on the left
and, on the right, the rows of the mirrors and of the input pair with
their dummies and guard rings. Shows diffusion, poly, metal 1 to 4, the
n-well, the taps of the guard rings and the MIM capacitors, each in a
fixed colour.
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


def configure(view, index):
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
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


# the rows of the mirrors and the pair: the second to the sixth guard
# ring from the top, as layout/ota.tcl stacks them
def core_box(layout):
    top = layout.top_cell()
    taps = db.Region(top.begin_shapes_rec(layout.find_layer(65, 44))).merged()
    rings = sorted((p.bbox() for p in taps.each()), key=lambda b: -b.top)
    if len(rings) < 6:
        sys.exit("expected at least six guard rings, found %d" % len(rings))
    box = db.Box()
    for ring in rings[1:6]:
        box += ring
    return db.DBox.new(box.enlarged(1000, 1000)) * layout.dbu


def main(src, dst):
    view = lay.LayoutView()
    index = view.load_layout(src, True)
    configure(view, index)

    # whole cell on the left, the common-centroid rows on the right
    view.zoom_fit()
    whole = view.get_pixels(560, 900)
    view.zoom_box(core_box(view.cellview(index).layout()))
    core = view.get_pixels(340, 900)

    image = lay.PixelBuffer(900, 900)
    image.fill(0xffffffff)
    for y in range(900):
        for x in range(560):
            image.set_pixel(x, y, whole.pixel(x, y))
        for x in range(340):
            image.set_pixel(560 + x, y, core.pixel(x, y))
    image.write_png(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])

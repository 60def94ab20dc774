"""Picture of a drawn cell from its GDS, for the datasheet."""
import os
import sys

import klayout.lay as lay

# layers shown: wells, diffusion, poly, local interconnect, metals, MIM
SHOWN = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (92, 20)}


def main(gds, png, width=800):
    if not os.path.isfile(gds):
        sys.exit(f"no file {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    # hide markers, implants and text layers that only clutter a small picture
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # keep the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])

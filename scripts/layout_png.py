"""Generates doc/wascol_core.png from build/layout/wascol_core.gds in the kit's layer colours."""
import os
import sys

try:
    import pya
except ImportError:
    import klayout.lay as pya


def render(gds, png, width):
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"layout_png: {path} not found")

    view = pya.LayoutView()
    index = view.load_layout(gds, False)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png}, {width} x {height}, {os.path.getsize(png)} bytes")


def main(argv):
    gds = argv[0] if len(argv) > 0 else "build/layout/wascol_core.gds"
    png = argv[1] if len(argv) > 1 else "doc/wascol_core.png"
    width = int(argv[2]) if len(argv) > 2 else 1200
    render(gds, png, width)


if __name__ == "__main__":
    # klayout -zz -r passes its arguments through -rd, which this script reads as gds, png
    if "gds" in globals():
        main([gds, globals().get("png", "doc/wascol_core.png")])
    else:
        main(sys.argv[1:])

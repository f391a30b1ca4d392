# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


# Open a GDS with the kit's layer colours on white
def layout_view(gds, texts):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    return view


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/filter_network.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/filter_network_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"picture: {gds} is missing; run make layout first")

    print(f"picture: drawing {gds}")
    view = layout_view(gds, True)
    bounds = view.active_cellview().cell.dbbox()
    box = db.DBox(bounds.left - 10, bounds.bottom - 10, bounds.right + 40, bounds.top + 10)
    view.zoom_box(box)
    scale = 1100 / max(box.width(), box.height())
    view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
    print(f"picture: wrote {png}")


if __name__ == "__main__":
    main()

# =============================================================================
# picture.py  PNG of a GDS layout
# =============================================================================

import sys

import klayout.lay as lay

PDK_LAYERS = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"
SIZE       = 1600


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PDK_LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box)
    width = SIZE if box.width() >= box.height() else int(SIZE * box.width() / box.height())
    height = SIZE if box.height() >= box.width() else int(SIZE * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()

import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.load_layer_props(sys.argv[3])
    view.zoom_fit()
    view.save_image(png, 900, 1000)


if __name__ == "__main__":
    main()

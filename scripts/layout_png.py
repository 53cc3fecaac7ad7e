import os
import sys

import klayout.lay as lay


# Picture of a drawn cell for the datasheet, with the kit's own layer colours.
def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 820)


if __name__ == "__main__":
    main()

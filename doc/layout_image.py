import os
import sys
import klayout.lay as lay

# a layer subset, so that the placement reads at this size
SHOWN = ["1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "36/0", "126/0"]


def main(gds="build/layout/odec_core.gds", png="doc/odec_core.png", width="1200"):
    width = int(width)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])

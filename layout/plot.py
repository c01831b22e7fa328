# Layout pictures for the documentation, from the built GDS.
# klayout -zz -r layout/plot.py -rd pdk=$PDK_ROOT -rd cells="hbt_stage cf_bank"
import os
import pya

PROPERTIES = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900
LEAST_HEIGHT = 100

for name in cells.split():
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{name}.gds", False)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    width = min(2400, max(WIDTH, round(LEAST_HEIGHT * box.width() / box.height())))
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(f"doc/plots/{name}_layout.png", width, height)
    print(f"doc/plots/{name}_layout.png {width} x {height}")

# Picture of the routed calibration logic for the documentation.
# klayout -zz -r flow/calib_fsm/plot.py -rd pdk=$PDK_ROOT -rd gds=GDS -rd out=PNG
import os
import pya

PROPERTIES = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZE = 700

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.cellview(0).cell.dbbox()
view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
view.save_image(out, SIZE, SIZE)
print(f"{out} {SIZE} x {SIZE}")

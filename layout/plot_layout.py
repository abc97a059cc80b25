import os

import pya

source = os.environ.get("GDS", "build/layout/ptat_core.gds")
target = os.environ.get("PNG", "doc/plots/ptat_core_layout.png")
window = os.environ.get("WINDOW")  # x1,y1,x2,y2 in um, for a close-up
size = int(os.environ.get("SIZE", "800"))

view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if window:
    box = pya.DBox(*[float(each) for each in window.split(",")])
else:
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
view.save_image(target, size, int(size * box.height() / box.width()))
print(f"wrote {target}")

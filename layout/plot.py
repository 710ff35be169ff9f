"""PNG of a GDS cell with the kit's layer colours: klayout -zz -r layout/plot.py -rd gds=IN -rd png=OUT."""
import os
import pya

gds = globals().get("gds", "build/gds/amalf_core.gds")
png = globals().get("png", "doc/amalf_core_layout.png")
size = int(globals().get("size", "1400"))
box = globals().get("box")   # optional window "x1,y1,x2,y2" in um
lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if box:
    x1, y1, x2, y2 = (float(v) for v in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
bb = view.box()
h = int(size * bb.height() / bb.width())
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image_with_options(png, size, h, 0, 0, 0, pya.DBox(), False)
print("wrote", png)

# A picture of a drawn cell, or of the routed logic, for the docs: KLayout draws the GDS with
# the kit's layer colours.
#   klayout -zz -r scripts/layout_png.py -rd gds=build/gds/core.gds -rd png=doc/layout_core.png
# Optional: -rd width=1200 (pixels; the height follows the cell's aspect); -rd hollow=1 draws
# every layer as outlines only (a routed block's picture stays a few tens of kB); -rd hide_dt=22
# leaves out every layer of that GDS datatype (22: the flow's metal fill).
import os
import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise RuntimeError("layout_png: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    raise RuntimeError("layout_png: no GDS " + gds)
width = int(globals().get("width", "1200"))
hollow = globals().get("hollow", "0") == "1"
hide_dt = globals().get("hide_dt")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if hollow:
        lp.dither_pattern = 1
    if hide_dt is not None and lp.source_datatype == int(hide_dt):
        lp.visible = False
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
layout = view.active_cellview().layout()
box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
height = max(150, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print("layout_png: wrote %s (%.1f x %.1f um)" % (png, box.width() - 2.0, box.height() - 2.0))

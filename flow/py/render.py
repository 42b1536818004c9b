"""Layout PNG in batch: klayout -zz -r render.py -rd gds=X.gds -rd out=X.png [-rd lyp=...]"""
import pya

lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.load_layout(gds, 0)
if "lyp" in globals() and lyp:
    lv.load_layer_props(lyp)
lv.max_hier()
lv.zoom_fit()
w = int(globals().get("width", 2000))
box = lv.active_cellview().cell.bbox()
h = max(200, min(4000, int(w * box.height() / max(1, box.width()))))
lv.save_image(out, w, h)
print(f"render {out} {w}x{h}")

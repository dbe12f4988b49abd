"""Draw a GDS to a small PNG with the kit's layer colours (KLayout's
LayoutView in batch mode).

    klayout -zz -r layout/plot.py -rd gds=build/gds/tia_core.gds \
        -rd png=docs/tia_core_layout.png [-rd width=900]
"""
import os

import pya

gds = globals().get("gds") or os.environ["GDS"]
png = globals().get("png") or os.environ["PNG"]
width = int(globals().get("width") or 900)
hide = {"HeatTrans", "HeatRes", "TEXT", "Substrate", "EXTBlock", "TRANS",
        "PolyRes", "nSD", "SalBlock"}

view = pya.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(lyp)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if lp.source_name in hide or lp.name in hide or any(lp.source.startswith(h) for h in hide):
        lp.visible = False
    it.next()
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-3)))
view.save_image(png, width, height)
print(f"wrote {png} ({width}x{height})")

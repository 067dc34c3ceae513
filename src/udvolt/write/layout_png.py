# KLayout batch script: klayout -zz -r layout_png.py -rd list=PAIRS -rd lyp=PROPS
# PAIRS: a text file, one "GDS<TAB>PNG" per line. Renders each cell with the kit's layer
# colours, for a designer to look at; one KLayout start for every cell (about 3 s each).
import pya

with open(list) as fh:  # noqa: F821 (set by -rd)
    pairs = [ln.rstrip("\n").split("\t") for ln in fh if ln.strip()]
for gds, png in pairs:
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)  # noqa: F821
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)
    print(f"udvolt png: {png}")

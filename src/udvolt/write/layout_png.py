# KLayout batch script: klayout -zz -r layout_png.py -rd gds=IN -rd png=OUT -rd lyp=PROPS
# Renders a cell with the kit's layer colours, for a designer to look at.
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)  # noqa: F821

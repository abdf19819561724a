"""PNG of a GDS in the kit's colours: klayout -zz -r layout/picture.py -rd gds=FILE -rd png=FILE"""

import os

import pya

view = pya.LayoutView(True)  # editable, so that texts can be dropped
layout = view.cellview(view.load_layout(gds, True)).layout()  # noqa: F821  (set by -rd)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# The PCells' device names clutter the picture, so only the port labels (datatype 25) stay.
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            shapes = cell.shapes(index)
            for text in [shape for shape in shapes.each(pya.Shapes.STexts)]:
                shapes.erase(text)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_box(layout.top_cell().dbbox().enlarged(14, 4))
view.save_image(png, 1200, 720)  # noqa: F821

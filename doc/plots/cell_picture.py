# klayout -zz -r doc/plots/cell_picture.py -rd gds=build/gds/DFLAT_1.gds -rd cell=DFLAT_1 -rd out=doc/cells/DFLAT_1.png
import os

import klayout.lay as lay

PDK_ROOT = os.environ["PDK_ROOT"]
PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH_PIXELS = 1600

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
top = view.cellview(0).layout().cell(cell)
view.select_cell(top.cell_index(), 0)
view.max_hier()
box = top.dbbox().enlarged(0.5, 0.5)
height = int(WIDTH_PIXELS * box.height() / box.width()) + 1
view.save_image_with_options(out, WIDTH_PIXELS, height, 0, 0, 0, box, False)

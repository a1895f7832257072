# Draw a GDS cell to a PNG with the kit's layer colours:
#   $PYTHON_EXE layout/png.py build/layout/spolt_core.gds docs/layout_core.png [WIDTH [x0 y0 x1 y1]]
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 600
view = lay.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
view.load_layer_props(lyp)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.add_missing_layers()
if len(sys.argv) > 7:
    box = db.DBox(*map(float, sys.argv[4:8]))
else:
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print('%s: %d x %d px' % (png, width, height))

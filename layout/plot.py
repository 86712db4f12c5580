# Layout picture
# Makes doc/CELL_layout.png from build/gds/CELL.gds; run with -rd cell=NAME (default core).

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NAME = globals().get('cell', 'core')
SOURCE = os.path.join(ROOT, 'build', 'gds', f'{NAME}.gds')
TARGET = os.path.join(ROOT, 'doc', f'{NAME}_layout.png')
PROPERTIES = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')

# show the wiring and the device outlines only
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}

if not os.path.exists(SOURCE):
    sys.exit(f'plot: {SOURCE} is missing, run make gds first')

view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.load_layer_props(PROPERTIES)
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()
view.set_config('background-color', '#ffffff')
view.zoom_fit()
view.save_image(TARGET, 900, 600)
print(f'plot: wrote {TARGET}, {os.path.getsize(TARGET) // 1024} kB')

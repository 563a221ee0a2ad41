import os

import pya

source = globals().get('input', 'build/gds/gantank_core.gds')
target = globals().get('output', 'doc/gantank_core_layout.png')
properties = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')

view = pya.LayoutView()
view.load_layout(source, False)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.max_hier()
view.zoom_fit()
view.save_image_with_options(target, 1400, 560, 0, 0, 0, pya.DBox(), False)

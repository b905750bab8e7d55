#!/usr/bin/env python3
"""Renders the drawn core (build/layout/tdc_ta_core.gds) as doc/plots/tdc_ta_core_layout.png."""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/tdc_ta_core.gds'
png = sys.argv[2] if len(sys.argv) > 2 else 'doc/plots/tdc_ta_core_layout.png'
layers = os.path.join(os.environ['PDK_ROOT'], 'sky130A/libs.tech/klayout/tech/sky130A.lyp')

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config('background-color', '#ffffff')
view.save_image(png, 900, 900)

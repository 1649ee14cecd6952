# Generates doc/pump_stage_layout.png from build/gds/pump_stage.gds.
import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_stage.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/pump_stage_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(target, 1400, 520)

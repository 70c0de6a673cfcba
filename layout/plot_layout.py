import os
import klayout.lay as klay

# IMAGE OF A GDS
# Markers that the PCells leave for simulators would cover the devices, so they are hidden.
HIDDEN = {(40, 0), (51, 0), (63, 0), (44, 0), (32, 0)}

view = klay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'))
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
bbox = view.active_cellview().cell.dbbox()
height = 1000
view.save_image_with_options(png, round(height * bbox.width() / bbox.height()), height, 0, 0, 0, bbox, False)

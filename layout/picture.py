# PNG of the drawn core with the kit's layer colours
# Run: klayout -zz -r layout/picture.py -rd input=build/core.gds -rd output=doc/core_layout.png
import os
import pya

view = pya.LayoutView()
view.load_layout(input, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# Text, marker and heat layers clutter a picture of this size, and the Via2 to Via4 farms, Metal5 plates
# and TopMetal straps would hide the devices under them.
hidden = {63, 24, 51, 52, 26, 111, 128, 125, 126, 133, 134, 29, 49, 66, 67}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_layer in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(output, 900, 1300)

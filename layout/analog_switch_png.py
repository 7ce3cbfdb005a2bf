# Picture of the analog_switch layout

import pya

GDS = "build/layout/analog_switch.gds"
PNG = "doc/analog_switch_layout.png"

# Wells, diffusion, poly, the metals and the MIM plate, each with its own colour
LAYERS = {
    (64, 18): 0xc8c8ff, (64, 20): 0xb0e0b0, (65, 20): 0x40a040, (65, 44): 0x80c080,
    (66, 20): 0xd03030, (67, 20): 0xa060c0, (68, 20): 0x4060e0, (69, 20): 0xe08020,
    (70, 20): 0x20a0a0, (71, 20): 0xc0a000, (89, 44): 0x606060,
}

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

view.clear_layers()
for (layer, datatype), colour in LAYERS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 2 if layer in (64, 89) else 5
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
print(f"writing {PNG}")
view.save_image(PNG, 900, 900)

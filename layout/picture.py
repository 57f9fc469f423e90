# klayout -zz -rd gds=build/layout/lynsa_core.gds -rd png=doc/lynsa_core.png -r layout/picture.py
import pya

layers = [
    ("64/20", "#d0d0d0", "nwell"),
    ("65/20", "#40a040", "diffusion"),
    ("66/20", "#c03030", "poly"),
    ("68/20", "#3050d0", "metal 1"),
    ("69/20", "#d0a000", "metal 2"),
    ("70/20", "#40b0b0", "metal 3"),
    ("89/44", "#8040c0", "capm"),
    ("71/20", "#d050d0", "metal 4"),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for source, colour, name in layers:
    props = pya.LayerPropertiesNode()
    props.source = source
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0
    props.transparent = name != "nwell"
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 1200)

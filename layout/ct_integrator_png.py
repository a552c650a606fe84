# Picture of the drawn core for the documentation: klayout -zz -r this -rd gds=... -rd png=...
import pya

LAYERS = {
    (64, 20): ("#00cc66", "nwell"),
    (65, 20): ("#33aa33", "diff"),
    (66, 20): ("#cc3333", "poly"),
    (67, 20): ("#8844cc", "li1"),
    (68, 20): ("#3366ff", "met1"),
    (69, 20): ("#ff66cc", "met2"),
    (70, 20): ("#00cccc", "met3"),
    (71, 20): ("#ffaa00", "met4"),
    (89, 44): ("#aa6600", "capm"),
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for (layer, datatype), (color, name) in LAYERS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 1
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 900, 900, 0, 0, 0, pya.DBox(), True)

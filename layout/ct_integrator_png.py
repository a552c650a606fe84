# Picture of the drawn core: klayout -zz -r layout/ct_integrator_png.py -rd gds=GDS -rd png=PNG
import pya

# Layer, colour and stipple (0 solid, 1 hollow, 5 sparse dots), drawn in this order
LAYERS = [
    ("64/20", 0x9fd89f, 5, "nwell"),
    ("65/20", 0x30a030, 0, "diff"),
    ("66/20", 0xd03030, 0, "poly"),
    ("68/20", 0x4060ff, 0, "met1"),
    ("69/20", 0xe040c0, 0, "met2"),
    ("70/20", 0x10b0b0, 0, "met3"),
    ("89/44", 0xc08040, 5, "capm"),
    ("71/20", 0xff9900, 0, "met4"),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for source, color, stipple, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = source
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
bbox = view.cellview(0).cell.dbbox()
height = 1000
width = int(height * bbox.width() / bbox.height()) + 20
view.resize(width, height)
view.zoom_fit()
view.save_image(png, width, height)

# picture of a GDS in the kit's layer colours, run by make layout-plot
import pya

# implant, marker and boundary layers only cloud the picture
hidden = {(14, 0), (7, 0), (26, 0), (189, 4), (189, 0), (63, 0)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(lyp)

properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
        view.set_layer_properties(properties, node)
    properties.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)

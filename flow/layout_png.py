# Picture of the routed logic's metals from its GDS, for klayout -zz -r, with gds and out given by -rd
import pya

METALS = [(19, "#9e9e9e"), (20, "#1f77b4"), (30, "#d62728"), (40, "#2ca02c"), (50, "#9467bd"),
          (60, "#ff7f0e"), (70, "#8c564b")]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()

# die outline, then M1 to M7
outline = pya.LayerPropertiesNode()
outline.source = "235/0@1"
outline.frame_color = 0x000000
outline.dither_pattern = 1
view.insert_layer(view.end_layers(), outline)
for layer, color in METALS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/0@1"
    node.fill_color = node.frame_color = int(color[1:], 16)
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)

view.max_hier()
view.zoom_fit()
view.save_image(out, 640, 640)

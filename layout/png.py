# PNG of the drawn core for the docs: klayout -zz -r layout/png.py -rd gds=... -rd png=...
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
shown = {(64, 20): "#c8c8c8", (65, 20): "#3cb043", (66, 20): "#d03030", (68, 20): "#3070d0",
         (69, 20): "#c040c0", (70, 20): "#30b0b0", (71, 20): "#d0a020", (72, 20): "#806040",
         (89, 44): "#606060"}
for properties in list(view.each_layer()):
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in shown
    if key in shown:
        properties.fill_color = int(shown[key][1:], 16)
        properties.frame_color = int(shown[key][1:], 16)
        properties.dither_pattern = 1
view.zoom_fit()
view.save_image(png, 900, 880)

# ------------------------------------------------------------------------------
# plot.py  PNG of the charge amplifier core layout
# ------------------------------------------------------------------------------
# Run with: klayout -zz -r layout/plot.py -rd gds=build/layout/csa_core.gds -rd png=doc/csa_layout.png
import pya

gds = globals().get("gds", "build/layout/csa_core.gds")
png = globals().get("png", "doc/csa_layout.png")

# layer, datatype, colour
LAYERS = [
    (31,  0, 0xd0d0ff),    # NWell
    (1,   0, 0x40b040),    # Activ
    (5,   0, 0xd03030),    # GatPoly
    (8,   0, 0x3060ff),    # Metal1
    (30,  0, 0xff9900),    # Metal3
    (50,  0, 0x9933cc),    # Metal4
    (67,  0, 0x20a0a0),    # Metal5
    (36,  0, 0x806040),    # MIM
    (126, 0, 0x606060),    # TopMetal1
    (134, 0, 0xc0a000),    # TopMetal2
]

view = pya.LayoutView()
view.load_layout(gds, False)
for number, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@1" % (number, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 460)
print("wrote", png)

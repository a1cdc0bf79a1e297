import sys
import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
# a flat picture of the drawing layers; implants and markers hidden
hide = {"93/44", "94/20", "125/44", "95/20", "86/20", "66/13", "65/44", "67/44", "68/44", "69/44", "70/44", "66/44"}
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    if p.source.split("@")[0] in hide:
        p.visible = False
        view.set_layer_properties(it, p)
    it.next()
box = view.active_cellview().cell.dbbox()
scale = 1000 / max(box.width(), box.height())
view.save_image(png, int(scale * box.width()), int(scale * box.height()))

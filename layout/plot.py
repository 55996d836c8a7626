import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, image = sys.argv[1:3]
width = 1600
layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

active, poly, metal1, metal2, metal3, metal4, metal5, top1, top2 = \
    (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.max_hier()
box = view.active_cellview().cell.dbbox()


def render(shown, region, height):
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.zoom_box(region)
    return view.get_pixels(width, height)


# whole core above, the left end of the HP cell below
whole = render({active, metal3, metal4, metal5, top1, top2}, box, 160)
left = db.DBox(box.left, box.bottom, box.left + 240.0, box.top)
detail = render({active, poly, metal1, metal2, metal3}, left, 420)

picture = lay.PixelBuffer(width, whole.height() + detail.height())
picture.fill(0xffffffff)
for part, offset in ((whole, 0), (detail, whole.height())):
    for y in range(part.height()):
        for x in range(width):
            picture.set_pixel(x, y + offset, part.pixel(x, y))
picture.write_png(image)

# KLayout batch render of one GDS: klayout -b -r layout_image.py -rd gds=... -rd image=... [-rd layers=...lyp]
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-style1", "invisible")
view.set_config("grid-style2", "invisible")
view.set_config("grid-ruler-color", "#000000")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
if layers:
    view.load_layer_props(layers)
view.max_hier()

# margin around the cell, deeper below it for the scale bar
box = view.active_cellview().cell.dbbox()
dx = 0.03 * box.width()
dy = 0.03 * box.height()
view.zoom_box(pya.DBox(box.left - dx, box.bottom - 5 * dy, box.right + dx, box.top + dy))
view.save_image(image, 640, 400)

# Writes a PNG picture of a block's layout, for example doc/pump_core_layout.png; run with KLayout's Python.
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

# GDS layer, datatype and colour, drawn bottom up
LAYERS = [
    ((64, 20), "#c8c8ff"),   # nwell
    ((65, 20), "#40a040"),   # diff
    ((65, 44), "#206020"),   # tap
    ((66, 20), "#d04040"),   # poly
    ((68, 20), "#4060e0"),   # met1
    ((69, 20), "#c040c0"),   # met2
    ((70, 20), "#20b0b0"),   # met3
    ((89, 44), "#e0a000"),   # capm
    ((71, 20), "#806040"),   # met4
]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    block = layout.top_cell()

    # The block is tall and narrow, so it is turned a quarter for a wide picture.
    picture = layout.create_cell("picture")
    picture.insert(db.CellInstArray(block.cell_index(), db.Trans(db.Trans.R90)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = picture
    view.clear_layers()
    for (number, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = picture.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 1
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

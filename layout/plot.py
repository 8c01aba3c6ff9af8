"""Generates doc/column.png, doc/column64.png and doc/bitcell.png from the GDS that `make layout` writes."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, 0x9be7ff, 1),
    ("diff", 65, 20, 0x2ca02c, 0),
    ("tap", 65, 44, 0x8c564b, 0),
    ("poly", 66, 20, 0xd62728, 0),
    ("li1", 67, 20, 0x9467bd, 2),
    ("met1", 68, 20, 0x1f77b4, 2),
    ("met2", 69, 20, 0xff7f0e, 3),
    ("met3", 70, 20, 0x7f7f7f, 3),
]


def render(gds, cell_name, png, width, height):
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"{gds} has no cell {cell_name}")
    view.select_cell(cell.cell_index(), index)
    view.clear_layers()
    for name, number, datatype, color, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = cell.dbbox().enlarged(0.2, 0.2)
    view.zoom_box(box)
    view.save_image(png, width, height)


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/column.gds"
    gds64 = sys.argv[2] if len(sys.argv) > 2 else "build/layout/column64.gds"
    render(gds, "bacsen_bitcell", "doc/bitcell.png", 640, 420)
    render(gds, "column", "doc/column.png", 200, 3200)
    render(gds64, "column64", "doc/column64.png", 100, 5200)


if __name__ == "__main__":
    main()

# Picture of the drawn core cells side by side, for the datasheet
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["ota", "clamp", "bias"]
GAP = 10.0
WIDTH, HEIGHT = 1600, 700


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: layout_picture.py GDS_FOLDER PNG")
    folder, picture = argv[1], argv[2]

    # one sheet with the cells in a row, bottoms aligned
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("core_cells")
    x = 0.0
    for name in CELLS:
        path = os.path.join(folder, name + ".gds")
        if not os.path.isfile(path):
            raise SystemExit(f"layout_picture: no file {path}; run make layout first")
        source = db.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"layout_picture: {path} has {len(tops)} top cells")
        cell = sheet.create_cell(name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    # kit's colours, all levels shown
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(sheet)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        raise SystemExit(f"layout_picture: no layer properties at {properties}")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    os.makedirs(os.path.dirname(picture) or ".", exist_ok=True)
    view.save_image(picture, WIDTH, HEIGHT)
    print(f"layout_picture: {picture}")


if __name__ == "__main__":
    main(sys.argv)

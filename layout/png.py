import os
import sys

import klayout.db as db
import klayout.lay as lay

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(cell, width=600):
    gds = os.path.join(REPO, "build", "gds", cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"png: no {gds}")
    view = lay.LayoutView(True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)

    # The PCells' device names hide the small devices at this size, so only the top cell's text is kept
    cellview = view.active_cellview()
    layout = cellview.layout()
    for child in layout.each_cell():
        if child.cell_index() == cellview.cell.cell_index():
            continue
        for index in layout.layer_indexes():
            texts = list(child.shapes(index).each(db.Shapes.STexts))
            for shape in texts:
                child.shapes(index).erase(shape)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    out = os.path.join(REPO, "doc", cell + "_layout.png")
    view.save_image(out, width, height)
    print(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "ring")

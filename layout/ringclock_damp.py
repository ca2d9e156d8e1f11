import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

WIDTH = 70.0
HEIGHT = 22.0
STRAP_A = 17.5
STRAP_B = 52.5
STRAP_WIDTH = 6.0
SIDE = 14.6

LAYERS = {
    "Metal1": (8, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal3.text": (30, 25), "TopMetal1.text": (126, 25),
}


def draw(layout):
    cell = layout.create_cell("ringclock_damp")

    def device(name, params, x, y, rotation=0):
        pcell = layout.create_cell(name, "SG13_dev", params)
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(rotation, False, x, y)))
        return pcell

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(db.DText(text, x, y))

    # placement
    cap_bottom = 5.5
    device("cmim", {"w": f"{SIDE}u", "l": f"{SIDE}u"}, STRAP_A - SIDE / 2, cap_bottom)
    device("cmim", {"w": f"{SIDE}u", "l": f"{SIDE}u"}, STRAP_B - SIDE / 2, cap_bottom)
    device("rsil", {"w": "2u", "l": "3.2u"}, 34.0, 6.5)
    device("ptap1", {"w": "1u", "l": "1u"}, 32.0, 1.5)

    # line straps and vss rail
    for centre in (STRAP_A, STRAP_B):
        box("TopMetal1", centre - STRAP_WIDTH / 2, 0, centre + STRAP_WIDTH / 2, HEIGHT)
    box("Metal3", 0, 1.0, WIDTH, 3.0)

    # mid, bottom plates joined across the centre
    box("Metal5", STRAP_A + SIDE / 2, 11.0, STRAP_B - SIDE / 2, 14.0)
    box("Metal1", 34.02, 9.77, 35.98, 12.9)
    device("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 3, "vn_rows": 2}, 35.0, 12.5)

    # resistor foot and tap to vss
    box("Metal1", 34.02, 1.0, 35.98, 6.43)
    box("Metal1", 32.08, 1.58, 34.02, 2.42)
    device("via_stack", {"b_layer": "Metal1", "t_layer": "Metal3", "vn_columns": 3, "vn_rows": 2}, 35.0, 2.0)

    # ports
    label("TopMetal1", "a", STRAP_A, HEIGHT / 2)
    label("TopMetal1", "b", STRAP_B, HEIGHT / 2)
    label("Metal3", "vss", 2.0, 2.0)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build/gds"), exist_ok=True)
    top.write(os.path.join(root, "build/gds/ringclock_damp.gds"))

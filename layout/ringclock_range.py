import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

WIDTH = 70.0
HEIGHT = 44.0
STRAP_A = 17.5
STRAP_WIDTH = 6.0
SIDE = 24.8
CAP_X = 5.1
PITCH = 0.51
VSS_Y, VDD_Y, LOW_Y = 1.5, 4.2, 6.4
CAP_Y = 16.6
PULL_Y = 15.6
GATE_Y = 19.3
TAP_Y = 26.0
SWITCH_Y = (20.0, 31.1)
RESISTOR_Y = 8.6
MID_Y = 42.88

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal3.text": (30, 25), "TopMetal1.text": (126, 25),
}


def draw(layout):
    cell = layout.create_cell("ringclock_range")
    flip = db.DTrans(db.DTrans.M90, WIDTH, 0.0)

    def device(name, params, trans):
        pcell = layout.create_cell(name, "SG13_dev", params)
        cell.insert(db.DCellInstArray(pcell.cell_index(), trans))

    def via(bottom, top, x, y, columns=1, rows=1, side=db.DTrans()):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        device("via_stack", params, side * db.DTrans(x, y))
        # a one-column stack leaves its Metal2 under the minimum area
        if bottom == "Metal1" and top == "Metal3":
            box("Metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3, side)

    def box(layer, x1, y1, x2, y2, side=db.DTrans()):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(side * db.DBox(x1, y1, x2, y2))

    def contacts(x, y1, y2, side=db.DTrans()):
        y = y1
        while y + 0.16 <= y2:
            box("Cont", x - 0.08, y, x + 0.08, y + 0.16, side)
            y += 0.36

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(db.DText(text, x, y))

    def stripe_y(origin, i):
        return origin + 0.15 + PITCH * i

    halves = ((db.DTrans(), 0, VDD_Y), (flip, 1, VSS_Y))

    # placement
    # The switch is split in two halves, pa on the outer stripes of the lower one and pb on those
    # of the upper one, so that both plates carry the same stripes.
    for y in SWITCH_Y:
        device("nmos", {"w": "100u", "l": "0.13u", "ng": "20"}, db.DTrans(1, False, 37.5, y))
    for side, parity, foot_y in halves:
        device("cmim", {"w": f"{SIDE}u", "l": f"{SIDE}u"}, side * db.DTrans(CAP_X, CAP_Y))
        device("nmos", {"w": "24u", "l": "0.13u", "ng": "6"}, side * db.DTrans(1, False, 34.5, PULL_Y))
        device("rhigh", {"w": "0.5u", "l": "34u", "b": "0"}, side * db.DTrans(2.6, RESISTOR_Y))
        device("rhigh", {"w": "0.5u", "l": "34u", "b": "0"}, side * db.DTrans(1.0, RESISTOR_Y))
        device("ptap1", {"w": "1u", "l": "1u"}, side * db.DTrans(30.5, VSS_Y - 0.5))
        device("ptap1", {"w": "1u", "l": "1u"}, side * db.DTrans(30.5, TAP_Y - 0.5))
    device("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, db.DTrans(24.0, 10.0))
    device("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}, db.DTrans(26.0, 10.0))
    device("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}, db.DTrans(45.19, 10.0))
    device("pmos", {"w": "8u", "l": "0.13u", "ng": "4"}, db.DTrans(41.66, 10.0))
    device("ntap1", {"w": "1u", "l": "1u"}, db.DTrans(47.0, 10.0))
    box("NWell", 40.5, 9.2, 49.3, 12.9)

    # supply and control rails
    box("Metal3", 0, VSS_Y - 1.0, WIDTH, VSS_Y + 1.0)
    box("Metal3", 0, VDD_Y - 1.0, WIDTH, VDD_Y + 1.0)
    box("Metal3", 0, LOW_Y - 0.5, WIDTH, LOW_Y + 0.5)

    # gate of the switch and the pull-downs
    box("Metal1", 31.97, GATE_Y, 38.03, GATE_Y + 0.3)
    box("GatPoly", 34.68, PULL_Y + 0.34, 35.32, PULL_Y + 3.02)
    contacts(35.0, PULL_Y + 0.45, PULL_Y + 2.96)
    box("Metal1", 34.85, 14.6, 35.15, GATE_Y + 0.3)

    # the a half, then the b half as its mirror image
    for side, parity, foot_y in halves:
        box("TopMetal1", STRAP_A - STRAP_WIDTH / 2, 0, STRAP_A + STRAP_WIDTH / 2, HEIGHT, side)

        # plate strap to the switch
        box("Metal5", CAP_X + SIDE + 0.1, CAP_Y - 0.6, 33.45, CAP_Y + SIDE + 0.6, side)
        box("Metal2", 32.6, PULL_Y, 33.4, SWITCH_Y[1] + 10.55, side)
        via("Metal2", "Metal5", 33.0, (SWITCH_Y[0] + SWITCH_Y[1] + 10.5) / 2, 2, 48, side)
        for i in range(21):
            if i % 2 == parity:
                via("Metal1", "Metal2", 33.0, stripe_y(SWITCH_Y[0], i), side=side)
            else:
                via("Metal1", "Metal2", 33.0, stripe_y(SWITCH_Y[1], i), side=side)

        # switch gate bar
        box("GatPoly", 31.92, SWITCH_Y[0] + 0.34, 32.32, SWITCH_Y[1] + 10.16, side)
        box("Metal1", 31.97, GATE_Y, 32.27, SWITCH_Y[1] + 10.16, side)
        contacts(32.12, SWITCH_Y[0] + 0.45, SWITCH_Y[1] + 10.1, side)

        # pull-down drains on the plate bar, sources and the switch's tap to vss
        for i in range(7):
            via("Metal1", "Metal2", 31.0 if i % 2 == 0 else 33.0, stripe_y(PULL_Y, i), side=side)
        box("Metal2", 30.6, VSS_Y - 0.3, 31.4, TAP_Y + 0.4, side)
        via("Metal1", "Metal2", 31.0, TAP_Y, side=side)
        via("Metal1", "Metal3", 31.0, VSS_Y, 2, 2, side)

        # plate resistor foot
        box("Metal1", 2.62, RESISTOR_Y - 0.41, 4.55, RESISTOR_Y - 0.15, side)
        via("Metal1", "Metal5", 4.2, RESISTOR_Y, 2, 2, side)
        box("Metal5", 3.85, RESISTOR_Y - 0.3, 4.75, CAP_Y, side)

        # divider foot, rtop to vdd on the a side and rbottom to vss on the b side
        box("Metal1", 1.02, foot_y - 0.3, 1.48, RESISTOR_Y - 0.15, side)
        via("Metal1", "Metal3", 1.25, foot_y, 1, 2, side)

        # mid at the top ends
        via("Metal1", "Metal2", 1.25, MID_Y, side=side)
        via("Metal1", "Metal2", 2.85, MID_Y, side=side)
    box("Metal2", 1.0, MID_Y - 0.2, WIDTH - 1.0, MID_Y + 0.2)

    # gate driver, nmos
    box("GatPoly", 24.34, 9.4, 25.32, 9.82)
    box("Cont", 25.02, 9.53, 25.18, 9.69)
    box("Metal1", 24.95, LOW_Y, 25.25, 9.76)
    via("Metal1", "Metal3", 25.1, LOW_Y)
    box("Metal1", 24.0, VSS_Y - 0.3, 24.3, 10.2)
    via("Metal1", "Metal3", 24.15, VSS_Y, 1, 2)
    box("Metal1", 24.58, 11.0, 24.74, 13.2)
    via("Metal1", "Metal3", 24.66, 13.1)
    box("GatPoly", 26.34, 12.18, 27.9, 12.6)
    box("Cont", 27.6, 12.31, 27.76, 12.47)
    box("Metal1", 27.53, 12.24, 27.83, 13.2)
    via("Metal1", "Metal3", 27.68, 13.1)
    box("Metal1", 26.58, 12.0, 26.74, 14.9)
    box("Metal1", 26.07, 8.7, 26.23, 10.2)
    box("Metal1", 27.09, 8.7, 27.25, 10.2)
    box("Metal1", 26.07, 8.7, 27.25, 9.0)
    box("Metal1", 26.5, VSS_Y - 0.3, 26.8, 9.0)
    via("Metal1", "Metal3", 26.65, VSS_Y, 1, 2)

    # gate driver, pmos
    box("GatPoly", 44.68, 9.4, 45.66, 9.82)
    box("Cont", 44.82, 9.53, 44.98, 9.69)
    box("Metal1", 44.75, LOW_Y, 45.05, 9.76)
    via("Metal1", "Metal3", 44.9, LOW_Y)
    box("Metal1", 45.7, VDD_Y - 0.3, 46.0, 12.0)
    via("Metal1", "Metal3", 45.85, VDD_Y, 1, 2)
    box("Metal1", 45.26, 12.0, 45.42, 13.2)
    via("Metal1", "Metal3", 45.34, 13.1)
    box("GatPoly", 40.9, 12.18, 43.66, 12.6)
    box("Cont", 41.1, 12.31, 41.26, 12.47)
    box("Metal1", 41.03, 12.24, 41.33, 13.2)
    via("Metal1", "Metal3", 41.18, 13.1)
    box("Metal1", 42.24, 12.0, 42.4, 14.9)
    box("Metal1", 43.26, 12.0, 43.42, 14.9)
    for x in (41.73, 42.75, 43.77):
        box("Metal1", x, 8.7, x + 0.16, 10.2)
    box("Metal1", 41.73, 8.7, 43.93, 9.0)
    box("Metal1", 42.7, VDD_Y - 0.3, 43.0, 9.0)
    via("Metal1", "Metal3", 42.85, VDD_Y, 1, 2)
    box("Metal1", 47.35, VDD_Y - 0.3, 47.65, 10.1)
    via("Metal1", "Metal3", 47.5, VDD_Y, 1, 2)

    # lowb and gate
    box("Metal3", 24.4, 12.9, 45.6, 13.3)
    box("Metal1", 26.58, 14.6, 43.42, 14.9)

    # ports
    label("TopMetal1", "a", STRAP_A, 30.0)
    label("TopMetal1", "b", WIDTH - STRAP_A, 30.0)
    label("Metal3", "vss", 10.0, VSS_Y)
    label("Metal3", "vdd", 10.0, VDD_Y)
    label("Metal3", "low", 10.0, LOW_Y)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build/gds"), exist_ok=True)
    top.write(os.path.join(root, "build/gds/ringclock_range.gds"))

"""Layout of the tank supply resistor and the supply bypass of lna_core"""

import klayout.db as db

from draw import Canvas

# XRTANK, 330 ohm from the supply bus down to the tank bus
RTANK_W = 2.0
RTANK_L = 2.2
RTANK_AT = (0.0, 414.0)

# XCBYP_RF, 2 pF VTANK to GND, and the TopMetal2 strap that carries VTANK
# down to the pin
CAP_X = 50.0
STRAP_Y = 110.0
CAP_4P_Y = 374.0
CAP_4P = 36.5


def draw_bypass(ly, cell, x0, y0):
    canvas = Canvas(cell, x0, y0)
    tm1, tm2 = "TopMetal1", "TopMetal2"
    ports = {}

    # top plate up to TopMetal2 stripes, each narrower than the 30 um at
    # which TopMetal2 needs slits, and the strap down to the pin
    canvas.place("cmim", {"w": f"{CAP_4P}u", "l": f"{CAP_4P}u"}, db.DTrans(CAP_X, CAP_4P_Y))
    for left in (CAP_X + 2.0, CAP_X + CAP_4P / 2 + 2.0):
        stripe = db.DBox(left, CAP_4P_Y + 2, left + CAP_4P / 2 - 4.0, CAP_4P_Y + CAP_4P - 2)
        canvas.cuts("TopVia2", stripe)
        canvas.box(tm2, stripe.enlarged(0.5, 0.5))
    strap_x = CAP_X + CAP_4P / 4     # over the first stripe
    canvas.wire(tm2, [(strap_x, STRAP_Y + 2), (strap_x, CAP_4P_Y + CAP_4P - 2)], 10.0)
    ports["VTANK_PIN"] = db.DBox(strap_x - 5.0, STRAP_Y - 3.0, strap_x + 5.0, STRAP_Y + 7.0)
    ports["VTANK_CAPS"] = db.DBox(CAP_X + 2.5, CAP_4P_Y + 2.0, CAP_X + 5.5, CAP_4P_Y + CAP_4P - 2.0)

    # bottom plate: Metal5 tab, up to TopMetal1 for the drop to the ground bus
    drop_x = CAP_X - 8.0
    canvas.rect("Metal5", drop_x - 2, CAP_4P_Y + 10, CAP_X, CAP_4P_Y + 20)
    ports["GND_RF"] = canvas.stack(db.DBox(drop_x - 2, CAP_4P_Y + 10, drop_x + 2, CAP_4P_Y + 20), "Metal5", tm1)

    # 330 ohm, both heads up to TopMetal1
    rx, ry = RTANK_AT
    top = ry + RTANK_L
    canvas.place("rppd", {"w": f"{RTANK_W:g}u", "l": f"{RTANK_L:g}u"}, db.DTrans(rx, ry))
    canvas.rect("Metal1", rx + 0.02, ry - 5.0, rx + RTANK_W - 0.02, ry - 0.13)
    ports["VTANK"] = canvas.stack(db.DBox(rx + 0.02, ry - 5.0, rx + RTANK_W - 0.02, ry - 2.5), "Metal1", tm1)
    canvas.rect("Metal1", rx + 0.02, top + 0.13, rx + RTANK_W - 0.02, top + 5.0)
    ports["VDD"] = canvas.stack(db.DBox(rx + 0.02, top + 2.5, rx + RTANK_W - 0.02, top + 5.0), "Metal1", tm1)

    return {name: box.moved(db.DVector(x0, y0)) for name, box in ports.items()}

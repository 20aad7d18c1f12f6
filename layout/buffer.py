"""Layout of buffer, the emitter follower into the sampler"""

import klayout.db as db

from draw import Canvas, snap

BUFFER_QF_NX = 1
BUFFER_QF_UNITS = 4
BUFFER_TAIL_NX = [9, 9, 9, 9, 9]
BUFFER_STRIP_W = 147.0    # the tail rows share the width of the earlier XRTAIL

# Each tail device sits over a ground strip as wide as its emitter count,
# where the emitter resistor XRTAIL once was, so every emitter current
# returns straight down to GND.
BUFFER_STRIPS = [round(BUFFER_STRIP_W * nx / sum(BUFFER_TAIL_NX), 1) for nx in BUFFER_TAIL_NX[:-1]]
BUFFER_STRIPS.append(round(BUFFER_STRIP_W - sum(BUFFER_STRIPS), 1))

BUFFER_PAD = 3.0
BUFFER_COLUMN_X = 10.0
BUFFER_ROW_PITCH = 12.0
BUFFER_BOTTOM_ROW_Y = 11.5
BUFFER_FOLLOWER_Y = BUFFER_BOTTOM_ROW_Y + (len(BUFFER_TAIL_NX) - 1) * BUFFER_ROW_PITCH + 8.5
BUFFER_HEIGHT = BUFFER_FOLLOWER_Y + 8.0
# npn13G2 units side by side, outer pSD edges touching
BUFFER_NPN_PITCH = 6.7

# The width stays at what the earlier Nx = 10 tail needed, so that every pad
# keeps the place that lna_core routes to.
BUFFER_WIDTH = 50.1
BUFFER_VDD_PAD_X = 16.125

def npn(canvas, nx, x, y):
    """Places an npn13G2 with its first emitter at (x, y); returns its terminals."""
    boxes = canvas.place("npn13G2", {"Nx": str(nx)}, db.DCplxTrans(1, 0, False, x, y))
    base, collector = [b for b in boxes("Metal1") if b.height() < 0.5]
    return {"emitter": boxes("Metal2")[0], "base": base, "collector": collector}


def draw_buffer(ly, cell, x0, y0):
    canvas = Canvas(cell, x0, y0)
    rect, stack = canvas.rect, canvas.stack
    rows = [BUFFER_BOTTOM_ROW_Y + (len(BUFFER_TAIL_NX) - 1 - index) * BUFFER_ROW_PITCH for index in range(len(BUFFER_TAIL_NX))]
    gnd_x = 1.0
    vbt_x = 6.0
    spine_x = BUFFER_COLUMN_X + 8.0
    rfout_x = BUFFER_WIDTH - 2 * BUFFER_PAD
    ports = {}

    # tail rows, XTAIL1 at the top, each over its own ground strip
    for y, nx, strip in zip(rows, BUFFER_TAIL_NX, BUFFER_STRIPS):
        right = BUFFER_COLUMN_X + strip
        q = npn(canvas, nx, snap(BUFFER_COLUMN_X + strip / 2 - (nx - 1) * 0.925), y)
        res_y = y - 4.94

        # emitters down to the ground strip, in metal where XRTAIL was
        landing = rect("Metal1", BUFFER_COLUMN_X, res_y + 0.63, right, y - 2.7)
        rect("Metal1", BUFFER_COLUMN_X, res_y - 0.13, right, landing.bottom)
        canvas.cuts("Via1", landing)
        sheet = rect("Metal2", BUFFER_COLUMN_X, landing.bottom, right, q["emitter"].top)
        canvas.cuts("Via2", db.DBox(spine_x, sheet.bottom, spine_x + BUFFER_PAD, sheet.top))

        # GND: the strip and a substrate tie, out to the bus
        canvas.place("ptap1", {"w": f"{strip}u", "l": "1u"}, db.DCplxTrans(1, 0, False, BUFFER_COLUMN_X, y - 7.2))
        rect("Metal1", gnd_x, y - 7.3, right, res_y - 0.13)
        stack(db.DBox(gnd_x, y - 7.3, gnd_x + BUFFER_PAD, y - 5.4), "Metal1", "Metal3")

        # VBT: base out to the west
        base = q["base"]
        rect("Metal1", vbt_x, base.bottom, base.left + 1.0, base.top)
        stack(db.DBox(vbt_x, base.center().y - 0.25, vbt_x + 1.5, base.center().y + 0.25), "Metal1", "Metal2")

        # RFOUT: collector out to the east
        collector = q["collector"]
        rect("Metal1", collector.right - 1.0, collector.bottom, rfout_x + BUFFER_PAD, collector.top)
        rect("Metal1", collector.right + 0.3, collector.bottom - 0.3, rfout_x + BUFFER_PAD, collector.top + 0.3)
        stack(db.DBox(rfout_x, collector.bottom - 0.3, rfout_x + BUFFER_PAD, collector.top + 0.3), "Metal1", "Metal3")

    # buses
    rect("Metal3", spine_x, rows[-1] - 4.31, spine_x + BUFFER_PAD, rows[0] + 0.77)
    rect("Metal3", gnd_x, 0.0, gnd_x + BUFFER_PAD, rows[0] - 5.4)
    ports["GND"] = db.DBox(gnd_x, 0.0, gnd_x + BUFFER_PAD, BUFFER_PAD)
    rect("Metal2", vbt_x, rows[-1] - 1.4, vbt_x + 1.5, BUFFER_HEIGHT)
    ports["VBT"] = stack(db.DBox(vbt_x - 0.75, BUFFER_HEIGHT - BUFFER_PAD, vbt_x + 2.25, BUFFER_HEIGHT), "Metal2", "Metal3")
    rect("Metal3", rfout_x, rows[-1] + 0.7, rfout_x + BUFFER_PAD, BUFFER_FOLLOWER_Y + 0.8)

    # XQFa to XQFd in one row
    # Both the base (C1) and the emitter (RFOUT) carry 8 GHz, so each is one wide
    # bar along the row. The bases share a Metal1 bar under the emitters, and the
    # emitters a 3 um Metal3 bar that runs straight out to the east pad.
    units = [npn(canvas, BUFFER_QF_NX, BUFFER_COLUMN_X + 3.35 + index * BUFFER_NPN_PITCH, BUFFER_FOLLOWER_Y) for index in range(BUFFER_QF_UNITS)]
    first, last = units[0], units[-1]

    # C1: base bar, fed from the west pad
    base = first["base"]
    feed = stack(db.DBox(base.left - 3.7, BUFFER_FOLLOWER_Y - 2.64, base.left - 0.7, BUFFER_FOLLOWER_Y + 0.36), "Metal1", "Metal3")
    rect("Metal1", feed.right - 0.5, base.top - 1.5, last["base"].right, base.top)
    rect("Metal3", 0.0, feed.bottom, feed.right, feed.top)
    ports["C1"] = db.DBox(0.0, feed.bottom, BUFFER_PAD, feed.top)

    # RFOUT: emitter bar to the east pad
    for unit in units:
        canvas.box("Metal3", unit["emitter"])
        canvas.cuts("Via2", unit["emitter"])
    rect("Metal3", first["emitter"].left, BUFFER_FOLLOWER_Y - 2.2, BUFFER_WIDTH, BUFFER_FOLLOWER_Y + 0.8)
    ports["RFOUT"] = db.DBox(BUFFER_WIDTH - BUFFER_PAD, BUFFER_FOLLOWER_Y - 2.2, BUFFER_WIDTH, BUFFER_FOLLOWER_Y + 0.8)

    # VDD: collector bar up to the north pad
    collector = first["collector"]
    bar = rect("Metal1", collector.left, collector.bottom, last["collector"].right, BUFFER_FOLLOWER_Y + 3.5)
    stack(db.DBox(bar.left, BUFFER_FOLLOWER_Y + 2.0, bar.right, BUFFER_FOLLOWER_Y + 3.5), "Metal1", "Metal3")
    rect("Metal3", BUFFER_VDD_PAD_X - BUFFER_PAD / 2, BUFFER_FOLLOWER_Y + 2.0, BUFFER_VDD_PAD_X + BUFFER_PAD / 2, BUFFER_HEIGHT)
    ports["VDD"] = db.DBox(BUFFER_VDD_PAD_X - BUFFER_PAD / 2, BUFFER_HEIGHT - BUFFER_PAD, BUFFER_VDD_PAD_X + BUFFER_PAD / 2, BUFFER_HEIGHT)

    ports = {name: box.moved(db.DVector(x0, y0)) for name, box in ports.items()}
    ports["bbox"] = db.DBox(x0, y0, x0 + BUFFER_WIDTH, y0 + BUFFER_HEIGHT)
    return ports

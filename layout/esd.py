"""Layout of esd, the pad protection of RFIN and VDD: python layout/esd.py OUT.gds [OUT.png]"""

import sys

import klayout.db as db

from draw import LAYERS, Canvas, mos, picture, um

# device sizes, as in circuit/esd.spice
CLAMP = {"w": "500u", "l": "0.45u", "ng": "50"}      # XMC1 to XMC8
CLAMP_UNITS = 8
INV_P = {"w": "200u", "l": "0.45u", "ng": "20"}      # XTP
INV_N = {"w": "80u", "l": "0.45u", "ng": "8"}        # XTN
RT = {"w": "0.5u", "l": "50u", "b": "7"}             # XRT
CT_SIDE = 73.0                                       # XCT
DIODE_UP, DIODE_DOWN = "diodevdd_2kv", "diodevss_2kv"  # XDUP, XDDN

# cell
WIDTH, HEIGHT = 166.0, 144.0
BUS = 10.0                      # TopMetal2 buses, GND along the south edge, VDD along the north
PIN = 4.0

# the clamp: one column of units, each over its own substrate tie
CLAMP_X, CLAMP_Y, CLAMP_PITCH = 88.0, 16.0, 15.0
GATE_PITCH = um(CLAMP["l"]) + 0.38                   # the HV PCells' gate pitch
CLAMP_SPAN = int(CLAMP["ng"]) * GATE_PITCH + 0.3     # width of a unit's active area
FINGER_W, FINGERS = 5.0, 6      # TopMetal2 comb over the clamp, GND first from the west
SPINE_X = 84.0                  # trig to the clamp gates, Metal2
EAST_TIE_X = 131.3

# the trigger, west of the clamp: MIM at the bottom, inverter and rppd above it
CT_AT = (4.0, 14.0)
INV_N_AT = (12.0, 94.0)
INV_P_AT = (12.0, 109.0)
RT_AT = (31.0, 123.5)
RC_X = 9.25                     # rc trunk, Metal3

# the diodes at the east edge, their PAD bars side by side
DIODE_Y = 14.0
DIODE_UP_X = 140.0
DIODE_GAP = 2.0
DIODE_WIDTH = 9.72


def band(canvas, active, east):
    """Substrate tie under a MOS and a Metal1 band over it and the sources; returns the band."""
    canvas.place("ptap1", {"w": f"{active.width():.2f}u", "l": "1u"},
                 db.DCplxTrans(1, 0, False, active.left, active.bottom - 2.4))
    metal1 = canvas.rect("Metal1", active.left, active.bottom - 2.3, east, active.bottom - 0.4)
    return metal1


def draw_clamp(canvas):
    """The clamp units, their comb to the buses and the gate spine; returns the comb's fingers."""
    rect, stack = canvas.rect, canvas.stack
    actives = []
    gap = (CLAMP_SPAN - FINGERS * FINGER_W) / (FINGERS - 1)
    fingers = [CLAMP_X + k * (FINGER_W + gap) for k in range(FINGERS)]

    for row in range(CLAMP_UNITS):
        y = CLAMP_Y + row * CLAMP_PITCH
        unit = mos(canvas, "nmosHV", CLAMP, CLAMP_X, y)
        active = unit["active"]
        if abs(active.width() - CLAMP_SPAN) > 1e-6:
            raise ValueError(f"clamp unit is {active.width()} um wide, not {CLAMP_SPAN}")
        actives.append(active)

        # sources: band on Metal1 and Metal2, out to the east tie
        ground = band(canvas, active, EAST_TIE_X + 1.0)
        sheet = rect("Metal2", active.left, ground.bottom, active.right, ground.top)
        canvas.cuts("Via1", sheet)

        # drains: Metal3 over every drain column
        finger = active.height()
        columns = [active.left + 0.15 + k * GATE_PITCH for k in range(1, int(CLAMP["ng"]), 2)]
        for x in columns:
            canvas.cuts("Via2", db.DBox(x - 0.145, y + 0.1, x + 0.145, y + finger - 0.1))
        rect("Metal3", columns[0] - 0.145, y, columns[-1] + 0.145, unit["drain"].top)

        # comb: VDD fingers down to the drains, GND fingers up to the band
        for k, x in enumerate(fingers):
            if k % 2:
                stack(db.DBox(x, y + 0.6, x + FINGER_W, y + finger - 0.6), "Metal3", "TopMetal2")
            else:
                stack(db.DBox(x, ground.bottom, x + FINGER_W, ground.top), "Metal2", "TopMetal2")

        # gate out to the spine
        gate = unit["gate"]
        rect("Metal1", SPINE_X, gate.bottom, gate.left, gate.top)
        pad = rect("Metal1", SPINE_X, gate.center().y - 0.4, SPINE_X + 1.0, gate.center().y + 0.4)
        canvas.cuts("Via1", pad)

    first, last = actives[0], actives[-1]
    rect("Metal2", SPINE_X, first.top, SPINE_X + 1.0, last.top + 0.8)

    # substrate tie along the east side, between the clamp and the diodes
    tie_low, tie_high = first.bottom - 2.4, last.bottom - 1.4
    canvas.place("ptap1", {"w": "1u", "l": f"{tie_high - tie_low:.2f}u"},
                 db.DCplxTrans(1, 0, False, EAST_TIE_X, tie_low))
    rect("Metal1", EAST_TIE_X, tie_low + 0.1, EAST_TIE_X + 1.0, tie_high - 0.1)

    for k, x in enumerate(fingers):
        if k % 2:
            rect("TopMetal2", x, first.bottom, x + FINGER_W, HEIGHT)
        else:
            rect("TopMetal2", x, 0.0, x + FINGER_W, last.bottom - 0.4)
    return fingers


def draw_trigger(canvas):
    """The RC detector and the inverter, with trig carried east to the clamp's spine."""
    rect, stack = canvas.rect, canvas.stack

    # MIM: bottom plate to the GND bus, top plate tab up to the rc island
    ct_x, ct_y = CT_AT
    canvas.place("cmim", {"w": f"{CT_SIDE}u", "l": f"{CT_SIDE}u"}, db.DCplxTrans(1, 0, False, ct_x, ct_y))
    rect("Metal5", ct_x + 16.0, 3.0, ct_x + 44.0, ct_y)
    stack(db.DBox(ct_x + 16.0, 3.0, ct_x + 44.0, 9.0), "Metal5", "TopMetal2")
    top = ct_y + CT_SIDE
    island = db.DBox(RC_X - 1.25, top + 1.6, RC_X + 1.75, top + 3.6)
    rect("TopMetal1", island.left - 0.4, top - 1.0, island.right + 0.4, island.top + 0.4)
    stack(island, "Metal3", "Metal5")
    canvas.cuts("TopVia1", island)

    # inverter: NMOS below, PMOS flipped above, gates and drains meeting between them
    inv_n = mos(canvas, "nmosHV", INV_N, *INV_N_AT)
    inv_p = mos(canvas, "pmosHV", INV_P, *INV_P_AT, flip=True)

    # NMOS source: band, and a Metal5 tab from the MIM's bottom plate
    ground = band(canvas, inv_n["active"], inv_n["active"].right)
    rect("Metal1", ct_x, ground.bottom, ground.left, ground.top)
    rect("Metal5", ct_x, top, ct_x + 3.0, ground.top)
    stack(db.DBox(ct_x, ground.bottom, ct_x + 3.0, ground.top), "Metal1", "Metal5")

    # PMOS well tie, clear of the thick oxide, and one NWell over both
    active, source = inv_p["active"], inv_p["source"]
    tap_x = inv_p["oxide"].right + 0.35
    canvas.place("ntap1", {"w": "1u", "l": "10u"}, db.DCplxTrans(1, 0, False, tap_x, active.bottom))
    rect("Metal1", source.left, source.bottom, tap_x + 0.92, source.top)
    rect("Metal1", tap_x + 0.08, active.top - 0.5, tap_x + 0.92, source.top)
    rect("NWell", inv_p["oxide"].left, inv_p["oxide"].bottom - 0.9, tap_x + 1.24, inv_p["oxide"].top)

    # PMOS source up to the VDD bus
    vdd_strap = db.DBox(source.left + 0.4, HEIGHT - BUS - 2.0, source.left + 4.4, HEIGHT - BUS + 3.0)
    rect("Metal1", vdd_strap.left, source.bottom, vdd_strap.right, vdd_strap.top)
    stack(vdd_strap, "Metal1", "TopMetal2")

    # rc: gate link on Metal1, the trunk on Metal3 from the island
    gate_n, gate_p = inv_n["gate"], inv_p["gate"]
    link = rect("Metal1", RC_X + 0.15, gate_n.bottom, RC_X + 0.75, gate_p.top)
    rect("Metal1", link.left, gate_n.bottom, gate_n.left, gate_n.top)
    rect("Metal1", link.left, gate_p.bottom, gate_p.left, gate_p.top)
    middle = (gate_n.top + gate_p.bottom) / 2
    stack(db.DBox(RC_X, middle - 0.5, RC_X + 1.0, middle + 0.5), "Metal1", "Metal3")

    # rppd along x, both heads at its west end: the upper to VDD, the lower to rc
    rt_x, rt_y = RT_AT
    heads = canvas.place("rppd", RT, db.DCplxTrans(1, 270, False, rt_x, rt_y + 5.26))("Metal1")
    low, high = sorted(heads, key=lambda head: head.bottom)
    rc_pad = db.DBox(rt_x - 1.5, low.center().y - 0.5, rt_x - 0.5, low.center().y + 0.5)
    rect("Metal1", rc_pad.left, low.bottom, low.right, low.top)
    stack(rc_pad, "Metal1", "Metal3")
    rect("Metal3", RC_X, island.bottom, RC_X + 1.0, rc_pad.top)
    rect("Metal3", RC_X, rc_pad.bottom, rc_pad.right, rc_pad.top)
    vdd_pad = db.DBox(rt_x - 2.5, HEIGHT - BUS - 2.0, rt_x + 0.5, HEIGHT - BUS + 3.0)
    rect("Metal1", vdd_pad.left, high.bottom, high.right, high.top)
    rect("Metal1", vdd_pad.left, high.bottom, vdd_pad.left + 2.0, vdd_pad.top)
    stack(vdd_pad, "Metal1", "TopMetal2")

    # trig: the two drain bars joined, then east to the spine
    drain_n, drain_p = inv_n["drain"], inv_p["drain"]
    rect("Metal2", drain_n.right - 0.6, drain_n.bottom, drain_n.right, drain_p.top)
    rect("Metal2", drain_p.left, drain_p.bottom, SPINE_X + 1.0, drain_p.top)


def terminals(canvas, name, params, trans):
    """A kit PCell's pin shapes by the names of its own text labels: {name: box}."""
    layout = canvas.layout
    device = layout.create_cell(name, "SG13_dev", params)
    labels = []
    shapes = device.begin_shapes_rec(layout.layer(63, 0))
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            labels.append((text.string, text.to_dtype(layout.dbu).position()))
        shapes.next()
    pins = []
    for metal in ("Metal1", "Metal2"):
        region = db.Region(device.begin_shapes_rec(layout.layer(LAYERS[metal][0], 2)))
        pins += [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]
    found = {}
    for text, point in labels:
        inside = [pin for pin in pins if pin.enlarged(0.5, 0.5).contains(point)]
        if len(inside) == 1:
            found[text] = inside[0].transformed(trans)
    return found


def draw_diodes(canvas, vdd_finger):
    """Both diodes with their PAD bars side by side; returns RFIN's stack on those bars."""
    rect, stack = canvas.rect, canvas.stack
    width, y = DIODE_WIDTH, DIODE_Y

    # diodevdd mirrored, so that its PAD bar meets the diodevss's
    placed = {}
    for model, trans in ((DIODE_UP, db.DCplxTrans(1, 180, True, DIODE_UP_X + width, y)),
                         (DIODE_DOWN, db.DCplxTrans(1, 0, False, DIODE_UP_X + width + DIODE_GAP, y))):
        params = {"model": model}
        canvas.place("esd", params, trans)
        placed[model] = terminals(canvas, "esd", params, trans)
        if not {"PAD", "VDD", "VSS"} <= set(placed[model]):
            raise ValueError(f"{model}: pins {sorted(placed[model])}, not PAD, VDD and VSS")
    up, down = placed[DIODE_UP], placed[DIODE_DOWN]

    # RFIN: one stack on the two PAD bars
    pads = up["PAD"] + down["PAD"]
    middle = pads.center().y
    rfin = stack(db.DBox(pads.left + 0.25, middle - 3.0, pads.right - 0.2, middle + 3.0), "Metal2", "TopMetal2")

    # VDD: the diodevdd's bar up to a branch of the comb's east finger, and
    # the diodevss's guard ring over the top to that bar
    bar = up["VDD"]
    branch = db.DBox(bar.left, bar.bottom + 2.0, bar.right, bar.top - 2.0)
    stack(branch, "Metal2", "TopMetal2")
    rect("TopMetal2", vdd_finger, branch.bottom, branch.right, branch.top)
    ring = down["VDD"]
    strip = rect("Metal2", bar.left, ring.bottom + 0.2, ring.right - 0.3, ring.top - 0.15)
    canvas.cuts("Via1", db.DBox(ring.left + 0.3, strip.bottom, strip.right, strip.top))
    rect("Metal2", bar.left, bar.top - 1.0, bar.right, strip.top)

    # GND: the diodevdd's substrate ring and the diodevss's bar down to the bus
    ring = up["VSS"]
    rect("Metal1", ring.left + 0.5, 3.0, ring.right - 0.5, ring.top)
    stack(db.DBox(ring.left + 0.5, 3.0, ring.right - 0.5, BUS - 1.0), "Metal1", "TopMetal2")
    bar = down["VSS"]
    rect("Metal2", bar.left, 3.0, bar.right, bar.bottom + 1.0)
    stack(db.DBox(bar.left, 3.0, bar.right, BUS - 1.0), "Metal2", "TopMetal2")
    return rfin


def draw_esd(canvas):
    fingers = draw_clamp(canvas)
    draw_trigger(canvas)
    rfin = draw_diodes(canvas, fingers[-1])

    # buses and pins on TopMetal2
    ground = canvas.rect("TopMetal2", 0.0, 0.0, WIDTH, BUS)
    supply = canvas.rect("TopMetal2", 0.0, HEIGHT - BUS, WIDTH, HEIGHT)
    strap = canvas.rect("TopMetal2", rfin.left, rfin.center().y - PIN / 2, WIDTH, rfin.center().y + PIN / 2)
    canvas.pin("GND", db.DBox(ground.left, ground.bottom, ground.right, PIN), "TopMetal2")
    canvas.pin("VDD", db.DBox(supply.left, HEIGHT - PIN, supply.right, HEIGHT), "TopMetal2")
    canvas.pin("RFIN", db.DBox(WIDTH - PIN, strap.bottom, WIDTH, strap.top), "TopMetal2")


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: esd.py OUT.gds [OUT.png]", file=sys.stderr)
        return 2
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell("esd")
    draw_esd(Canvas(top, 0.0, 0.0))
    ly.write(argv[0])
    if len(argv) == 2:
        picture(ly, top, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

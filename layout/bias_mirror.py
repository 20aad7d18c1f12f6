"""Layout of bias_mirror, the beta-helper mirror that drives VB1 and VBT"""

import klayout.db as db

from draw import Canvas, capacitor, mos, resistor, snap, um

MIRROR_MN = {"w": "64u", "l": "1u", "ng": "8"}
MIRROR_MP = {"w": "60u", "l": "0.45u", "ng": "6"}
MIRROR_MPD = {"w": "60u", "l": "0.45u", "ng": "6"}
MIRROR_QSINK_NX = 1
MIRROR_QSINK_UNITS = 2
MIRROR_CC_SIDE = 51.6
MIRROR_RZ = {"w": "0.5u", "l": "3u"}
MIRROR_CVB_SIDE = 57.7
MIRROR_RFT = {"w": "4u", "l": "1.1u"}
MIRROR_CFT_SIDE = 36.5

# npn13G2 units side by side, outer pSD edges touching
MIRROR_NPN_PITCH = 6.7

# XCC's square is placed in a slot a little larger than the cap, so that its
# size can change without moving anything east of it. Its lower edge stays
# put, and the taps on both plates lie in the lowest 51 um.
MIRROR_CC_SLOT = 64.5
MIRROR_CC_Y = 74.8

# VDD comes in at the north edge here, where the lna_core wiring expects it
MIRROR_VDD_X = 142.43

# XMPD sits east of XMP's well tie in the same NWell
MIRROR_MPD_X = 114.5

MIRROR_WIDTH = 164.0
MIRROR_HEIGHT = 146.0
MIRROR_PAD = 3.0


def square(x, y, size=MIRROR_PAD):
    return db.DBox(x, y, x + size, y + size)


def draw_bias_mirror(ly, cell, x0, y0):
    canvas = Canvas(cell, x0, y0)
    rect, stack = canvas.rect, canvas.stack
    ports = {}

    # capacitors
    # The MIM plates are on Metal5 and TopMetal1. Each plate terminal is a 3 um
    # via stack down to Metal2 or Metal3, and those stacks are the only Metal4 here.
    cc = capacitor(canvas, MIRROR_CC_SIDE, 8.0, MIRROR_CC_Y)
    cvb = capacitor(canvas, MIRROR_CVB_SIDE, 8.0, 10.0)
    cft = capacitor(canvas, MIRROR_CFT_SIDE, MIRROR_WIDTH - 2.0 - MIRROR_CFT_SIDE, 10.0)
    east = 8.0 + MIRROR_CC_SLOT + 1.5

    # IREF: top plate of XCC, out to the west pad and east to XMN's gate
    ports["IREF"] = stack(square(0.0, MIRROR_HEIGHT - 40.0), "Metal3", "TopMetal1")
    rect("TopMetal1", 0.0, MIRROR_HEIGHT - 40.0, cc.left + 1.0, MIRROR_HEIGHT - 40.0 + MIRROR_PAD)
    iref_tap = stack(square(east, MIRROR_HEIGHT - 25.0), "Metal2", "TopMetal1")
    rect("TopMetal1", cc.right - 1.0, iref_tap.bottom, iref_tap.right, iref_tap.top)

    # comp_mid: bottom plate of XCC
    comp_tap = stack(square(east, MIRROR_HEIGHT - 66.0), "Metal2", "Metal5")
    rect("Metal5", cc.right, comp_tap.bottom, comp_tap.right, comp_tap.top)

    # VB1: top plate of XCVB, out to the south pad and east to the helper
    ports["VB1"] = stack(square(cvb.left + 1.0, 0.0), "Metal3", "TopMetal1")
    rect("TopMetal1", ports["VB1"].left, 0.0, ports["VB1"].right, cvb.bottom + 1.0)
    vb1_tap = stack(square(69.0, 55.0), "Metal2", "TopMetal1")
    rect("TopMetal1", cvb.right - 1.0, vb1_tap.bottom, vb1_tap.right, vb1_tap.top)

    # VBT: top plate of XCFT, out to the south pad and west to XRFT
    ports["VBT"] = stack(square(cft.right - 1.0 - MIRROR_PAD, 0.0), "Metal3", "TopMetal1")
    rect("TopMetal1", ports["VBT"].left, 0.0, ports["VBT"].right, cft.bottom + 1.0)
    vbt_tap = stack(square(cft.left - 6.5, 30.0), "Metal2", "TopMetal1")
    rect("TopMetal1", vbt_tap.left, vbt_tap.bottom, cft.left + 1.0, vbt_tap.top)

    # GND: bottom plates of XCVB and XCFT, a substrate tie under the bar, the pad
    gnd_west = stack(square(vb1_tap.left, 14.0), "Metal3", "Metal5")
    gnd_east = stack(square(vbt_tap.left, 14.0), "Metal3", "Metal5")
    rect("Metal5", cvb.right, gnd_west.bottom, gnd_west.right, gnd_west.top)
    rect("Metal5", gnd_east.left, gnd_east.bottom, cft.left, gnd_east.top)
    rect("Metal3", gnd_west.left, 14.0, gnd_east.right, 14.0 + MIRROR_PAD)
    ports["GND"] = rect("Metal3", 96.5, 0.0, 96.5 + MIRROR_PAD, MIRROR_PAD)
    rect("Metal3", 96.5, 0.0, 96.5 + MIRROR_PAD, 14.0)
    canvas.place("ptap1", {"w": "1u", "l": "20u"}, db.DCplxTrans(1, 90, False, 96.0, 15.0))
    stack(db.DBox(76.0, 15.0, 96.0, 16.0), "Metal1", "Metal3")
    gnd_trunk = rect("Metal3", 78.5, 14.0, 80.5, 116.5)

    # XQSINKa and XQSINKb, diode-connected on VB1, emitters onto the GND trunk
    units = []
    for index in range(MIRROR_QSINK_UNITS):
        trans = db.DCplxTrans(1, 0, False, 81.0 + index * MIRROR_NPN_PITCH, 32.0)
        units.append(canvas.place("npn13G2", {"Nx": str(MIRROR_QSINK_NX)}, trans))
    emitters = [unit("Metal2")[0] for unit in units]
    bases, collectors = zip(*([b for b in unit("Metal1") if b.height() < 0.5] for unit in units))
    link = rect("Metal1", emitters[-1].right + 0.6, bases[0].bottom, emitters[-1].right + 1.0, collectors[0].top)
    rect("Metal1", bases[0].left, bases[0].bottom, link.right, bases[0].top)
    rect("Metal1", collectors[0].left, collectors[0].bottom, link.right, collectors[0].top)
    stack(db.DBox(link.left, 31.5, link.right + 0.2, 32.7), "Metal1", "Metal2")
    for emitter in emitters:
        canvas.box("Metal3", emitter)
        canvas.cuts("Via2", emitter)
    rect("Metal3", gnd_trunk.left, emitters[0].bottom, emitters[-1].right, emitters[0].top)

    # XRFT between VB1 and XCFT
    rft_west, rft_east = resistor(canvas, MIRROR_RFT, vbt_tap.left - 7.0, 31.0, horizontal=True)
    rect("Metal2", rft_east.left, 31.0, vbt_tap.left + 0.5, 33.0)

    # VB1 trunk, fed by XMP's drains further up
    vb1_trunk = rect("Metal3", 94.5, 31.5, 96.5, 119.3)
    rect("Metal2", link.left, 31.5, rft_west.right, 32.7)
    canvas.cuts("Via2", db.DBox(vb1_trunk.left, 31.5, vb1_trunk.right, 32.7))
    rect("Metal2", vb1_tap.right - 0.5, vb1_tap.bottom, vb1_trunk.right, vb1_tap.top)
    canvas.cuts("Via2", db.DBox(vb1_trunk.left, vb1_tap.bottom, vb1_trunk.right, vb1_tap.top))

    # XRZ from comp_mid west to the GND trunk on Metal3, the helper_drain trunk
    rz_west, rz_east = resistor(canvas, MIRROR_RZ, 82.0, 81.25, horizontal=True)
    rect("Metal2", comp_tap.right - 0.5, rz_west.bottom, rz_west.right, rz_west.top)
    rect("Metal3", gnd_trunk.left, rz_east.bottom, rz_east.right, rz_east.top)
    canvas.cuts("Via2", rz_east)
    drain_trunk = rect("Metal2", 100.5, 118.9, 101.5, 127.6)

    # XMN, with its substrate tie below
    xmn = mos(canvas, "nmosHV", MIRROR_MN, 82.0, 118.0)
    active = xmn["active"]
    canvas.place("ptap1", {"w": f"{active.width():.2f}u", "l": "1u"}, db.DCplxTrans(1, 0, False, active.left, 114.5))
    rect("Metal1", active.left, 114.5, active.right, xmn["source"].top)
    rect("Metal1", gnd_trunk.left, 114.5, active.right, 115.5)
    stack(db.DBox(gnd_trunk.left, 114.5, gnd_trunk.right, 116.5), "Metal1", "Metal3")
    gate_y = xmn["gate"].center().y
    gate_pad = stack(db.DBox(80.4, gate_y - 0.3, 81.1, gate_y + 0.3), "Metal1", "Metal2")
    rect("Metal1", gate_pad.left, xmn["gate"].bottom, xmn["gate"].right, xmn["gate"].top)
    rect("Metal2", iref_tap.right - 0.5, 122.08, gate_pad.right, 122.68)
    rect("Metal2", gate_pad.left, 122.08, gate_pad.right, gate_pad.top)
    rect("Metal2", xmn["drain"].left, xmn["drain"].bottom, drain_trunk.right, xmn["drain"].top)

    # XMP, flipped so that its drains face VB1 and its sources face VDD
    xmp = mos(canvas, "pmosHV", MIRROR_MP, 106.0, 120.0, flip=True)
    gate = xmp["gate"]
    xmp_pad = stack(db.DBox(drain_trunk.left + 0.1, gate.center().y - 0.3,
                            drain_trunk.right - 0.1, gate.center().y + 0.3), "Metal1", "Metal2")
    rect("Metal1", xmp_pad.left, gate.bottom, gate.right, gate.top)
    drain = xmp["drain"]
    rect("Metal3", vb1_trunk.left, drain.bottom, drain.right, drain.top)
    canvas.cuts("Via2", drain)

    # XMPD, the diode load, the same way round as XMP; its gate bar joins
    # XMP's, and its drains meet the gate bar past its east end
    xmpd = mos(canvas, "pmosHV", MIRROR_MPD, MIRROR_MPD_X, 120.0, flip=True)
    rect("Metal1", gate.right, gate.bottom, xmpd["gate"].left, gate.top)
    short_x = xmpd["oxide"].right + 0.3
    rect("Metal1", xmpd["gate"].right, xmpd["gate"].bottom, short_x + 0.8, xmpd["gate"].top)
    rect("Metal2", xmpd["drain"].right, xmpd["drain"].bottom, short_x + 0.8, xmpd["drain"].top)
    stack(db.DBox(short_x, xmpd["drain"].bottom, short_x + 0.8, xmpd["gate"].top), "Metal1", "Metal2")

    # well tie between the two, kept clear of the thick oxide, and one NWell over both
    active = xmp["active"]
    tap_x = xmp["oxide"].right + 0.35
    canvas.place("ntap1", {"w": "1u", "l": "10u"}, db.DCplxTrans(1, 0, False, tap_x, active.bottom))
    source = xmp["source"]
    rect("Metal1", source.left, source.bottom, tap_x + 0.92, source.top)
    rect("Metal1", tap_x + 0.08, active.top - 0.5, tap_x + 0.92, source.top)
    rect("NWell", xmp["oxide"].left, xmp["oxide"].bottom - 0.9, xmpd["oxide"].right, xmp["oxide"].top)

    # VDD: both PMOS's sources up to the north pad
    vdd_x = MIRROR_VDD_X
    for device in (xmp, xmpd):
        bar = device["source"]
        stack(db.DBox(bar.left + 1.0, bar.bottom, bar.right - 0.2, bar.top), "Metal1", "Metal3")
        rect("Metal3", bar.left + 1.0, bar.bottom, bar.right - 0.2, 133.4)
    rect("Metal3", source.left + 1.0, 131.4, vdd_x + MIRROR_PAD, 133.4)
    rect("Metal3", vdd_x, 131.4, vdd_x + MIRROR_PAD, MIRROR_HEIGHT)
    ports["VDD"] = square(vdd_x, MIRROR_HEIGHT - MIRROR_PAD)

    ports = {name: box.moved(db.DVector(x0, y0)) for name, box in ports.items()}
    ports["bbox"] = db.DBox(x0, y0, x0 + MIRROR_WIDTH, y0 + MIRROR_HEIGHT)
    return ports

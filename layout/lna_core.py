"""Layout of lna_core, the LNA's active core: python layout/lna_core.py OUT.gds [OUT.png]

Each block is drawn by its own file into a cell of its own and placed here;
the blocks are joined on TopMetal1 and TopMetal2, and the pins are labelled
on TopMetal2 at the core's edge.
"""

import sys

import klayout.db as db

from bias_mirror import draw_bias_mirror
from buffer import draw_buffer
from bypass import draw_bypass
from draw import Canvas, picture
from gain_stage import draw_gain_stage
from ptat_ref import draw_ptat_ref

# floorplan: each block's origin in the core
GAIN_AT = (20.0, 60.0)
MIRROR_AT = (60.0, 138.0)
PTAT_AT = (60.0, 308.0)
BYPASS_AT = (240.0, 0.0)

CORE_W, CORE_H = 360.0, 446.0
PIN = 4.0                       # pin squares on TopMetal2 at the core's edge
WIRE = 3.0                      # TopMetal1 and TopMetal2 wires
GND_BUS = (4.0, 10.0)           # TopMetal1 bus along the south edge, y
VDD_BUS = (434.0, 440.0)        # TopMetal1 bus along the north edge, y

# tank supply: a TopMetal1 bus under the supply bus from the gain stage's
# riser to the bypass, the pin on the east edge
TANK_BUS_Y = 400.5
TANK_JUMP_X = 284.0
TANK_PIN_Y = 103.0

# channels of the wiring between the blocks
C1_DROP_X = 185.0               # C1 down to its pin
VB1_Y = 128.0                   # VB1 between the mirror and the reference units
IREF_EAST_X, IREF_CHANNEL_Y, IREF_WEST_X, IREF_LOW_Y = 182.0, 296.0, 46.0, 118.0
MIRROR_GND_DROP = (195.0, 125.0)
GND_PIN_X, VDD_PIN_X = 16.0, 250.0


def block(ly, name, draw):
    """Draws a block into a cell of its own at the cell's origin; returns the cell and its pads."""
    cell = ly.create_cell(name)
    return cell, draw(ly, cell, 0.0, 0.0)


def place(top, cell, pads, trans):
    """Places a block's cell, mirrored or not; returns its pads in the core's coordinates."""
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return {name: trans * box for name, box in pads.items()}


def draw_core(ly, top):
    """The five blocks, and {block: {port: pad}}."""
    gain = place(top, *block(ly, "gain_stage", draw_gain_stage), db.DTrans(*GAIN_AT))
    mirror = place(top, *block(ly, "bias_mirror", draw_bias_mirror), db.DTrans(*MIRROR_AT))

    # the buffer's C1 pad level with the gain stage's, its VBT pad under the mirror's
    cell, pads = block(ly, "buffer", draw_buffer)
    buffer_at = (mirror["VBT"].center().x - pads["VBT"].center().x,
                 gain["C1"].center().y - pads["C1"].center().y)
    buffer = place(top, cell, pads, db.DTrans(*buffer_at))

    ptat = place(top, *block(ly, "ptat_ref", draw_ptat_ref), db.DTrans(*PTAT_AT))
    bypass = place(top, *block(ly, "bypass", draw_bypass), db.DTrans(*BYPASS_AT))
    return {"gain": gain, "mirror": mirror, "buffer": buffer, "ptat": ptat, "bypass": bypass}


def wire_core(canvas, pads):
    gain, mirror, buffer, ptat, bypass = (pads[name] for name in ("gain", "mirror", "buffer", "ptat", "bypass"))
    tm1, tm2 = "TopMetal1", "TopMetal2"

    def up(box, upper=tm2):
        """Via stack from a block's Metal3 pad; returns the pad's centre."""
        canvas.stack(box, "Metal3", upper)
        return box.center().x, box.center().y

    def jump(x, y):
        """TopMetal1 to TopMetal2 at a point."""
        canvas.stack(db.DBox(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2), tm1, tm2)

    def pin(name, x, y, side):
        half = PIN / 2
        box = {"west": db.DBox(0, y - half, PIN, y + half),
               "east": db.DBox(CORE_W - PIN, y - half, CORE_W, y + half),
               "south": db.DBox(x - half, 0, x + half, PIN),
               "north": db.DBox(x - half, CORE_H - PIN, x + half, CORE_H)}[side]
        canvas.box(tm2, box)
        canvas.pin(name, box, tm2)

    def run(layer, points):
        canvas.wire(layer, points, WIRE)

    # C1: gain stage to buffer, and down to its pin
    c1_gain = up(gain["C1"])
    c1_buffer = up(buffer["C1"])
    run(tm2, [c1_gain, c1_buffer])
    run(tm2, [(C1_DROP_X, c1_gain[1]), (C1_DROP_X, PIN / 2)])
    pin("C1", C1_DROP_X, 0, "south")

    # VBT: mirror to the buffer's tail
    run(tm2, [up(mirror["VBT"]), up(buffer["VBT"])])

    # VB1: mirror to the reference units, and west to its pin under the IREF wire
    vb1_mirror, vb1_gain = up(mirror["VB1"]), up(gain["VB1"])
    run(tm2, [vb1_mirror, (vb1_mirror[0], VB1_Y), (vb1_gain[0], VB1_Y), vb1_gain])
    jump(vb1_mirror[0], VB1_Y)
    run(tm1, [(vb1_mirror[0], VB1_Y), (PIN / 2, VB1_Y)])
    jump(PIN / 2, VB1_Y)
    pin("VB1", 0, VB1_Y, "west")

    # IREF: PTAT output round the mirror's west side to the helper and the reference units
    iref_ptat, iref_mirror, iref_gain = up(ptat["IREF"]), up(mirror["IREF"]), up(gain["IREF"])
    run(tm2, [iref_ptat, (IREF_EAST_X, iref_ptat[1]), (IREF_EAST_X, IREF_CHANNEL_Y)])
    jump(IREF_EAST_X, IREF_CHANNEL_Y)
    run(tm1, [(IREF_EAST_X, IREF_CHANNEL_Y), (IREF_WEST_X, IREF_CHANNEL_Y)])
    jump(IREF_WEST_X, IREF_CHANNEL_Y)
    run(tm2, [(IREF_WEST_X, IREF_CHANNEL_Y), (IREF_WEST_X, IREF_LOW_Y),
              (iref_gain[0], IREF_LOW_Y), iref_gain])
    run(tm2, [(IREF_WEST_X, iref_mirror[1]), iref_mirror])

    # RF pins
    for name, pad in (("RFIN", gain["E1"]), ("B1", gain["B1"])):
        x, y = up(pad)
        run(tm2, [(PIN / 2, y), (x, y)])
        pin(name, 0, y, "west")
    x, y = up(buffer["RFOUT"])
    run(tm2, [(x, y), (CORE_W - PIN / 2, y)])
    pin("RFOUT", 0, y, "east")
    x, y = up(gain["RANGE"])
    run(tm2, [(x, y), (x, PIN / 2)])
    pin("RANGE", x, 0, "south")

    # ground: TopMetal1 bus along the south edge
    canvas.rect(tm1, PIN, GND_BUS[0], CORE_W - PIN, GND_BUS[1])
    bus_y = sum(GND_BUS) / 2
    for pad in (gain["GND"], buffer["GND"]):
        x, y = up(pad, tm1)
        run(tm1, [(x, y), (x, bus_y)])
    x, y = up(ptat["GND"])
    run(tm2, [(x, y), (x, bus_y)])
    jump(x, bus_y)
    x, y = up(mirror["GND"], tm1)
    drop_x, drop_y = MIRROR_GND_DROP
    run(tm1, [(x, y), (x, drop_y), (drop_x, drop_y), (drop_x, bus_y)])
    x, y = bypass["GND_RF"].center().x, bypass["GND_RF"].center().y
    run(tm1, [(x, y), (x, bus_y)])
    jump(GND_PIN_X, bus_y)
    run(tm2, [(GND_PIN_X, bus_y), (GND_PIN_X, PIN / 2)])
    pin("GND", GND_PIN_X, 0, "south")

    # supply: TopMetal1 bus along the north edge
    canvas.rect(tm1, PIN, VDD_BUS[0], CORE_W - PIN, VDD_BUS[1])
    bus_y = sum(VDD_BUS) / 2
    x, y = up(ptat["VDD"], tm1)
    run(tm1, [(x, y), (x, bus_y)])
    for pad in (mirror["VDD"], buffer["VDD"]):
        x, y = up(pad)
        run(tm2, [(x, y), (x, bus_y)])
        jump(x, bus_y)
    canvas.rect(tm1, bypass["VDD"].left, bypass["VDD"].bottom, bypass["VDD"].right, bus_y)
    jump(VDD_PIN_X, bus_y)
    run(tm2, [(VDD_PIN_X, bus_y), (VDD_PIN_X, CORE_H - PIN / 2)])
    pin("VDD", VDD_PIN_X, 0, "north")

    # tank supply: the gain stage's supply pad up to its own bus, east to the bypass
    x, y = up(gain["VDD"])
    run(tm2, [(x, y), (x, TANK_BUS_Y)])
    jump(x, TANK_BUS_Y)
    run(tm1, [(x, TANK_BUS_Y), (TANK_JUMP_X, TANK_BUS_Y)])
    jump(TANK_JUMP_X, TANK_BUS_Y)
    run(tm2, [(TANK_JUMP_X, TANK_BUS_Y), (bypass["VTANK_CAPS"].center().x, TANK_BUS_Y)])
    resistor = bypass["VTANK"]
    canvas.rect(tm1, resistor.left, TANK_BUS_Y, resistor.right, resistor.top)

    # tank supply pin: the bypass strap down and east to the edge, below the caps
    x, y = bypass["VTANK_PIN"].center().x, bypass["VTANK_PIN"].center().y
    run(tm2, [(x, y), (x, TANK_PIN_Y), (CORE_W - PIN / 2, TANK_PIN_Y)])
    pin("VTANK", 0, TANK_PIN_Y, "east")


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: lna_core.py OUT.gds [OUT.png]", file=sys.stderr)
        return 2
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell("lna_core")
    wire_core(Canvas(top, 0.0, 0.0), draw_core(ly, top))
    ly.write(argv[0])
    if len(argv) == 2:
        picture(ly, top, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

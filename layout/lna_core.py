"""Layout of lna_core, the LNA's active core: python layout/lna_core.py OUT.gds [OUT.png]

The four blocks are drawn flat, each in its own region, from the kit's PCells;
the regions are joined on TopMetal1 and TopMetal2, and the pins are labelled
on TopMetal2 at the core's edge.
"""

import math
import os
import sys

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev


# shared drawing helpers

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# cut size, spacing, and the metal margin kept around an array
CUTS = {"Cont": (0.16, 0.18, 0.07), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5)}
CUTS.update({via: (0.19, 0.29, 0.06) for via in VIAS[:4]})


def um(value):
    return float(value.rstrip("u"))


def snap(value, grid=0.005):
    return round(value / grid) * grid


class Canvas:
    """Draws into a cell in region coordinates, shifted to the region's origin."""

    def __init__(self, cell, x0, y0):
        self.cell = cell
        self.layout = cell.layout()
        self.origin = db.DCplxTrans(1, 0, False, x0, y0)

    def box(self, layer, box):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box.transformed(self.origin))
        return box

    def rect(self, layer, x1, y1, x2, y2):
        return self.box(layer, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, via, box):
        size, space, margin = CUTS[via]
        inner = box.enlarged(-margin, -margin)
        pitch = size + space
        nx = max(1, int((inner.width() - size) / pitch + 1e-6) + 1)
        ny = max(1, int((inner.height() - size) / pitch + 1e-6) + 1)
        x = snap(inner.center().x - ((nx - 1) * pitch + size) / 2)
        y = snap(inner.center().y - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(via, x + i * pitch, y + j * pitch, x + i * pitch + size, y + j * pitch + size)

    def stack(self, box, lower, upper):
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], box)
        for level in range(first, last):
            self.cuts(VIAS[level], box)
        return box

    def place(self, name, params, trans):
        """Places a kit PCell; returns a function giving its merged shapes on a layer."""
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise ValueError(f"no PCell {name}")
        self.cell.insert(db.DCellInstArray(device.cell_index(), self.origin * trans))

        def boxes(layer):
            region = db.Region(device.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
            found = [p.bbox().to_dtype(self.layout.dbu).transformed(trans) for p in region.merged().each()]
            return sorted(found, key=lambda b: (b.bottom, b.left))
        return boxes

    def wire(self, layer, points, width):
        """Manhattan wire through the points, its ends carried on by half the width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def pin(self, name, box, layer):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, 2)).insert(box.transformed(self.origin))
        centre = self.origin * box.center()
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(name, centre.x, centre.y))



# region: ptat_ref

PTAT_MIRROR_W = 200.0
PTAT_MIRROR_L = 2.0
PTAT_MIRROR_NG = 20
PTAT_NPN_NX = 1
PTAT_R1_W, PTAT_R1_L = 2.0, 14
PTAT_XS1_W, PTAT_XS1_L = 0.5, 2.0
PTAT_XS2_W, PTAT_XS2_L = 4.0, 1.0
PTAT_XS3_W, PTAT_XS3_L = 0.5, 5.0

# HBT array: 9 x 2 active units inside a ring of dummies, XQ1a/b in the middle column
PTAT_NPN_COLUMNS, PTAT_NPN_ROWS = 11, 4
PTAT_UNIT_COLUMN = 5
# this pitch makes neighbouring units share their substrate-tie ring exactly
PTAT_NPN_PITCH_X, PTAT_NPN_PITCH_Y = 5.8, 6.21

PTAT_WIDTH, PTAT_HEIGHT = 111.5, 80.5

PTAT_LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0),
}
PTAT_VIA = {"via1": ("m1", "m2"), "via2": ("m2", "m3")}


def draw_ptat_ref(ly, cell, x0, y0):
    layer = {name: ly.layer(*number) for name, number in PTAT_LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.DBox(x0 + x1, y0 + y1, x0 + x2, y0 + y2))

    def place(pcell, params, x, y):
        device = ly.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
        if device is None:
            raise RuntimeError(f"no PCell {pcell}")
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x0 + x, y0 + y)))

    def vias(name, x1, y1, x2, y2):
        # 0.19 um cuts on a 0.48 um pitch, 0.06 um inside the metal
        size, pitch = 0.19, 0.48
        nx = max(1, int((x2 - x1 - 0.12 - size) / pitch) + 1)
        ny = max(1, int((y2 - y1 - 0.12 - size) / pitch) + 1)
        left = (x1 + x2 - (nx - 1) * pitch - size) / 2
        bottom = (y1 + y2 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                box(name, x, y, x + size, y + size)

    def stack(x1, y1, x2, y2, low="m1", high="m3"):
        metals = ["m1", "m2", "m3"]
        for metal in metals[metals.index(low):metals.index(high) + 1]:
            box(metal, x1, y1, x2, y2)
        for via, (below, above) in PTAT_VIA.items():
            if metals.index(below) >= metals.index(low) and metals.index(above) <= metals.index(high):
                vias(via, x1, y1, x2, y2)

    def gate_head(x, y, w, l, up):
        # The HV PCells draw no gate contact, so each start-up device gets a poly head.
        centre = x + 0.34 + l / 2
        if up:
            box("poly", x + 0.34, y + w + 0.1, x + 0.34 + l, y + w + 0.57)
            box("cont", centre - 0.08, y + w + 0.34, centre + 0.08, y + w + 0.5)
            box("m1", centre - 0.18, y + w + 0.29, centre + 0.18, y + w + 0.55)
            return centre, y + w + 0.29
        box("poly", x + 0.34, y - 0.57, x + 0.34 + l, y - 0.1)
        box("cont", centre - 0.08, y - 0.5, centre + 0.08, y - 0.34)
        box("m1", centre - 0.18, y - 0.55, centre + 0.18, y - 0.29)
        return centre, y - 0.55

    # PMOS mirror geometry
    pitch = PTAT_MIRROR_L + 0.38
    active = PTAT_MIRROR_NG * pitch + 0.3
    finger = PTAT_MIRROR_W / PTAT_MIRROR_NG
    left_x = 4.5
    gap_left = left_x + active + 0.62
    right_x = gap_left + 7.0 + 0.62
    row_y = [40.0, 40.0 + finger + 4.0, 40.0 + 2 * (finger + 4.0)]
    base_x, gate_x, iref_x = gap_left + 1.6, gap_left + 3.5, gap_left + 5.4
    base_y, gate_y = 34.0, 36.0

    # HBT array origin: base lead of the array lines up with the base trunk
    npn_x0 = base_x - (PTAT_UNIT_COLUMN - 0.5) * PTAT_NPN_PITCH_X
    npn_y0 = 8.33

    def npn_x(column):
        return npn_x0 + column * PTAT_NPN_PITCH_X

    def npn_y(row):
        return npn_y0 + row * PTAT_NPN_PITCH_Y

    # XP1 and XP2 in the middle row, the four XP3 units above and below them
    mirror = {"w": f"{PTAT_MIRROR_W}u", "l": f"{PTAT_MIRROR_L}u", "ng": PTAT_MIRROR_NG}
    rows = [("iref", "iref"), ("base", "gate"), ("iref", "iref")]
    trunk = {"base": base_x, "gate": gate_x, "iref": iref_x}
    for (left_net, right_net), uy in zip(rows, row_y):
        for ux in (left_x, right_x):
            place("pmosHV", mirror, ux, uy)

            # gate strap
            last_gate = ux + 0.34 + (PTAT_MIRROR_NG - 1) * pitch + PTAT_MIRROR_L
            box("poly", ux + 0.34, uy + finger + 0.1, last_gate, uy + finger + 0.48)
            for k in range(PTAT_MIRROR_NG):
                centre = ux + 0.34 + k * pitch + PTAT_MIRROR_L / 2
                box("cont", centre - 0.08, uy + finger + 0.25, centre + 0.08, uy + finger + 0.41)
            box("m1", ux + 0.34, uy + finger + 0.2, last_gate, uy + finger + 0.46)

            # drains up to Metal2, sources down to the well tie
            for k in range(PTAT_MIRROR_NG + 1):
                centre = ux + 0.15 + k * pitch
                if k % 2:
                    box("m1", centre - 0.2, uy, centre + 0.2, uy + finger)
                    vias("via1", centre - 0.2, uy + 2.0, centre + 0.2, uy + finger - 2.0)
                else:
                    box("m1", centre - 0.15, uy - 1.5, centre + 0.15, uy + 0.3)
            box("m2", ux + 0.15 + pitch - 0.3, uy + 2.0,
                ux + 0.15 + (PTAT_MIRROR_NG - 1) * pitch + 0.3, uy + finger - 2.0)

        # drain leads into the trunks between the columns
        left_end = left_x + 0.15 + (PTAT_MIRROR_NG - 1) * pitch + 0.3
        right_end = right_x + 0.15 + pitch - 0.3
        box("m2", left_end, uy + 3.5, trunk[left_net] + 0.6, uy + 6.5)
        box("m2", trunk[right_net] - 0.6, uy + 3.5, right_end, uy + 6.5)
        for net in {left_net, right_net}:
            stack(trunk[net] - 0.6, uy + 3.5, trunk[net] + 0.6, uy + 6.5, "m2", "m3")

        # gate bars joined across the gap
        box("m1", left_x + 0.34 + (PTAT_MIRROR_NG - 1) * pitch + PTAT_MIRROR_L, uy + finger + 0.2,
            right_x + 0.34, uy + finger + 0.46)
        stack(gate_x - 0.6, uy + finger + 0.2, gate_x + 0.6, uy + finger + 1.2)

        # well tie and VDD rail of the row
        place("ntap1", {"w": f"{right_x + active - left_x:.3f}u", "l": "1u"}, left_x, uy - 2.0)
        box("m1", 0.6, uy - 1.9, right_x + active, uy - 1.1)
        stack(0.6, uy - 1.9, 2.6, uy - 1.1)

    box("nwell", left_x - 0.62, row_y[0] - 2.3, right_x + active + 0.62, row_y[2] + finger + 0.62)

    # trunks
    box("m3", base_x - 0.6, base_y - 0.6, base_x + 0.6, row_y[1] + 6.5)
    box("m3", gate_x - 0.6, gate_y - 0.5, gate_x + 0.6, row_y[2] + finger + 1.2)
    box("m3", iref_x - 0.6, row_y[0] + 3.5, iref_x + 0.6, row_y[2] + 6.5)
    box("m3", 0.6, row_y[0] - 1.9, 2.6, PTAT_HEIGHT)

    # HBT array
    for row in range(PTAT_NPN_ROWS):
        for column in range(PTAT_NPN_COLUMNS):
            x, y = npn_x(column), npn_y(row)
            place("npn13G2", {"Nx": PTAT_NPN_NX}, x, y)
            dummy = row in (0, PTAT_NPN_ROWS - 1) or column in (0, PTAT_NPN_COLUMNS - 1)
            if dummy:
                # collector, base and emitter shorted for LVS to drop
                box("m1", x - 0.35, y - 1.26, x + 0.35, y + 1.25)
            elif column == PTAT_UNIT_COLUMN:
                # XQ1 collector to base on both sides of the emitter
                box("m1", x - 0.925, y - 1.26, x - 0.6, y + 1.25)
                box("m1", x + 0.6, y - 1.26, x + 0.925, y + 1.25)

    ring_left, ring_right = npn_x(0) - 5.15, npn_x(PTAT_NPN_COLUMNS - 1) + 5.15
    for row in (0, PTAT_NPN_ROWS - 1):
        y = npn_y(row)
        box("m1", ring_left, y - 1.26, ring_right, y - 1.02)
        box("m1", ring_left, y + 1.01, ring_right, y + 1.25)

    first, last = npn_x(1), npn_x(PTAT_NPN_COLUMNS - 2)
    centre = npn_x(PTAT_UNIT_COLUMN)
    gate_leads = [npn_x(2) + PTAT_NPN_PITCH_X / 2, npn_x(PTAT_NPN_COLUMNS - 4) + PTAT_NPN_PITCH_X / 2]
    for row in range(1, PTAT_NPN_ROWS - 1):
        y = npn_y(row)
        box("m1", ring_left, y - 1.26, npn_x(0), y - 1.02)
        box("m1", npn_x(PTAT_NPN_COLUMNS - 1), y - 1.26, ring_right, y - 1.02)

        # bases, collectors of XQ2 on both sides of the XQ1 column
        box("m1", first - 0.975, y - 1.26, last + 0.975, y - 1.02)
        box("m1", first - 0.925, y + 1.01, centre - PTAT_NPN_PITCH_X + 0.925, y + 1.25)
        box("m1", centre + PTAT_NPN_PITCH_X - 0.925, y + 1.01, last + 0.925, y + 1.25)
        stack(base_x - 0.4, y - 1.4, base_x + 0.4, y - 0.88, "m1", "m2")
        for x in gate_leads:
            stack(x - 0.4, y + 0.88, x + 0.4, y + 1.4, "m1", "m2")

    # emitters: XQ2 columns to emit on Metal3, the XQ1 column to the dummies
    emit_y = npn_y(1) + PTAT_NPN_PITCH_Y / 2
    for column in range(1, PTAT_NPN_COLUMNS - 1):
        x = npn_x(column)
        if column == PTAT_UNIT_COLUMN:
            box("m2", x - 0.5, npn_y(0) - 0.785, x + 0.5, npn_y(PTAT_NPN_ROWS - 1) + 0.77)
        else:
            box("m2", x - 0.5, npn_y(1) - 0.785, x + 0.5, npn_y(2) + 0.77)
            stack(x - 0.5, emit_y - 0.5, x + 0.5, emit_y + 0.5, "m2", "m3")

    # base and gate leads up to the channel under the mirror
    box("m2", base_x - 0.4, npn_y(1) - 1.4, base_x + 0.4, base_y + 0.6)
    stack(base_x - 0.6, base_y - 0.6, base_x + 0.6, base_y + 0.6, "m2", "m3")
    for x in gate_leads:
        box("m2", x - 0.4, npn_y(1) + 0.88, x + 0.4, gate_y + 0.5)
    stack(gate_x - 0.6, gate_y - 0.5, gate_x + 0.6, gate_y + 0.5, "m2", "m3")

    # substrate ties around the array, kept apart at the corners so pSD forms no ring
    top_tie = npn_y(PTAT_NPN_ROWS - 1) + 3.78 + 0.8
    array_bottom, array_top = npn_y(0) - 3.33, npn_y(PTAT_NPN_ROWS - 1) + 3.78
    tie_bottom = array_bottom - 1.8
    place("ptap1", {"w": f"{npn_x(PTAT_NPN_COLUMNS - 1) + 3.35 - 3.5:.3f}u", "l": "1u"}, 3.5, tie_bottom)
    place("ptap1", {"w": f"{npn_x(PTAT_NPN_COLUMNS - 1) - npn_x(0) + 6.7:.3f}u", "l": "1u"},
          npn_x(0) - 3.35, top_tie)
    for x in (ring_left, ring_right - 1.0):
        place("ptap1", {"w": "1u", "l": f"{array_top - array_bottom:.3f}u"}, x, array_bottom)
        box("m1", x, tie_bottom + 0.1, x + 1.0, top_tie + 0.96)
    box("m1", 3.5, tie_bottom + 0.1, ring_right, tie_bottom + 0.9)
    box("m1", ring_left, top_tie + 0.06, ring_right, top_tie + 0.96)

    # GND pad under the array
    ground = (centre - 1.5, 0.0, centre + 1.5, 3.0)
    stack(*ground)
    box("m1", centre - 1.5, 0.0, centre + 1.5, tie_bottom + 0.5)

    # XR1 beside the array, emit at the top
    r1_x, r1_y = 19.5, 6.0
    place("rppd", {"w": f"{PTAT_R1_W}u", "l": f"{PTAT_R1_L}u"}, r1_x, r1_y)
    box("m1", r1_x + 0.02, tie_bottom + 0.1, r1_x + PTAT_R1_W - 0.02, r1_y - 0.13)
    stack(r1_x, r1_y + PTAT_R1_L + 0.13, r1_x + PTAT_R1_W, r1_y + PTAT_R1_L + 1.1)
    box("m3", r1_x, emit_y - 0.5, npn_x(PTAT_NPN_COLUMNS - 2) + 0.5, emit_y + 0.5)
    box("m3", r1_x, emit_y - 0.5, r1_x + PTAT_R1_W, r1_y + PTAT_R1_L + 1.1)

    # start-up, with a substrate tie spine on its left
    spine = 4.0
    place("ptap1", {"w": "1u", "l": "28u"}, spine, 5.0)
    box("m1", spine, tie_bottom + 0.1, spine + 1.0, 33.0)
    box("m1", spine, 33.0, spine + 0.5, 36.0)
    kick_x = 11.0

    # XS1: kick on the gate, drain up to the gate net on Metal2
    s1_x, s1_y = 7.0, 22.0
    place("nmosHV", {"w": f"{PTAT_XS1_W}u", "l": f"{PTAT_XS1_L}u", "ng": 1}, s1_x, s1_y)
    head_x, head_y = gate_head(s1_x, s1_y, PTAT_XS1_W, PTAT_XS1_L, True)
    box("tgo", s1_x - 0.27, s1_y - 0.52, s1_x + PTAT_XS1_L + 0.95, s1_y + PTAT_XS1_W + 0.9)
    box("m1", spine, s1_y, s1_x + 0.23, s1_y + PTAT_XS1_W)
    box("m1", head_x - 0.18, head_y, kick_x + 0.3, head_y + 0.26)
    drain = s1_x + 0.15 + PTAT_XS1_L + 0.38
    box("m1", drain - 0.15, s1_y - 0.9, drain + 0.15, s1_y + PTAT_XS1_W)
    box("via1", drain - 0.095, s1_y - 0.84, drain + 0.095, s1_y - 0.65)
    box("m2", drain - 0.25, s1_y - 0.9, drain + 0.25, gate_y + 0.5)
    box("m2", drain - 0.25, gate_y - 0.5, gate_leads[1] + 0.4, gate_y + 0.5)

    # XS2: base on the gate, kick on the drain
    s2_x, s2_y = 7.0, 27.0
    place("nmosHV", {"w": f"{PTAT_XS2_W}u", "l": f"{PTAT_XS2_L}u", "ng": 1}, s2_x, s2_y)
    head_x, head_y = gate_head(s2_x, s2_y, PTAT_XS2_W, PTAT_XS2_L, True)
    box("tgo", s2_x - 0.27, s2_y - 0.52, s2_x + PTAT_XS2_L + 0.95, s2_y + PTAT_XS2_W + 0.9)
    box("m1", spine, s2_y, s2_x + 0.23, s2_y + 0.5)
    box("m1", head_x - 0.34, head_y, head_x + 0.36, head_y + 1.0)
    stack(head_x - 0.34, head_y + 0.3, head_x + 0.36, head_y + 1.0, "m1", "m3")
    box("m3", head_x - 0.34, head_y + 0.3, head_x + 0.36, base_y + 0.6)
    box("m3", head_x - 0.34, base_y - 0.6, base_x + 0.6, base_y + 0.6)
    drain = s2_x + 0.15 + PTAT_XS2_L + 0.38
    box("m1", drain - 0.08, s2_y + 2.8, kick_x + 0.3, s2_y + 3.2)

    # XS3: weak pull-up in the mirror's well, gate on GND
    s3_x, s3_y = kick_x + 0.15 - (PTAT_XS3_L + 0.38 + 0.15), 36.2
    place("pmosHV", {"w": f"{PTAT_XS3_W}u", "l": f"{PTAT_XS3_L}u", "ng": 1}, s3_x, s3_y)
    head_x, head_y = gate_head(s3_x, s3_y, PTAT_XS3_W, PTAT_XS3_L, False)
    box("m1", spine, head_y, head_x + 0.18, head_y + 0.26)
    box("m1", s3_x, s3_y, s3_x + 0.3, row_y[0] - 1.4)
    box("nwell", s3_x - 0.62, s3_y - 0.62, s3_x + PTAT_XS3_L + 1.3, row_y[0] - 2.0)

    # kick
    box("m1", kick_x, s1_y + PTAT_XS1_W + 0.29, kick_x + 0.3, s3_y + PTAT_XS3_W)

    # pads
    pads = {
        "VDD": db.DBox(x0 + 0.6, y0 + PTAT_HEIGHT - 3.0, x0 + 3.6, y0 + PTAT_HEIGHT),
        "GND": db.DBox(x0 + ground[0], y0 + ground[1], x0 + ground[2], y0 + ground[3]),
        "IREF": db.DBox(x0 + PTAT_WIDTH - 3.0, y0 + row_y[1] + 3.5, x0 + PTAT_WIDTH, y0 + row_y[1] + 6.5),
    }
    box("m3", 0.6, PTAT_HEIGHT - 3.0, 3.6, PTAT_HEIGHT)
    box("m3", iref_x - 0.6, row_y[1] + 3.5, PTAT_WIDTH, row_y[1] + 6.5)
    pads["bbox"] = db.DBox(x0, y0, x0 + PTAT_WIDTH, y0 + PTAT_HEIGHT)
    return pads


# region: bias_mirror

MIRROR_MN = {"w": "64u", "l": "1u", "ng": "8"}
MIRROR_RLD = {"w": "0.5u", "l": "21.5u"}
MIRROR_MP = {"w": "60u", "l": "0.45u", "ng": "6"}
MIRROR_QSINK_NX = 1
MIRROR_QSINK_UNITS = 2
MIRROR_CC_SIDE = 51.6
MIRROR_RZ = {"w": "0.5u", "l": "6u"}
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

# XRLD's east end, where VDD comes in, stays put whatever its length
MIRROR_RLD_EAST = 143.0

MIRROR_WIDTH = 164.0
MIRROR_HEIGHT = 146.0
MIRROR_PAD = 3.0









def mos(canvas, name, params, x, y, flip=False):
    """Places a MOS with its active area's lower-left at (x, y).

    The gates are strapped in poly and Metal1 on one side, the drains are
    carried on Metal2 to a bus past that strap, and the sources meet in a
    Metal1 bus on the other side. With flip the gate side is below.
    """
    finger = um(params["w"]) / int(params["ng"])
    sign = -1 if flip else 1
    trans = db.DCplxTrans(1, 0, flip, x, y + finger if flip else y)
    boxes = canvas.place(name, params, trans)
    active = boxes("Activ")[0]
    gates = sorted(boxes("GatPoly"), key=lambda b: b.left)
    strips = sorted((b for b in boxes("Metal1") if b.height() > finger - 0.01), key=lambda b: b.left)
    front = active.top if not flip else active.bottom
    rear = active.bottom if not flip else active.top

    def out(edge, outward, near, far):
        y1, y2 = edge + outward * near, edge + outward * far
        return min(y1, y2), max(y1, y2)

    # gate strap
    y1, y2 = out(front, sign, 0.18, 0.58)
    canvas.rect("GatPoly", gates[0].left, y1, gates[-1].right, y2)
    y1, y2 = out(front, sign, 0.30, 0.46)
    for gate in gates:
        middle = gate.center().x
        canvas.rect("Cont", middle - 0.08, y1, middle + 0.08, y2)
    y1, y2 = out(front, sign, 0.25, 0.51)
    gate_bar = canvas.rect("Metal1", gates[0].left, y1, gates[-1].right, y2)
    oxide = boxes("ThickGateOx")[0]

    # sources
    y1, y2 = out(rear, -sign, 0.4, 1.0)
    source_bar = canvas.rect("Metal1", strips[0].left, y1, strips[-1].right, y2)
    for strip in strips[0::2]:
        canvas.rect("Metal1", strip.left, min(y1, strip.bottom), strip.right, max(y2, strip.top))

    # drains
    y1, y2 = out(front, sign, 0.8, 1.4)
    drains = strips[1::2]
    for strip in drains:
        middle = strip.center().x
        column = canvas.rect("Metal1", middle - 0.145, active.bottom, middle + 0.145, active.top)
        canvas.cuts("Via1", column)
        canvas.rect("Metal2", column.left, min(y1, column.bottom), column.right, max(y2, column.top))
    drain_bar = canvas.rect("Metal2", drains[0].center().x - 0.145, y1, drains[-1].center().x + 0.145, y2)
    return {"gate": gate_bar, "source": source_bar, "drain": drain_bar, "active": active, "oxide": oxide}


def resistor(canvas, params, x, y, horizontal=False):
    """Places an rppd with its body's lower-left at (x, y); returns a Metal1/Metal2 pad at each end.

    Each end's Metal1 is carried 1 um further out along the body, where a
    Via1 lands it on Metal2. Ends come back west then east, or south then north.
    """
    if horizontal:
        trans = db.DCplxTrans(1, 90, False, x + um(params["l"]), y)
    else:
        trans = db.DCplxTrans(1, 0, False, x, y)
    ends = canvas.place("rppd", params, trans)("Metal1")
    if horizontal:
        ends.sort(key=lambda b: b.left)
    pads = []
    for end, outward in zip(ends, (-1, 1)):
        if horizontal:
            edge = end.left if outward < 0 else end.right
            pad = db.DBox(edge, end.bottom, edge + outward * 1.0, end.top)
        else:
            edge = end.bottom if outward < 0 else end.top
            pad = db.DBox(end.left, edge, end.right, edge + outward * 1.0)
        canvas.box("Metal1", pad + end)
        canvas.box("Metal2", pad)
        canvas.cuts("Via1", pad)
        pads.append(pad)
    return pads


def capacitor(canvas, side, x, y):
    """Places a cmim with its MIM's lower-left at (x, y); returns the MIM box."""
    canvas.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, db.DCplxTrans(1, 0, False, x, y))
    return db.DBox(x, y, x + side, y + side)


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

    # XRLD along the top, XRZ from comp_mid, both onto the helper_drain trunk
    rld_west, rld_east = resistor(canvas, MIRROR_RLD, MIRROR_RLD_EAST - um(MIRROR_RLD["l"]), 138.0, horizontal=True)
    rz_west, rz_east = resistor(canvas, MIRROR_RZ, 82.0, 81.25, horizontal=True)
    rect("Metal2", comp_tap.right - 0.5, rz_west.bottom, rz_west.right, rz_west.top)
    drain_trunk = rect("Metal2", 100.5, rz_east.bottom, 101.5, rld_west.top)
    rect("Metal2", rld_west.left, rld_west.bottom, drain_trunk.right, rld_west.top)
    rect("Metal2", rz_east.left, rz_east.bottom, drain_trunk.right, rz_east.top)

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

    # XMP's well tie, kept clear of the thick oxide, and one NWell over both
    active = xmp["active"]
    tap_x = xmp["oxide"].right + 0.35
    canvas.place("ntap1", {"w": "1u", "l": "10u"}, db.DCplxTrans(1, 0, False, tap_x, active.bottom))
    source = xmp["source"]
    rect("Metal1", source.left, source.bottom, tap_x + 0.92, source.top)
    rect("Metal1", tap_x + 0.08, active.top - 0.5, tap_x + 0.92, source.top)
    rect("NWell", xmp["oxide"].left, xmp["oxide"].bottom - 0.9, tap_x + 1.24, xmp["oxide"].top)

    # VDD: XMP's sources and XRLD's east end up to the north pad
    stack(rld_east, "Metal2", "Metal3")
    vdd_x = snap(rld_east.left - 1.0)
    stack(db.DBox(source.left + 1.0, source.bottom, source.right - 0.2, source.top), "Metal1", "Metal3")
    rect("Metal3", source.left + 1.0, source.bottom, source.right - 0.2, 133.4)
    rect("Metal3", source.left + 1.0, 131.4, vdd_x + MIRROR_PAD, 133.4)
    rect("Metal3", vdd_x, 131.4, vdd_x + MIRROR_PAD, MIRROR_HEIGHT)
    ports["VDD"] = square(vdd_x, MIRROR_HEIGHT - MIRROR_PAD)

    ports = {name: box.moved(db.DVector(x0, y0)) for name, box in ports.items()}
    ports["bbox"] = db.DBox(x0, y0, x0 + MIRROR_WIDTH, y0 + MIRROR_HEIGHT)
    return ports


# region: buffer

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


# region: gain_stage

"""gain_stage region of lna_core: Q1 with the mirror reference, its RF passives and the range shunt."""

import math

import klayout.db as db

# device sizes in um, as in circuit/gain_stage.spice
GAIN_NPN_NX = 1
GAIN_RER_W, GAIN_RER_L = 16.0, 0.64    # footprint of the emitter tie
GAIN_RDMP_W, GAIN_RDMP_L = 2.0, 0.5
GAIN_CDMP_SIDE = 4.47
GAIN_CIN_SIDE = 3.7
GAIN_CT_SIDE = 6.6
GAIN_RDQ_W, GAIN_RDQ_L = 1.0, 3.5
GAIN_INVP_W, GAIN_INVN_W, GAIN_INV_L = 2.0, 1.0, 0.45
GAIN_CSH_SIDE = 25.8
GAIN_SW_W, GAIN_SW_L, GAIN_SW_NG = 120.0, 0.45, 12
GAIN_RSH_W, GAIN_RSH_L = 2.0, 1.3
GAIN_RHOLD_W, GAIN_RHOLD_L = 0.5, 38.0

GAIN_WIDTH, GAIN_HEIGHT = 138.0, 48.0

# HBT array: D dummy, Q input unit, R mirror reference unit
GAIN_ROLES = "DQQRRQQD"
GAIN_PITCH = 7.4
GAIN_ARRAY_X = 26.0
GAIN_ROW_Y = (16.0, 31.6)

# tracks along each row, (bottom, top) from the row centre; E1 sits low to keep clear of C1
GAIN_E1_TRACK = (-0.75, 0.05)
GAIN_C1_TRACK = (2.8, 4.8)
GAIN_IREF_TRACK = (5.4, 6.2)
GAIN_B1_TRACK = (-4.0, -2.0)
GAIN_VB1_TRACK = (-5.4, -4.6)

# height of the E1 pad, the C1 bus and the MIM islands on them
GAIN_MID_Y = 23.8

GAIN_LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0),
    "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
GAIN_METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
GAIN_CUTS = ["via1", "via2", "via3", "via4", "topvia1"]


def _um(value):
    return f"{value:g}u"


class _Pen:
    def __init__(self, ly, cell, x0, y0):
        self.ly, self.cell, self.x0, self.y0 = ly, cell, x0, y0

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(self.x0 + x1, self.y0 + y1, self.x0 + x2, self.y0 + y2)
        self.cell.shapes(self.ly.layer(*GAIN_LAYERS[layer])).insert(shape)

    def cuts(self, layer, x1, y1, x2, y2, margin=0.06):
        # 0.29 um between small vias: arrays larger than 3 x 3 need it (V1.b1, Vn.b1)
        size, space = (0.42, 0.42) if layer == "topvia1" else (0.19, 0.29)
        nx = max(1, math.floor((x2 - x1 - 2 * margin + space) / (size + space)))
        ny = max(1, math.floor((y2 - y1 - 2 * margin + space) / (size + space)))
        left = (x1 + x2 - nx * size - (nx - 1) * space) / 2
        bottom = (y1 + y2 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x = round((left + i * (size + space)) / 0.005) * 0.005
                y = round((bottom + j * (size + space)) / 0.005) * 0.005
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metals low to high (1 is Metal1, 6 is TopMetal1) on one box, with the vias between."""
        for level in range(low, high + 1):
            self.box(GAIN_METALS[level - 1], x1, y1, x2, y2)
        for level in range(low, high):
            self.cuts(GAIN_CUTS[level - 1], x1, y1, x2, y2, 0.42 if level == 5 else 0.06)

    def place(self, name, params, x, y):
        device = self.ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if device is None:
            raise ValueError(f"no PCell {name} in SG13_dev")
        trans = db.DCplxTrans(1, 0, False, self.x0 + x, self.y0 + y)
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))

    def mim(self, side, x, y, island):
        # The top plate can only be reached from outside the bottom plate, so a TopMetal1 tab
        # carries it to a Metal5 island stacked down to Metal3. These tabs, islands and the
        # bottom-plate stacks are the only Metal4 and above in the region.
        self.place("cmim", {"w": _um(side), "l": _um(side)}, x, y)
        ix1, iy1, ix2, iy2 = island
        cx = min(max((ix1 + ix2) / 2, x + 1.2), x + side - 1.2)
        cy = min(max((iy1 + iy2) / 2, y + 1.2), y + side - 1.2)
        self.box("tm1", min(ix1 - 0.4, cx - 1.4), min(iy1 - 0.4, cy - 1.0),
                 max(ix2 + 0.4, cx + 1.4), max(iy2 + 0.4, cy + 1.0))
        self.stack(ix1, iy1, ix2, iy2, 3, 5)
        self.cuts("topvia1", ix1, iy1, ix2, iy2, 0.3)


def draw_gain_stage(ly, cell, x0, y0):
    pen = _Pen(ly, cell, x0, y0)
    box, stack, cuts, place = pen.box, pen.stack, pen.cuts, pen.place

    cols = [GAIN_ARRAY_X + i * GAIN_PITCH for i in range(len(GAIN_ROLES))]
    q_cols = [x for x, role in zip(cols, GAIN_ROLES) if role == "Q"]
    r_cols = [x for x, role in zip(cols, GAIN_ROLES) if role == "R"]
    iref_x = (cols[2] + cols[3]) / 2
    ref_x = (cols[3] + cols[4]) / 2
    vb1_x = (cols[4] + cols[5]) / 2
    y1, y2 = GAIN_ROW_Y
    ring_w = cols[0] - 5.35
    ring_e = cols[-1] + 4.35
    bands = [y1 + GAIN_VB1_TRACK[0] - 1.8, y1 + GAIN_IREF_TRACK[1] + 0.6, y2 + GAIN_IREF_TRACK[1] + 0.6]
    e1_low, e1_high = GAIN_E1_TRACK
    c1_low, c1_high = GAIN_C1_TRACK
    b1_low, b1_high = GAIN_B1_TRACK
    e1_x, b1_x, c1_x = ring_w - 4.65, ring_w - 1.75, ring_e + 2.25
    spine_low, spine_high = 3.0, 4.5

    # HBT units, all in the same orientation
    for row, y in enumerate(GAIN_ROW_Y):
        for x, role in zip(cols, GAIN_ROLES):
            place("npn13G2", {"Nx": GAIN_NPN_NX}, x, y)
            if role == "Q":
                box("m1", x - 0.5, y + 1.01, x + 0.5, y + c1_high)
                stack(x - 0.5, y + c1_low + 0.1, x + 0.5, y + c1_high - 0.1, 1, 3)
                box("m1", x - 0.5, y + b1_low, x + 0.5, y - 1.02)
                stack(x - 0.5, y + b1_low + 0.1, x + 0.5, y + b1_high - 0.1, 1, 3)
                cuts("via2", x - 0.8, y + e1_low + 0.05, x + 0.8, y + e1_high - 0.05)
            elif role == "R":
                box("m1", x - 0.5, y + 1.01, x + 0.5, y + GAIN_IREF_TRACK[1])
                box("m1", x - 0.5, y + GAIN_VB1_TRACK[0], x + 0.5, y - 1.02)
            else:
                # dummy: collector, base and emitter shorted onto the ground bands
                box("m1", x - 0.35, bands[row] + 1.0, x + 0.35, bands[row + 1])

        # row buses: emitters and bases run west, collectors east
        box("m3", e1_x, y + e1_low, q_cols[-1] + 0.8, y + e1_high)
        box("m3", 0.0 if row == 0 else b1_x - 0.3, y + b1_low, q_cols[-1] + 0.6, y + b1_high)
        box("m3", q_cols[0] - 0.6, y + c1_low, c1_x + 2.0, y + c1_high)
        stack(b1_x, y + b1_low + 0.1, b1_x + 1.0, y + b1_high - 0.1, 2, 3)

        # reference collectors and bases pass under the Q buses on Metal1
        iref_low, iref_high = (y + offset for offset in GAIN_IREF_TRACK)
        box("m1", iref_x - 0.4, iref_low, r_cols[-1] + 0.5, iref_high)
        cuts("via1", iref_x - 0.4, iref_low, iref_x + 0.4, iref_high)
        vb1_low, vb1_high = (y + offset for offset in GAIN_VB1_TRACK)
        box("m1", r_cols[0] - 0.5, vb1_low, vb1_x + 0.4, vb1_high)
        cuts("via1", vb1_x - 0.4, vb1_low, vb1_x + 0.4, vb1_high)
        box("m2", r_cols[0] + 0.5, y - 0.4, r_cols[-1] - 0.5, y + 0.4)

    # joins between the rows
    box("m3", e1_x, y1 + e1_low, e1_x + 2.0, y2 + e1_high)
    box("m2", b1_x, y1 + b1_low, b1_x + 1.0, y2 + b1_high)
    box("m3", c1_x, y1 + c1_low, c1_x + 2.0, y2 + c1_high)
    box("m2", ref_x - 0.4, y1 - 0.4, ref_x + 0.4, y2 + 0.4)
    box("m2", iref_x - 0.4, y1 + GAIN_IREF_TRACK[0], iref_x + 0.4, GAIN_HEIGHT - 0.1)
    box("m2", vb1_x - 0.4, y1 + GAIN_VB1_TRACK[0], vb1_x + 0.4, GAIN_HEIGHT - 0.1)
    for x in (iref_x, vb1_x):
        box("m3", x - 1.3, GAIN_HEIGHT - 2.6, x + 1.3, GAIN_HEIGHT)
        cuts("via2", x - 0.4, GAIN_HEIGHT - 2.5, x + 0.4, GAIN_HEIGHT - 0.1)

    # reference emitters tied to the ground strip between the rows
    rer_x, rer_y = ref_x - GAIN_RER_W / 2, bands[1] + 1.9
    rer_top = rer_y + GAIN_RER_L + 0.13
    box("m1", rer_x + 0.02, bands[1] + 0.8, rer_x + GAIN_RER_W - 0.02, rer_top + 0.3)
    cuts("via1", ref_x - 0.4, rer_top, ref_x + 0.4, rer_top + 0.3, 0.055)

    # ground ring with substrate ties, and the spine along the south edge
    for y in bands:
        box("m1", ring_w, y, ring_e + 1.0, y + 1.0)
        place("ptap1", {"w": _um(ring_e - ring_w + 0.78), "l": "0.78u"}, ring_w + 0.11, y + 0.11)
    for x in (ring_w, ring_e):
        box("m1", x, spine_low, x + 1.0, bands[-1] + 1.0)
        for low, high in zip(bands, bands[1:]):
            place("ptap1", {"w": "0.78u", "l": _um(high - low - 1.6)}, x + 0.11, low + 1.3)
    box("m1", 1.0, spine_low, 131.5, spine_high)
    for low, high in ((6.0, 19.0), (23.0, 81.0), (84.0, 94.0), (99.5, 106.0)):
        place("ptap1", {"w": _um(high - low), "l": "0.78u"}, low, spine_low + 0.36)
    gnd_x = 30.0
    stack(gnd_x, spine_low, gnd_x + 2.6, spine_high, 1, 3)
    box("m3", gnd_x, 0.0, gnd_x + 2.6, spine_high)

    # ground shield between the row 1 collectors and the row 2 bases
    box("m3", q_cols[0] - 1.0, bands[1] + 0.1, q_cols[-1] + 1.0, bands[1] + 0.9)
    for x in q_cols:
        stack(x - 0.35, bands[1] + 0.1, x + 0.35, bands[1] + 0.9, 1, 3)

    # E1 pad and input MIM, which grows west and north from its island
    box("m3", 0.0, GAIN_MID_Y - 1.25, e1_x + 2.0, GAIN_MID_Y + 1.25)
    cin_x, cin_y = e1_x - 2.0 - GAIN_CIN_SIDE, GAIN_MID_Y + 1.9
    pen.mim(GAIN_CIN_SIDE, cin_x, cin_y, (e1_x - 4.5, GAIN_MID_Y - 0.5, e1_x - 2.5, GAIN_MID_Y + 0.7))
    cin_ground = cin_y + GAIN_CIN_SIDE - 2.4
    stack(e1_x - 4.0, cin_ground, e1_x - 2.2, cin_ground + 1.6, 1, 5)
    box("m1", e1_x - 4.0, cin_ground, ring_w + 1.0, cin_ground + 1.0)

    # damping rppd under the B1 bus, its MIM below and grounded on the spine
    rdmp_x, rdmp_y = e1_x - 1.0, y1 + b1_low - 2.4
    place("rppd", {"w": _um(GAIN_RDMP_W), "l": _um(GAIN_RDMP_L)}, rdmp_x, rdmp_y)
    box("m1", rdmp_x + 0.02, rdmp_y + GAIN_RDMP_L + 0.13, rdmp_x + GAIN_RDMP_W - 0.02, y1 + b1_high - 0.2)
    stack(rdmp_x, y1 + b1_low + 0.2, rdmp_x + 2.0, y1 + b1_high - 0.2, 1, 3)
    damp_island = (rdmp_x - 0.2, rdmp_y - 2.4, rdmp_x + 1.8, rdmp_y - 1.2)
    box("m1", rdmp_x + 0.02, rdmp_y - 2.4, rdmp_x + 1.8, rdmp_y - 0.13)
    stack(*damp_island, 1, 3)
    pen.mim(GAIN_CDMP_SIDE, rdmp_x - 1.0, rdmp_y - 3.6 - GAIN_CDMP_SIDE, damp_island)
    stack(rdmp_x - 1.0, spine_low, rdmp_x + 1.0, spine_high, 1, 5)

    # C1 bus to the east pad, tank MIM on it, de-Q rppd from the collector join to VDD
    box("m3", c1_x, GAIN_MID_Y - 1.25, GAIN_WIDTH, GAIN_MID_Y + 1.25)
    ct_x, ct_y = c1_x + 4.6, GAIN_MID_Y + 1.9
    pen.mim(GAIN_CT_SIDE, ct_x, ct_y, (ct_x + 1.3, GAIN_MID_Y - 0.5, ct_x + 3.3, GAIN_MID_Y + 0.7))
    vdd_x = ct_x + 1.0
    stack(vdd_x, ct_y + 2.0, vdd_x + 2.6, ct_y + 4.6, 2, 5)
    box("m3", vdd_x, ct_y + 2.0, vdd_x + 2.6, GAIN_HEIGHT - 4.0)
    box("m3", c1_x, GAIN_HEIGHT - 6.0, vdd_x + 2.6, GAIN_HEIGHT - 4.0)
    box("m3", c1_x, GAIN_HEIGHT - 6.0, c1_x + 2.6, GAIN_HEIGHT)
    rdq_x, rdq_y = c1_x + 0.8, y2 + c1_high + 1.4
    place("rppd", {"w": _um(GAIN_RDQ_W), "l": _um(GAIN_RDQ_L)}, rdq_x, rdq_y)
    stack(c1_x + 0.2, y2 + c1_high - 1.3, c1_x + 1.8, y2 + c1_high - 0.1, 1, 3)
    box("m1", rdq_x + 0.02, y2 + c1_high - 1.3, rdq_x + GAIN_RDQ_W - 0.02, rdq_y - 0.13)
    box("m1", rdq_x + 0.02, rdq_y + GAIN_RDQ_L + 0.13, rdq_x + GAIN_RDQ_W - 0.02, GAIN_HEIGHT - 4.1)
    stack(c1_x + 0.2, GAIN_HEIGHT - 5.9, c1_x + 1.8, GAIN_HEIGHT - 4.1, 1, 3)

    # range inverter, gates joined in poly between the two devices
    inv_x, invn_y, invp_y = vdd_x + 2.3, 7.0, 10.5
    place("nmosHV", {"w": _um(GAIN_INVN_W), "l": _um(GAIN_INV_L), "ng": 1}, inv_x, invn_y)
    place("pmosHV", {"w": _um(GAIN_INVP_W), "l": _um(GAIN_INV_L), "ng": 1}, inv_x, invp_y)
    invp_top = invp_y + GAIN_INVP_W
    place("ntap1", {"w": "1u", "l": "1u"}, inv_x + 2.5, invp_y + 0.5)
    box("nwell", inv_x - 0.62, invp_y - 0.62, inv_x + 3.74, invp_top + 0.62)
    box("tgo", inv_x - 0.62, invn_y - 0.52, inv_x + 1.75, invp_top + 0.62)
    gate_x, gate_y = inv_x + 0.34, (invn_y + GAIN_INVN_W + invp_y) / 2
    box("poly", gate_x, invn_y + GAIN_INVN_W, gate_x + GAIN_INV_L, invp_y)
    box("poly", inv_x - 0.32, gate_y - 0.15, gate_x + GAIN_INV_L, gate_y + 0.15)
    box("cont", inv_x - 0.25, gate_y - 0.08, inv_x - 0.09, gate_y + 0.08)
    box("m1", inv_x - 1.3, gate_y - 0.18, inv_x + 0.01, gate_y + 0.18)
    stack(inv_x - 1.3, gate_y - 0.3, inv_x - 0.5, gate_y + 0.3, 1, 3)
    box("m3", inv_x - 1.3, 0.0, inv_x - 0.5, gate_y + 0.3)
    box("m3", inv_x - 2.3, 0.0, inv_x + 0.3, 2.6)
    box("m1", inv_x + 0.07, spine_high - 0.5, inv_x + 0.3, invn_y)
    box("m1", inv_x + 0.07, invp_top, inv_x + 0.3, invp_top + 1.1)
    box("m1", inv_x - 1.5, invp_top + 0.6, inv_x + 3.5, invp_top + 1.1)
    box("m1", inv_x + 2.58, invp_y + 1.47, inv_x + 3.42, invp_top + 1.1)
    stack(inv_x - 1.4, invp_top + 0.6, inv_x - 0.6, invp_top + 1.1, 1, 2)
    box("m2", inv_x - 1.5, invp_top + 0.6, inv_x - 0.5, ct_y + 4.6)
    drain_x = inv_x + 0.9
    box("m1", drain_x, invn_y, drain_x + 0.3, invp_top)

    # range switch: drains up into the shunt MIM, sources down to XRSH, gate bar below
    sw_x, sw_y = ct_x + 18.5, 7.0
    csh_x, csh_y = sw_x - 1.0, sw_y + 13.0
    out_y = invn_y + GAIN_INVN_W + 0.5
    finger = GAIN_SW_W / GAIN_SW_NG
    place("nmosHV", {"w": _um(GAIN_SW_W), "l": _um(GAIN_SW_L), "ng": GAIN_SW_NG}, sw_x, sw_y)
    strips = [sw_x + 0.07 + i * (GAIN_SW_L + 0.38) for i in range(GAIN_SW_NG + 1)]
    for i, x in enumerate(strips):
        if i % 2:
            box("m1", x, sw_y + finger, x + 0.16, sw_y + finger + 0.5)
        else:
            box("m1", x, sw_y - 1.7, x + 0.16, sw_y)
    box("m1", strips[1], sw_y + finger + 0.4, strips[-2] + 0.16, csh_y + 1.4)
    stack(strips[1], csh_y - 0.4, strips[-2] + 0.16, csh_y + 1.4, 1, 5)
    box("m1", strips[0], sw_y - 1.7, strips[-1] + 0.16, sw_y - 1.1)
    box("poly", sw_x - 0.9, sw_y - 0.7, strips[-1] - 0.11, sw_y - 0.18)
    box("cont", sw_x - 0.75, sw_y - 0.52, sw_x - 0.59, sw_y - 0.36)
    box("m1", sw_x - 0.9, sw_y - 0.62, sw_x - 0.44, sw_y - 0.26)
    box("m1", sw_x - 0.9, sw_y - 0.62, sw_x - 0.5, out_y + 0.4)
    box("m1", drain_x, out_y, sw_x - 0.5, out_y + 0.4)
    box("tgo", sw_x - 1.2, sw_y - 1.0, strips[-1] + 0.5, sw_y + finger + 0.52)

    rsh_x, rsh_y = strips[-1] + 1.45, spine_high + 0.5
    place("rppd", {"w": _um(GAIN_RSH_W), "l": _um(GAIN_RSH_L)}, rsh_x, rsh_y)
    box("m1", rsh_x + 0.02, spine_high - 0.5, rsh_x + GAIN_RSH_W - 0.02, rsh_y - 0.13)
    rsh_top = rsh_y + GAIN_RSH_L + 0.43
    box("m1", strips[-1], sw_y - 1.7, rsh_x - 0.4, sw_y - 1.1)
    box("m1", rsh_x - 1.0, sw_y - 1.7, rsh_x - 0.4, rsh_top)
    box("m1", rsh_x - 1.0, rsh_top - 0.3, rsh_x + 0.5, rsh_top)

    rhold_x, rhold_y = rsh_x + 6.0, spine_high + 0.5
    place("rppd", {"w": _um(GAIN_RHOLD_W), "l": _um(GAIN_RHOLD_L)}, rhold_x, rhold_y)
    box("m1", rhold_x + 0.02, spine_high - 0.5, rhold_x + GAIN_RHOLD_W - 0.02, rhold_y - 0.13)
    rhold_top = rhold_y + GAIN_RHOLD_L + 0.13
    stack(rhold_x - 0.4, rhold_top, rhold_x + 0.9, rhold_top + 1.3, 1, 5)

    pen.mim(GAIN_CSH_SIDE, csh_x, csh_y, (csh_x - 3.6, GAIN_MID_Y - 0.5, csh_x - 1.6, GAIN_MID_Y + 0.7))

    def pad(x1, y1, x2, y2):
        return db.DBox(x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    return {
        "VDD": pad(c1_x, GAIN_HEIGHT - 2.6, c1_x + 2.6, GAIN_HEIGHT),
        "GND": pad(gnd_x, 0.0, gnd_x + 2.6, spine_high),
        "RANGE": pad(inv_x - 2.3, 0.0, inv_x + 0.3, 2.6),
        "E1": pad(0.0, GAIN_MID_Y - 1.25, 2.6, GAIN_MID_Y + 1.25),
        "B1": pad(0.0, y1 + b1_low, 2.6, y1 + b1_high),
        "C1": pad(GAIN_WIDTH - 2.6, GAIN_MID_Y - 1.25, GAIN_WIDTH, GAIN_MID_Y + 1.25),
        "IREF": pad(iref_x - 1.3, GAIN_HEIGHT - 2.6, iref_x + 1.3, GAIN_HEIGHT),
        "VB1": pad(vb1_x - 1.3, GAIN_HEIGHT - 2.6, vb1_x + 1.3, GAIN_HEIGHT),
        "bbox": pad(0.0, 0.0, GAIN_WIDTH, GAIN_HEIGHT),
    }



# the core: floorplan, wiring between the regions, supply bypass and pins

GAIN_AT = (20.0, 60.0)
MIRROR_AT = (60.0, 138.0)
PTAT_AT = (60.0, 308.0)
CORE_W, CORE_H = 360.0, 446.0
PIN = 4.0                       # pin squares on TopMetal2 at the core's edge
WIRE = 3.0                      # TopMetal1 and TopMetal2 wires
GND_BUS = (4.0, 10.0)           # TopMetal1 bus along the south edge, y
VDD_BUS = (434.0, 440.0)        # TopMetal1 bus along the north edge, y

# bypass: 4 pF VTANK to GND, four 5 pF VTANK to bypass_mid, 5 ohm bypass_mid to GND
CAP_X = 290.0
CAP_5P_Y = (110.0, 176.0, 242.0, 308.0)
CAP_4P_Y = 374.0
CAP_5P, CAP_4P = 57.7, 51.6
RBYP_AT = (305.0, 24.0)

# tank supply: a TopMetal1 bus under the supply bus from the gain stage's
# riser to the bypass, 15 ohm from the supply bus, the pin on the east edge
TANK_BUS_Y = 400.5
TANK_JUMP_X = 284.0
RTANK_L = 2.0
RTANK_AT = (240.0, 414.0)
TANK_PIN_Y = 103.0

# channels of the wiring between the regions
C1_DROP_X = 185.0               # C1 down to its pin
VB1_Y = 128.0                   # VB1 between the mirror and the reference units
IREF_EAST_X, IREF_CHANNEL_Y, IREF_WEST_X, IREF_LOW_Y = 182.0, 296.0, 46.0, 118.0
MIRROR_GND_DROP = (195.0, 125.0)
GND_PIN_X, VDD_PIN_X = 16.0, 250.0


def draw_core(ly, top):
    """The four regions, and {region: {port: pad}}."""
    gain = draw_gain_stage(ly, top, *GAIN_AT)
    mirror = draw_bias_mirror(ly, top, *MIRROR_AT)
    # the buffer's C1 pad level with the gain stage's, its VBT pad under the mirror's
    probe = db.Layout()
    probe.dbu = ly.dbu
    pads = draw_buffer(probe, probe.create_cell("probe"), 0.0, 0.0)
    buffer_at = (mirror["VBT"].center().x - pads["VBT"].center().x,
                 gain["C1"].center().y - pads["C1"].center().y)
    buffer = draw_buffer(ly, top, *buffer_at)
    ptat = draw_ptat_ref(ly, top, *PTAT_AT)
    return {"gain": gain, "mirror": mirror, "buffer": buffer, "ptat": ptat}


def wire_core(canvas, pads):
    gain, mirror, buffer, ptat = (pads[name] for name in ("gain", "mirror", "buffer", "ptat"))
    tm1, tm2 = "TopMetal1", "TopMetal2"

    def up(box, upper=tm2):
        """Via stack from a region's Metal3 pad; returns the pad's centre."""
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
    jump(VDD_PIN_X, bus_y)
    run(tm2, [(VDD_PIN_X, bus_y), (VDD_PIN_X, CORE_H - PIN / 2)])
    pin("VDD", VDD_PIN_X, 0, "north")

    # tank supply: the gain stage's supply pad up to its own bus, east to the bypass
    x, y = up(gain["VDD"])
    run(tm2, [(x, y), (x, TANK_BUS_Y)])
    jump(x, TANK_BUS_Y)
    run(tm1, [(x, TANK_BUS_Y), (TANK_JUMP_X, TANK_BUS_Y)])
    jump(TANK_JUMP_X, TANK_BUS_Y)
    run(tm2, [(TANK_JUMP_X, TANK_BUS_Y), (CAP_X + 4.0, TANK_BUS_Y)])


def bypass(canvas):
    """The supply bypass in a column east of the buffer and the mirror."""
    tm1, tm2 = "TopMetal1", "TopMetal2"
    vdd_y, gnd_y = sum(VDD_BUS) / 2, sum(GND_BUS) / 2

    # Top plates up to TopMetal2 stripes, each narrower than the 30 um at
    # which TopMetal2 needs slits, and one strap to the supply bus.
    caps = [(y, CAP_5P) for y in CAP_5P_Y] + [(CAP_4P_Y, CAP_4P)]
    for y, side in caps:
        canvas.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, db.DTrans(CAP_X, y))
        for left in (CAP_X + 2.0, CAP_X + side / 2 + 2.0):
            stripe = db.DBox(left, y + 2, left + side / 2 - 4.0, y + side - 2)
            canvas.cuts("TopVia2", stripe)
            canvas.box(tm2, stripe.enlarged(0.5, 0.5))
    strap_x = CAP_X + CAP_5P / 4
    canvas.wire(tm2, [(strap_x, CAP_5P_Y[0] + 2), (strap_x, CAP_4P_Y + CAP_4P - 2)], 10.0)

    # tank supply pin: the strap down and east to the edge, below the caps
    canvas.wire(tm2, [(strap_x, CAP_5P_Y[0] + 2), (strap_x, TANK_PIN_Y), (CORE_W - PIN / 2, TANK_PIN_Y)], WIRE)
    pin_box = db.DBox(CORE_W - PIN, TANK_PIN_Y - PIN / 2, CORE_W, TANK_PIN_Y + PIN / 2)
    canvas.box(tm2, pin_box)
    canvas.pin("VTANK", pin_box, tm2)

    # 5 pF bottom plates: Metal5 tabs into a Metal5 spine down to the 5 ohm
    spine_x = CAP_X + CAP_5P + 6.0
    for y in CAP_5P_Y:
        canvas.rect("Metal5", CAP_X + CAP_5P, y + 10, spine_x + 2, y + 20)
    canvas.rect("Metal5", spine_x - 2, RBYP_AT[1] + 2.5, spine_x + 2, CAP_5P_Y[-1] + 20)

    # 4 pF bottom plate: Metal5 tab, up to a TopMetal1 drop to the ground bus
    drop_x = CAP_X - 8.0
    canvas.rect("Metal5", drop_x - 2, CAP_4P_Y + 10, CAP_X, CAP_4P_Y + 20)
    canvas.stack(db.DBox(drop_x - 2, CAP_4P_Y + 10, drop_x + 2, CAP_4P_Y + 20), "Metal5", tm1)
    canvas.wire(tm1, [(drop_x, CAP_4P_Y + 15), (drop_x, gnd_y)], WIRE)

    # 5 ohm: rppd 40 x 0.5 um with its length along y; each head's Metal1 is
    # carried 4.4 um out, the lower to the ground bus, the upper to the spine
    rx, ry = RBYP_AT
    canvas.place("rppd", {"w": "40u", "l": "0.5u"}, db.DTrans(rx, ry))
    canvas.rect("Metal1", rx + 0.02, ry - 5.0, rx + 39.98, ry - 0.13)
    canvas.stack(db.DBox(rx + 0.02, ry - 5.0, rx + 39.98, ry - 2.5), "Metal1", tm1)
    canvas.rect(tm1, rx + 0.02, gnd_y, rx + 39.98, ry - 2.5)
    canvas.rect("Metal1", rx + 0.02, ry + 0.63, rx + 39.98, ry + 5.0)
    canvas.stack(db.DBox(rx + 0.02, ry + 2.5, rx + 39.98, ry + 5.0), "Metal1", "Metal5")
    canvas.rect("Metal5", rx + 39.98, ry + 2.5, spine_x + 2, ry + 5.0)

    # 15 ohm from the supply bus to the tank bus, drawn like the 5 ohm
    rx, ry = RTANK_AT
    top = ry + RTANK_L
    canvas.place("rppd", {"w": "40u", "l": f"{RTANK_L}u"}, db.DTrans(rx, ry))
    canvas.rect("Metal1", rx + 0.02, ry - 5.0, rx + 39.98, ry - 0.13)
    canvas.stack(db.DBox(rx + 0.02, ry - 5.0, rx + 39.98, ry - 2.5), "Metal1", tm1)
    canvas.rect(tm1, rx + 0.02, TANK_BUS_Y, rx + 39.98, ry - 2.5)
    canvas.rect("Metal1", rx + 0.02, top + 0.13, rx + 39.98, top + 5.0)
    canvas.stack(db.DBox(rx + 0.02, top + 2.5, rx + 39.98, top + 5.0), "Metal1", tm1)
    canvas.rect(tm1, rx + 0.02, top + 2.5, rx + 39.98, vdd_y)


def picture(ly, top, path):
    """A small PNG of the layout, for the documents."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(ly, False)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    view.save_image(path, 640, 780)


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: lna_core.py OUT.gds [OUT.png]", file=sys.stderr)
        return 2
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell("lna_core")
    canvas = Canvas(top, 0.0, 0.0)
    wire_core(canvas, draw_core(ly, top))
    bypass(canvas)
    ly.write(argv[0])
    if len(argv) == 2:
        picture(ly, top, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

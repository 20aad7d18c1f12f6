"""Layout of ptat_ref, the core's PTAT current reference"""

import klayout.db as db

import draw  # noqa: F401  registers the kit's PCells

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

"""Layout of gain_stage: Q1 with the mirror reference, its RF passives and the range shunt"""

import math

import klayout.db as db

import draw  # noqa: F401  registers the kit's PCells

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
        # bottom-plate stacks are the only Metal4 and above in the block.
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

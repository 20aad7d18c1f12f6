"""Drawing helpers shared by the core's blocks and the ESD cell"""

import os
import sys

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the PCell library SG13_dev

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
    """Draws into a cell in a block's coordinates, shifted to the block's origin."""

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

"""Layout of hpf, the MIMs of the front trap filter: python layout/hpf.py OUT.gds [OUT.png]"""

import math
import os
import re
import sys

import klayout.db as db

from draw import Canvas, picture, snap

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "circuit", "hpf.spice")

# each MIM's top plate and bottom plate, as the cell's pins
PLATES = {"XCS": ("OUT", "RFIN"), "XCP": ("TRAP", "GND")}

BOTTOM_MARGIN = 0.6             # the cmim PCell's Metal5 plate around the MIM
PAD = 5.0                       # RFIN's stack west of the series MIM, GND's stack under the shunt MIM
GAP = 2.0                       # TopMetal2 space, TM2.b
SHEET = 28.0                    # widest TopMetal2 column over a top plate, under the slit rule's 30 um
PIN = 4.0


def microns(text):
    """A SPICE length ('32.8u', '32.8um' or '32.8e-6') in um."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(um?)?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a length")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def mim_sizes(path=SCHEMATIC):
    """Each MIM's (w, l) in um from the schematic; {name: (w, l)}."""
    with open(path) as handle:
        text = handle.read()

    # join continuation lines before reading the instances
    lines = []
    for line in re.sub(r"[ \t]*=[ \t]*", "=", text).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    sizes = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].upper() not in PLATES:
            continue
        name = fields[0].upper()
        if name in sizes:
            raise ValueError(f"{path}: {name} twice")
        if len(fields) < 4 or fields[3].lower() != "cap_cmim":
            raise ValueError(f"{path}: {name} is not a cap_cmim: {line.strip()}")
        nodes = tuple(node.upper() for node in fields[1:3])
        if nodes != PLATES[name]:
            raise ValueError(f"{path}: {name} is on {' '.join(nodes)}; the layout wires it to {' '.join(PLATES[name])}")
        params = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        if "w" not in params or "l" not in params:
            raise ValueError(f"{path}: {name} has no w or no l: {line.strip()}")
        sizes[name] = (snap(microns(params["w"])), snap(microns(params["l"])))

    missing = sorted(set(PLATES) - set(sizes))
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return sizes


def mim(canvas, width, length, x, y):
    """A cmim with its MIM's lower-left at (x, y); returns its top plate and bottom plate."""
    boxes = canvas.place("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}, db.DCplxTrans(1, 0, False, x, y))
    return boxes("TopMetal1")[0], boxes("Metal5")[0]


def sheet(canvas, plate):
    """TopMetal2 over a top plate, in columns joined along the north edge; returns that edge's band."""
    columns = max(1, math.ceil((plate.width() + GAP) / (SHEET + GAP)))
    width = snap((plate.width() - (columns - 1) * GAP) / columns)
    for k in range(columns):
        left = plate.left + k * (width + GAP)
        canvas.stack(db.DBox(left, plate.bottom, min(left + width, plate.right), plate.top), "TopMetal1", "TopMetal2")
    return canvas.rect("TopMetal2", plate.left, plate.top - PIN, plate.right, plate.top)


def draw_hpf(canvas, sizes):
    rect, stack = canvas.rect, canvas.stack
    (series_w, series_l), (shunt_w, shunt_l) = sizes["XCS"], sizes["XCP"]

    # both MIMs' tops level, the shunt MIM above GND's stack, every TopMetal2 GAP apart
    top = max(BOTTOM_MARGIN + series_l, PAD + GAP + BOTTOM_MARGIN + shunt_l)
    series_plate, series_bottom = mim(canvas, series_w, series_l, PAD + GAP, top - series_l)
    shunt_x = PAD + GAP + series_w + GAP + BOTTOM_MARGIN
    shunt_plate, shunt_bottom = mim(canvas, shunt_w, shunt_l, shunt_x, top - shunt_l)
    width, height = shunt_bottom.right, series_bottom.top

    # RFIN: the series MIM's bottom plate out west to a stack along its side
    rfin = stack(db.DBox(0.0, series_bottom.bottom, PAD, series_bottom.top), "Metal5", "TopMetal2")
    rect("Metal5", rfin.left, series_bottom.bottom, series_bottom.left, series_bottom.top)

    # OUT and TRAP on their top plates
    out = sheet(canvas, series_plate)
    trap = sheet(canvas, shunt_plate)

    # GND: the shunt MIM's bottom plate down to a stack at the south edge
    ground = stack(db.DBox(shunt_bottom.left, 0.0, shunt_bottom.right, PAD), "Metal5", "TopMetal2")
    rect("Metal5", shunt_bottom.left, ground.top, shunt_bottom.right, shunt_bottom.bottom)

    # pins
    canvas.pin("RFIN", db.DBox(0.0, rfin.bottom, PIN, rfin.top), "TopMetal2")
    canvas.pin("OUT", out, "TopMetal2")
    canvas.pin("TRAP", trap, "TopMetal2")
    canvas.pin("GND", db.DBox(ground.left, 0.0, ground.right, PIN), "TopMetal2")
    return width, height


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: hpf.py OUT.gds [OUT.png]", file=sys.stderr)
        return 2
    try:
        sizes = mim_sizes()
    except (OSError, ValueError) as err:
        print(f"hpf.py: {err}", file=sys.stderr)
        return 1
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell("hpf")
    width, height = draw_hpf(Canvas(top, 0.0, 0.0), sizes)
    print(f"hpf: {width:.2f} x {height:.2f} um")
    ly.write(argv[0])
    if len(argv) == 2:
        picture(ly, top, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

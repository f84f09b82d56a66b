import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_TECH = PDK_ROOT + "/ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)
os.environ.setdefault("PYTHONPYCACHEPREFIX", "/tmp/vieko_pycache")
sys.path += [KLAYOUT_TECH + "/python", KLAYOUT_TECH + "/python/pycell4klayout-api/source/python"]
sys.dont_write_bytecode = True

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Substrate": (40, 0),
    "TEXT": (63, 0),
}

# RULES (um)
GRID = 0.005
CONT = 0.16
CONT_SPACE = 0.18
VIA = 0.19
VIA_SPACE = 0.22
M1_WIDTH = 0.16
M1_SPACE = 0.18
MX_WIDTH = 0.20
MX_SPACE = 0.21
ENDCAP = 0.05
NWELL_ENCLOSURE = 0.31
NWELL_SPACE_OTHER_NET = 1.8

METALS = ["Metal1", "Metal2", "Metal3"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2"}


def start(name):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    cell.shapes(layer(layout, name)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, points, width):
    """Manhattan path with square ends half a width past each end point."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        half = width / 2
        box(cell, name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# DEVICES
def device(cell, kind, x, y, mirror=False, **params):
    """Place a SG13_dev PCell (nmos, pmos, ptap1, ntap1) with its origin at x, y.

    Parameters are given as strings ("0.3u"). mirror flips the device about the x axis.
    """
    layout = cell.layout()
    pcell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    if pcell is None:
        raise RuntimeError(f"SG13_dev has no PCell {kind}")
    transform = db.DCplxTrans(1.0, 0.0, mirror, snap(x), snap(y))
    return cell.insert(db.DCellInstArray(pcell.cell_index(), transform))


def shapes_of(instance, name):
    """Boxes of one layer of a placed device, in the parent's um, sorted by x then y."""
    layout = instance.cell.layout()
    region = db.Region(instance.cell.begin_shapes_rec(layer(layout, name)))
    region.merge()
    region.transform(instance.cplx_trans)
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


def terminals(instance):
    """Source/drain Metal1 strips (left to right) and gate poly boxes of a MOS PCell."""
    strips = shapes_of(instance, "Metal1")
    activ = db.DBox()
    for part in shapes_of(instance, "Activ"):
        activ += part
    gates = []
    for poly in shapes_of(instance, "GatPoly"):
        gates.append(db.DBox(poly.left, poly.bottom, poly.right, poly.top))
    return strips, gates, activ


def gate_contact(cell, gate, activ, side, x, clearance=0.0):
    """Poly pad, contact and Metal1 pad on one gate, above (side=+1) or below (side=-1) the Activ.

    The Metal1 pad starts clearance past the Activ edge, which must be at least M1_SPACE from
    source/drain Metal1 that reaches the Activ edge. Returns the Metal1 pad box.
    """
    edge = activ.top if side > 0 else activ.bottom
    m1_near = edge + side * max(clearance, M1_SPACE)
    cont_near = m1_near + side * ENDCAP
    cont_far = cont_near + side * CONT
    poly_near = cont_near - side * 0.07
    poly_far = cont_far + side * 0.07
    box(cell, "GatPoly", gate.left, edge, gate.right, (poly_near + poly_far) / 2)
    box(cell, "GatPoly", x - CONT / 2 - 0.07, poly_near, x + CONT / 2 + 0.07, poly_far)
    box(cell, "Cont", x - CONT / 2, cont_near, x + CONT / 2, cont_far)
    m1_far = cont_far + side * ENDCAP
    box(cell, "Metal1", x - M1_WIDTH / 2, m1_near, x + M1_WIDTH / 2, m1_far)
    return db.DBox(x - M1_WIDTH / 2, min(m1_near, m1_far), x + M1_WIDTH / 2, max(m1_near, m1_far))


# VIAS
def via(cell, x, y, lower="Metal1", upper="Metal2", vertical=True):
    """Via stack centred at x, y from lower to upper metal, with endcaps along one axis."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    half = VIA / 2
    for metal in levels:
        side = 0.005 if metal != "Metal1" else 0.01
        if vertical:
            box(cell, metal, x - half - side, y - half - ENDCAP, x + half + side, y + half + ENDCAP)
        else:
            box(cell, metal, x - half - ENDCAP, y - half - side, x + half + ENDCAP, y + half + side)
    for metal in levels[:-1]:
        box(cell, VIAS[metal], x - half, y - half, x + half, y + half)


# Centres at the kit's contact pitch, as many as fit between low and high
def contact_centres(low, high):
    pitch = CONT + CONT_SPACE
    count = max(1, int((high - low - CONT) / pitch) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + index * pitch for index in range(count)]


def contact_row(cell, x1, x2, y):
    for cx in contact_centres(x1, x2):
        box(cell, "Cont", cx - CONT / 2, y - CONT / 2, cx + CONT / 2, y + CONT / 2)


def contact_column(cell, x, y1, y2):
    for cy in contact_centres(y1, y2):
        box(cell, "Cont", x - CONT / 2, cy - CONT / 2, x + CONT / 2, cy + CONT / 2)


# WELLS AND TIES
def nwell(cell, x1, y1, x2, y2):
    box(cell, "NWell", x1, y1, x2, y2)


def ptap_ring(cell, x1, y1, x2, y2, width=0.6):
    """VSS substrate guard ring: P+ Activ under Metal1 with contacts on all four sides.

    x1, y1, x2, y2 is the outer edge of the Activ. Returns the inner edge of the Metal1.
    """
    margin = 0.07
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1, x1 + width, y2),
        (x2 - width, y1, x2, y2),
    ]
    # Magic takes P+ Activ as a substrate tie only under the Substrate marker, as ptap1 draws it
    for left, bottom, right, top in sides:
        box(cell, "Activ", left, bottom, right, top)
        box(cell, "Substrate", left, bottom, right, top)
        box(cell, "Metal1", left, bottom, right, top)
    box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + width + 0.03)
    box(cell, "pSD", x1 - 0.03, y2 - width - 0.03, x2 + 0.03, y2 + 0.03)
    box(cell, "pSD", x1 - 0.03, y1 - 0.03, x1 + width + 0.03, y2 + 0.03)
    box(cell, "pSD", x2 - width - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    inner = width / 2
    contact_row(cell, x1 + width + margin, x2 - width - margin, y1 + inner)
    contact_row(cell, x1 + width + margin, x2 - width - margin, y2 - inner)
    contact_column(cell, x1 + inner, y1 + margin, y2 - margin)
    contact_column(cell, x2 - inner, y1 + margin, y2 - margin)
    return db.DBox(x1 + width, y1 + width, x2 - width, y2 - width)


# PORTS
def label(cell, metal, x, y, text, half=0.1):
    """Port on metal: a pin box and its text on the pin layer, which Magic reads as a port."""
    box(cell, metal + ".pin", x - half, y - half, x + half, y + half)
    layout = cell.layout()
    x, y = snap(x), snap(y)
    cell.shapes(layer(layout, metal + ".pin")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    cell.shapes(layer(layout, metal + ".text")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# OUTPUT
def write(layout, name):
    folder = os.path.join(REPO, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".gds")
    top = layout.cell(name)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.is_top():
            cell.delete()
    # PCell context records would make Magic read an extra top cell
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    return path

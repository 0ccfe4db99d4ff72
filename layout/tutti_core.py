# Drawn filter core of tutti-pilot (gdstk)

import argparse
import sys
from pathlib import Path

# Devices: kind, drain, gate, source, W, L, fingers (W is the total over the fingers)
DEVICES = {
    "MP1T": ("pfet", "iin", "vbp", "mp1m1", 95.84, 16, 4),
    "MP1U": ("pfet", "mp1m1", "vbp", "vdd", 95.84, 16, 4),
    "MPX1": ("pfet", "iin", "vbx", "vdd", 40, 8, 1),
    "MPX2": ("pfet", "no", "vbx", "vdd", 40, 8, 1),
    "MPRA": ("pfet", "vpd", "vbp", "vdd", 12, 4, 1),
    "MPRB": ("pfet", "vpd", "vbp", "vdd", 12, 4, 1),
    "MPRC": ("pfet", "vpd", "vbp", "vdd", 12, 4, 1),
    "MPRD": ("pfet", "vpd", "vbp", "vdd", 12, 4, 1),
    "MPQA": ("pfet", "f", "vbp", "vdd", 12, 4, 1),
    "MPQB": ("pfet", "f", "vbp", "vdd", 12, 4, 1),
    "MPQC": ("pfet", "f", "vbp", "vdd", 12, 4, 1),
    "MPK": ("plvt", "vcp", "vcp", "vdd", 0.95, 4, 1),
    "MPKR": ("pfet", "vcp", "vcp", "vdd", 3, 4, 1),
    "MP3A": ("pfet", "x3", "g3", "vdd", 10, 20, 1),
    "MP3B": ("pfet", "x3", "g3", "vdd", 10, 20, 1),
    "MP3C": ("pfet", "x3", "g3", "vdd", 10, 20, 1),
    "MP3D": ("pfet", "x3", "g3", "vdd", 10, 20, 1),
    "MP4": ("pfet", "x4", "g3", "vdd", 10, 20, 1),
    "MC3": ("plvt", "d2", "vcp", "x3", 40, 1, 4),
    "MC4": ("plvt", "x2", "vcp", "x4", 10, 1, 1),
    "MN1A": ("nfet", "n1", "iin", "n1m", 22.5, 20, 1),
    "MN1B": ("nfet", "n1m", "iin", "vss", 22.5, 20, 1),
    "MN2A": ("nfet", "n2", "iin", "n2m", 22.5, 20, 1),
    "MN2B": ("nfet", "n2m", "iin", "vss", 22.5, 20, 1),
    "MN3A": ("nfet", "ibp", "iin", "n3m", 22.5, 20, 1),
    "MN3B": ("nfet", "n3m", "iin", "vss", 22.5, 20, 1),
    "MNC": ("nfet", "nc", "vcg", "f", 96, 12, 4),
    "MNO": ("nfet", "no", "vcg", "f", 96, 12, 4),
    "MN5": ("nfet", "f", "x2", "vss", 27, 10, 2),
    "MNR": ("nfet", "vpd", "vpd", "vss", 16, 8, 1),
    "MN4A": ("nfet", "x2", "vbn", "n4m", 5.625, 20, 1),
    "MN4B": ("nfet", "n4m", "vbn", "vss", 5.625, 20, 1),
    "MNKA": ("nfet", "vcp", "vbn", "nkm", 5.625, 20, 1),
    "MNKB": ("nfet", "nkm", "vbn", "vss", 5.625, 20, 1),
    "MN1C": ("nlvt", "iin", "iin", "n1", 120, 1, 6),
    "MN2C": ("nlvt", "d2", "iin", "n2", 120, 1, 6),
    "MNCC": ("nlvt", "iin", "vcg", "nc", 60, 1, 4),
    "MNOC": ("nlvt", "ilp", "vcg", "no", 60, 1, 4),
    "MNS": ("nfet", "vdd", "f", "x2", 2, 1, 1),
    "MF3": ("nlvt", "vdd", "d2f", "g3", 120, 1, 12),
}

# Placement: bands from the top down, each a list of rows side by side, each row a list of
# fingers from the left; "dummy" copies the W and L of its neighbour
BANDS = [
    [["MPX1", "MPX2"],
     ["MP1T"] * 4 + ["MP1U"] * 4,
     ["MPKR", "MPRA", "MPRB", "MPRC", "MPRD", "MPQA", "MPQB", "MPQC"],
     ["MPK"],
     ["MN4A", "MN4B", "MNKB", "MNKA"]],
    [["dummy", "MP3A", "MP3B", "MP4", "MP3C", "MP3D", "dummy"],
     ["MC3", "MC3", "MC4", "MC3", "MC3"],
     ["MF3"] * 12],
    [["MNC", "MNO", "MNO", "MNC"] * 2 + ["MN5", "MN5", "MNR", "MNS"],
     ["MNCC", "MNOC", "MNOC", "MNCC"] * 2],
    [["dummy", "MN1A", "MN2A", "MN3A", "MN3B", "MN2B", "MN1B", "dummy"],
     ["MN1C", "MN2C", "MN2C", "MN1C"] * 3],
]

# Poly resistors at a kit width (plus, minus) and single MIM capacitors (top, bottom)
RESISTORS = {
    "RS3": ("g3", "vss", 1.41, 55.69),
    "RZ": ("nz", "vdd", 1.41, 8.1),
}
CAPACITORS = {
    "CD2": ("d2", "nz", 40, 40),
    "CFF": ("iin", "x2", 33, 33),
}

# Unit MIM array, top row first: each row holds one net, inside a ring of dummies on vss
ARRAY = ["x2", "iin", "x2", "x2", "iin", "x2"]
ARRAY_COLUMNS = 10
UNIT = 20.0

PORTS = ["vdd", "vss", "vbn", "vbp", "vcg", "vbx", "iin", "vpd", "ibp", "ilp", "d2", "d2f", "g3"]
RAIL = {"nfet": "vss", "nlvt": "vss", "pfet": "vdd", "plvt": "vdd"}
PMOS = ("pfet", "plvt")
LOW_VT = ("nlvt", "plvt")

# GDS layers
DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
POLY, POLY_RES, RPM = (66, 20), (66, 13), (86, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (
    (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20))
CAPM = (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# Rules as drawn (um)
CONTACT = 0.29          # gate edge, licon, diff end
TAP_GAP = 0.45
TAP_WIDTH = 0.6
ISLAND_GAP = 1.0
ROW_GAP = 2.0
TAP_REACH = 26.0
PITCH = 0.9             # met2 tracks
TRACK = 0.4
TRUNK_PITCH = 1.2       # met3 trunks
TRUNK = 0.6
DROP = 0.32             # met1 drops
MIM_GAP = 1.0
MIM_INSET = 0.135       # frame met4 inside the dummy capm
STRIP = 1.2             # met4 strips over the capm, which Magic counts as met4 over met3


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, gdstk, cell):
        self.gdstk, self.cell = gdstk, cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(self.gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        tag = LABEL[layer]
        self.cell.add(self.gdstk.Label(text, (snap(x), snap(y)), layer=tag[0], texttype=tag[1]))

    def grid(self, layer, x0, y0, x1, y1, size, pitch):
        # cuts centred in a box, as many as fit at the pitch
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        sx = snap((x0 + x1) / 2 - (nx - 1) * pitch / 2)
        sy = snap((y0 + y1) / 2 - (ny - 1) * pitch / 2)
        for i in range(nx):
            for j in range(ny):
                self.square(layer, sx + i * pitch, sy + j * pitch, size)


# Rows of transistors

class Finger:
    def __init__(self, device, left, gate, right, width, length):
        self.device = device
        self.left, self.gate, self.right = left, gate, right
        self.width, self.length = width, length


def fingers_of(row):
    kinds = {DEVICES[name][0] for name in row if name != "dummy"}
    assert len(kinds) == 1, f"one kind of device per row: {row}"
    kind = kinds.pop()
    rail = RAIL[kind]
    specs = []
    for i, name in enumerate(row):
        if name == "dummy":
            neighbour = next(n for n in row[i + 1:] + row[:i][::-1] if n != "dummy")
            _, _, _, _, w, l, nf = DEVICES[neighbour]
            specs.append((name, rail, rail, rail, w / nf, l))
        else:
            _, drain, gate, source, w, l, nf = DEVICES[name]
            specs.append((name, drain, gate, source, w / nf, l))

    def chain(i, right):
        # fingers from i on that continue a diffusion whose last net is right
        count = 0
        while i < len(specs):
            _, drain, _, source, w, _ = specs[i]
            if w != specs[i - 1][4] or right not in (drain, source):
                break
            right = source if right == drain else drain
            count, i = count + 1, i + 1
        return count

    # share a diffusion whenever the facing nets agree; a new island faces the way that shares most
    fingers = []
    for i, (name, drain, gate, source, w, l) in enumerate(specs):
        previous = fingers[-1] if fingers else None
        if previous and previous.width == w and previous.right in (drain, source):
            left = previous.right
        else:
            left = drain if chain(i + 1, source) >= chain(i + 1, drain) else source
        right = source if left == drain else drain
        fingers.append(Finger(name, left, gate, right, w, l))
    return kind, fingers


def draw_row(d, fingers, kind, x0, y0):
    """Draw one row with its tap ring, diff bottom at y0; return the terminals."""
    sd, gates = [], []
    islands, columns = [], []

    # the ring alone keeps every diff within the latch-up reach only up to this width
    tall = max(f.width for f in fingers) > TAP_REACH
    x = x0
    for i, f in enumerate(fingers):
        joined = i > 0 and fingers[i - 1].right == f.left and fingers[i - 1].width == f.width
        if not joined:
            if i > 0:
                islands[-1][1] = x + CONTACT
                if tall:
                    columns.append(x + CONTACT + TAP_GAP)
                    x += CONTACT + 2 * TAP_GAP + TAP_WIDTH
                else:
                    x += CONTACT + ISLAND_GAP
            islands.append([x, None, f.width])
            sd.append((x + CONTACT / 2, f.left, f.width))
        gx = x + CONTACT
        d.rect(POLY, gx, y0 - 0.13, gx + f.length, y0 + f.width + 0.55)
        gates.append((gx + f.length / 2, f.gate, f.width))
        sd.append((gx + f.length + CONTACT / 2, f.right, f.width))
        x = gx + f.length
    islands[-1][1] = x + CONTACT
    x_end = x + CONTACT

    implant = PSDM if kind in PMOS else NSDM
    tap_implant = NSDM if kind in PMOS else PSDM
    for ix0, ix1, w in islands:
        d.rect(DIFF, ix0, y0, ix1, y0 + w)
        d.rect(implant, ix0 - 0.125, y0 - 0.125, ix1 + 0.125, y0 + w + 0.125)
        d.rect(NPC, ix0, y0 + w + 0.2, ix1, y0 + w + 0.57)

    # source and drain contacts
    for cx, net, w in sd:
        d.grid(LICON, cx - 0.085, y0 + 0.12, cx + 0.085, y0 + w - 0.12, 0.17, 0.34)
        d.rect(LI, cx - 0.085, y0 + 0.04, cx + 0.085, y0 + w - 0.04)
        d.grid(MCON, cx - 0.085, y0 + 0.12, cx + 0.085, y0 + w - 0.12, 0.17, 0.36)
        d.rect(M1, cx - DROP / 2, y0 + 0.06, cx + DROP / 2, y0 + w - 0.06)

    # gate contacts
    for cx, net, w in gates:
        yc = y0 + w + 0.385
        d.square(LICON, cx, yc, 0.17)
        d.rect(LI, cx - 0.165, yc - 0.085, cx + 0.165, yc + 0.085)
        d.square(MCON, cx, yc, 0.17)

    # tap ring
    top = max(w for _, _, w in islands)
    rx0, rx1 = x0 - TAP_GAP - TAP_WIDTH, x_end + TAP_GAP + TAP_WIDTH
    ry0, ry1 = y0 - TAP_GAP - TAP_WIDTH, y0 + top + 0.85 + TAP_WIDTH
    sides = [(rx0, ry0, rx1, ry0 + TAP_WIDTH), (rx0, ry1 - TAP_WIDTH, rx1, ry1),
             (rx0, ry0, rx0 + TAP_WIDTH, ry1), (rx1 - TAP_WIDTH, ry0, rx1, ry1)]
    sides += [(cx, ry0, cx + TAP_WIDTH, ry1) for cx in columns]
    for k, (sx0, sy0, sx1, sy1) in enumerate(sides):
        d.rect(TAP, sx0, sy0, sx1, sy1)
        d.rect(tap_implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        d.rect(LI, sx0 + 0.1, sy0 + 0.1, sx1 - 0.1, sy1 - 0.1)
        inset = TAP_WIDTH if k > 1 else 0.0
        d.grid(LICON, sx0 + 0.2, sy0 + inset + 0.2, sx1 - 0.2, sy1 - inset - 0.2, 0.17, 0.5)
    tap_x = rx0 + TAP_WIDTH / 2
    d.square(MCON, tap_x, ry0 + TAP_WIDTH / 2, 0.17)
    d.rect(M1, tap_x - DROP / 2, ry0 + TAP_WIDTH / 2 - 0.145, tap_x + DROP / 2, ry0 + TAP_WIDTH / 2 + 0.145)
    sd.insert(0, (tap_x, RAIL[kind], None))

    if kind in PMOS:
        d.rect(NWELL, rx0 - 0.18, ry0 - 0.18, rx1 + 0.18, ry1 + 0.18)
    if kind in LOW_VT:
        d.rect(LVTN, x0 - 0.18, y0 - 0.18, x_end + 0.18, y0 + top + 0.18)

    # met1 drops start at the contacts; the caller extends them to the tracks
    drops_down = [(cx, net, y0 + 0.06 if w else ry0 + TAP_WIDTH / 2 - 0.145) for cx, net, w in sd]
    drops_up = [(cx, net, y0 + w + 0.24) for cx, net, w in gates]
    return drops_down, drops_up, (rx0, ry0, rx1, ry1)


# Passive devices

def draw_resistor(d, x, y, w, length):
    """Vertical res_high_po, body from y to y + length; return its heads, stacked up to met4."""
    head = 2.08
    d.rect(POLY, x, y - head, x + w, y + length + head)
    d.rect(POLY_RES, x, y, x + w, y + length)
    d.rect(RPM, x - 0.2, y - head - 0.2, x + w + 0.2, y + length + head + 0.2)
    d.rect(NPC, x - 0.095, y - head - 0.095, x + w + 0.095, y + length + head + 0.095)
    d.rect(PSDM, x - 0.2, y - head - 0.2, x + w + 0.2, y + length + head + 0.2)
    slots = max(int((w - 0.33) / 0.36 + 0.5), 1)
    space = (w - 0.5 - slots * 0.19) / max(slots - 1, 1)
    heads = []
    for y_end, sign in ((y - head, 1), (y + length + head, -1)):
        for k in range(slots):
            sx = x + 0.25 + k * (0.19 + space)
            d.rect(LICON, sx, y_end + sign * 0.08, sx + 0.19, y_end + sign * 2.08)
        box = (x, min(y_end, y_end + sign * 2.16), x + w, max(y_end, y_end + sign * 2.16))
        x0, y0, x1, y1 = box
        for layer in (LI, M1, M2, M3, M4):
            d.rect(layer, *box)
        for layer, size, pitch in ((MCON, 0.17, 0.36), (VIA1, 0.15, 0.32), (VIA2, 0.2, 0.4), (VIA3, 0.2, 0.4)):
            d.grid(layer, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, size, pitch)
        heads.append(box)
    return heads


def strips(y0, height):
    """Rows of the met4 strips that reach a top plate."""
    count = max(1, round(height / 20.0))
    pitch = (height - 2.0 - STRIP) / max(count - 1, 1)
    first = y0 + 1.0 if count > 1 else y0 + (height - STRIP) / 2
    return [(first + k * pitch, first + k * pitch + STRIP) for k in range(count)]


def plate_vias(d, x, y0, y1, width):
    # one via3 row along the strip, on the capm only
    d.grid(VIA3, x + 0.5, y0 + 0.4, x + width - 0.5, y1 - 0.4, 0.2, 0.8)


def draw_mim(d, x, y, w, l):
    """Single MIM with its own met3 plate; return (top strip box, bottom tie box)."""
    d.rect(CAPM, x, y, x + w, y + l)
    for s0, s1 in strips(y, l):
        d.rect(M4, x + 0.3, s0, x + w - 0.3, s1)
        plate_vias(d, x, s0, s1, w)

    # bottom plate tie beside the capm, away from the top strip
    d.rect(M3, x - 0.2, y - 0.2, x + w + 5.0, y + l + 0.2)
    tie = (x + w + 1.8, y + 0.5, x + w + 4.6, y + 3.5)
    d.rect(M4, *tie)
    d.grid(VIA3, tie[0] + 0.1, tie[1] + 0.1, tie[2] - 0.1, tie[3] - 0.1, 0.2, 0.4)
    s0, s1 = strips(y, l)[-1]
    return (x + 0.3, s0, x + w - 0.3, s1), tie


def check_array():
    rows = len(ARRAY)
    for net in ("iin", "x2"):
        index = [r for r in range(rows) if ARRAY[r] == net]
        assert abs(sum(index) / len(index) - (rows - 1) / 2) < 1e-9, f"{net} rows are not common-centroid"
    assert 2 * ARRAY.count("iin") == ARRAY.count("x2"), "C1 and C2 are not 1:2"


def draw_array(d, x0, y0):
    """Unit array with a dummy ring; return the met5 bus of each net and the met3 plate."""
    check_array()
    pitch = UNIT + MIM_GAP
    rows, columns = len(ARRAY) + 2, ARRAY_COLUMNS + 2
    width, height = columns * pitch - MIM_GAP, rows * pitch - MIM_GAP
    margin = 4.0
    plate = (x0 - margin, y0 - margin, x0 + width + margin, y0 + height + margin)
    d.rect(M3, *plate)

    # dummy ring under one met4 frame, tied down to the plate in the margin
    fx0, fy0 = x0 + UNIT - MIM_INSET, y0 + UNIT - MIM_INSET
    fx1, fy1 = x0 + width - UNIT + MIM_INSET, y0 + height - UNIT + MIM_INSET
    ox0, oy0, ox1, oy1 = x0 - 2.5, y0 - 2.5, x0 + width + 2.5, y0 + height + 2.5
    for box in ((ox0, oy0, ox1, fy0), (ox0, fy1, ox1, oy1), (ox0, oy0, fx0, oy1), (fx1, oy0, ox1, oy1)):
        d.rect(M4, *box)
    for box in ((ox0, oy0, ox1, y0 - 1.0), (ox0, y0 + height + 1.0, ox1, oy1),
                (ox0, y0, x0 - 1.0, y0 + height), (x0 + width + 1.0, y0, ox1, y0 + height)):
        d.grid(VIA3, box[0] + 0.2, box[1] + 0.2, box[2] - 0.2, box[3] - 0.2, 0.2, 1.0)

    # met4 strips along each row, reached on met5 from the bus of its net at one end
    buses = {"iin": (x0 + 4.0, x0 + 8.0), "x2": (x0 + width - 8.0, x0 + width - 4.0)}
    nets = [None] + list(reversed(ARRAY)) + [None]
    for r in range(rows):
        uy = y0 + r * pitch
        end = 1 if nets[r] == "iin" else columns - 2
        for c in range(columns):
            ux = x0 + c * pitch
            d.rect(CAPM, ux, uy, ux + UNIT, uy + UNIT)
            for s0, s1 in strips(uy, UNIT):
                if nets[r] and c == end:
                    # Magic reads a via4 over a via3 on capm as a via4 alone, so they take separate halves.
                    near = ux if nets[r] == "iin" else ux + UNIT / 2
                    far = ux + UNIT / 2 if nets[r] == "iin" else ux
                    d.grid(VIA4, near + 0.6, s0, near + UNIT / 2 - 0.6, s1, 0.8, 1.6)
                    plate_vias(d, far, s0, s1, UNIT / 2)
                else:
                    plate_vias(d, ux, s0, s1, UNIT)
        if nets[r]:
            ex = x0 + end * pitch
            for s0, s1 in strips(uy, UNIT):
                d.rect(M4, x0 + pitch + 0.3, s0, x0 + width - pitch - 0.3, s1)
            bx0, bx1 = buses[nets[r]]
            d.rect(M5, min(bx0, ex), uy + 1.0, max(bx1, ex + UNIT), uy + UNIT - 1.0)
    return {net: (bx0, oy0, bx1) for net, (bx0, bx1) in buses.items()}, plate


# Whole core

def build(path_gds):
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("tutti_core")
    d = Drawing(gdstk, cell)

    bands = [[fingers_of(row) for row in band] for band in BANDS]
    for name, (*_, nf) in DEVICES.items():
        placed = sum(1 for band in bands for _, fingers in band for f in fingers if f.device == name)
        assert placed == nf, f"{name}: {placed} fingers placed, {nf} in the table"

    # nets that leave a channel get a trunk in the spine
    places = {}
    for i, band in enumerate(bands):
        for kind, fingers in band:
            for f in fingers:
                places.setdefault(f.left, set()).add(("sd", i))
                places.setdefault(f.right, set()).add(("sd", i))
                places.setdefault(f.gate, set()).add(("gate", i))
            places.setdefault(RAIL[kind], set()).add(("sd", i))
    for name, (plus, minus, _, _) in RESISTORS.items():
        places.setdefault(plus, set()).add(("passive", name))
    for name, (top, bottom, _, _) in CAPACITORS.items():
        places.setdefault(top, set()).add(("passive", name))
        places.setdefault(bottom, set()).add(("passive", name))
    for net in set(ARRAY) | {"vss"}:
        places.setdefault(net, set()).add(("array", 0))
    trunk_nets = [n for n in sorted(places) if len(places[n]) > 1 or n in PORTS]

    passive_width = max(max(w + 6.0 for _, _, w, _ in CAPACITORS.values()),
                        1.0 + sum(w + 4.0 for _, _, w, _ in RESISTORS.values()))
    spine_x = passive_width + 4.0
    trunk_x = {net: spine_x + (k + 0.5) * TRUNK_PITCH for k, net in enumerate(trunk_nets)}
    rows_x = spine_x + len(trunk_nets) * TRUNK_PITCH + 3.0
    trunk_y = {net: [] for net in trunk_nets}

    def track_run(net, y, xs):
        xs = sorted(xs)
        left = trunk_x[net] if net in trunk_x else xs[0]
        d.rect(M2, left - 0.3, y - TRACK / 2, xs[-1] + 0.3, y + TRACK / 2)
        if net in trunk_x:
            d.square(VIA2, trunk_x[net], y, 0.2)
            trunk_y[net].append(y)

    # bands from the top down, each between its gate channel and its source-drain channel
    y = 0.0
    for band in bands:
        gate_nets = sorted({f.gate for _, fingers in band for f in fingers})
        top = max(f.width for _, fingers in band for f in fingers)
        gate_tracks = {net: y - 1.0 - k * PITCH for k, net in enumerate(gate_nets)}
        y_row = y - 1.0 - len(gate_nets) * PITCH - 1.0 - TAP_WIDTH - 0.85 - top
        down, up, ring_bottom = [], [], y_row
        x = rows_x
        for kind, fingers in band:
            row_down, row_up, ring = draw_row(d, fingers, kind, x + TAP_GAP + TAP_WIDTH, y_row)
            down += row_down
            up += row_up
            ring_bottom = min(ring_bottom, ring[1])
            x = ring[2] + ROW_GAP
        sd_nets = sorted({net for _, net, _ in down})
        sd_tracks = {net: ring_bottom - 1.0 - k * PITCH for k, net in enumerate(sd_nets)}
        for cx, net, y_start in up:
            ty = gate_tracks[net]
            d.rect(M1, cx - DROP / 2, y_start, cx + DROP / 2, ty + 0.2)
            d.square(VIA1, cx, ty, 0.15)
        for cx, net, y_start in down:
            ty = sd_tracks[net]
            d.rect(M1, cx - DROP / 2, ty - 0.2, cx + DROP / 2, y_start + 0.3)
            d.square(VIA1, cx, ty, 0.15)
        for net, ty in gate_tracks.items():
            track_run(net, ty, [cx for cx, n, _ in up if n == net])
        for net, ty in sd_tracks.items():
            track_run(net, ty, [cx for cx, n, _ in down if n == net])
        y = min(sd_tracks.values()) - 1.5
    rows_bottom = y

    # passives left of the spine, each terminal on its own met4 run
    # resistors side by side and centred, so that no run crosses another head
    px = 2.0
    runs = []
    longest = max(length for _, _, _, length in RESISTORS.values())
    centre = -2.0 - 2.5 - longest / 2
    rx = px + 1.0
    for name, (plus, minus, w, length) in RESISTORS.items():
        heads = draw_resistor(d, rx, centre - length / 2, w, length)
        for net, box in zip((minus, plus), heads):
            assert all(box[3] + 1.0 < r[2] or box[1] > r[3] + 1.0 for r in runs), f"{name} heads line up"
            runs.append((net, box[0], box[1], box[3]))
        rx += w + 4.0
    py = centre - longest / 2 - 4.5
    for name, (top, bottom, w, l) in CAPACITORS.items():
        y_cap = py - 1.0 - l
        strip, tie = draw_mim(d, px, y_cap, w, l)
        runs.append((top, strip[2] - 2.0, strip[1], strip[3]))
        runs.append((bottom, tie[0], tie[1], tie[3]))
        py = y_cap - 4.0
    for net, rx, ry0, ry1 in runs:
        d.rect(M4, rx, ry0, trunk_x[net] + 0.5, ry1)
        d.grid(VIA3, trunk_x[net] - 0.2, ry0 + 0.1, trunk_x[net] + 0.2, ry1 - 0.1, 0.2, 0.4)
        trunk_y[net] += [ry0, ry1]

    # unit array below everything, fed on met5 from the trunks
    bottom = min(rows_bottom, py) - 14.0
    pitch = UNIT + MIM_GAP
    array_height = (len(ARRAY) + 2) * pitch - MIM_GAP
    array_x = 2.0
    array_y = bottom - 4.0 - array_height
    buses, plate = draw_array(d, array_x, array_y)
    feeds = {"iin": bottom + 9.0, "x2": bottom + 5.0}
    for net, fy in feeds.items():
        bx0, by0, bx1 = buses[net]
        tx = trunk_x[net]
        d.rect(M5, min(bx0, tx - 1.0), fy - 1.0, max(bx1, tx + 1.0), fy + 1.0)
        d.rect(M5, bx0, by0, bx1, fy + 1.0)
        d.rect(M4, tx - 1.0, fy - 1.0, tx + 1.0, fy + 1.0)
        d.grid(VIA3, tx - 0.1, fy - 0.9, tx + 0.1, fy + 0.9, 0.2, 0.4)
        d.grid(VIA4, tx - 0.6, fy - 0.6, tx + 0.6, fy + 0.6, 0.8, 1.6)
        trunk_y[net] += [fy - 1.0, fy + 1.0]
    trunk_y["vss"].append(plate[3] - 1.0)

    # trunks with the port labels at their top ends
    for net, ys in trunk_y.items():
        tx = trunk_x[net]
        d.rect(M3, tx - TRUNK / 2, min(ys) - 0.3, tx + TRUNK / 2, max(ys) + 0.3)
        if net in PORTS:
            d.label(M3, tx, max(ys), net)

    Path(path_gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path_gds)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"tutti_core {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def render(path_gds, path_png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path_gds, 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path_png, 720, 720)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/tutti_core.gds")
    parser.add_argument("--png")
    args = parser.parse_args(argv)
    if args.png:
        render(args.out, args.png)
    else:
        build(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

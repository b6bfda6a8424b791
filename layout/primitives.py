# SKY130 drawing primitives for the hand-placed analog cells

import math

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)

# finger geometry
CONTACT = 0.17
GATE_GAP = 0.14
END_ENCLOSURE = 0.08
STUB = 0.29

# tracks on met2, spines on met3
TRACK = 0.3
TRACK_PITCH = 0.44
SPINE = 0.34
SPINE_PITCH = 0.7

# MIM
PLATE_MARGIN = 0.5
TOP_INSET = 0.1
VIA3_MARGIN = 0.3
VIA3_PITCH = 1.6


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(MET1, x, y, 0.32)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)

    def stack_m4_to_m2(self, x, y):
        self.via3(x, y)
        self.square(MET3, x, y, 0.5)
        self.via2(x, y)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=5))
        self.square((layer[0], 16), x, y, 0.2)


def contacts(start, stop, pitch):
    """Centres of contacts of CONTACT size spread evenly over [start, stop]."""
    count = max(1, int(math.floor((stop - start - CONTACT) / pitch + 1e-6)) + 1)
    span = (count - 1) * pitch
    first = (start + stop) / 2 - span / 2
    return [snap(first + index * pitch) for index in range(count)]


class Segment:
    """One diffusion strip of fingers: strips[i] are the source/drain nets,
    gates[i] the net of the finger between strips[i] and strips[i + 1]."""

    def __init__(self, strips, gates, length, width, lvt=False):
        assert len(strips) == len(gates) + 1
        self.strips = strips
        self.gates = gates
        self.length = length
        self.width = width
        self.lvt = lvt
        self.pitch = length + CONTACT + 2 * GATE_GAP
        self.span = len(gates) * self.pitch + CONTACT + 2 * END_ENCLOSURE

    def draw(self, canvas, x, y):
        """Draw with the diffusion's lower left corner at (x, y). Returns the
        up stubs (strip centre, net) and the down stubs (gate centre, net)."""
        half = CONTACT / 2
        first = x + END_ENCLOSURE + half
        top = y + self.width
        canvas.rect(DIFF, x, y, x + self.span, top)
        up, down = [], []

        for index, net in enumerate(self.strips):
            cx = first + index * self.pitch
            licons = contacts(y + END_ENCLOSURE, top - END_ENCLOSURE, 0.34)
            for cy in licons:
                canvas.square(LICON, cx, cy, CONTACT)
            li_bottom = licons[0] - half - 0.08
            li_top = max(licons[-1] + half + 0.08, top)
            canvas.rect(LI, cx - half, li_bottom, cx + half, li_top)
            mcons = contacts(li_bottom, li_top, 0.38)
            for cy in mcons:
                canvas.square(MCON, cx, cy, CONTACT)
            canvas.rect(MET1, cx - STUB / 2, mcons[0] - half - 0.06, cx + STUB / 2, li_top)
            up.append((cx, net, li_top))

        for index, net in enumerate(self.gates):
            gx = first + (index + 0.5) * self.pitch
            canvas.rect(POLY, gx - self.length / 2, y - 0.565, gx + self.length / 2, top + 0.2)
            cy = y - 0.4
            canvas.square(LICON, gx, cy, CONTACT)
            canvas.rect(LI, gx - half, y - 0.58, gx + half, y - 0.235)
            canvas.square(MCON, gx, cy, CONTACT)
            canvas.rect(MET1, gx - STUB / 2, y - 0.545, gx + STUB / 2, y - 0.255)
            down.append((gx, net, y - 0.545))

        gates = [first + (index + 0.5) * self.pitch for index in range(len(self.gates))]
        canvas.rect(NPC, gates[0] - half - 0.1, y - 0.585, gates[-1] + half + 0.1, y - 0.215)
        if self.lvt:
            canvas.rect(LVTN, x - 0.3, y - 0.3, x + self.span + 0.3, top + 0.3)
        return up, down


def mim(canvas, x, y, size):
    """MIM with its met3 bottom plate's lower left corner at (x, y). Returns
    the bottom plate and top plate (met4) extents."""
    plate = size + 2 * PLATE_MARGIN
    canvas.rect(MET3, x, y, x + plate, y + plate)
    cx0, cy0 = x + PLATE_MARGIN, y + PLATE_MARGIN
    canvas.rect(CAPM, cx0, cy0, cx0 + size, cy0 + size)
    canvas.rect(MET4, cx0 + TOP_INSET, cy0 + TOP_INSET, cx0 + size - TOP_INSET, cy0 + size - TOP_INSET)
    inner = size - 2 * VIA3_MARGIN
    count = max(1, int(inner // VIA3_PITCH) + 1)
    step = (inner - 0.2) / max(1, count - 1)
    for row in range(count):
        for column in range(count):
            canvas.square(VIA3, cx0 + VIA3_MARGIN + 0.1 + column * step, cy0 + VIA3_MARGIN + 0.1 + row * step, 0.2)
    return (x, y, x + plate, y + plate), (cx0 + TOP_INSET, cy0 + TOP_INSET, cx0 + size - TOP_INSET, cy0 + size - TOP_INSET)

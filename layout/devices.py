import os

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
_top = None


def begin(name):
    """Begins the block's one top cell; every helper below draws into it."""
    global _top
    _top = layout.create_cell(name)
    return _top


def write():
    """Moves the cell's corner to the origin and writes build/gds/NAME.gds."""
    outline = _top.dbbox()
    _top.transform(db.DTrans(-outline.left, -outline.bottom))
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", _top.name + ".gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return path


# LAYERS
# numbers and purposes from the kit's KLayout layer properties
NWELL = layout.layer(64, 20)
DIFF = layout.layer(65, 20)
TAP = layout.layer(65, 44)
POLY = layout.layer(66, 20)
LICON = layout.layer(66, 44)
NPC = layout.layer(95, 20)
NSDM = layout.layer(93, 44)
PSDM = layout.layer(94, 20)
LI = layout.layer(67, 20)
MCON = layout.layer(67, 44)
MET1 = layout.layer(68, 20)
VIA = layout.layer(68, 44)
MET2 = layout.layer(69, 20)
VIA2 = layout.layer(69, 44)
MET3 = layout.layer(70, 20)
LABEL = {MET1: layout.layer(68, 5), MET2: layout.layer(69, 5), MET3: layout.layer(70, 5)}
PIN = {MET1: layout.layer(68, 16), MET2: layout.layer(69, 16), MET3: layout.layer(70, 16)}

# RULES
GRID = 0.005
CUT = 0.17                 # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
STRIP = 0.29               # source or drain: licon with 0.06 to gate and to edge
ENDCAP = 0.13
CONTACT_GAP = {"n": 0.19, "p": 0.235}   # poly licon to ndiff, to pdiff past its implant
DIFF_GAP = 0.27
IMPLANT = 0.125
WELL = 0.18
STRAP = 0.26               # met1 over mcon and via
TAP_WIDTH = 0.29
TRUNK = 0.33               # met3 over via2


def snap(value):
    return round(value / GRID) * GRID


def draw(layer, x1, y1=None, x2=None, y2=None):
    if y1 is None:
        x1, y1, x2, y2 = x1.left, x1.bottom, x1.right, x1.top
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    _top.shapes(layer).insert(box)
    return box


def transistor(kind, width, length, x, y, fingers=1, orient=db.DTrans.R0, contact=True):
    """One MOS drawn with its gates upright and contacted above; returns the li over
    each source and drain strip (source first) and the li pad on each gate contact."""
    place = db.DTrans(orient, db.DVector(x, y))

    def local(layer, x1, y1, x2, y2):
        return draw(layer, db.DBox(x1, y1, x2, y2).transformed(place))

    extent = fingers * length + (fingers + 1) * STRIP
    local(DIFF, 0, 0, extent, width)
    local(PSDM if kind == "p" else NSDM, -IMPLANT, -IMPLANT, extent + IMPLANT, width + IMPLANT)

    # source and drain contacts
    count = max(1, int((width - 0.12 + CUT) / LICON_PITCH + 1e-6))
    first = snap((width - count * LICON_PITCH + CUT) / 2)
    last = first + (count - 1) * LICON_PITCH
    strips = []
    for index in range(fingers + 1):
        left = index * (STRIP + length) + 0.06
        for step in range(count):
            local(LICON, left, first + step * LICON_PITCH, left + CUT, first + step * LICON_PITCH + CUT)
        strips.append(local(LI, left, first - 0.08, left + CUT, last + CUT + 0.08))

    # gates
    pads = []
    for index in range(fingers):
        left = STRIP + index * (STRIP + length)
        middle = left + length / 2
        if not contact:
            local(POLY, left, -ENDCAP, left + length, width + ENDCAP)
            continue
        bottom = width + CONTACT_GAP[kind]
        local(POLY, left, -ENDCAP, left + length, bottom + CUT + 0.05)
        if length < 0.33:
            local(POLY, middle - 0.165, bottom - 0.05, middle + 0.165, bottom + CUT + 0.05)
        local(LICON, middle - 0.085, bottom, middle + 0.085, bottom + CUT)
        local(NPC, middle - 0.185, bottom - 0.1, middle + 0.185, bottom + CUT + 0.1)
        pads.append(local(LI, middle - 0.165, bottom, middle + 0.165, bottom + 0.21))
    return strips, pads


def strap(box, low=None, high=None, near=None):
    """mcons along an li strip under met1; near keeps the two mcons closest to a via
    there, low and high stretch the met1"""
    upright = box.height() >= box.width()
    span = box.height() if upright else box.width()
    count = max(1, int((span + 0.19) / MCON_PITCH + 1e-6))
    start = snap((box.bottom if upright else box.left) + (span - count * MCON_PITCH + 0.19) / 2)
    spots = [start + step * MCON_PITCH for step in range(count)]
    if near is not None:
        spots = sorted(spots, key=lambda spot: abs(spot + CUT / 2 - near))[:2]
        low = near - 0.16 if low is None else min(low, near - 0.16)
        high = near + 0.16 if high is None else max(high, near + 0.16)
    middle = box.center()
    for spot in spots:
        if upright:
            draw(MCON, middle.x - 0.085, spot, middle.x + 0.085, spot + CUT)
        else:
            draw(MCON, spot, middle.y - 0.085, spot + CUT, middle.y + 0.085)
    start, stop = min(spots) - 0.06, max(spots) + CUT + 0.06
    if stop - start < 0.33:
        start, stop = (start + stop) / 2 - 0.165, (start + stop) / 2 + 0.165
    start = start if low is None else min(start, low)
    stop = stop if high is None else max(stop, high)
    if upright:
        return draw(MET1, middle.x - STRAP / 2, start, middle.x + STRAP / 2, stop)
    return draw(MET1, start, middle.y - STRAP / 2, stop, middle.y + STRAP / 2)


def mcon(box):
    middle = box.center()
    draw(MCON, middle.x - 0.085, middle.y - 0.085, middle.x + 0.085, middle.y + 0.085)
    return draw(MET1, middle.x - 0.13, middle.y - 0.145, middle.x + 0.13, middle.y + 0.145)


def via(x, y):
    draw(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    draw(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    draw(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    draw(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    draw(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    draw(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def horizontal(layer, x1, x2, y, width=0.26):
    return draw(layer, x1, y - width / 2, x2, y + width / 2)


def vertical(layer, x, y1, y2, width=0.26):
    return draw(layer, x - width / 2, y1, x + width / 2, y2)


def tap(kind, x1, y1, x2, y2, metal=True, inset=0.12, overlap=0.0, short=False):
    """tap stripe with licons down its middle and li end to end, optionally mcons and
    met1; overlap runs li and met1 on into the stripes it abuts, short stops the met1's
    far end at the last mcon"""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    draw(TAP, x1, y1, x2, y2)
    draw(NSDM if kind == "n" else PSDM, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    upright = y2 - y1 > x2 - x1
    start, stop = (y1, y2) if upright else (x1, x2)
    middle = (x1 + x2) / 2 if upright else (y1 + y2) / 2
    span = stop - start - 2 * inset
    count = int((span + CUT) / LICON_PITCH + 1e-6)
    first = snap(start + inset + (span - count * LICON_PITCH + CUT) / 2)
    last = first + (count - 1) * LICON_PITCH + CUT
    for step in range(count):
        spot = first + step * LICON_PITCH
        if upright:
            draw(LICON, middle - 0.085, spot, middle + 0.085, spot + CUT)
        else:
            draw(LICON, spot, middle - 0.085, spot + CUT, middle + 0.085)
    if upright:
        draw(LI, middle - 0.085, start - overlap, middle + 0.085, stop + overlap)
        contacts = db.DBox(middle - 0.085, first - 0.08, middle + 0.085, last + 0.08)
    else:
        draw(LI, start - overlap, middle - 0.085, stop + overlap, middle + 0.085)
        contacts = db.DBox(first - 0.08, middle - 0.085, last + 0.08, middle + 0.085)
    if metal:
        strap(contacts, start - overlap, None if short else stop + overlap)


def tie(strips, pads, reach=None):
    """li joining a dummy's gate, source and drain, on sideways to reach a tap"""
    pad = pads[0]
    for box in strips:
        draw(LI, box.left, min(box.bottom, pad.bottom), box.right, max(box.top, pad.top))
    boxes = list(strips) + list(pads)
    left = min(box.left for box in boxes)
    right = max(box.right for box in boxes)
    if reach is not None:
        left, right = min(left, reach), max(right, reach)
    draw(LI, left, pad.bottom, right, pad.top)


def label(layer, name, box):
    draw(PIN[layer], box)
    _top.shapes(LABEL[layer]).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))

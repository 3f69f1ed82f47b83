import klayout.db as db

from devices import *  # noqa: F403 (layers, rules and device functions)

begin("kbq_outbuf")

# FLOOR PLAN
# follower and cascode at the left edge, over the out strip; the sink array to their
# right, ringed by substrate taps with a stripe between the drivers and the array
ARRAY_X = 13.875           # centre of the sink array
EDGE = ARRAY_X + 8.975     # right edge
INNER = 4.9                # left edge of the stripe between drivers and array
W_Y = 5.275                # out strip between the sink rows
DRIVER_X, DRIVER_Y = 0.6, 5.65
TOP_TAP = DRIVER_Y + 4.795
TOP = TOP_TAP + 0.145

# SUBSTRATE TAPS
# met1 on the bottom stripe and the outer sides; li alone on the top and inner stripes,
# which the vdd rail and the out strip cross
tap("p", 0, 0, EDGE, TAP_WIDTH)
tap("p", 0, TOP_TAP - 0.145, EDGE, TOP, metal=False)
for left, metal in ((0, True), (INNER, False), (EDGE - TAP_WIDTH, True)):
    tap("p", left, TAP_WIDTH, left + TAP_WIDTH, TOP_TAP - 0.145, inset=0.22, overlap=TAP_WIDTH / 2,
        metal=metal, short=True)

# FOLLOWER AND CASCODE
# two fingers each, gates upright and contacted above as in VDBA1's follower; the
# follower's sources drop in met1 to the out strip, the cascode's drains rise to the
# vdd rail, and the drain node is one short met2 link between the middle strips
MIDDLE_Y = DRIVER_Y + 2
cascode_x = DRIVER_X + 1.87 + DIFF_GAP
follower, follower_pads = transistor("n", 4, 0.5, DRIVER_X, DRIVER_Y, fingers=2)
cascode, cascode_pads = transistor("n", 4, 0.5, cascode_x, DRIVER_Y, fingers=2)
draw(NSDM, DRIVER_X - IMPLANT, DRIVER_Y - IMPLANT, cascode_x + 1.87 + IMPLANT, DRIVER_Y + 4 + IMPLANT)

for box in (follower[0], follower[2]):
    strap(box, low=W_Y)
for box in (cascode[0], cascode[2]):
    strap(box, high=TOP_TAP + 0.13)
for box in (follower[1], cascode[1]):
    strap(box, near=MIDDLE_Y)
    via(box.center().x, MIDDLE_Y)
horizontal(MET2, follower[1].center().x, cascode[1].center().x, MIDDLE_Y)

gate_pins = []
for pads in (follower_pads, cascode_pads):
    bar = draw(LI, pads[0].left, pads[0].bottom, pads[1].right, pads[0].top)
    x = bar.center().x
    mcon(db.DBox(x - 0.085, bar.bottom, x + 0.085, bar.top))
    via(x, bar.center().y)
    gate_pins.append(vertical(MET2, x, bar.center().y, TOP))
VDD_RAIL = horizontal(MET1, cascode[0].center().x - 0.13, cascode[2].center().x + 0.13, TOP_TAP)

# SINK
# fifteen w=1 l=4 units stood upright in two rows of eight and seven, each row on one
# poly strip contacted in every gap and ended by a dummy at each side; sources face
# the taps, drains face each other under the out strip
TURNS = {("down", "left"): db.DTrans.R90, ("down", "right"): db.DTrans.M45,
         ("up", "left"): db.DTrans.M135, ("up", "right"): db.DTrans.R270}
RINGS = {"left": INNER + TAP_WIDTH / 2, "right": EDGE - TAP_WIDTH / 2}
bars = []
for top_y, count, facing in ((9.99, 8, "up"), (5.14, 7, "down")):
    bottom_y = top_y - 4.58
    first = ARRAY_X - (count + 2) * 1.55 / 2 + 0.275
    gate_y = bottom_y + 2.29
    for position in range(count + 2):
        left = first + position * 1.55
        end = position in (0, count + 1)
        side = "left" if position == 0 else "right"
        (source, drain), pads = transistor("n", 1, 4, left + 1 if side == "left" else left,
                                           top_y if facing == "up" else bottom_y,
                                           orient=TURNS[(facing, side)], contact=end)
        outer = TOP_TAP if facing == "up" else TAP_WIDTH / 2
        draw(LI, source.left, min(source.bottom, outer), source.right, max(source.top, outer))
        if end:
            ring = RINGS[side]
            for box in (drain, pads[0]):
                draw(LI, min(box.left, ring), box.bottom, max(box.right, ring), box.top)
            continue
        strap(drain)
        if position < count:
            spot = left + 1.275
            draw(LICON, spot - 0.085, gate_y - 0.085, spot + 0.085, gate_y + 0.085)
            draw(NPC, spot - 0.185, gate_y - 0.185, spot + 0.185, gate_y + 0.185)
    draw(POLY, first + 1.42, bottom_y + 0.29, first + count * 1.55 + 1.13, bottom_y + 4.29)
    bars.append(draw(LI, first + 2.66, gate_y - 0.085, spot + 0.165, gate_y + 0.085))
draw(NSDM, ARRAY_X - 7.475 - IMPLANT, 0.56 - IMPLANT, ARRAY_X + 7.475 + IMPLANT, 9.99 + IMPLANT)

# both gate bars reach back to the first contact of the upper row, and nbias leaves
# through the bottom edge
nbias = bars[0].left + 0.165
for bar in bars:
    draw(LI, nbias - 0.165, bar.bottom, bar.right, bar.top)
    mcon(db.DBox(nbias - 0.085, bar.bottom, nbias + 0.085, bar.top))
    via(nbias, bar.center().y)
NBIAS_PIN = vertical(MET2, nbias, 0, bars[0].center().y)

# OUT
# one met1 strip from the follower's sources over the sink drains, out in met2 at the
# right edge
draw(MET1, follower[0].center().x - 0.13, W_Y - 0.41, ARRAY_X + 7.82, W_Y + 0.41)
via(ARRAY_X + 7.69, W_Y)
OUT_PIN = horizontal(MET2, ARRAY_X + 7.69, EDGE, W_Y)

# PORTS
label(MET1, "vdd", VDD_RAIL)
label(MET1, "vss", db.DBox(EDGE / 2 - 1, 0.015, EDGE / 2 + 1, 0.275))
for name, pin in zip(("in", "cascode"), gate_pins):
    label(MET2, name, db.DBox(pin.left, TOP - 0.3, pin.right, TOP))
label(MET2, "out", db.DBox(EDGE - 0.3, OUT_PIN.bottom, EDGE, OUT_PIN.top))
label(MET2, "nbias", db.DBox(NBIAS_PIN.left, 0, NBIAS_PIN.right, 0.3))

write()

import klayout.db as db

from devices import *  # noqa: F403 (layers, rules and device helpers)

begin("kbq_vdba1")
TRACK = 0.48               # met2 pitch over a quad row

# INPUT QUAD
# Sixteen w=2.5 l=1 units in three staggered rows of one n-well, every unit drawn the
# same way round (source left, drain right, gate contact up). The outer rows hold six
# units and the middle row four around a centre dummy, so that each group sums to the
# centre in x and in y; the input groups, whose drains are the control nodes, sit
# next to the centre.
#
#   row 2   D B E C A B E D
#   row 1     D E A D C B D
#   row 0   D B E C A B E D
#
#   A input1  gate n  drain control1      B output1  gate p  drain mirror
#   C input2  gate p  drain control2      E output2  gate n  drain z
#   D dummy   gate, source and drain at vdd
#
# Each row has a short met2 track per source or drain net into a met3 trunk over the
# middle. Track and trunk order keep control1 from control2 and from mirror, whose
# coupling costs the most phase.
QUAD = ["DBECABED", "DEADCBD", "DBECABED"]
GROUPS = {"A": ("n", "common1", "control1"), "B": ("p", "common1", "mirror"),
          "C": ("p", "common2", "control2"), "E": ("n", "common2", "z")}
QUAD_PITCH, ROW_PITCH = 1.85, 3.8
QUAD_EDGE = 7.535          # inner edge of the tap stripes beside the quad
TRACKS = ["control2", "mirror", "common1", "common2", "z", "control1"]
TRUNKS = {"control2": -3.0, "mirror": -1.8, "common2": -0.6, "common1": 0.6, "z": 1.8, "control1": 3.0}
RAILS = {"p": 3.18, "n": 3.58}
CONNECTORS = {"p": -8.5, "n": 8.5}
QUAD_Y = 1.92              # above the well at vdd, its spacing and a substrate stripe
TOP = QUAD_Y + 11.97


def track(level, net):
    return QUAD_Y + level * ROW_PITCH + (RAILS[net] if net in RAILS else 0.25 + TRACK * TRACKS.index(net))


reach = {}
for level, pattern in enumerate(QUAD):
    base = QUAD_Y + level * ROW_PITCH
    for column, group in enumerate(pattern):
        centre = (column - (len(pattern) - 1) / 2) * QUAD_PITCH
        strips, pads = transistor("p", 2.5, 1, centre - 0.79, base)
        if group == "D" and column in (0, len(pattern) - 1):
            tie(strips, pads, reach=(QUAD_EDGE + 0.2) * (1 if centre > 0 else -1))
            continue
        if group == "D":
            # the centre dummy reaches the left stripe through the gap above its row
            tie(strips, pads)
            draw(LI, pads[0].left, pads[0].top, pads[0].right, base + 3.285)
            draw(LI, -QUAD_EDGE - 0.2, base + 3.115, pads[0].right, base + 3.285)
            continue
        gate, source, drain = GROUPS[group]
        for box, net in zip(strips, (source, drain)):
            strap(box, near=track(level, net))
            via(box.center().x, track(level, net))
            reach.setdefault((level, net), [TRUNKS[net]]).append(box.center().x)
        mcon(pads[0])
        vertical(MET1, centre, pads[0].center().y, track(level, gate))
        via(centre, track(level, gate))
        reach.setdefault((level, gate), [CONNECTORS[gate]]).append(centre)
draw(PSDM, -QUAD_EDGE + 0.145, QUAD_Y - IMPLANT, QUAD_EDGE - 0.145, QUAD_Y + 2 * ROW_PITCH + 2.5 + IMPLANT)

# tracks and gate rails
for (level, net), xs in reach.items():
    y = track(level, net)
    horizontal(MET2, min(xs) - 0.16, max(xs) + 0.16, y, width=0.14)
    if net in TRUNKS:
        via2(TRUNKS[net], y)
    else:
        via(CONNECTORS[net], y)
for net in ("p", "n"):
    vertical(MET1, CONNECTORS[net], track(0, net), track(2, net))
P_PIN = vertical(MET2, CONNECTORS["p"], track(2, "p"), TOP)
N_PIN = vertical(MET2, CONNECTORS["n"], track(2, "n"), TOP)

# N-WELLS
# The quad sits alone in the quiet well, filtered from vdd in the bias and carrying no DC
# current, with li taps all round and met1 on its side stripes. The flipped devices, supply
# switches and enable pfet sit in a well at vdd below it, whose top stripe lies under the
# vdd rail. A substrate ring at vss runs between the two wells and round the quiet one.
UNDER_QUAD = -0.415        # tap centres
WELL_BOTTOM = -3.635
QUIET_BOTTOM = QUAD_Y + UNDER_QUAD
WELL_SIDE = QUAD_EDGE + TAP_WIDTH + WELL
draw(NWELL, -WELL_SIDE, QUIET_BOTTOM - 0.145 - WELL, WELL_SIDE, TOP)
tap("n", -QUAD_EDGE - TAP_WIDTH, TOP - 0.47, QUAD_EDGE + TAP_WIDTH, TOP - 0.18, metal=False)
tap("n", -QUAD_EDGE - TAP_WIDTH, QUIET_BOTTOM - 0.145, QUAD_EDGE + TAP_WIDTH, QUIET_BOTTOM + 0.145, metal=False)
draw(NWELL, -WELL_SIDE, WELL_BOTTOM - 0.145 - WELL, WELL_SIDE, UNDER_QUAD + 0.145 + WELL)
tap("n", -QUAD_EDGE - TAP_WIDTH, UNDER_QUAD - 0.145, QUAD_EDGE + TAP_WIDTH, UNDER_QUAD + 0.145)
tap("n", -QUAD_EDGE - TAP_WIDTH, WELL_BOTTOM - 0.145, QUAD_EDGE + TAP_WIDTH, WELL_BOTTOM + 0.145, metal=False)
for side in (-1, 1):
    tap("n", side * QUAD_EDGE, QUIET_BOTTOM + 0.145, side * (QUAD_EDGE + TAP_WIDTH), TOP - 0.47,
        inset=0.22, overlap=TAP_WIDTH / 2, short=True)
    tap("n", side * QUAD_EDGE, WELL_BOTTOM + 0.145, side * (QUAD_EDGE + TAP_WIDTH), UNDER_QUAD - 0.145,
        inset=0.22, overlap=TAP_WIDTH / 2)

# FLIPPED DEVICES AND SUPPLY SWITCHES
# supply gate down on enb, flipped gate up to its control trunk, drain under its
# common trunk
COMMON_Y = -1.85
ENB_Y = -3.19              # supply gate pads
enb_ends = []
for side, common, control in ((-1, "common2", "control2"), (1, "common1", "control1")):
    inner = abs(TRUNKS[common]) - 0.145
    supply, pads = transistor("p", 2, 0.5, side * (inner + 2.93), -0.85,
                              orient=db.DTrans.M0 if side < 0 else db.DTrans.R180)
    flipped, gates = transistor("p", 1, 1, side * (inner + 1.58), -2.35,
                                orient=db.DTrans.R0 if side < 0 else db.DTrans.M90)
    draw(PSDM, side * (inner + 2.93 + IMPLANT), -2.85 - IMPLANT, side * (inner - IMPLANT), -0.85 + IMPLANT)
    strap(supply[0], high=UNDER_QUAD)
    link = (supply[1], flipped[0])
    draw(LI, min(box.left for box in link), -2.2, max(box.right for box in link), -1.5)

    strap(flipped[1])
    via(TRUNKS[common], COMMON_Y)
    via2(TRUNKS[common], COMMON_Y)

    gate = gates[0].center()
    mcon(gates[0])
    horizontal(MET1, gate.x, gate.x + side * 0.39, gate.y, width=0.32)
    via(gate.x + side * 0.39, gate.y)
    horizontal(MET2, gate.x + side * 0.39, TRUNKS[control], gate.y)
    via2(TRUNKS[control], gate.y)

    mcon(pads[0])
    via(pads[0].center().x, ENB_Y)
    enb_ends.append(pads[0].center().x)

# ENABLE
# pfet under the quad, nfet beside the mirror; en in met1, enb in met2
enable_p, pad_p = transistor("p", 0.42, 0.15, -7.0, -2.43, orient=db.DTrans.M0)
enable_n, pad_n = transistor("n", 0.42, 0.15, -7.0, -8.56)
strap(enable_p[0], high=UNDER_QUAD)
draw(LI, -8.915, enable_n[0].bottom, enable_n[0].right, enable_n[0].top)
en = pad_p[0].center().x
mcon(pad_p[0])
mcon(pad_n[0])
vertical(MET1, en, pad_n[0].center().y, pad_p[0].center().y)
horizontal(MET1, en - 0.565, en, -5.6)
via(en - 0.465, -5.6)
EN_PIN = horizontal(MET2, -8.975, en - 0.465, -5.6)
enb = enable_p[1].center().x
for box in (enable_p[1], enable_n[1]):
    strap(box)
    via(enb, box.center().y)
vertical(MET2, enb, enable_n[1].center().y, enable_p[1].center().y)
horizontal(MET2, enb, max(enb_ends), ENB_Y)

# SUBSTRATE TAPS
# ring, with stripes between the bias, mirror and sink rows
EDGE = 8.975
PSIDE = EDGE - TAP_WIDTH
STRIPE_1, STRIPE_2 = -7.395, -12.6
BOTTOM_TAP = -22.86
BETWEEN_WELLS = (UNDER_QUAD + QUIET_BOTTOM) / 2
tap("p", -EDGE, TOP + 0.13, EDGE, TOP + 0.42, metal=False)
tap("p", -PSIDE, BETWEEN_WELLS - 0.145, PSIDE, BETWEEN_WELLS + 0.145, metal=False, overlap=TAP_WIDTH / 2)
tap("p", -EDGE, -4.38, EDGE, -4.09, metal=False)
tap("p", -EDGE, BOTTOM_TAP - 0.145, EDGE, BOTTOM_TAP + 0.145)
for side in (-1, 1):
    tap("p", side * PSIDE, BOTTOM_TAP + 0.145, side * EDGE, -4.38, inset=0.22, overlap=TAP_WIDTH / 2)
    # li only beside the quad, where the gate connectors run in met1
    tap("p", side * PSIDE, -4.09, side * EDGE, TOP + 0.13, metal=False, inset=0.22, overlap=TAP_WIDTH / 2)
for y in (STRIPE_1, STRIPE_2):
    tap("p", -PSIDE, y - 0.145, PSIDE, y + 0.145, metal=False, overlap=TAP_WIDTH / 2)

# BIAS
# D diode sink2 sink1 diode D, w=2 l=2, mirrored about the centre; sources drop in li
# to the stripe, diode drains rise to the gate bar, sink drains go to the trunks
CONTROL_Y = -4.235
gates, diodes = [], []
for column, name in enumerate(["dummy", "diode", "sink2", "sink1", "diode", "dummy"]):
    left = -8.415 + column * 2.85
    mirrored = column < 3
    (source, drain), pads = transistor("n", 2, 2, left + 2.58 if mirrored else left, -6.98,
                                       orient=db.DTrans.M90 if mirrored else db.DTrans.R0)
    if name == "dummy":
        tie((source, drain), pads)
        draw(LI, pads[0].left, pads[0].top, pads[0].right, CONTROL_Y)
        continue
    gates.append(pads[0])
    draw(LI, source.left, STRIPE_1, source.right, source.top)
    if name == "diode":
        draw(LI, drain.left, drain.bottom, drain.right, pads[0].top)
        diodes.append(drain)
        continue
    trunk = TRUNKS["control" + name[-1]]
    strap(drain, high=CONTROL_Y + 0.16)
    via(drain.center().x, CONTROL_Y)
    horizontal(MET2, drain.center().x, trunk, CONTROL_Y)
    via2(trunk, CONTROL_Y)
draw(LI, diodes[0].left, gates[0].bottom, diodes[-1].right, gates[0].top)
draw(NSDM, -8.415 - IMPLANT, -6.98 - IMPLANT, 8.415 + IMPLANT, -4.98 + IMPLANT)
ib = gates[-1].center()
mcon(gates[-1])
via(ib.x, ib.y)
IB_PIN = horizontal(MET2, ib.x, EDGE, ib.y)

# OUTPUT MIRROR AND FOLLOWER
# D lower_in upper_in upper_out lower_out D, then the follower; tops aligned so the
# gates share one li bar, upper sources meet lower drains in li bars underneath
MIRROR_TOP = -8.14
UNDER_MIRROR = (-12.345, -12.175)
Z_Y = -6.85
x = -5.715
units = {}
for name, width, length, fingers in (("dummy_left", 1, 1, 1), ("input_lower", 1, 1, 1),
                                     ("input_upper", 4, 0.5, 2), ("output_upper", 4, 0.5, 2),
                                     ("output_lower", 1, 1, 1), ("dummy_right", 1, 1, 1),
                                     ("follower", 4, 0.5, 2)):
    extent = fingers * length + (fingers + 1) * STRIP
    turned = name == "output_lower"
    units[name] = transistor("n", width, length, x + extent if turned else x, MIRROR_TOP - width,
                             fingers=fingers, orient=db.DTrans.M90 if turned else db.DTrans.R0)
    x += extent + DIFF_GAP
draw(NSDM, -7.0 - IMPLANT, MIRROR_TOP - 4 - IMPLANT, x - DIFF_GAP + IMPLANT, MIRROR_TOP + IMPLANT)

for name in ("dummy_left", "dummy_right"):
    strips, pads = units[name]
    tie(strips, pads)
    draw(LI, pads[0].left, pads[0].top, pads[0].right, STRIPE_1)

for lower, upper in (("input_lower", "input_upper"), ("output_lower", "output_upper")):
    (source, drain), (outer, _, inner) = units[lower][0], units[upper][0]
    draw(LI, source.left, STRIPE_2, source.right, source.top)
    for box in (drain, outer, inner):
        draw(LI, box.left, UNDER_MIRROR[0], box.right, box.top)
    draw(LI, min(box.left for box in (drain, outer, inner)), UNDER_MIRROR[0],
         max(box.right for box in (drain, outer, inner)), UNDER_MIRROR[1])

pads = [pad for name in ("input_lower", "input_upper", "output_upper", "output_lower") for pad in units[name][1]]
bar = draw(LI, min(pad.left for pad in pads), pads[0].bottom, max(pad.right for pad in pads), pads[0].top)
diode = units["input_upper"][0][1]
draw(LI, diode.left, diode.bottom, diode.right, bar.top)
mirror = db.DBox(TRUNKS["mirror"] - 0.085, bar.bottom, TRUNKS["mirror"] + 0.085, bar.top)
mcon(mirror)
via(TRUNKS["mirror"], mirror.center().y)
via2(TRUNKS["mirror"], mirror.center().y)

output = units["output_upper"][0][1]
strap(output, high=Z_Y + 0.16)
via(output.center().x, Z_Y)
via2(TRUNKS["z"], Z_Y)
Z_PIN = horizontal(MET2, output.center().x, EDGE, Z_Y)

# follower gate on a narrow stub clear of the drain, drain to vdd
follower, pads = units["follower"]
draw(LI, pads[0].left, pads[0].bottom, pads[1].right, pads[0].top)
gate = pads[0].center()
draw(MCON, gate.x - 0.085, gate.y - 0.085, gate.x + 0.085, gate.y + 0.085)
vertical(MET1, gate.x, gate.y - 0.145, Z_Y, width=0.23)
via(gate.x, Z_Y)
strap(follower[1], high=STRIPE_1 + 0.13)

# VDD RAIL
# met1 over the quiet well's top stripe, down the right side beside its stripe to the
# follower drain, and along the vdd well's top stripe to the supply switches and the enable
# pfet
VDD_X = 7.2
horizontal(MET1, follower[1].center().x, VDD_X, STRIPE_1)
horizontal(MET1, -1, VDD_X + 0.13, TOP - 0.325)
vertical(MET1, VDD_X, STRIPE_1, TOP - 0.325)
horizontal(MET1, enable_p[0].center().x - 0.13, VDD_X, UNDER_QUAD)

# FOLLOWER SINK
# fifteen w=1 l=4 units stood upright in two rows of eight and seven, each row on one
# poly strip contacted in every gap and ended by a dummy at each side; sources face
# the taps, drains face each other under one met1 strip
TURNS = {("down", "left"): db.DTrans.R90, ("down", "right"): db.DTrans.M45,
         ("up", "left"): db.DTrans.M135, ("up", "right"): db.DTrans.R270}
W_Y = -17.73
bars = []
for top_y, count, facing in ((-13.015, 8, "up"), (-17.865, 7, "down")):
    bottom_y = top_y - 4.58
    first = -(count + 2) * 1.55 / 2 + 0.275
    gate_y = bottom_y + 2.29
    for position in range(count + 2):
        left = first + position * 1.55
        end = position in (0, count + 1)
        side = "left" if position == 0 else "right"
        (source, drain), pads = transistor("n", 1, 4, left + 1 if side == "left" else left,
                                           top_y if facing == "up" else bottom_y,
                                           orient=TURNS[(facing, side)], contact=end)
        outer = STRIPE_2 if facing == "up" else BOTTOM_TAP
        draw(LI, source.left, min(source.bottom, outer), source.right, max(source.top, outer))
        if end:
            ring = (-1 if side == "left" else 1) * (PSIDE + 0.145)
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
# both gate bars reach back to the first contact of the upper row
nbias = bars[0].left + 0.165
for bar in bars:
    draw(LI, nbias - 0.165, bar.bottom, bar.right, bar.top)
    mcon(db.DBox(nbias - 0.085, bar.bottom, nbias + 0.085, bar.top))
    via(nbias, bar.center().y)
vertical(MET2, nbias, bars[1].center().y, bars[0].center().y)
NBIAS_PIN = horizontal(MET2, -EDGE, nbias, bars[0].center().y)
draw(NSDM, -7.475 - IMPLANT, -22.445 - IMPLANT, 7.475 + IMPLANT, -13.015 + IMPLANT)
draw(MET1, -6.2, W_Y - 0.41, 7.82, W_Y + 0.41)
for box in (follower[0], follower[2]):
    strap(box, low=W_Y)
via(7.69, W_Y)
W_PIN = horizontal(MET2, 7.69, EDGE, W_Y)

# TRUNKS
for net, low in (("common1", COMMON_Y), ("control1", CONTROL_Y), ("mirror", mirror.center().y),
                 ("z", Z_Y), ("control2", CONTROL_Y), ("common2", COMMON_Y)):
    vertical(MET3, TRUNKS[net], low, track(2, net), width=TRUNK)

# PORTS
label(MET1, "vdd", db.DBox(-1, TOP - 0.455, 1, TOP - 0.195))
label(MET1, "well", db.DBox(-QUAD_EDGE - 0.275, TOP - 1.47, -QUAD_EDGE - 0.015, TOP - 0.97))
label(MET1, "vss", db.DBox(-1, BOTTOM_TAP - 0.13, 1, BOTTOM_TAP + 0.13))
label(MET2, "p", db.DBox(P_PIN.left, TOP - 0.3, P_PIN.right, TOP))
label(MET2, "n", db.DBox(N_PIN.left, TOP - 0.3, N_PIN.right, TOP))
label(MET2, "z", db.DBox(EDGE - 0.3, Z_PIN.bottom, EDGE, Z_PIN.top))
label(MET2, "w", db.DBox(EDGE - 0.3, W_PIN.bottom, EDGE, W_PIN.top))
label(MET2, "ib", db.DBox(EDGE - 0.3, IB_PIN.bottom, EDGE, IB_PIN.top))
label(MET2, "en", db.DBox(-EDGE, EN_PIN.bottom, -EDGE + 0.3, EN_PIN.top))
label(MET2, "nbias", db.DBox(-EDGE, NBIAS_PIN.bottom, -EDGE + 0.3, NBIAS_PIN.top))

write()

import klayout.db as db

from devices import *  # noqa: F403 (layers, rules and device helpers)

begin("kbq_vdba2")
TRACK = 0.42               # met2 pitch over a quad row

# INPUT QUAD
# Sixteen w=1 l=1 units in three staggered rows of the quiet n-well, every unit drawn the
# same way round (source left, drain right, gate contact up), as in kbq_vdba1:
#
#   row 2   D B E C A B E D
#   row 1     D E A D C B D
#   row 0   D B E C A B E D
#
#   A input1  gate ninput  drain control1      B output1  gate p       drain mirror
#   C input2  gate p       drain control2      E output2  gate ninput  drain z
#   D dummy   gate, source and drain at well
#
# Each row has a short met2 track per source or drain net into a met3 trunk over the
# middle, mirror and z going up to the output mirror, the others down to the flipped
# devices and the sinks. The control trunks sit over their own units and clear of each
# other's; trunk and line order keep control1 from control2 and from mirror, whose
# coupling costs the most phase, and put control2 beside mirror, whose coupling costs none.
QUAD = ["DBECABED", "DEADCBD", "DBECABED"]
GROUPS = {"A": ("ninput", "common1", "control1"), "B": ("p", "common1", "mirror"),
          "C": ("p", "common2", "control2"), "E": ("ninput", "common2", "z")}
QUAD_PITCH, ROW_PITCH = 1.85, 3.5
QUAD_EDGE = 7.535          # inner edge of the well's side stripes
LINES = ["control1", "common1", "control2", "mirror", "ninput", "common2", "z", "p"]
TRUNKS = {"z": -3.4, "common2": -2.6, "mirror": -1.8, "control2": -0.28, "common1": 0.8, "control1": 1.6}
CONNECTORS = {"p": -8.5, "ninput": 8.5}
EDGE = 9.335


def track(level, net):
    return level * ROW_PITCH + 0.2 + TRACK * LINES.index(net)


reach = {}
for level, pattern in enumerate(QUAD):
    base = level * ROW_PITCH
    for column, group in enumerate(pattern):
        centre = (column - (len(pattern) - 1) / 2) * QUAD_PITCH
        strips, pads = transistor("p", 1, 1, centre - 0.79, base)
        if group == "D" and column in (0, len(pattern) - 1):
            tie(strips, pads, reach=(QUAD_EDGE + 0.2) * (1 if centre > 0 else -1))
            continue
        if group == "D":
            # the centre dummy reaches the left stripe through the gap above its row
            tie(strips, pads)
            draw(LI, pads[0].left, pads[0].top, pads[0].right, base + 2.17)
            draw(LI, -QUAD_EDGE - 0.2, base + 2.0, pads[0].right, base + 2.17)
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
draw(PSDM, -QUAD_EDGE + 0.145, -IMPLANT, QUAD_EDGE - 0.145, 2 * ROW_PITCH + 1 + IMPLANT)

# tracks and gate rails
for (level, net), xs in reach.items():
    y = track(level, net)
    horizontal(MET2, min(xs) - 0.16, max(xs) + 0.16, y, width=0.14)
    if net in TRUNKS:
        via2(TRUNKS[net], y)
        # a via close to the trunk's via2 leaves no notch between their pads
        for x in xs[1:]:
            if abs(x - TRUNKS[net]) < 0.6:
                draw(MET2, min(x, TRUNKS[net]), y - 0.13, max(x, TRUNKS[net]), y + 0.13)
    else:
        via(CONNECTORS[net], y)
vertical(MET1, CONNECTORS["p"], track(0, "p"), track(2, "p"))
P_PIN = horizontal(MET2, -EDGE, CONNECTORS["p"], track(1, "p"), width=0.14)

# QUIET N-WELL
# Only the quad and its dummies. The ring is li, with met1 on the side stripes only.
QUAD_TOP = 2 * ROW_PITCH + 1
WELL_TOP_TAP = QUAD_TOP + 0.7
WELL_BOTTOM_TAP = -0.56
draw(NWELL, -QUAD_EDGE - TAP_WIDTH - WELL, WELL_BOTTOM_TAP - WELL, QUAD_EDGE + TAP_WIDTH + WELL,
     WELL_TOP_TAP + TAP_WIDTH + WELL)
tap("n", -QUAD_EDGE - TAP_WIDTH, WELL_TOP_TAP, QUAD_EDGE + TAP_WIDTH, WELL_TOP_TAP + TAP_WIDTH, metal=False)
tap("n", -QUAD_EDGE - TAP_WIDTH, WELL_BOTTOM_TAP, QUAD_EDGE + TAP_WIDTH, WELL_BOTTOM_TAP + TAP_WIDTH,
    metal=False)
for side in (-1, 1):
    tap("n", side * QUAD_EDGE, WELL_BOTTOM_TAP + TAP_WIDTH, side * (QUAD_EDGE + TAP_WIDTH), WELL_TOP_TAP,
        inset=0.22, overlap=TAP_WIDTH / 2)

# SUBSTRATE RING
# li ring at vss round the whole cell, with stripes above and below the quiet well so
# that substrate taps surround it; met1 on the bottom side only
PSIDE = EDGE - TAP_WIDTH
QUIET_TOP_STRIPE = QUAD_TOP + 1.615   # tap centres
QUIET_STRIPE = -1.375
MIRROR_STRIPE = track(2, LINES[-1]) + 5.51
BOTTOM_TAP = -10.595
TOP_TAP = MIRROR_STRIPE + 10.26
tap("p", -EDGE, TOP_TAP - 0.145, EDGE, TOP_TAP + 0.145, metal=False)
tap("p", -EDGE, BOTTOM_TAP - 0.145, EDGE, BOTTOM_TAP + 0.145)
for side in (-1, 1):
    tap("p", side * PSIDE, BOTTOM_TAP + 0.145, side * EDGE, TOP_TAP - 0.145, inset=0.22,
        overlap=TAP_WIDTH / 2, metal=False)
for y in (QUIET_TOP_STRIPE, QUIET_STRIPE, MIRROR_STRIPE):
    tap("p", -PSIDE, y - 0.145, PSIDE, y + 0.145, metal=False, overlap=TAP_WIDTH / 2)

# WELL AT VDD
# The flipped devices, the supply switches, the enable pfet and the osc pfet, 1.27 um or
# more from the quiet well. Its tap's met1 is the vdd rail; every source at vdd has its
# own strap to it.
VDD_TAP = -2.385           # tap centre
DEVICE_TOP = -2.8          # top of the devices under it, gate contacts below
COMMON_Y = -3.01
GATE_Y = -3.56             # gate pads of the 0.42 um pfets
ENB_Y = -5.14              # supply gate pads

# flipped devices with their drains under the common trunks and their gates near the
# control trunks, each followed by its supply switch; all drawn the same way round
x = ROW_LEFT = TRUNKS["common2"] - 0.145
for common, control in (("common2", "control2"), ("common1", "control1")):
    x = max(x, TRUNKS[common] - 0.145)
    (drain, source), gates = transistor("p", 0.42, 1.2, x, DEVICE_TOP, orient=db.DTrans.M0)
    (switched, supplied), pads = transistor("p", 2, 0.5, x + 2.05, DEVICE_TOP, orient=db.DTrans.M0)
    x += 2.05 + 1.08 + DIFF_GAP
    # flipped source to supply switch drain
    draw(LI, source.left, -3.1, switched.right, -2.87)
    strap(supplied, high=VDD_TAP + 0.13)

    mcon(drain)
    via(TRUNKS[common], COMMON_Y)
    via2(TRUNKS[common], COMMON_Y)

    gate = gates[0].center()
    mcon(gates[0])
    via(gate.x, gate.y)
    horizontal(MET2, gate.x, TRUNKS[control], gate.y)
    via2(TRUNKS[control], gate.y)

    mcon(pads[0])
    via(pads[0].center().x, ENB_Y)
ROW_RIGHT, ENB_END = x - DIFF_GAP, pads[0].center().x

# ENABLE AND OSC INVERTERS
# pfets at the ends of the well, nfets just outside it; sources at vss reach the stripe
# above the well in li
inverters = {}
for side, name in ((-1, "enable"), (1, "osc")):
    turn = db.DTrans.M0 if side < 0 else db.DTrans.R180
    end = (ROW_LEFT if side < 0 else ROW_RIGHT) + side * 1.0
    pmos, ppad = transistor("p", 0.42, 0.15, end, DEVICE_TOP, orient=turn)
    nmos, npad = transistor("n", 0.42, 0.15, end + side * 1.25, DEVICE_TOP, orient=turn)
    pmos = sorted(pmos, key=lambda box: side * box.center().x)
    nmos = sorted(nmos, key=lambda box: side * box.center().x)
    strap(pmos[1], high=VDD_TAP + 0.13)
    draw(LI, nmos[1].left, nmos[1].bottom, nmos[1].right, QUIET_STRIPE)
    # output: both drains up in met2
    for box in (pmos[0], nmos[0]):
        strap(box)
        via(box.center().x, COMMON_Y)
    horizontal(MET2, pmos[0].center().x, nmos[0].center().x, COMMON_Y)
    # input: both gates in met1
    mcon(ppad[0])
    mcon(npad[0])
    horizontal(MET1, ppad[0].center().x, npad[0].center().x, GATE_Y, width=0.29)
    inverters[name] = (pmos[0].center().x, nmos[0].center().x, npad[0].center().x, end, end + side * 1.25)

# the well and its tap
VDD_LEFT, VDD_RIGHT = inverters["enable"][3], inverters["osc"][3]
draw(NWELL, VDD_LEFT - WELL, -4.98, VDD_RIGHT + WELL, VDD_TAP + 0.145 + WELL)
tap("n", VDD_LEFT + 0.4, VDD_TAP - 0.145, VDD_RIGHT - 0.4, VDD_TAP + 0.145)
VDD_PIN = horizontal(MET1, VDD_LEFT, VDD_RIGHT, VDD_TAP)
draw(PSDM, VDD_LEFT - IMPLANT, -4.8 - IMPLANT, VDD_RIGHT + IMPLANT, DEVICE_TOP + IMPLANT)

# en from the left edge, enb down to the supply gates
enb_p, _, en_x, _, _ = inverters["enable"]
EN_PIN = horizontal(MET1, -EDGE, en_x, GATE_Y, width=0.29)
vertical(MET2, enb_p, ENB_Y, COMMON_Y)
horizontal(MET2, enb_p, ENB_END, ENB_Y)

# CALIBRATION SWITCHES
# beside the n input: n to ninput on oscb, vref to ninput on osc; the two ninput
# strips face each other
SWITCH_TOP = DEVICE_TOP
SWITCH_LEFT = inverters["osc"][4] + 0.27
switch_in, pad_in = transistor("n", 1, 0.15, SWITCH_LEFT, SWITCH_TOP, orient=db.DTrans.M0)
switch_cal, pad_cal = transistor("n", 1, 0.15, SWITCH_LEFT + 1, SWITCH_TOP, orient=db.DTrans.M0)
draw(NSDM, inverters["osc"][4] - 0.73 - IMPLANT, SWITCH_TOP - 1 - IMPLANT, SWITCH_LEFT + 1.73 + IMPLANT,
     SWITCH_TOP + IMPLANT)
n_strip, ninput_a = switch_in
ninput_b, vref_strip = switch_cal
draw(LI, ninput_a.left, ninput_a.bottom + 0.2, ninput_b.right, ninput_a.top - 0.2)
NINPUT_X = (ninput_a.center().x + ninput_b.center().x) / 2
NINPUT_Y = -2.5
mcon(db.DBox(NINPUT_X - 0.085, -3.4, NINPUT_X + 0.085, -3.2))
vertical(MET1, NINPUT_X, -3.3, NINPUT_Y)
horizontal(MET1, NINPUT_X, CONNECTORS["ninput"], NINPUT_Y)
vertical(MET1, CONNECTORS["ninput"], NINPUT_Y - 0.13, track(2, "ninput"))

# n and vref out to the right edge in met2
strap(n_strip)
via(n_strip.center().x, -3.1)
N_PIN = horizontal(MET2, n_strip.center().x, EDGE, -3.1, width=0.14)
strap(vref_strip)
via(vref_strip.center().x, -3.5)
VREF_PIN = horizontal(MET2, vref_strip.center().x, EDGE, -3.5, width=0.14)

# oscb from the inverter to the n switch gate
osc_p, osc_n, osc_gate, _, _ = inverters["osc"]
OSCB_X = osc_n + 0.45
horizontal(MET2, osc_n, OSCB_X, COMMON_Y)
vertical(MET2, OSCB_X, COMMON_Y, -4.6)
horizontal(MET2, OSCB_X, pad_in[0].center().x, -4.6)
via(pad_in[0].center().x, -4.6)
mcon(pad_in[0])
vertical(MET1, pad_in[0].center().x, pad_in[0].center().y, -4.6)

# osc from the right edge to the inverter and the vref switch gate
OSC_Y = -5.1
mcon(pad_cal[0])
vertical(MET1, osc_gate, GATE_Y, OSC_Y)
vertical(MET1, pad_cal[0].center().x, pad_cal[0].center().y, OSC_Y)
osc_end = pad_cal[0].center().x
horizontal(MET1, osc_gate, osc_end, OSC_Y)
via(osc_end, OSC_Y)
OSC_PIN = horizontal(MET2, osc_end, EDGE, OSC_Y)

# BIAS
# D diode sink2 sink1 diode D, w=1.6 l=4 stood upright, the four units on one poly strip
# contacted in the gaps beside the diodes (the dummies have their own gates); sources face
# the stripe below, diode drains reach the gate contacts, sink drains go up to the trunks
BIAS_TOP = -5.6
BIAS_BOTTOM = BIAS_TOP - 4.58
BIAS_GATE_Y = BIAS_BOTTOM + 2.29
CONTROL_Y = BIAS_TOP - 0.145
# the row sits so that each sink drain lies under its control trunk
lefts = [TRUNKS["control2"] - 0.8 - 1.6 - 0.55 - 1.6 - 0.47]
for gap in (0.47, 0.55, TRUNKS["control1"] - TRUNKS["control2"] - 1.6, 0.55, 0.47):
    lefts.append(lefts[-1] + 1.6 + gap)
contacts = (lefts[1] + 1.875, lefts[3] + 1.875)
BIAS_ROW = ["dummy", "diode", "sink2", "sink1", "diode", "dummy"]
for index, (name, left) in enumerate(zip(BIAS_ROW, lefts)):
    if name == "dummy":
        outer = index == 0
        (source, drain), pads = transistor("n", 1.6, 4, left + 1.6 if outer else left, BIAS_BOTTOM,
                                           orient=db.DTrans.R90 if outer else db.DTrans.M45)
        pad = pads[0]
        draw(LI, pad.left, BOTTOM_TAP, pad.right, drain.top)
        draw(LI, min(pad.left, drain.left), drain.bottom, max(pad.right, drain.right), drain.top)
        draw(LI, source.left, BOTTOM_TAP, source.right, source.top)
        continue
    (source, drain), _ = transistor("n", 1.6, 4, left, BIAS_BOTTOM, orient=db.DTrans.M45, contact=False)
    draw(LI, source.left, BOTTOM_TAP, source.right, source.top)
    if name == "diode":
        spot = min(contacts, key=lambda x: abs(x - drain.center().x))
        draw(LI, min(drain.left, spot - 0.085), drain.bottom, max(drain.right, spot + 0.085), drain.top)
        draw(LI, spot - 0.085, BIAS_GATE_Y - 0.165, spot + 0.085, drain.top)
        continue
    strap(drain, near=drain.center().x)
    via(drain.center().x, CONTROL_Y)
    via2(drain.center().x, CONTROL_Y)
draw(POLY, lefts[1] - ENDCAP, BIAS_BOTTOM + STRIP, lefts[4] + 1.6 + ENDCAP, BIAS_TOP - STRIP)
for spot in contacts:
    draw(LICON, spot - 0.085, BIAS_GATE_Y - 0.085, spot + 0.085, BIAS_GATE_Y + 0.085)
    draw(NPC, spot - 0.185, BIAS_GATE_Y - 0.185, spot + 0.185, BIAS_GATE_Y + 0.185)
    draw(LI, spot - 0.085, BIAS_GATE_Y - 0.17, spot + 0.085, BIAS_GATE_Y + 0.17)
draw(NSDM, lefts[0] - IMPLANT, BIAS_BOTTOM - IMPLANT, lefts[5] + 1.6 + IMPLANT, BIAS_TOP + IMPLANT)
mcon(db.DBox(contacts[1] - 0.085, BIAS_GATE_Y - 0.085, contacts[1] + 0.085, BIAS_GATE_Y + 0.085))
via(contacts[1], BIAS_GATE_Y)
IB_PIN = horizontal(MET2, contacts[1], EDGE, BIAS_GATE_Y)

# OUTPUT MIRROR AND FOLLOWER
# Above the quad: upper_in D lower_in lower_out D upper_out, gate contacts below and
# bottoms aligned, so that the mirror gates share one li bar just above the quad's
# trunks. The dummies have their gate contacts above and reach the stripe in li; the
# lower drains meet the upper sources in met1 bars above them. The follower and its
# cascode share one diffusion (w z fd c vdd c fd z w) with contacts above.
MIRROR_BOTTOM = track(2, LINES[-1]) + 0.76
BAR_Y = MIRROR_BOTTOM + 1.6
Z_Y = MIRROR_BOTTOM + 4.8
FD_Y = MIRROR_BOTTOM - 0.4
VDD_HIGH_Y = MIRROR_BOTTOM + 1.1
W_VIA_Y = MIRROR_BOTTOM + 3.1
VDD_X = 8.85
x = -8.775
units = {}
for name, width, length, fingers in (("upper_in", 3.2, 0.5, 1), ("dummy_left", 0.84, 2, 1),
                                     ("input_lower", 0.84, 2, 1), ("output_lower", 0.84, 2, 1),
                                     ("dummy_right", 0.84, 2, 1), ("upper_out", 3.2, 0.5, 1),
                                     ("follower", 4, 0.5, 4)):
    upright = name.startswith("dummy") or name == "follower"
    units[name] = transistor("n", width, length, x, MIRROR_BOTTOM if upright else MIRROR_BOTTOM + width,
                             fingers=fingers, orient=db.DTrans.R0 if upright else db.DTrans.M0)
    x += fingers * length + (fingers + 1) * STRIP + DIFF_GAP
draw(NSDM, -8.775 - IMPLANT, MIRROR_BOTTOM - IMPLANT, x - DIFF_GAP + IMPLANT, MIRROR_BOTTOM + 4 + IMPLANT)

for name in ("dummy_left", "dummy_right"):
    strips, pads = units[name]
    tie(strips, pads)
    draw(LI, pads[0].left, pads[0].top, pads[0].right, MIRROR_STRIPE)

pads = [units[name][1][0] for name in ("upper_in", "input_lower", "output_lower", "upper_out")]
diode, input_source = units["upper_in"][0]
bar = draw(LI, diode.left, pads[0].bottom, pads[-1].right, pads[0].top)
draw(LI, diode.left, bar.bottom, diode.right, diode.top)
for upper, lower in (("upper_in", "input_lower"), ("upper_out", "output_lower")):
    source = units[upper][0][1 if upper == "upper_in" else 0]
    drain, ground = units[lower][0]
    draw(LI, ground.left, ground.bottom, ground.right, MIRROR_STRIPE)
    for box in (source, drain):
        strap(box, high=BAR_Y + 0.13)
    horizontal(MET1, min(source.center().x, drain.center().x), max(source.center().x, drain.center().x), BAR_Y)
MIRROR_Y = bar.center().y
mcon(db.DBox(TRUNKS["mirror"] - 0.085, bar.bottom, TRUNKS["mirror"] + 0.085, bar.top))
via(TRUNKS["mirror"], MIRROR_Y)
via2(TRUNKS["mirror"], MIRROR_Y)

# z from the upper output drain and the follower gates, over the stack
output = units["upper_out"][0][1]
strap(output, high=Z_Y + 0.13)
via(output.center().x, Z_Y)
via2(TRUNKS["z"], Z_Y)
horizontal(MET2, TRUNKS["z"], output.center().x, Z_Y)
(w_left, fd_left, supply_strip, fd_right, w_right), gates = units["follower"]
for pad in (gates[0], gates[3]):
    mcon(pad)
    vertical(MET1, pad.center().x, pad.center().y, Z_Y)
horizontal(MET1, output.center().x, gates[3].center().x, Z_Y)
Z_PIN = horizontal(MET2, output.center().x, EDGE, Z_Y)

# cascode gates in li, out to the right edge in met2
draw(LI, gates[1].left, gates[1].bottom, gates[2].right, gates[1].top)
middle = supply_strip.center().x
mcon(db.DBox(middle - 0.085, gates[1].bottom, middle + 0.085, gates[1].top))
via(middle, gates[1].center().y)
CASCODE_PIN = horizontal(MET2, middle, EDGE, gates[1].center().y)

# follower drain under the stack
for box in (fd_left, fd_right):
    strap(box, low=FD_Y - 0.13)
horizontal(MET1, fd_left.center().x, fd_right.center().x, FD_Y)

# cascode drain down the right side to the vdd rail on its own met3
strap(supply_strip)
via(middle, VDD_HIGH_Y)
horizontal(MET2, middle, VDD_X, VDD_HIGH_Y)
via2(VDD_X, VDD_HIGH_Y)
vertical(MET3, VDD_X, VDD_TAP, VDD_HIGH_Y, width=TRUNK)
via2(VDD_X, VDD_TAP)
horizontal(MET2, VDD_RIGHT - 0.3, VDD_X, VDD_TAP)
via(VDD_RIGHT - 0.3, VDD_TAP)

# FOLLOWER SINK
# fifteen w=1 l=4 units stood upright in two rows of seven and eight, each row on one
# poly strip contacted in every gap and ended by a dummy at each side; sources face
# the taps, drains face each other under one met1 strip
TURNS = {("down", "left"): db.DTrans.R90, ("down", "right"): db.DTrans.M45,
         ("up", "left"): db.DTrans.M135, ("up", "right"): db.DTrans.R270}
SINK_BOTTOM = MIRROR_STRIPE + 0.415
W_Y = SINK_BOTTOM + 4.715
bars = []
for top_y, count, facing in ((SINK_BOTTOM + 9.43, 8, "up"), (SINK_BOTTOM + 4.58, 7, "down")):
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
        outer = TOP_TAP if facing == "up" else MIRROR_STRIPE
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
draw(NSDM, -7.475 - IMPLANT, SINK_BOTTOM - IMPLANT, 7.475 + IMPLANT, SINK_BOTTOM + 9.43 + IMPLANT)

# w: follower sources up to the strip between the sink rows in met3, over the z and
# cascode pins
draw(MET1, -6.2, W_Y - 0.41, w_right.center().x + 0.16, W_Y + 0.41)
for box in (w_left, w_right):
    strap(box)
    via(box.center().x, W_VIA_Y)
    via2(box.center().x, W_VIA_Y)
    vertical(MET3, box.center().x, W_VIA_Y, W_Y, width=TRUNK)
    via2(box.center().x, W_Y)
    via(box.center().x, W_Y)
W_PIN = horizontal(MET2, w_right.center().x, EDGE, W_Y)

# TRUNKS
for net, low, high in (("common1", COMMON_Y, track(2, "common1")), ("control1", CONTROL_Y, track(2, "control1")),
                       ("mirror", track(0, "mirror"), MIRROR_Y), ("z", track(0, "z"), Z_Y),
                       ("control2", CONTROL_Y, track(2, "control2")), ("common2", COMMON_Y, track(2, "common2"))):
    vertical(MET3, TRUNKS[net], low, high, width=TRUNK)

# PORTS
label(MET1, "vdd", VDD_PIN)
label(MET1, "well", db.DBox(-QUAD_EDGE - 0.275, 4.0, -QUAD_EDGE - 0.015, 4.5))
label(MET1, "vss", db.DBox(-1, BOTTOM_TAP - 0.13, 1, BOTTOM_TAP + 0.13))
for name, pin in (("n", N_PIN), ("vref", VREF_PIN), ("osc", OSC_PIN), ("ib", IB_PIN), ("z", Z_PIN),
                  ("cascode", CASCODE_PIN), ("w", W_PIN)):
    label(MET2, name, db.DBox(EDGE - 0.3, pin.bottom, EDGE, pin.top))
label(MET1, "en", db.DBox(-EDGE, EN_PIN.bottom, -EDGE + 0.3, EN_PIN.top))
for name, pin in (("p", P_PIN), ("nbias", NBIAS_PIN)):
    label(MET2, name, db.DBox(-EDGE, pin.bottom, -EDGE + 0.3, pin.top))

write()

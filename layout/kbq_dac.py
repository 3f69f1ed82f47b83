import klayout.db as db

from devices import *  # noqa: F403 (layers, rules and device drawing)

begin("kbq_dac")

# UNIT ARRAY
# Every source is a pbias unit (pfet w=1 l=4) stood upright, source up, drain down, in
# rows of one poly bar each, so all units are drawn alike and share the bar's gate.
# Twenty rows of twelve units, ringed by dummies: the top and bottom dummy rows on their
# own bars at vdd, the dummy columns and the spares (.) on the pbias bar with source and
# drain at pbias too. Each stack is one column of units joined in li across the row gaps;
# the copies of a five high stack share their level nodes on met1 across the gaps.
#
#   a b c d e  ib1 base, bit 0 (2 high), bits 1 to 3       q h k    ib1 quarter (8 high), half (4 high), coarse
#   S A        ib2 base, units and five high stacks         B C D E  ib2 bits 0 to 3, five high
#   Q H K      ib2 quarter (20 high), half (10 high), coarse (five high)
ARRAY = [
    ".KKKKBQKKKK.",
    ".KKKKBQKKKK.",
    "qKKKKBQKKKKh",
    "qKKKKBQKKKKh",
    "qKKKKBQKKKKh",
    "qKKKKHQKKKKh",
    "qKKKKHQKKKKb",
    "qKKKKHQKKKKb",
    "qKKKKHQKKKKa",
    "qKKKKHQKKKKa",
    "kEEEEHQEEEEa",
    "kEEEEHQEEEEa",
    "kEEEEHQEEEEa",
    "kEEEEHQEEEEa",
    "kEEEEHQEEEEe",
    "cAADDkQDDCCe",
    "dAADDkQDDCCe",
    "dAADDkQDDCCe",
    ".AADDSQDDCC.",
    ".AADDSQDDCC.",
]
# letter: drain node, stack height
GROUPS = {"a": ("ib1_base", 1), "b": ("ib1_bit0", 2), "c": ("ib1_bit1", 1), "d": ("ib1_bit2", 1),
          "e": ("ib1_bit3", 1), "q": ("ib1_quarter", 8), "h": ("ib1_half", 4), "k": ("ib1_coarse", 1),
          "S": ("ib2_base", 1), "A": ("ib2_base", 5), "B": ("ib2_bit0", 5), "C": ("ib2_bit1", 5),
          "D": ("ib2_bit2", 5), "E": ("ib2_bit3", 5), "Q": ("ib2_quarter", 20), "H": ("ib2_half", 10),
          "K": ("ib2_coarse", 5)}
LADDERS = "ACDEK"          # five high stacks whose copies share their level nodes
# the coarse copies fill two bands of rows; each level crosses between them on met2 in
# the last track of one column
CROSSINGS = {"K": (2, 3, 4, 5)}
# The drains of those copies meet on line B of the gap under their band and leave on
# one met2 track; other stacks and units have a track in their own column. Tracks over
# each column, left to right (. for none): a node that is on picks up supply ripple from
# each long neighbour that is off, since that one follows vdd.
TRACKS = {1: "qkcd", 2: ".A", 3: ".K", 5: ".D", 6: "BHkS", 7: "Q", 8: ".E", 10: ".C", 12: "hbea"}
PITCH = 1.8                # column pitch
ROW = 5.13                 # row pitch: 4.58 of unit and 0.55 of gap
SLOTS = (0.25, 0.65, 1.05, 1.45)
ROWS, COLUMNS = len(ARRAY) + 2, len(ARRAY[0]) + 2
RIGHT = (COLUMNS - 1) * PITCH + 1  # right edge of the last dummy column


def column_x(column):
    return column * PITCH


def row_y(row):
    return -row * ROW


# lines in the gap below a row: C over its drains, A over the sources of the row below,
# B between them for level nodes
def line_c(row):
    return row_y(row) + 0.145


def line_b(row):
    return row_y(row) - 0.275


def line_a(row):
    return row_y(row) - 0.695


def cut(x, y, pad=False):
    """via between met1 and met2, with a met1 pad along x"""
    draw(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    if pad:
        draw(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def contact(x, y):
    """mcon at a point of li"""
    draw(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


# the units, cell by cell
cells = {}
for row in range(ROWS):
    for column in range(COLUMNS):
        strips, _ = transistor("p", 1, 4, column_x(column), row_y(row) + 4.58, orient=db.DTrans.R270,
                               contact=False)
        cells[row, column] = strips
for row in range(ROWS):
    draw(POLY, -0.73, row_y(row) + 0.29, RIGHT + 0.73, row_y(row) + 4.29)
draw(PSDM, -IMPLANT, row_y(ROWS - 1) - IMPLANT, RIGHT + IMPLANT, 4.58 + IMPLANT)

# stacks from the map: per column, runs of a letter cut into stacks of its height
drains = {}                # (column, letter): rows whose drain strip carries its node
levels = {}                # (row of the gap, letter): columns whose jumper there is a level node
tops = {}                  # letter: top rows of its stacks
vdd_sources = []           # (row, column) whose source strip is at vdd
for index in range(len(ARRAY[0])):
    column = index + 1
    letters = "".join(line[index] for line in ARRAY)
    row = 0
    while row < len(letters):
        letter = letters[row]
        if letter == ".":
            row += 1
            continue
        height = GROUPS[letter][1]
        assert letters[row:row + height] == letter * height, f"column {column} row {row + 1}: {letter}"
        top = row + 1
        vdd_sources.append((top, column))
        for level in range(1, height):
            upper = cells[top + level - 1, column][1]
            lower = cells[top + level, column][0]
            x = upper.center().x
            draw(LI, x - 0.085, lower.bottom, x + 0.085, upper.top)
            if letter in LADDERS:
                levels.setdefault((top + level - 1, letter), []).append(column)
        drains.setdefault((column, letter), []).append(top + height - 1)
        tops.setdefault(letter, set()).add(top)
        row += height

# PBIAS TIES
# the dummy columns and the spares: source and drain in li to the bar contacts at each side
SIDE = 0.56                # bar contacts beyond the dummy columns
for side, column in ((-1, 0), (1, COLUMNS - 1)):
    x = -SIDE if side < 0 else RIGHT + SIDE
    for row in range(1, ROWS - 1):
        for box in cells[row, column]:
            draw(LI, min(x - 0.085, box.left), box.bottom, max(x + 0.085, box.right), box.top)
    draw(LI, x - 0.085, cells[1, column][0].bottom, x + 0.085, cells[ROWS - 2, column][1].top)
    for row in range(ROWS):
        middle = row_y(row) + 2.29
        for step in range(-2, 3):
            draw(LICON, x - 0.085, middle + step * LICON_PITCH - 0.085, x + 0.085,
                 middle + step * LICON_PITCH + 0.085)
        draw(NPC, x - 0.185, middle - 2 * LICON_PITCH - 0.185, x + 0.185, middle + 2 * LICON_PITCH + 0.185)
        if row in (0, ROWS - 1):
            # dummy rows: bar to the well tap
            draw(LI, x - 0.085, middle - 2 * LICON_PITCH - 0.165, x + 0.085, middle + 2 * LICON_PITCH + 0.165)
            draw(LI, min(x, side * (SIDE + 0.745) + (RIGHT if side > 0 else 0)), middle - 0.085,
                 max(x, side * (SIDE + 0.745) + (RIGHT if side > 0 else 0)), middle + 0.085)
for row in range(1, ROWS - 1):
    for column, neighbour in ((1, 0), (COLUMNS - 2, COLUMNS - 1)):
        if ARRAY[row - 1][column - 1] == ".":
            for box, other in zip(cells[row, column], cells[row, neighbour]):
                draw(LI, min(box.left, other.left), box.bottom, max(box.right, other.right), box.top)

# VDD
# met1 rails over the source strips of every row gap and over the dummy rows' strips;
# the top gap's two rails are one
WELL_EDGE = 1.305          # well tap centres beyond the dummy columns
for row in range(ROWS - 1):
    horizontal(MET1, -WELL_EDGE, RIGHT + WELL_EDGE, line_a(row))
draw(MET1, -WELL_EDGE, line_a(0) - 0.13, RIGHT + WELL_EDGE, line_c(0) + 0.13)
horizontal(MET1, -WELL_EDGE, RIGHT + WELL_EDGE, row_y(0) + 4.435)
horizontal(MET1, -WELL_EDGE, RIGHT + WELL_EDGE, line_c(ROWS - 1))
for column in range(COLUMNS):
    for row in (0, ROWS - 1):
        for box in cells[row, column]:
            contact(box.center().x, box.center().y)
for row, column in vdd_sources:
    box = cells[row, column][0]
    contact(box.center().x, box.center().y)

# LEVEL NODES
# each level of a stack's copies on line B of its gap, met1 over the other columns
spans = {}
for (row, letter), columns in sorted(levels.items()):
    xs = [column_x(column) + 0.5 for column in columns]
    for x in xs:
        contact(x, line_b(row))
    spans.setdefault(row, []).append((min(xs) - 0.145, max(xs) + 0.145))
    horizontal(MET1, min(xs) - 0.145, max(xs) + 0.145, line_b(row))
for letter, columns in CROSSINGS.items():
    rows = sorted(tops[letter])
    for level, column in enumerate(columns, start=1):
        x = column_x(column) + SLOTS[3]
        for top in rows:
            cut(x, line_b(top + level - 1))
        vertical(MET2, x, line_b(rows[-1] + level - 1) - 0.16, line_b(rows[0] + level - 1) + 0.16)

# SWITCH ROW
# Slices under the array, each a select gate with the ib1 and ib2 switches of its bit
# above it on one poly gate: ib1's switch source left, ib2's mirrored, source right.
# The logic is a row of pfets over a row of nfets with their gates in common.
#   inverter   pin_select from loop_select
#   aoi        bits 0 to 3: gates code, loop, loop_select, pin_select
#   nand       loop only bits: gates loop, loop_select
#   base       switches only, gate at vss
SLICES = [("inverter", None), ("aoi", "bit0"), ("aoi", "bit1"), ("aoi", "bit2"), ("aoi", "bit3"),
          ("nand", "quarter"), ("nand", "half"), ("nand", "coarse"), ("base", "base")]
FINGERS = {"inverter": 1, "aoi": 4, "nand": 2, "base": 1}
GATE = {"aoi": 1.725, "nand": 0.935, "base": 0.54}   # switch gate over its slice
SLICE_GAP = 0.5
SLICE_LEFT = -1.085
LOOP_BIT = {"bit0": 2, "bit1": 3, "bit2": 4, "bit3": 5, "quarter": 0, "half": 1, "coarse": 6}
# BUS
# met1 lines under the array, one a drain node; each column's track ends on its line and
# a met3 riser takes the line down to its switch. The order keeps each riser's met2 pad
# clear of the tracks that pass it.
BUS = ["ib1_quarter", "ib1_bit3", "ib1_bit0", "ib1_half", "ib2_coarse", "ib1_coarse", "ib1_bit1", "ib2_bit2",
       "ib1_base", "ib1_bit2", "ib2_base", "ib2_bit0", "ib2_bit1", "ib2_bit3", "ib2_half", "ib2_quarter"]
BOTTOM = row_y(ROWS - 1)   # lower edge of the bottom dummy row
ARRAY_TAP = BOTTOM - 0.465  # centre of the well tap stripe under the array
BUS_TOP = BOTTOM - 0.925


def bus_y(net):
    return BUS_TOP - 0.4 * BUS.index(net)


ROW_A = bus_y(BUS[-1]) - 1.2   # lower edge of the ib1 switches
ROW_B = ROW_A - 0.9            # lower edge of the ib2 switches
IB1_Y, IB2_Y = ROW_A + 0.68, ROW_B - 0.18
GATE_Y = ROW_B - 0.695     # switch gate contacts
LOGIC_TAP = ROW_B - 1.295  # centre of the well tap stripe over the logic
P_BOTTOM = ROW_B - 2.265   # lower edge of the logic pfets
N_TOP = P_BOTTOM - 1.9     # upper edge of the logic nfets
LOW_Y, JOG_Y, HIGH_Y = N_TOP + 0.335, N_TOP + 0.75, N_TOP + 1.165
LOOP_SELECT_Y, PIN_SELECT_Y = HIGH_Y, HIGH_Y + 0.45
N_JOIN_Y = N_TOP - 0.77
SUB_TAP = N_TOP - 1.355    # centre of the substrate tap stripe
EDGE_Y = SUB_TAP - 0.45    # lower edge of the cell

# DRAIN TRACKS
# each drain strip has an mcon on line C, with a met1 pad into its column's track or a
# met1 bridge down to its band's line B
tracks = []                # (net, box)
collectors = {}            # letter: {row of the gap: x of each bridge}
for (column, letter), rows in drains.items():
    net = GROUPS[letter][0]
    if letter in LADDERS:
        for row in rows:
            middle = cells[row, column][1].center().x
            contact(middle, line_c(row))
            draw(MET1, middle - 0.13, line_b(row) - 0.13, middle + 0.13, line_c(row) + 0.13)
            horizontal(MET1, middle - 0.145, middle + 0.145, line_c(row))
            collectors.setdefault(letter, {}).setdefault(row, []).append(middle)
        continue
    x = column_x(column) + SLOTS[TRACKS[column].index(letter)]
    for row in rows:
        middle = cells[row, column][1].center().x
        contact(middle, line_c(row))
        draw(MET1, min(middle - 0.145, x - 0.16), line_c(row) - 0.13, max(middle + 0.145, x + 0.16),
             line_c(row) + 0.13)
        cut(x, line_c(row))
    tracks.append((net, vertical(MET2, x, bus_y(net) - 0.16, line_c(min(rows)) + 0.16)))
    cut(x, bus_y(net))
for letter, rows in collectors.items():
    net = GROUPS[letter][0]
    [column] = [column for column, letters in TRACKS.items() if letter in letters]
    x = column_x(column) + SLOTS[TRACKS[column].index(letter)]
    for row, xs in rows.items():
        left, right = min(xs) - 0.13, max(xs) + 0.13
        assert left + 0.16 <= x <= right - 0.16, f"the track of {letter} misses its line B under row {row}"
        spans.setdefault(row, []).append((left, right))
        horizontal(MET1, left, right, line_b(row))
        cut(x, line_b(row))
    tracks.append((net, vertical(MET2, x, bus_y(net) - 0.16, line_b(min(rows)) + 0.16)))
    cut(x, bus_y(net))
for row, pieces in spans.items():
    pieces.sort()
    assert all(left[1] + 0.14 <= right[0] for left, right in zip(pieces, pieces[1:])), f"line B below row {row}"
for columns in CROSSINGS.values():
    assert all(len(TRACKS.get(column, "")) < len(SLOTS) for column in columns), "a crossing has no track left"
for column in range(1, COLUMNS - 1):
    own = {letter for (other, letter) in drains if other == column and letter not in LADDERS}
    assert own <= set(TRACKS.get(column, "")), f"column {column} lacks a track"

# slices
slices = {}
x = SLICE_LEFT
for kind, name in SLICES:
    slices[kind, name] = x
    x += FINGERS[kind] * 0.79 + 0.29 + SLICE_GAP
SLICE_RIGHT = x - SLICE_GAP

# SWITCHES AND RISERS
risers = {}
ib_ends = {"ib1": [], "ib2": []}
for (kind, name), left in slices.items():
    if kind == "inverter":
        continue
    gate = left + GATE[kind]
    upper, _ = transistor("p", 0.5, 0.5, gate - 0.54, ROW_A, contact=False)
    lower, _ = transistor("p", 0.5, 0.5, gate - 0.54, ROW_B, contact=False)
    draw(PSDM, gate - 0.54 - IMPLANT, ROW_B - IMPLANT, gate + 0.54 + IMPLANT, ROW_A + 0.5 + IMPLANT)
    draw(POLY, gate - 0.25, GATE_Y - 0.135, gate + 0.25, ROW_A + 0.63)
    draw(LICON, gate - 0.085, GATE_Y - 0.085, gate + 0.085, GATE_Y + 0.085)
    draw(NPC, gate - 0.185, GATE_Y - 0.185, gate + 0.185, GATE_Y + 0.185)
    draw(LI, gate - 0.165, GATE_Y - 0.105, gate + 0.165, GATE_Y + 0.105)
    contact(gate, GATE_Y)
    draw(MET1, gate - 0.13, GATE_Y - 0.16, gate + 0.13, GATE_Y + 0.16)
    # drains to the ib lines
    drain = upper[1]
    draw(LI, drain.left, drain.bottom, drain.right, IB1_Y + 0.085)
    contact(drain.center().x, IB1_Y)
    ib_ends["ib1"].append(drain.center().x)
    drain = lower[0]
    draw(LI, drain.left, IB2_Y - 0.085, drain.right, drain.top)
    contact(drain.center().x, IB2_Y)
    ib_ends["ib2"].append(drain.center().x)
    # sources up to the bus
    for side, source in (("ib1", upper[0]), ("ib2", lower[1])):
        net = f"{side}_{name}"
        spot = source.center()
        contact(spot.x, spot.y)
        draw(MET1, spot.x - 0.13, spot.y - 0.16, spot.x + 0.13, spot.y + 0.16)
        cut(spot.x, spot.y)
        draw(MET2, spot.x - 0.185, spot.y - 0.16, spot.x + 0.185, spot.y + 0.16)
        draw(VIA2, spot.x - 0.1, spot.y - 0.1, spot.x + 0.1, spot.y + 0.1)
        top = bus_y(net)
        risers[net] = draw(MET2, spot.x - 0.185, top - 0.16, spot.x + 0.185, top + 0.16)
        # a track of its own node close by already has its via on the line
        near = [box.center().x for other, box in tracks if other == net and abs(box.center().x - spot.x) < 0.5]
        if near:
            horizontal(MET2, min(near[0], spot.x), max(near[0], spot.x), top)
        else:
            cut(spot.x, top)
        draw(VIA2, spot.x - 0.1, top - 0.1, spot.x + 0.1, top + 0.1)
        vertical(MET3, spot.x, spot.y - 0.165, top + 0.165, width=0.33)
for net, pad in risers.items():
    for other, box in tracks:
        assert other == net or not pad.enlarged(0.14, 0.14).overlaps(box), f"{net} riser pad meets {other} track"
ib_pins = {}
for side, y in (("ib1", IB1_Y), ("ib2", IB2_Y)):
    end = max(ib_ends[side])
    horizontal(MET1, min(ib_ends[side]) - 0.145, end + 0.45, y)
    cut(end + 0.25, y)
    ib_pins[side] = horizontal(MET2, end + 0.09, RIGHT + WELL_EDGE + 0.6, y)

# bus lines
for net in BUS:
    xs = [box.center().x for other, box in tracks if other == net] + [risers[net].center().x]
    horizontal(MET1, min(xs) - 0.16, max(xs) + 0.16, bus_y(net))

# SELECT LOGIC
# per kind: gate inputs left to right, then the nfet strips and the pfet strips
LOGIC = {"inverter": (["loop_select"], ["out", "vss"], ["out", "vdd"]),
         "aoi": (["code", "loop", "loop_select", "pin_select"], ["n1", "out", "n2", "vss", "n1"],
                 ["vdd", "up", "out", "up", "vdd"]),
         "nand": (["loop", "loop_select"], ["out", "low", "vss"], ["vdd", "out", "vdd"])}
inputs = {}                # pin: its met2 down to the lower edge
select_ends = {"loop_select": [], "pin_select": []}
for (kind, name), left in slices.items():
    if kind == "base":
        # switch gate to the substrate tap's vss rail
        vertical(MET1, left + GATE[kind], SUB_TAP, GATE_Y)
        continue
    gates, n_nets, p_nets = LOGIC[kind]
    fingers = len(gates)
    n_strips, _ = transistor("n", 0.42, 0.5, left, N_TOP - 0.42, fingers=fingers, contact=False)
    p_strips, _ = transistor("p", 0.42, 0.5, left, P_BOTTOM, fingers=fingers, contact=False)
    for index, net in enumerate(gates):
        x = left + 0.54 + index * 0.79
        draw(POLY, x - 0.25, N_TOP, x + 0.25, P_BOTTOM)
        y = LOW_Y if net in ("code", "loop") else HIGH_Y
        draw(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        draw(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        draw(LI, x - 0.165, y - 0.105, x + 0.165, y + 0.105)
        contact(x, y)
        if net == "pin_select":
            vertical(MET1, x, y - 0.16, PIN_SELECT_Y + 0.16)
            cut(x, PIN_SELECT_Y)
            select_ends[net].append(x)
            continue
        draw(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        cut(x, y)
        if net == "loop_select":
            select_ends[net].append(x)
        else:
            pin = f"code{name[-1]}" if net == "code" else f"loop{LOOP_BIT[name]}"
            inputs[pin] = vertical(MET2, x, EDGE_Y, y + 0.16)
    ups = []
    for box, net in zip(n_strips, n_nets):
        if net == "vss":
            draw(LI, box.left, SUB_TAP, box.right, box.top)
        elif net == "n1":
            contact(box.center().x, box.center().y)
            vertical(MET1, box.center().x, N_JOIN_Y, box.center().y + 0.145)
        elif net == "out":
            n_out = box.center()
            contact(n_out.x, n_out.y)
    for box, net in zip(p_strips, p_nets):
        if net == "vdd":
            draw(LI, box.left, box.bottom, box.right, LOGIC_TAP)
        elif net == "up":
            draw(LI, box.left, box.bottom, box.right, P_BOTTOM + 0.715)
            ups.append(box)
        elif net == "out":
            p_out = box.center()
            contact(p_out.x, p_out.y)
    if ups:
        draw(LI, ups[0].left, P_BOTTOM + 0.545, ups[-1].right, P_BOTTOM + 0.715)
    if kind == "aoi":
        n1 = [box.center().x for box, net in zip(n_strips, n_nets) if net == "n1"]
        horizontal(MET1, min(n1) - 0.13, max(n1) + 0.13, N_JOIN_Y)
    # output: up from the nfet, across above the low contacts, up through the pfet
    top = PIN_SELECT_Y + 0.16 if kind == "inverter" else GATE_Y
    vertical(MET1, n_out.x, n_out.y - 0.145, JOG_Y + 0.115, width=0.23)
    horizontal(MET1, min(n_out.x, p_out.x) - 0.115, max(n_out.x, p_out.x) + 0.115, JOG_Y, width=0.23)
    vertical(MET1, p_out.x, JOG_Y - 0.115, max(top, p_out.y + 0.145), width=0.23)
    if kind == "inverter":
        cut(p_out.x, PIN_SELECT_Y, pad=True)
        select_ends["pin_select"].append(p_out.x)
        loop_select_x = SLICE_LEFT - 0.4
        select_ends["loop_select"].append(loop_select_x)
        inputs["loop_select"] = vertical(MET2, loop_select_x, EDGE_Y, LOOP_SELECT_Y + 0.13)
for net, y in (("loop_select", LOOP_SELECT_Y), ("pin_select", PIN_SELECT_Y)):
    xs = select_ends[net]
    horizontal(MET2, min(xs) - 0.16, max(xs) + 0.16, y)
draw(NSDM, SLICE_LEFT - IMPLANT, N_TOP - 0.42 - IMPLANT, SLICE_RIGHT + IMPLANT, N_TOP + IMPLANT)
draw(PSDM, SLICE_LEFT - IMPLANT, P_BOTTOM - IMPLANT, SLICE_RIGHT + IMPLANT, P_BOTTOM + 0.42 + IMPLANT)

# TAPS
# A well tap ring round the array, down both sides past the bus and the switches to the
# stripe over the logic; the substrate tap stripe under the logic carries vss.
TOP_TAP = 5.045
OUTER = RIGHT + WELL_EDGE
tap("n", -WELL_EDGE - 0.145, TOP_TAP - 0.145, OUTER + 0.145, TOP_TAP + 0.145)
tap("n", -WELL_EDGE - 0.145, ARRAY_TAP - 0.145, OUTER + 0.145, ARRAY_TAP + 0.145)
LEFT_END, RIGHT_END = min(SLICE_LEFT, -WELL_EDGE - 0.145), max(SLICE_RIGHT, OUTER + 0.145)
tap("n", LEFT_END, LOGIC_TAP - 0.145, RIGHT_END, LOGIC_TAP + 0.145, metal=False)
for x in (-WELL_EDGE, OUTER):
    tap("n", x - 0.145, ARRAY_TAP + 0.145, x + 0.145, TOP_TAP - 0.145, inset=0.22, overlap=TAP_WIDTH / 2)
    tap("n", x - 0.145, LOGIC_TAP + 0.145, x + 0.145, ARRAY_TAP - 0.145, inset=0.22, overlap=TAP_WIDTH / 2)
draw(NWELL, min(-WELL_EDGE, SLICE_LEFT) - 0.325, N_TOP + 1.0, max(OUTER, SLICE_RIGHT) + 0.325, TOP_TAP + 0.325)
tap("p", SLICE_LEFT - 0.6, SUB_TAP - 0.145, SLICE_RIGHT + 0.5, SUB_TAP + 0.145)

# PORTS
spine = -SIDE, row_y(ROWS // 2) + 2.29
contact(*spine)
draw(MET1, spine[0] - 0.13, spine[1] - 0.16, spine[0] + 0.13, spine[1] + 0.16)
cut(*spine)
PBIAS_PIN = horizontal(MET2, -WELL_EDGE - 0.6, spine[0] + 0.16, spine[1])
label(MET1, "vdd", db.DBox(-1, TOP_TAP - 0.13, 1, TOP_TAP + 0.13))
label(MET1, "vss", db.DBox(SLICE_LEFT, SUB_TAP - 0.13, SLICE_LEFT + 2, SUB_TAP + 0.13))
label(MET2, "pbias", db.DBox(PBIAS_PIN.left, PBIAS_PIN.bottom, PBIAS_PIN.left + 0.3, PBIAS_PIN.top))
for name, box in ib_pins.items():
    label(MET2, name, db.DBox(box.right - 0.3, box.bottom, box.right, box.top))
for name, box in inputs.items():
    label(MET2, name, db.DBox(box.left, EDGE_Y, box.right, EDGE_Y + 0.3))

write()

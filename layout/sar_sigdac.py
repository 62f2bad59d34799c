# Layout of sar_sigdac: unit capacitors in a common-centroid array inside a ring of dummies, the
# multi-unit groups' switches under it and the one-unit groups' switches over it
import re

import gdstk

from drawing import (METAL2, METAL3, METAL4, METAL5, MIM, NWELL, TOPMETAL1, TOPVIA1, VIA3, VIA4, Sheet, extent,
                     snap)
from sigdac_netlist import UNIT_NODES, cell_name, most_fingers, pieces, read_devices, read_ports, unit_of

DEVICES = "build/layout/sigdac_devices.gds"
OUTPUT = "build/layout/sar_sigdac.gds"

TRACK_PITCH = 0.5
COLUMN_PITCH = 0.6
TRACK_GAP = 0.6
ROW_WIDTH = 100.0
TAP_SPACING = 12.0
GAP_X, GAP_Y = 2.0, 4.0
ARRAY_ROWS = 5
LINE_SPREAD = 1.2
SINGLES = ["c4", "c3", "c2", "c1", "c0", "u6"]
SWITCH_ROWS = {"bottom": [["u2"], ["u3", "u5", "u4"]], "top": [SINGLES]}
# buses under the array, from the lowest up; a line only crosses the buses above its own
BUSES = ["u2", "u3", "u4", "u5", "S"]
CROSSING = ["VDDA", "CLR", "PRE_B"]

# Length (um) of each group's lines that runs between VSS lines, which evens out the wiring per unit
# capacitor, set from the extracted nodes with layout/sigdac_balance.py. u2, u3 and c4 need more than
# their lines' length, so each of their columns has a second line.
DOUBLE = {"u2", "u3", "c4"}
PAD = {"u2": 34.35, "u3": 33.0, "u4": 23.66, "u5": 18.4, "u6": 16.6,
       "c0": 7.24, "c1": 1.37, "c2": 1.24, "c3": 0.83, "c4": 9.1}

sheet = Sheet("sar_sigdac", DEVICES)
top, cells, stubs = sheet.top, sheet.cells, sheet.stubs
rect, square = sheet.rect, sheet.square

devices = read_devices()
ports = read_ports()
mos = [device for device in devices if device[2] != "cap_cmim"]
caps = [device for device in devices if device[2] == "cap_cmim"]
unit_side = max(device[3] for device in caps)
units = [device for device in caps if device[3] == unit_side]
plates = [device for device in caps if device[3] != unit_side]


# Unit array, rows from the bottom. The groups of two or more units fill mirrored columns of the
# lower four rows, or mirrored places in them, with Cs or dummies between them. The one-unit groups
# take every other place of the top row, next to their switches over the array, with dummies or Cs
# beside and under them, and every other unit's line runs down to its bus.
MIDDLE = {-3: ["S", "S", "S", "S"], -2: ["S", "u4", "u4", "S"], -1: [None] * 4, 0: ["u5", None, None, "u5"],
          1: [None] * 4, 2: ["S", "u4", "u4", "S"], 3: ["S", "S", "S", "S"]}
OUTWARDS = ["u3", "S", "u2", "u2", "S"]
TOP_ROW = {-8: "S", -5: "c4", -3: "c3", -1: "c2", 1: "c1", 3: "c0", 5: "u6"}
# S reaches the switches over the array on this column's line
S_UP = -8

net_of = {}
for column, nets in MIDDLE.items():
    for row, net in enumerate(nets):
        net_of[(row, column)] = net
for k, fill in enumerate(OUTWARDS):
    for side in (-1, 1):
        for row in range(ARRAY_ROWS - 1):
            net_of[(row, side * (k + 4))] = fill
for column in range(-8, 9):
    net_of[(ARRAY_ROWS - 1, column)] = TOP_ROW.get(column)
counts = {}
for device in units:
    counts[device[1][0]] = counts.get(device[1][0], 0) + 1
placed = {}
for net in net_of.values():
    if net:
        placed[net] = placed.get(net, 0) + 1
assert placed == counts, (placed, counts)
HALF = len(OUTWARDS) + 3
RING = HALF + 1

PX, PY = unit_side + GAP_X, unit_side + GAP_Y
X0 = snap(-(2 * RING + 1) * PX / 2 + GAP_X / 2)


def column_middle(column):
    return X0 + (column + RING) * PX + unit_side / 2


# one line for each net in a column, the units going up on the middle of it
line_x = {}
for column in range(-HALF, HALF + 1):
    nets = [net_of[(row, column)] for row in range(ARRAY_ROWS)]
    down = list(dict.fromkeys(net for net in nets if net and net not in SINGLES))
    offsets = [0.0] if len(down) == 1 else [-LINE_SPREAD, LINE_SPREAD]
    if column > 0:
        offsets = offsets[::-1]
    for net, offset in zip(down, offsets):
        line_x[(column, net)] = snap(column_middle(column) + offset)
    for net in nets:
        if net in SINGLES:
            line_x[(column, net)] = snap(column_middle(column))
single_x = {net: x for (column, net), x in line_x.items() if net in SINGLES}
s_up_x = line_x[(S_UP, "S")]


# device rows: the one-unit groups and their gate drivers over the array, everything else under it

def group_of(name):
    if unit_of(name):
        return "unit"
    if "slope" in name or name.startswith(("SELB", "JNOR", "JOIN", "TIE_S", "PRE_S")):
        return "trim"
    return "gate"


def region_of(name):
    unit = unit_of(name)
    if unit:
        return "top" if unit in SINGLES else "bottom"
    driver = re.match(r"(SHB|DMN|DMG|DMC|CG)(\d+)", name)
    if driver:
        return "top" if int(driver.group(2)) >= 6 else "bottom"
    return "top" if name.startswith("HVB") else "bottom"


def items_of(device):
    name, (drain, gate, source, _), model, w, l, fingers = device
    found = []
    for piece_w, piece_fingers in pieces(w, fingers, most_fingers(name)):
        diffusion = [drain if k % 2 == 0 else source for k in range(piece_fingers + 1)]
        found.append((cell_name(model, piece_w, l, piece_fingers), diffusion, [gate] * piece_fingers))
    return found


def tapped(entries, tap, most=ROW_WIDTH):
    """entries in rows of at most `most`, with a tap at each end and within every TAP_SPACING"""
    rows, row, width, since_tap = [], [tap], sheet.item_width(tap), 0.0
    for entry in entries:
        size = sheet.item_width(entry) + 1.0
        if width + size > most:
            rows.append(row + [tap])
            row, width, since_tap = [tap], sheet.item_width(tap), 0.0
        # taps side by side would bring their buried layers too close
        if since_tap + size > TAP_SPACING and row[-1] != tap:
            row.append(tap)
            width += sheet.item_width(tap) + 1.0
            since_tap = 0.0
        row.append(entry)
        width += size
        since_tap += size
    return rows + [row + [tap]]


def width_of(items):
    return sum(sheet.item_width(entry) + 1.0 for entry in items)


def rows_of(region, group, kind):
    chosen = [device for device in mos if group_of(device[0]) == group and device[2].endswith(kind)
              and region_of(device[0]) == region]
    tap = ("ptap", "VSS") if kind == "nmos" else ("ntap", "VDDA")
    if not chosen:
        return []
    if group != "unit":
        return tapped([entry for device in chosen for entry in items_of(device)], tap)
    # each unit's NMOS and PMOS take the same stretch of their two rows, so its track stays short
    rows = []
    for members in SWITCH_ROWS[region]:
        row = []
        for unit in members:
            own, other = [[entry for device in mos if unit_of(device[0]) == unit and device[2].endswith(side)
                           for entry in items_of(device)]
                          for side in (kind, "pmos" if kind == "nmos" else "nmos")]
            own = tapped(own, tap, 1e9)[0][:-1]
            other = tapped(other, ("ntap", "VDDA") if kind == "nmos" else ("ptap", "VSS"), 1e9)[0][:-1]
            row.append((own, max(width_of(own), width_of(other))))
        rows.append(row)
    if region == "top":
        return [over_lines(row, tap) for row in rows]
    return [[entry for own, stretch in row for entry in own + [("space", stretch - width_of(own) - 1.0)]] + [tap]
            for row in rows]


def over_lines(row, tap):
    """One-unit groups' stretches, each as near the middle of its line as its neighbours allow, in a
    row padded to stay centred on the axis"""
    starts = []
    for (own, stretch), unit in zip(row, SINGLES):
        wanted = single_x[unit] - stretch / 2
        starts.append(max(wanted, starts[-1] + row[len(starts) - 1][1]) if starts else wanted)
    shift = sum(single_x[unit] - start - stretch / 2 for (own, stretch), unit, start in zip(row, SINGLES, starts))
    starts = [snap(start + max(0.0, shift / len(starts))) for start in starts]
    end = starts[-1] + row[-1][1] + sheet.item_width(tap)
    edge = snap(max(-starts[0], end) + 2.0)
    items = [("space", starts[0] + edge - 1.0)]
    for k, (own, stretch) in enumerate(row):
        following = starts[k + 1] if k + 1 < len(row) else starts[k] + stretch
        items += own + [("space", following - starts[k] - width_of(own) - 1.0)]
    return items + [tap, ("space", edge - end - 1.0)]


def marks():
    return len(top.polygons), len(top.references), len(stubs)


# Rows are drawn at height 0 and lifted once their channels are packed. Each entry holds the
# row's first and last polygon, reference and stub, its channels and its extent.
def draw_rows(region, order):
    drawn = []
    for name, kind, items in order:
        start = marks()
        below, above, top_y, width = sheet.device_row(name, items, 0.0, kind == "pmos")
        below.region = above.region = region
        if kind == "pmos":
            # one well over the devices' and the taps' own, to avoid notches between them
            wells = [extent(cells[entry[0]], NWELL) for entry in items if entry[0] != "space"]
            rect(NWELL, snap(-width / 2) - 0.5, min(w[1] for w in wells), snap(-width / 2) + width + 0.5,
                 max(w[3] for w in wells))
        drawn.append((start, marks(), below, above, top_y, kind == "pmos"))
    return drawn


def unit_order(region):
    found = {kind: rows_of(region, "unit", kind) for kind in ("nmos", "pmos")}
    # a unit's NMOS row and PMOS row are neighbours
    return [(f"{region}_unit_{kind[0]}{k}", kind, found[kind][k]) for k in range(len(SWITCH_ROWS[region]))
            for kind in ("nmos", "pmos")]


def gate_order(region, groups):
    return [(f"{region}_{group}_{kind[0]}{k}", kind, items) for group in groups for kind in ("nmos", "pmos")
            for k, items in enumerate(rows_of(region, group, kind))]


bottom_rows = draw_rows("bottom", gate_order("bottom", ("gate", "trim")) + unit_order("bottom"))
top_rows = draw_rows("top", unit_order("top") + gate_order("top", ("gate",)))

# A halving switch's drain and source stubs ran side by side down to their tracks and coupled the
# two chain units by 0.3 fF, so the stub of the neighbour's terminal first steps towards its own line.
JOG = 0.8
jog_from = {}
for index, (net, x, yv, channel) in enumerate(stubs):
    if channel.name.startswith("top_unit") and channel.name.endswith("_sd") and net in SINGLES:
        beside = [n for n, x2, y2, c in stubs if c is channel and n in SINGLES and n != net and abs(x2 - x) < 1.0]
        side = 1 if single_x[net] > x else -1
        if beside and abs(single_x[net] - x) > 2.0:
            jog_from[index] = x
            stubs[index] = (net, snap(x + side * JOG), yv, channel)


# the odd plates: Cs trim, slope trim and dump-gate loads under everything, the one-unit groups'
# dump-gate loads over everything, tabs and stubs below them
def draw_plates(region, chosen, avoid):
    channel = sheet.new_channel(f"{region}_plates")
    channel.region = region
    start, vias = marks(), len(sheet.cap_vias)
    widths = [extent(cells[cell_name(*device[2:])], MIM)[2] for device in chosen]

    def plate_vias(x):
        found = []
        for w in widths:
            found += [x - 1.3, x + w / 2]
            x += w + 4.0
        return found

    begin = snap(-sum(w + 4.0 for w in widths) / 2 + 2.0)
    x = next(begin + 0.25 * k for k in range(40)
             if all(abs(via - other) > 0.7 for via in plate_vias(begin + 0.25 * k) for other in avoid))
    for device in chosen:
        plate, bottom = device[1]
        x += sheet.capacitor(x, 0.0, cell_name(*device[2:]), plate, bottom, False, channel) + 4.0
    height = max(extent(cells[cell_name(*device[2:])], MIM)[3] for device in chosen)
    return start, marks(), channel, height, sheet.cap_vias[vias:]


# risers: one Metal4 drop for each bus from under the array to its switches, over their middle,
# clear of the array's lines and of each other
riser_x = {}
for net in BUSES:
    xs = [x for n, x, yv, channel in stubs if n == net and channel.name.startswith("bottom_unit")]
    middle = sum(xs) / len(xs)
    free = [snap(middle + k * 0.1) for k in range(-200, 201)]
    riser_x[net] = min((x for x in free if all(abs(x - line) > 0.6 for line in line_x.values())
                        and all(abs(x - other) > 2.5 for other in riser_x.values())),
                       key=lambda x: abs(x - middle))

# S's riser passes the plates on its way to the Cs trim, so their vias keep clear of it
bottom_plates = draw_plates("bottom", [device for device in plates if region_of(device[0]) == "bottom"],
                            [riser_x["S"]])
top_plates = draw_plates("top", [device for device in plates if region_of(device[0]) == "top"], [])

# columns: VSS and the nets on both sides of the array left of everything, the unit nets on their
# risers or lines, the others near their stubs
region_nets = {"bottom": {}, "top": {}}
for channel in sheet.channels:
    for net in channel.nets:
        region_nets[channel.region].setdefault(net, set()).add(channel.name)
both = set(region_nets["bottom"]) & set(region_nets["top"])
assert both <= {"S", "VSS", *CROSSING}, both
left = min([X0 - 0.6] + [x for _, x, _, _ in stubs]) - 2.0
shared_x = {"VSS": snap(left)}
for k, net in enumerate(CROSSING):
    shared_x[net] = snap(left - 1.0 - k * COLUMN_PITCH * 2)
column_x = {"bottom": dict(riser_x, **shared_x), "top": dict(single_x, S=s_up_x, **shared_x)}
stub_x = {}
for net, x, yv, channel in stubs:
    stub_x.setdefault((channel.region, net), []).append(x)
# A gate column beside a riser kicked its unit whenever that gate switched (2.2 fF between
# dump_comp4 and c4), so the columns keep 2 um from the unit nets' own columns.
for region, plate_set in (("bottom", bottom_plates), ("top", top_plates)):
    own = column_x[region]
    slots = [snap(left + 1.0 + k * COLUMN_PITCH) for k in range(int(-2 * left / COLUMN_PITCH))]
    slots = [slot for slot in slots if all(abs(slot - x) > 0.6 for x in plate_set[4])
             and all(abs(slot - x) > 2.0 for net, x in own.items() if net in UNIT_NODES or net == "S")]
    joined = [net for net, used in region_nets[region].items() if net not in own and len(used) > 1]
    for net in sorted(joined, key=lambda net: (-len(stub_x[(region, net)]), net)):
        mean = sum(stub_x[(region, net)]) / len(stub_x[(region, net)])
        own[net] = min(slots, key=lambda slot: abs(slot - mean))
        slots.remove(own[net])


# tracks: each net's span from its stubs to its column, packed left to right onto lines

def pack(spans):
    """spans: {net: (x0, x1)}; returns {net: line}, lines counted from the row outwards"""
    ends, line_of = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        line = next((k for k, end in enumerate(ends) if end + TRACK_GAP <= x0), len(ends))
        if line == len(ends):
            ends.append(x1)
        ends[line] = x1
        line_of[net] = line
    return line_of


def spans_of(channel):
    spans = {}
    for net in channel.nets:
        xs = [x for n, x, yv, c in stubs if n == net and c is channel]
        if net in column_x[channel.region]:
            xs.append(column_x[channel.region][net])
        x0, x1 = min(xs) - 0.25, max(xs) + 0.25
        if x1 - x0 < 0.8:
            x0 = snap((x0 + x1) / 2 - 0.4)
            x1 = x0 + 0.8
        spans[net] = (x0, x1)
    return spans


line_of = {channel.name: pack(spans_of(channel)) for channel in sheet.channels}
# The units' own tracks take the lines nearest their rows. S, the supplies and the discharge stacks'
# middle nodes keep a free line away from them: the middle node floats while its unit shares, so
# only part of a coupling to it counts in the unit's weight.
for channel in sheet.channels:
    if channel.name.startswith(("top_unit", "bottom_unit")):
        spans = spans_of(channel)
        far = {net: span for net, span in spans.items() if net in ("S", "VSS", "VDDA") or net.endswith("_dis")}
        line_of[channel.name] = pack({net: span for net, span in spans.items() if net not in far})
        last = max(line_of[channel.name].values(), default=-1) + 1
        line_of[channel.name].update({net: last + 1 + line for net, line in pack(far).items()})


def height(channel):
    return (max(line_of[channel.name].values(), default=0) + 1) * TRACK_PITCH


def lift(start, end, dy):
    for polygon in top.polygons[start[0]:end[0]]:
        polygon.translate(0, dy)
    for reference in top.references[start[1]:end[1]]:
        reference.origin = (reference.origin[0], reference.origin[1] + dy)
    stubs[start[2]:end[2]] = [(net, x, y + dy, channel) for net, x, y, channel in stubs[start[2]:end[2]]]


def stack(rows, y):
    for k, (start, end, below, above, top_y, well) in enumerate(rows):
        # two wells one above the other keep the buried layer's spacing
        y_row = snap(y + 1.2 + height(below) + 1.0 + (1.5 if well and k and rows[k - 1][5] else 0.0))
        lift(start, end, y_row)
        below.base, below.step = y_row - 1.2, -TRACK_PITCH
        above.base, above.step = y_row + top_y + 1.0, TRACK_PITCH
        y = y_row + top_y + 1.0 + height(above) + 0.5
    return y


def stack_plates(plate_set, y):
    start, end, channel, plate_height, _ = plate_set
    plate_y = snap(y + 4.2 + height(channel))
    lift(start, end, plate_y)
    channel.base, channel.step = plate_y - 4.2, -TRACK_PITCH
    return plate_y + plate_height


# heights, bottom up: plates with their channel, the rows, the buses, the array, then the rows and
# plates over it
y = stack(bottom_rows, stack_plates(bottom_plates, 0.0) + 2.0)
bus_y = {net: snap(y + 2.0 + (2 * k + 1) * TRACK_PITCH) for k, net in enumerate(BUSES)}
shields = [snap(y + 2.0 + 2 * k * TRACK_PITCH) for k in range(len(BUSES) + 1)]
Y0 = snap(max(shields) + 8.0)
array_top = Y0 + (ARRAY_ROWS + 2) * PY - GAP_Y
stack_plates(top_plates, stack(top_rows, array_top + 2.0))

tracks = []
track_y = {}
for channel in sheet.channels:
    for net, (x0, x1) in spans_of(channel).items():
        ty = channel.base + line_of[channel.name][net] * channel.step
        rect(METAL3, x0, ty - 0.1, x1, ty + 0.1)
        tracks.append((net, ty, x0, x1, channel.region))
        track_y[(channel.name, net)] = ty

for index, (net, x, yv, channel) in enumerate(stubs):
    if index in jog_from:
        # the step ends 0.15 beyond the via, as a stub does
        rect(METAL2, min(x - 0.1, jog_from[index] - 0.15), yv - 0.1, max(x + 0.1, jog_from[index] + 0.15), yv + 0.1)
    sheet.stub(x, yv, track_y[(channel.name, net)])


def first_track(net, region):
    return min(ty for n, ty, x0, x1, r in tracks if n == net and r == region)


# The array between them. A line for each net in a column joins its capacitors' landings, down to its
# bus under the array or, for a one-unit group, up to its switches. Dummies join their landing to
# their own bottom plate.
unit_cell = cells[cell_name("cap_cmim", unit_side, unit_side, 1)]
landings = {}
for i in range(ARRAY_ROWS + 2):
    yb = Y0 + i * PY
    for j in range(2 * RING + 1):
        xl = X0 + j * PX
        row, column = i - 1, j - RING
        net = net_of.get((row, column), "ring")
        xm = xl + unit_side / 2
        xc = line_x.get((column, net), xm)
        top.add(gdstk.Reference(unit_cell, (xl, yb)))
        # Every plate has the same tab, as wide as its own TopMetal1, and a landing that reaches from
        # its TopVia1 to its line.
        xv = min(max(xc, xm - 1.2), xm + 1.2)
        rect(TOPMETAL1, xl + 0.41, yb - 2.7, xl + unit_side - 0.41, yb + 0.5)
        rect(METAL5, min(xv, xc) - 0.4, yb - 2.4, max(xv, xc) + 0.4, yb - 1.6)
        square(TOPVIA1, xv, yb - 2.0, 0.21)
        if j < 2 * RING:
            # the bottom plates joined across the columns and over the gap between rows
            rect(METAL5, xl + unit_side, yb - 0.6, xl + PX, yb + unit_side + 0.6)
            rect(METAL5, xl + unit_side + 0.2, yb - 3.4, xl + PX - 0.2, yb - 0.6)
        if net in ("ring", None):
            rect(METAL5, xv - 0.4, yb - 2.4, xv + 0.4, yb - 0.6)
            continue
        square(VIA4, xc, yb - 2.0, 0.095)
        landings.setdefault((column, net), []).append(yb - 2.0)



def plate_under(x, y0, y1):
    """a point under a capacitor's bottom plate in the column at x, between y0 and y1"""
    j = int((x - X0) // PX)
    for i in range(ARRAY_ROWS + 2):
        y = Y0 + i * PY + unit_side / 2
        if y0 + 0.3 < y < y1 - 0.3 and X0 + j * PX + 0.5 < x < X0 + j * PX + unit_side - 0.5:
            return y
    raise ValueError(f"no bottom plate over the shield at {x}, {y0} to {y1}")


# A group is made up to the common wiring per unit capacitor by VSS lines beside its own lines, over
# a set length from the array's lower edge up or from a one-unit group's landing up. Each VSS line
# drops onto a bottom plate above it.
for (column, net), ys in landings.items():
    x = line_x[(column, net)]
    pad = PAD.get(net, 0.0)
    if net in SINGLES:
        y0, y1 = min(ys), first_track(net, "top")
        # a short length is centred on the unit's own bottom plate, where its VSS lines drop
        pad_from = snap(y0 + 2.0 + unit_side / 2 - min(pad / 2, 1.8 + unit_side / 2))
    else:
        pad_from = snap(Y0 + unit_side / 2 - min(pad / 2, 0.8))
        y0, y1 = bus_y[net], max(ys + [pad_from + pad])
        assert y1 < array_top - 0.5, (net, column, y1)
        if net == "S" and column == S_UP:
            y1 = first_track("S", "top")
        square(VIA3, x, bus_y[net], 0.095)
    rect(METAL4, x - 0.1, y0 - 0.15, x + 0.1, y1 + 0.15)
    if pad > 0:
        pad_to = snap(pad_from + pad)
        assert pad_to <= y1 + 0.15, (net, column, pad)
        sides = [-0.5, 0.5]
        if net in DOUBLE:
            # a second line on the inner side, from the bus up or from the switches' first track
            # down, between the same VSS lines
            inner = -1.0 if column > 0 else 1.0
            joint = y1 if net in SINGLES else bus_y[net]
            rect(METAL4, x + inner - 0.1, min(joint, pad_from) - 0.15, x + inner + 0.1, max(joint, pad_to) + 0.15)
            square(VIA3, x + inner, joint, 0.095)
            sides.append(1.5 * inner)
        for side in sides:
            rect(METAL4, x + side - 0.1, pad_from, x + side + 0.1, pad_to)
            square(VIA4, x + side, plate_under(x + side, pad_from, min(pad_to, array_top)), 0.095)

right = X0 + (2 * RING + 1) * PX - GAP_X + 0.6
for ty in shields:
    rect(METAL3, snap(left) - 0.25, ty - 0.1, right, ty + 0.1)
    tracks.append(("VSS", ty, snap(left) - 0.25, right, "bottom"))
for net in BUSES:
    ends = [x for (column, n), x in line_x.items() if n == net] + [riser_x[net]]
    x0, x1 = min(ends) - 0.25, max(ends) + 0.25
    rect(METAL3, x0, bus_y[net] - 0.1, x1, bus_y[net] + 0.1)
    tracks.append((net, bus_y[net], x0, x1, "bottom"))

drawn_columns = set()
for region in ("bottom", "top"):
    for net, x in column_x[region].items():
        shared = net in shared_x
        if shared and net in drawn_columns:
            continue
        ys = [ty for n, ty, x0, x1, r in tracks if n == net and (shared or r == region)
              and x0 < x - 0.2 and x1 > x + 0.2]
        if ys:
            sheet.column(x, ys)
            drawn_columns.add(net)

# VSS reaches the array's bottom plates through a Metal5 spine over its column
spine = shared_x["VSS"]
rect(METAL5, spine - 0.4, Y0 - 3.4, X0, array_top + 0.6)
for i in range(ARRAY_ROWS + 2):
    square(VIA4, spine, Y0 + i * PY + unit_side / 2, 0.095)
    square(METAL4, spine, Y0 + i * PY + unit_side / 2, 0.2)

# ports on their first track
for port in ports:
    net, ty, x0, x1, region = next(track for track in tracks if track[0] == port)
    sheet.pin(port, METAL3, x0 + 0.15, ty)

sheet.write(OUTPUT)
print(f"{OUTPUT}: {len(stubs)} stubs, {len(tracks)} tracks, {top.bounding_box()}")

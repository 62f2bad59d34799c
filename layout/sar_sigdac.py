# Layout of sar_sigdac: unit capacitors in a common-centroid array inside a ring of dummies, the unit
# switches right under it, then the slope trim, the switch gates and the odd plates at the bottom
import gdstk

from drawing import (METAL3, METAL4, METAL5, MIM, NWELL, TOPMETAL1, TOPVIA1, VIA3, VIA4, Sheet, extent,
                     snap)
from sigdac_netlist import cell_name, pieces, read_devices, read_ports

DEVICES = "build/layout/sigdac_devices.gds"
OUTPUT = "build/layout/sar_sigdac.gds"

TRACK_PITCH = 0.5
COLUMN_PITCH = 0.6
TRACK_GAP = 0.6
ROW_WIDTH = 100.0
TAP_SPACING = 12.0
GAP_X, GAP_Y = 2.0, 4.0
ARRAY_ROWS = 4
# each row's landing and Metal4 line sit at their own offset from the middle of the column, with
# VSS lines between and beside them
LINE_OFFSETS = [-1.5, -0.5, 0.5, 1.5]
SHIELD_OFFSETS = [-2.0, -1.0, 0.0, 1.0, 2.0]
UNITS = ["u2", "u3", "u4", "u5", "u6", "c0", "c1", "c2", "c3", "c4"]
SWITCH_ROWS = [["u2", "u3"], ["u4", "c4", "c3", "c2", "c1", "c0", "u6", "u5"]]

# Each unit's lines run on over the top of the array by this much (um), about 0.33 fF a um, set from
# the extracted nodes with layout/sigdac_balance.py. What is made equal per unit capacitor is the
# wiring to nodes that hold still while the unit shares, less the schematic's pads of absent switch
# terminals and of the unscaled precharge device (34.6 fF). Couplings to S and to the other shared
# units carry no charge into S, so they are left out. c0 needs no extension, its riser being the
# longest. c4 is never shared and matches c3's whole node instead, for the last halving.
EXTEND = {"u2": 34.06, "u3": 32.6, "u4": 26.46, "u5": 13.09, "u6": 6.16, "c1": 15.88, "c2": 20.07, "c3": 22.51, "c4": 27.69}
EXTEND_ROOM = 40.0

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


# unit array: groups in whole columns mirrored about the middle one, so each is centred in x and
# spans the full height, with columns of Cs between the groups, whose top plates would couple across;
# the one-unit groups and u5 share the three middle columns
MIDDLE = {-1: ["c4", "c3", "c2", "u5"], 0: ["c1", "c0", "S", None], 1: ["u6", None, None, "u5"]}
OUTWARDS = [("u4", "S"), "S", "u3", "S", "u2", "u2", "S"]

net_of = {}
for column, nets in MIDDLE.items():
    for row, net in enumerate(nets):
        net_of[(row, column)] = net
for k, fill in enumerate(OUTWARDS):
    for side in (-1, 1):
        for row in range(ARRAY_ROWS):
            if isinstance(fill, tuple):
                net_of[(row, side * (k + 2))] = fill[0] if 0 < row < ARRAY_ROWS - 1 else fill[1]
            else:
                net_of[(row, side * (k + 2))] = fill
counts = {}
for device in units:
    counts[device[1][0]] = counts.get(device[1][0], 0) + 1
placed = {}
for net in net_of.values():
    if net:
        placed[net] = placed.get(net, 0) + 1
assert placed == counts, (placed, counts)
HALF = len(OUTWARDS) + 1
RING = HALF + 1


# device rows: unit switches nearest the array, the one-unit groups in the middle under their caps

def unit_of(name):
    prefix, _, rest = name.partition("_")
    if prefix in ("PRE", "DIS", "CMP", "SH", "HV"):
        for unit in UNITS:
            if rest in (unit, unit + "a", unit + "b", unit + "n", unit + "p"):
                return unit
    return None


def group_of(name):
    if unit_of(name):
        return "unit"
    if "slope" in name or name.startswith(("SELB", "JNOR", "JOIN", "TIE_S", "PRE_S")):
        return "trim"
    return "gate"


def items_of(device):
    name, (drain, gate, source, _), model, w, l, fingers = device
    found = []
    for piece_w, piece_fingers in pieces(w, fingers):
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


def rows_of(group, kind):
    chosen = [device for device in mos if group_of(device[0]) == group and device[2].endswith(kind)]
    tap = ("ptap", "VSS") if kind == "nmos" else ("ntap", "VDDA")
    if group != "unit":
        return tapped([entry for device in chosen for entry in items_of(device)], tap)
    # each unit's NMOS and PMOS take the same stretch of their two rows, so its track stays short
    rows = []
    for members in SWITCH_ROWS:
        row = []
        for unit in members:
            own, other = [[entry for device in mos if unit_of(device[0]) == unit and device[2].endswith(side)
                           for entry in items_of(device)]
                          for side in (kind, "pmos" if kind == "nmos" else "nmos")]
            own = tapped(own, tap, 1e9)[0][:-1]
            other = tapped(other, ("ntap", "VDDA") if kind == "nmos" else ("ptap", "VSS"), 1e9)[0][:-1]
            row += own + [("space", max(0.0, width_of(other) - width_of(own)) - 1.0)]
        rows.append(row + [tap])
    return rows


# Rows are drawn at height 0 and lifted once their channels are packed. Each entry holds the
# row's first polygon, reference and stub, its channels and its extent.
rows = []
order = [(f"{group}_{kind[0]}{k}", kind, items) for group in ("gate", "trim") for kind in ("nmos", "pmos")
         for k, items in enumerate(rows_of(group, kind))]
# a unit's NMOS row and PMOS row are neighbours
unit_rows = {kind: rows_of("unit", kind) for kind in ("nmos", "pmos")}
order += [(f"unit_{kind[0]}{k}", kind, unit_rows[kind][k]) for k in range(len(SWITCH_ROWS))
          for kind in ("nmos", "pmos")]
for name, kind, items in order:
    marks = len(top.polygons), len(top.references), len(stubs)
    below, above, top_y, width = sheet.device_row(name, items, 0.0, kind == "pmos")
    if kind == "pmos":
        # one well over the devices' and the taps' own, to avoid notches between them
        wells = [extent(cells[entry[0]], NWELL) for entry in items if entry[0] != "space"]
        rect(NWELL, snap(-width / 2) - 0.5, min(w[1] for w in wells), snap(-width / 2) + width + 0.5,
             max(w[3] for w in wells))
    rows.append((marks, below, above, top_y, kind == "pmos"))

# risers: one Metal4 drop for each floating net from its bus under the array to its switches, over
# their middle, clear of the array's lines and of each other
PX, PY = unit_side + GAP_X, unit_side + GAP_Y
X0 = snap(-(2 * RING + 1) * PX / 2 + GAP_X / 2)


def column_middle(column):
    return X0 + (column + RING) * PX + unit_side / 2


line_x = {(row, column): snap(column_middle(column) + LINE_OFFSETS[row])
          for row in range(ARRAY_ROWS) for column in range(-HALF, HALF + 1)}
shield_x = [snap(column_middle(column) + offset)
            for column in range(-HALF, HALF + 1) for offset in SHIELD_OFFSETS]
riser_x = {}
for net in ["S"] + [unit for members in SWITCH_ROWS for unit in members]:
    xs = [x for n, x, yv, channel in stubs if n == net and channel.name.startswith("unit")]
    middle = sum(xs) / len(xs)
    free = [snap(middle + k * 0.1) for k in range(-200, 201)]
    riser_x[net] = min((x for x in free if all(abs(x - line) > 0.6 for line in [*line_x.values(), *shield_x])
                        and all(abs(x - other) > 2.5 for other in riser_x.values())),
                       key=lambda x: abs(x - middle))

# the odd plates at the bottom: Cs trim, slope trim and dump-gate loads, tabs and stubs below them
plate_channel = sheet.new_channel("plates")
plate_marks = len(top.polygons), len(top.references), len(stubs)
widths = [extent(cells[cell_name(*device[2:])], MIM)[2] for device in plates]


def plate_vias(x):
    found = []
    for w in widths:
        found += [x - 1.3, x + w / 2]
        x += w + 4.0
    return found


# S's riser passes the plates on its way to the Cs trim, so their vias keep clear of it
start = snap(-sum(w + 4.0 for w in widths) / 2 + 2.0)
x = next(start + 0.25 * k for k in range(40)
         if all(abs(via - riser_x["S"]) > 0.7 for via in plate_vias(start + 0.25 * k)))
for device in plates:
    plate, bottom = device[1]
    x += sheet.capacitor(x, 0.0, cell_name(*device[2:]), plate, bottom, False, plate_channel) + 4.0
plates_height = max(extent(cells[cell_name(*device[2:])], MIM)[3] for device in plates)

# columns: VSS left of everything, the floating nets on their risers, the others near their stubs
nets_channels = {}
for channel in sheet.channels:
    for net in channel.nets:
        nets_channels.setdefault(net, set()).add(channel.name)
joined = [net for net, used in nets_channels.items() if len(used) > 1]
left = min([X0 - 0.6] + [x for _, x, _, _ in stubs]) - 2.0
column_x = dict(riser_x, VSS=snap(left))
stub_x = {}
for net, x, yv, channel in stubs:
    stub_x.setdefault(net, []).append(x)
# A gate column beside a riser kicked its unit whenever that gate switched (2.2 fF between
# dump_comp4 and c4), so the columns keep 2 um from the risers.
slots = [snap(left + 1.0 + k * COLUMN_PITCH) for k in range(int(-2 * left / COLUMN_PITCH))]
slots = [slot for slot in slots if all(abs(slot - x) > 0.6 for x in sheet.cap_vias)
         and all(abs(slot - x) > 2.0 for x in riser_x.values())]
for net in sorted((net for net in joined if net not in column_x), key=lambda net: (-len(stub_x[net]), net)):
    mean = sum(stub_x[net]) / len(stub_x[net])
    column_x[net] = min(slots, key=lambda slot: abs(slot - mean))
    slots.remove(column_x[net])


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
        if net in column_x:
            xs.append(column_x[net])
        x0, x1 = min(xs) - 0.25, max(xs) + 0.25
        if x1 - x0 < 0.8:
            x0 = snap((x0 + x1) / 2 - 0.4)
            x1 = x0 + 0.8
        spans[net] = (x0, x1)
    return spans


line_of = {channel.name: pack(spans_of(channel)) for channel in sheet.channels}


def height(channel):
    return (max(line_of[channel.name].values(), default=0) + 1) * TRACK_PITCH


def lift(marks, ends, dy):
    for polygon in top.polygons[marks[0]:ends[0]]:
        polygon.translate(0, dy)
    for reference in top.references[marks[1]:ends[1]]:
        reference.origin = (reference.origin[0], reference.origin[1] + dy)
    stubs[marks[2]:ends[2]] = [(net, x, y + dy, channel) for net, x, y, channel in stubs[marks[2]:ends[2]]]


# heights, bottom up: plates with their channel, then the rows
everything = len(top.polygons), len(top.references), len(stubs)
plate_y = snap(4.2 + height(plate_channel))
lift(plate_marks, everything, plate_y)
plate_channel.base, plate_channel.step = plate_y - 4.2, -TRACK_PITCH
y = plate_y + plates_height + 2.0
for k, (marks, below, above, top_y, well) in enumerate(rows):
    ends = rows[k + 1][0] if k + 1 < len(rows) else plate_marks
    # two wells one above the other keep the buried layer's spacing
    y_row = snap(y + 1.2 + height(below) + 1.0 + (1.5 if well and rows[k - 1][4] else 0.0))
    lift(marks, ends, y_row)
    below.base, below.step = y_row - 1.2, -TRACK_PITCH
    above.base, above.step = y_row + top_y + 1.0, TRACK_PITCH
    y = y_row + top_y + 1.0 + height(above) + 0.5

tracks = []
track_y = {}
for channel in sheet.channels:
    for net, (x0, x1) in spans_of(channel).items():
        ty = channel.base + line_of[channel.name][net] * channel.step
        rect(METAL3, x0, ty - 0.1, x1, ty + 0.1)
        tracks.append((net, ty, x0, x1))
        track_y[(channel.name, net)] = ty

for net, x, yv, channel in stubs:
    sheet.stub(x, yv, track_y[(channel.name, net)])

# The array over the rows. Every capacitor has its own Metal4 line over the full height of the array
# down to the lowest bus under it, so each carries the same wire; the buses join each group's lines
# and lie between VSS shields.
bus_nets = ["VSS", "S"] + UNITS
bus_y = {net: snap(y + 2.0 + (2 * k + 1) * TRACK_PITCH) for k, net in enumerate(bus_nets[::-1])}
shields = [snap(y + 2.0 + 2 * k * TRACK_PITCH) for k in range(len(bus_nets) + 1)]
Y0 = snap(max(shields) + 8.0)
lines_top = Y0 + ARRAY_ROWS * PY - 1.8
unit_cell = cells[cell_name("cap_cmim", unit_side, unit_side, 1)]
spans = {}
for i in range(ARRAY_ROWS + 2):
    yb = Y0 + i * PY
    for j in range(2 * RING + 1):
        xl = X0 + j * PX
        row, column = i - 1, j - RING
        net = net_of.get((row, column), "ring")
        xm = xl + unit_side / 2
        xc = line_x[(row, column)] if net != "ring" else xm
        top.add(gdstk.Reference(unit_cell, (xl, yb)))
        # Every plate has the same tab, as wide as its own TopMetal1, and a landing that reaches from
        # its TopVia1 to its line; the dummies' landings are joined to their own bottom plate.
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
        if net == "ring":
            continue
        net = net or "VSS"
        square(VIA4, xc, yb - 2.0, 0.095)
        rect(METAL4, xc - 0.1, min(shields) - 0.15, xc + 0.1, lines_top + EXTEND.get(net, 0.0))
        square(VIA3, xc, bus_y[net], 0.095)
        x0, x1 = spans.get(net, (xc, xc))
        spans[net] = (min(x0, xc), max(x1, xc))
for x in shield_x:
    rect(METAL4, x - 0.1, min(shields) - 0.15, x + 0.1, lines_top + EXTEND_ROOM + 0.5)
    square(VIA3, x, min(shields), 0.095)
right = X0 + (2 * RING + 1) * PX - GAP_X + 0.6
for ty in shields:
    rect(METAL3, snap(left) - 0.25, ty - 0.1, right, ty + 0.1)
    tracks.append(("VSS", ty, snap(left) - 0.25, right))
for net in bus_nets:
    ends = [*spans[net], riser_x.get(net, spans[net][0])]
    x0, x1 = min(ends) - 0.25, max(ends) + 0.25
    rect(METAL3, x0, bus_y[net] - 0.1, x1, bus_y[net] + 0.1)
    tracks.append((net, bus_y[net], x0, x1))
array_top = Y0 + (ARRAY_ROWS + 2) * PY - GAP_Y

for net, x in column_x.items():
    ys = [ty for n, ty, x0, x1 in tracks if n == net and x0 < x - 0.2 and x1 > x + 0.2]
    sheet.column(x, ys)

# VSS reaches the array's bottom plates through a Metal5 spine over its column
spine = column_x["VSS"]
rect(METAL5, spine - 0.4, Y0 - 3.4, X0, array_top + 0.6)
rect(METAL4, spine - 0.1, max(shields), spine + 0.1, array_top)
for i in range(ARRAY_ROWS + 2):
    square(VIA4, spine, Y0 + i * PY + unit_side / 2, 0.095)
    square(METAL4, spine, Y0 + i * PY + unit_side / 2, 0.2)

# ports on their first track
for port in ports:
    net, ty, x0, x1 = next(track for track in tracks if track[0] == port)
    sheet.pin(port, METAL3, x0 + 0.15, ty)

sheet.write(OUTPUT)
print(f"{OUTPUT}: {len(stubs)} stubs, {len(tracks)} tracks, {len(column_x)} columns, {top.bounding_box()}")

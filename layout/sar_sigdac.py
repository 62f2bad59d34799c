# Layout of sar_sigdac: unit capacitors in a common-centroid array inside a ring of dummies, the
# other plates in a row below it, and the switches and their gates in rows under that
import gdstk

from drawing import METAL3, METAL4, METAL5, MIM, NWELL, TOPMETAL1, TOPVIA1, VIA3, VIA4, Sheet, extent, snap
from sigdac_netlist import cell_name, pieces, read_devices, read_ports

DEVICES = "build/layout/sigdac_devices.gds"
OUTPUT = "build/layout/sar_sigdac.gds"

TRACK_PITCH = 0.5
COLUMN_PITCH = 0.5
ROW_WIDTH = 90.0
TAP_SPACING = 12.0
GAP_X, GAP_Y = 1.0, 4.0
ARRAY_ROWS, ARRAY_COLUMNS = 5, 13
UNITS = ["u2", "u3", "u4", "u5", "u6", "c0", "c1", "c2", "c3", "c4"]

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


# device rows: unit switches nearest the array, then the slope trim, then the gates at the bottom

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


def rows_of(group, kind):
    chosen = [device for device in mos if group_of(device[0]) == group and device[2].endswith(kind)]
    if group == "unit":
        chosen.sort(key=lambda device: UNITS.index(unit_of(device[0])))
    tap = ("ptap", "VSS") if kind == "nmos" else ("ntap", "VDDA")
    rows, row, width, since_tap = [], [tap], sheet.item_width(tap), 0.0
    for entry in [entry for device in chosen for entry in items_of(device)]:
        size = sheet.item_width(entry) + 1.0
        if width + size > ROW_WIDTH:
            rows.append(row + [tap])
            row, width, since_tap = [tap], sheet.item_width(tap), 0.0
        if since_tap + size > TAP_SPACING:
            row.append(tap)
            width += sheet.item_width(tap) + 1.0
            since_tap = 0.0
        row.append(entry)
        width += size
        since_tap += size
    rows.append(row + [tap])
    return rows


def below_nets(items):
    nets = []
    for entry in items:
        for net in [entry[1]] if len(entry) == 2 else entry[1]:
            if net not in nets:
                nets.append(net)
    return nets


row_channels = []
y = 0.0
order = []
for group in ("gate", "trim", "unit"):
    for kind in ("nmos", "pmos"):
        order += [(f"{group}_{kind[0]}{k}", items, kind == "pmos") for k, items in enumerate(rows_of(group, kind))]
for name, items, well in order:
    y_row = y + 1.2 + max(1, len(below_nets(items))) * TRACK_PITCH + 1.0
    below, above, top_y, width = sheet.device_row(name, items, y_row, well)
    if well:
        # one well over the devices' and the taps' own, to avoid notches between them
        wells = [extent(cells[entry[0]], NWELL) for entry in items]
        rect(NWELL, snap(-width / 2) - 0.5, y_row + min(w[1] for w in wells), snap(-width / 2) + width + 0.5,
             y_row + max(w[3] for w in wells))
    below.base, below.step = y_row - 1.2, -TRACK_PITCH
    above.base, above.step = top_y + 1.0, TRACK_PITCH
    row_channels.append((below, above))
    y = top_y + 1.0 + max(1, len(above.nets)) * TRACK_PITCH + 0.5

# the plates beside the array: Cs trim, slope trim and dump-gate loads, top plate tabs below them
plate_channel = sheet.new_channel("plates")
CAP_Y = y + 4.2 + (len({device[1][0] for device in plates}) + 1) * TRACK_PITCH + 1.0
x = snap(-sum(extent(cells[cell_name(*device[2:])], MIM)[2] + 4.0 for device in plates) / 2 + 2.0)
for device in plates:
    name = cell_name(*device[2:])
    w = sheet.capacitor(x, CAP_Y, name, device[1][0], device[1][1], False, plate_channel)
    x += w + 4.0
plate_channel.base, plate_channel.step = CAP_Y - 4.2, -TRACK_PITCH
plates_top = CAP_Y + max(extent(cells[cell_name(*device[2:])], MIM)[3] for device in plates)


# unit array: symmetric pairs of places about the centre, filled in proportion to each group's pairs

def array_places():
    centre = ((ARRAY_ROWS - 1) / 2, (ARRAY_COLUMNS - 1) / 2)
    places = sorted(((r, c) for r in range(ARRAY_ROWS) for c in range(ARRAY_COLUMNS)),
                    key=lambda p: ((p[0] - centre[0]) ** 2 + ((p[1] - centre[1]) * 1.2) ** 2, p))
    pairs, seen = [], set()
    for r, c in places:
        mirror = (ARRAY_ROWS - 1 - r, ARRAY_COLUMNS - 1 - c)
        if (r, c) in seen:
            continue
        seen.update({(r, c), mirror})
        pairs.append(((r, c), mirror))
    return pairs


counts = {}
for device in units:
    counts[device[1][0]] = counts.get(device[1][0], 0) + 1
assert sum(counts.values()) == ARRAY_ROWS * ARRAY_COLUMNS, counts
pairs = array_places()
net_of = {}
# The one place without a mirror (the centre) takes the odd unit of a one-unit group; the other
# one-unit groups and the odd unit of Cs take the nearest pairs, one on each side.
centre, *pairs = pairs
singles = [net for net in counts if counts[net] % 2]
net_of[centre[0]] = singles.pop(0)
counts[net_of[centre[0]]] -= 1
while singles:
    a, b = pairs.pop(0)
    net_of[a] = singles.pop(0)
    net_of[b] = singles.pop(0) if singles else max(counts, key=lambda net: counts[net] if counts[net] % 2 == 0 else 0)
    counts[net_of[a]] -= 1
    counts[net_of[b]] -= 1
halves = {net: count // 2 for net, count in counts.items() if count}
total = sum(halves.values())
given = {net: 0 for net in halves}
for k, (a, b) in enumerate(pairs):
    net = max(halves, key=lambda net: (halves[net] * (k + 1) / total - given[net], halves[net]))
    given[net] += 1
    net_of[a] = net_of[b] = net
assert all(given[net] == halves[net] for net in halves), given

PX, PY = unit_side + GAP_X, unit_side + GAP_Y
X0 = snap(-(ARRAY_COLUMNS + 2) * PX / 2 + GAP_X / 2)
Y0 = snap(plates_top + 9.0)
unit_cell = cells[cell_name("cap_cmim", unit_side, unit_side, 1)]
array_tracks = []
array_stubs = {}
for i in range(ARRAY_ROWS + 2):
    yb = Y0 + i * PY
    row_nets = []
    for j in range(ARRAY_COLUMNS + 2):
        xl = X0 + j * PX
        xc = xl + unit_side / 2
        top.add(gdstk.Reference(unit_cell, (xl, yb)))
        # every plate has the same tab and landing, the dummies' joined to their own bottom plate
        rect(TOPMETAL1, xc - 0.85, yb - 2.7, xc + 0.85, yb + 0.5)
        rect(METAL5, xc - 0.4, yb - 2.4, xc + 0.4, yb - 1.6)
        square(TOPVIA1, xc, yb - 2.0, 0.21)
        if j < ARRAY_COLUMNS + 1:
            rect(METAL5, xl + unit_side - 1.2, yb - 3.4, xl + PX + 1.2, yb - 0.6)
        net = net_of.get((i - 1, j - 1)) if 0 < i <= ARRAY_ROWS and 0 < j <= ARRAY_COLUMNS else None
        if net is None:
            rect(METAL5, xc - 0.4, yb - 2.4, xc + 0.4, yb - 0.6)
            continue
        square(VIA4, xc, yb - 2.0, 0.095)
        square(METAL4, xc, yb - 2.0, 0.2)
        array_stubs.setdefault(i, []).append((net, xc))
        if net not in row_nets:
            row_nets.append(net)
    for k, net in enumerate(row_nets):
        array_tracks.append((net, yb - 2.7 - k * TRACK_PITCH, i))
array_top = Y0 + (ARRAY_ROWS + 2) * PY - GAP_Y

# columns: the array's nets and VSS in a band left of everything, the other nets near their stubs
nets_channels = {}
for channel in sheet.channels:
    for net in channel.nets:
        nets_channels.setdefault(net, []).append(channel.name)
for net, ty, i in array_tracks:
    nets_channels.setdefault(net, []).append(f"array{i}")
joined = [net for net, used in nets_channels.items() if len(set(used)) > 1]
left = min([X0 - 0.6] + [x for _, x, _, _ in stubs]) - 2.0
band = [net for net in ["VSS"] + UNITS + ["S"] if net in joined]
# VSS has Metal4 landings under the spine, so the next column keeps one more pitch away
column_x = {net: snap(left - k * COLUMN_PITCH - (0.5 if k else 0.0)) for k, net in enumerate(band)}
stub_x = {}
for net, x, yv, channel in stubs:
    stub_x.setdefault(net, []).append(x)
slots = [snap(left + 1.0 + k * COLUMN_PITCH) for k in range(int((-2 * left) / COLUMN_PITCH))]
for net in sorted((net for net in joined if net not in column_x), key=lambda net: -len(stub_x[net])):
    mean = sum(stub_x[net]) / len(stub_x[net])
    column_x[net] = min(slots, key=lambda slot: abs(slot - mean))
    slots.remove(column_x[net])

# tracks: one for each net in each channel, from its column to its farthest stub
tracks = []
track_y = {}
for channel in sheet.channels:
    for k, net in enumerate(channel.nets):
        ty = channel.base + k * channel.step
        xs = [x for n, x, yv, c in stubs if n == net and c is channel]
        if net in column_x:
            xs.append(column_x[net])
        x0, x1 = min(xs) - 0.25, max(xs) + 0.25
        if x1 - x0 < 0.8:
            x0 = snap((x0 + x1) / 2 - 0.4)
            x1 = x0 + 0.8
        rect(METAL3, x0, ty - 0.1, x1, ty + 0.1)
        tracks.append((net, ty, x0, x1))
        track_y[(channel.name, net)] = ty
for net, ty, i in array_tracks:
    xs = [x for n, x in array_stubs[i] if n == net] + [column_x[net]]
    rect(METAL3, min(xs) - 0.25, ty - 0.1, max(xs) + 0.25, ty + 0.1)
    tracks.append((net, ty, min(xs) - 0.25, max(xs) + 0.25))

for net, x, yv, channel in stubs:
    sheet.stub(x, yv, track_y[(channel.name, net)])

# each unit's Metal4 drop runs to the row's lowest track, so every unit carries the same length
for i, entries in array_stubs.items():
    lowest = min(ty for net, ty, row in array_tracks if row == i)
    yb = Y0 + i * PY
    for net, xc in entries:
        ty = next(ty for n, ty, row in array_tracks if row == i and n == net)
        rect(METAL4, xc - 0.1, lowest - 0.15, xc + 0.1, yb - 2.0)
        square(VIA3, xc, ty, 0.095)

for net, x in column_x.items():
    ys = [ty for n, ty, x0, x1 in tracks if n == net and x0 < x - 0.2 and x1 > x + 0.2]
    sheet.column(x, ys)

# VSS reaches the array's bottom plates through a Metal5 spine over the band
spine = column_x["VSS"]
rect(METAL5, spine - 0.4, Y0 - 3.4, X0, array_top + 0.6)
for i in range(ARRAY_ROWS + 2):
    square(VIA4, spine, Y0 + i * PY + unit_side / 2, 0.095)
    square(METAL4, spine, Y0 + i * PY + unit_side / 2, 0.2)
rect(METAL4, spine - 0.1, Y0, spine + 0.1, array_top)
rect(METAL4, spine - 0.1, max(ty for n, ty, x0, x1 in tracks if n == "VSS"), spine + 0.1, Y0)

# ports on their first track
for port in ports:
    net, ty, x0, x1 = next(track for track in tracks if track[0] == port)
    sheet.pin(port, METAL3, x0 + 0.15, ty)

sheet.write(OUTPUT)
print(f"{OUTPUT}: {len(stubs)} stubs, {len(tracks)} tracks, {len(column_x)} columns, {top.bounding_box()}")

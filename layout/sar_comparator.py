# Layout of sar_comparator: kit PCells in rows, wired by Metal2 stubs onto Metal3 tracks and Metal4 columns
import gdstk

from drawing import (EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, MIM, NSD, PSD, SALBLOCK, VIA1, VIA2, Channel,
                     Sheet, extent, snap)

DEVICES = "build/layout/comparator_devices.gds"
OUTPUT = "build/layout/sar_comparator.gds"

TRACK_PITCH = 0.5
COLUMN_PITCH = 0.5
PAIR_PITCH = 1.5
INPUT_GAP = 17.0
LOGIC_GAP = 20.0
LADDER_TRACKS = 56
CAP_GAP = 20.0

PORTS = ["INP", "INN", "CLK"] + [f"OFS{k}" for k in range(8)] + ["DEC", "DUMP_N", "VDDA", "VSS"]

# pairs drawn at mirrored places, left side first
PAIRS = [("drain_p", "drain_n"), ("INP", "INN"), ("trim_p", "trim_n"), ("outm", "outp"),
         ("ladder_p", "ladder_n")]
UNSHIELDED = [("outm", "outp"), ("ladder_p", "ladder_n")]
PULSE_NETS = ["clear_n", "clk_late_n", "mid_clear", "held", "held_n", "mid_held_n"]

sheet = Sheet("sar_comparator", DEVICES)
top, cells, stubs, channels, cap_vias = sheet.top, sheet.cells, sheet.stubs, sheet.channels, sheet.cap_vias
rect, square, new_channel, device_row = sheet.rect, sheet.square, sheet.new_channel, sheet.device_row
tap_terminal, capacitor = sheet.tap_terminal, sheet.capacitor


# ladder row: rhigh pieces in series, both ends of each resistor at the bottom

PIECE_PITCH = 1.0


def resistor(x, y, piece, count, first, second, above, mirrored=False):
    """count pieces hanging down from y, joined alternately at the far and near ends; returns the
    x after it"""
    cell = cells[piece]
    length = extent(cell, 128)[3]
    for k in range(count):
        top.add(gdstk.Reference(cell, (x + k * PIECE_PITCH, y), x_reflection=True))
    # the pieces' implant and block layers are merged, to avoid notches between them
    x_end = x + (count - 1) * PIECE_PITCH
    for layer in (NSD, PSD, EXTBLOCK):
        rect(layer, x - 0.18, y + 0.61, x_end + 0.68, y - length - 0.61)
    rect(SALBLOCK, x - 0.2, y, x_end + 0.7, y - length)
    for k in range(count - 1):
        xa, xb = x + k * PIECE_PITCH, x + (k + 1) * PIECE_PITCH
        if k % 2 == 0:
            rect(METAL1, xa + 0.02, y - length - 0.15, xb + 0.48, y - length - 0.41)
        else:
            rect(METAL1, xa + 0.02, y + 0.41, xb + 0.48, y + 0.15)
    for net, k, far in ((first, 0, False), (second, count - 1, True)):
        xc = x + k * PIECE_PITCH + 0.25
        if count % 2 == 1 and far:
            # single piece: the far end is brought beside it on Metal1
            if mirrored:
                rect(METAL1, x - 0.8, y - length - 0.15, x + 0.48, y - length - 0.41)
                xc = x - 0.6
            else:
                rect(METAL1, x + 0.02, y - length - 0.15, x + 1.3, y - length - 0.41)
                xc = x + 1.1
            yv = y - length - 0.28
        else:
            yv = y + 0.28
        square(VIA1, xc, yv, 0.095)
        stubs.append((net, xc, yv, above))
        above.use(net)
    return x + (count - 1) * PIECE_PITCH + (1.5 if count % 2 == 1 else 0.5)


def ladder(x, y, prefix, bits, term, out, above, mirrored=False):
    nodes = [f"{prefix}{k}" for k in range(7)] + [out]
    pieces = [(4, term, nodes[0])]
    for k in range(8):
        pieces.append((4, bits[k], nodes[k]))
        if k < 7:
            pieces.append((2, nodes[k], nodes[k + 1]))
    for count, first, second in (pieces[::-1] if mirrored else pieces):
        x = resistor(x, y, "r_85u", count, first, second, above) + 0.9
    return x


def ptap_at(x, y, below):
    cell = cells["ptap"]
    top.add(gdstk.Reference(cell, (x, y)))
    tap_terminal(cell, x, y, "VSS", below)


pair_members = [net for pair in PAIRS for net in pair]


def track_entries(channel, split=()):
    """Split pairs each get one track between shields. The other pairs nest around the tail, right
    nets first and left nets in reverse, so every coupling inside the group has its mirror. The
    net farther from the row still gets about 1 fF more, so the drains swap tracks at the axis."""
    present = [pair for pair in PAIRS if pair[0] in channel.nets or pair[1] in channel.nets]
    entries = []
    for pair in present:
        if pair in split or pair[::-1] in split:
            side = pair if pair in split else pair[::-1]
            if pair in UNSHIELDED:
                entries += [(None, None), (side, "split"), (None, None)]
            else:
                entries += [("VSS", "shield"), (None, None), (side, "split"), (None, None)]
    nested = [pair for pair in present if pair not in split and pair[::-1] not in split]
    if nested:
        entries.append(("VSS", "shield"))
        for a, b in nested:
            entries += [(None, None), (b, "pair")]
        if "tail" in channel.nets:
            entries += [(None, None), ("tail", "middle")]
        for a, b in nested[::-1]:
            entries += [(None, None), (a, "pair")]
        entries.append((None, None))
    if present:
        entries += [("VSS", "shield"), (None, None), (None, None)]
    middle = ["tail"] if nested else []
    # the clear pulse's nets take the tracks nearest the row, for the shortest stubs
    others = sorted((net for net in channel.nets if net not in pair_members + middle),
                    key=lambda net: (net not in PULSE_NETS, net))
    entries += [(net, "other") for net in others]
    return entries


def slots_of(kind):
    # a shield is a wide track over two slots, so fields reach past it less
    return 2 if kind == "shield" else 1


def channel_height(channel):
    return max(1, sum(slots_of(kind) for net, kind in track_entries(channel))) * TRACK_PITCH


def place_rows(rows, y):
    for name, items, well in rows:
        # the channel below is filled while the row is drawn, so its nets are counted first
        below = Channel("")
        for item in items:
            for net in ([] if item[0] == "gap" else [item[1]] if len(item) == 2 else item[1]):
                below.use(net)
        y_row = y + 1.2 + channel_height(below) + 1.0
        below, above, top_y, width = device_row(name, items, y_row, well)
        row_channels.append((below, above, y_row, top_y))
        row_widths.append(width)
        y = top_y + 1.0 + channel_height(above) + 0.5
    return y


row_channels = []
row_widths = []

# trim-code inverters at the bottom, under the ladders' code inputs
inverters_n, inverters_p = [], []
for k in range(8):
    inverters_n += [("n_0u3", ["VSS", f"ofs_n{k}"], [f"OFS{k}"]),
                    ("n_0u3", [f"ofs_t{k}", "VSS"], [f"ofs_n{k}"])]
    inverters_p += [("p_0u6", ["VDDA", f"ofs_n{k}"], [f"OFS{k}"]),
                    ("p_0u6", [f"ofs_t{k}", "VDDA"], [f"ofs_n{k}"])]
    if k % 4 == 3:
        inverters_n.append(("ptap", "VSS"))
        inverters_p.append(("ntap", "VDDA"))

y = place_rows([("code_n", inverters_n, False), ("code_p", inverters_p, True)], 0.0)

# ladders hang from LADDER_Y with both ends of every resistor at the top, next to the capacitors
ladder_above = new_channel("ladder")
LADDER_Y = y + 87.5

trim_true = [f"ofs_t{k}" for k in range(8)]
trim_comp = [f"ofs_n{k}" for k in range(8)]

# drawn from x = 0, then centred
marks = len(top.polygons), len(top.references), len(stubs)
x = 0.0
ptap_at(x, LADDER_Y - 0.2, ladder_above)
x += 2.5
x = ladder(x, LADDER_Y, "ladder_p_n", trim_true, "VSS", "ladder_p", ladder_above)
ptap_at(x, LADDER_Y - 0.2, ladder_above)
x += 2.5
bridge_x = x + 3.25
x = resistor(x, LADDER_Y, "r_1u", 1, "ladder_p", "trim_p", ladder_above) + 1.0
x = resistor(x, LADDER_Y, "r_16u5", 2, "trim_p", "trim_n", ladder_above) + 2.0
x = resistor(x, LADDER_Y, "r_1u", 1, "ladder_n", "trim_n", ladder_above, mirrored=True) + 0.72
ptap_at(x, LADDER_Y - 0.2, ladder_above)
x += 2.5
x = ladder(x, LADDER_Y, "ladder_n_n", trim_comp, "VDDA", "ladder_n", ladder_above, mirrored=True)
ptap_at(x, LADDER_Y - 0.2, ladder_above)
shift = snap(-bridge_x)
for polygon in top.polygons[marks[0]:]:
    polygon.translate(shift, 0)
for reference in top.references[marks[1]:]:
    reference.origin = (reference.origin[0] + shift, reference.origin[1])
stubs[marks[2]:] = [(net, sx + shift, sy, channel) for net, sx, sy, channel in stubs[marks[2]:]]

# capacitors, the drain capacitors nearest the axis and a gap for the pairs' columns
cap_below = new_channel("caps")
CAP_Y = LADDER_Y + 2.5 + LADDER_TRACKS * TRACK_PITCH + 1.0 + 30 * TRACK_PITCH + 4.2
cap_left = [("c_11u", "drain_p", "VSS"), ("c_2u9", "CLK", "INP"),
            ("c_1u1", "CLK", "trim_p"), ("c_14u", "trim_p", "VSS")]
cap_right = [("c_11u", "drain_n", "VSS"), ("c_2u9", "CLK", "INN"),
             ("c_1u1", "CLK", "trim_n"), ("c_14u", "trim_n", "VSS")]
x = -CAP_GAP / 2
for name, plate, bottom in cap_left:
    w = extent(cells[name], MIM)[2]
    x -= w
    capacitor(x, CAP_Y, name, plate, bottom, False, cap_below)
    x -= 6.0
x = CAP_GAP / 2
for name, plate, bottom in cap_right:
    w = extent(cells[name], MIM)[2]
    capacitor(x, CAP_Y, name, plate, bottom, True, cap_below)
    x += w + 6.0

# core rows, then the output and decision-latch gates
# core rows, mirrored about x = 0
dummy = ("n_finger", ["VSS", "VSS"], ["VSS"])


def unit(gate, drain):
    return ("n_input", ["tail", drain, "tail"], [gate, gate])


def trim_finger(gate, drain, right):
    nets = ["tail", drain]
    return ("n_finger", nets[::-1] if right else nets, [gate])


# The two halves of the array sit either side of the columns, so no column passes over a finger;
# columns over the interleaved drains had loaded drain_n 0.5 fF more than drain_p.
input_row = [("ptap", "VSS"), dummy,
             unit("INP", "drain_p"), unit("INN", "drain_n"), unit("INP", "drain_p"), unit("INN", "drain_n"),
             trim_finger("trim_p", "drain_p", False), trim_finger("trim_n", "drain_n", False), dummy,
             ("gap", INPUT_GAP),
             dummy, trim_finger("trim_n", "drain_n", True), trim_finger("trim_p", "drain_p", True),
             unit("INN", "drain_n"), unit("INP", "drain_p"), unit("INN", "drain_n"), unit("INP", "drain_p"),
             dummy, ("ptap", "VSS")]

latch_row = [("ptap", "VSS"),
             ("n_latch", ["drain_p", "outm"], ["outp"]),
             ("n_tail", ["VSS", "tail", "VSS"], ["CLK", "CLK"]),
             ("n_latch", ["outp", "drain_n"], ["outm"]),
             ("ptap", "VSS")]

pmos_row = [("ntap", "VDDA"),
            ("p_reset", ["VDDA", "outm"], ["CLK"]),
            ("p_reset", ["VDDA", "drain_p"], ["CLK"]),
            ("p_latch", ["VDDA", "outm"], ["outp"]),
            ("p_latch", ["outp", "VDDA"], ["outm"]),
            ("p_reset", ["drain_n", "VDDA"], ["CLK"]),
            ("p_reset", ["outp", "VDDA"], ["CLK"]),
            ("ntap", "VDDA")]


# The loads of outm and outp face each other across the gap; the clear pulse and the decision
# latch sit together beside them, because the pulse is only a few hundred ps long.
gates_n = [
    ("ptap", "VSS"),
    ("n_1u", ["up", "VSS"], ["outm"]),
    ("gap", LOGIC_GAP),
    ("n_1u", ["VSS", "mid_dump"], ["outp"]),
    ("ptap", "VSS"),
    ("n_1u", ["mid_dump", "DUMP_N"], ["up"]),
    ("n_0u3", ["held", "mid_held"], ["DUMP_N"]),
    ("n_0u3", ["mid_held", "VSS"], ["held_n"]),
    ("n_0u3", ["held_n", "mid_held_n"], ["clear_n"]),
    ("n_0u3", ["mid_held_n", "VSS"], ["held"]),
    ("n_0u5", ["VSS", "DEC"], ["held_n"]),
    ("n_0u3", ["clear_n", "mid_clear"], ["CLK"]),
    ("n_0u3", ["mid_clear", "VSS"], ["clk_late_n"]),
    ("n_slow", ["VSS", "clk_late_n"], ["CLK"]),
    ("ptap", "VSS"),
]
gates_p = [
    ("ntap", "VDDA"),
    ("p_1u", ["up", "VDDA"], ["outm"]),
    ("gap", LOGIC_GAP),
    ("p_1u", ["VDDA", "DUMP_N"], ["outp"]),
    ("ntap", "VDDA"),
    ("p_1u", ["DUMP_N", "VDDA"], ["up"]),
    ("p_0u3", ["VDDA", "held"], ["DUMP_N"]),
    ("p_0u3", ["held", "VDDA"], ["held_n"]),
    ("p_0u3", ["VDDA", "held_n"], ["clear_n"]),
    ("p_0u3", ["held_n", "VDDA"], ["held"]),
    ("p_1u", ["VDDA", "DEC"], ["held_n"]),
    ("p_0u3", ["VDDA", "clear_n"], ["CLK"]),
    ("p_0u3", ["clear_n", "VDDA"], ["clk_late_n"]),
    ("p_slow", ["VDDA", "clk_late_n"], ["CLK"]),
    ("ntap", "VDDA"),
]

y = place_rows([("input", input_row, False), ("latch", latch_row, False), ("pmos", pmos_row, True),
                ("gates_n", gates_n, False), ("gates_p", gates_p, True)], CAP_Y + 16.0)

# track heights: the ladder's above it, the capacitors' below them, device rows below and above
ladder_above.base, ladder_above.step = LADDER_Y + 2.5, TRACK_PITCH
cap_below.base, cap_below.step = CAP_Y - 4.2, -TRACK_PITCH
for below, above, y_row, top_y in row_channels:
    below.base, below.step = y_row - 1.2, -TRACK_PITCH
    above.base, above.step = top_y + 1.0, TRACK_PITCH

# columns: the supplies next to the axis, then the pairs at mirrored slots, the other nets outside
nets_channels = {}
for channel in channels:
    for net in channel.nets:
        nets_channels.setdefault(net, []).append(channel)
joined = [net for net, used in nets_channels.items() if len(used) > 1]
stub_x = {}
for net, x, yv, channel in stubs:
    stub_x.setdefault(net, []).append(x)

# each pair's columns run between VSS columns; a trim gate next to a latch output took a
# 5 fF kick that its ladder could not restore before the next decision
reach = 0.25 + len(PAIRS) * PAIR_PITCH
columns = [("VSS", -0.25), ("VSS", 0.25)]
column_x = {"VSS": -0.25}
for k, (a, b) in enumerate(PAIRS):
    offset = 0.25 + (k + 1) * PAIR_PITCH
    if (a, b) in UNSHIELDED:
        # the latch outputs share no height with another pair's column, so they go without
        # shields, which would add about 10 fF to each and slow the regeneration
        if a in joined:
            column_x[a], column_x[b] = -offset, offset
            columns += [(a, column_x[a]), (b, column_x[b])]
        continue
    columns += [("VSS", -offset), ("VSS", offset)]
    if a in joined:
        column_x[a], column_x[b] = -(offset - PAIR_PITCH / 2), offset - PAIR_PITCH / 2
        columns += [(a, column_x[a]), (b, column_x[b])]
# the other columns stay clear of the core rows, so they pass over no device of either half
core_half = max(row_widths[2:5]) / 2 + 1.0
slots = [sign * (core_half + k * COLUMN_PITCH) for k in range(300) for sign in (-1, 1)]
slots = [slot for slot in slots if all(abs(slot - via) > 0.6 for via in cap_vias)]
# Every other net of the core rows gets a column on each side, so CLK and the tail load both
# halves alike; nets of the gate, code and ladder rows keep one column near their stubs.
core = {"caps", "input_sd", "input_gate", "latch_sd", "latch_gate", "pmos_sd", "pmos_gate"}
outer = sorted({abs(slot) for slot in slots if -slot in slots})
# nets that stay in the gate, code and ladder rows may also take slots inside the core's width
inner = [sign * (reach + 0.75 + k * COLUMN_PITCH) for k in range(200) for sign in (-1, 1)]
inner = [slot for slot in inner if abs(slot) < core_half and all(abs(slot - via) > 0.6 for via in cap_vias)]
taken_inner = set()
for net in sorted(n for n in joined if n not in column_x):
    mean = sum(stub_x[net]) / len(stub_x[net])
    if any(channel.name in core for channel in nets_channels[net]):
        x = min(outer, key=lambda slot: abs(slot - abs(mean)))
        columns += [(net, -x), (net, x)]
        slots = [slot for slot in slots if abs(slot) != x]
    else:
        near = [slot for slot in inner if slot not in taken_inner] + slots
        x = min(near, key=lambda slot: abs(slot - mean))
        columns.append((net, x))
        if x in slots:
            slots.remove(x)
        taken_inner.add(x)
    outer = [slot for slot in outer if slot != abs(x)]
    column_x[net] = x

# tracks: each pair side by side between two shields on VSS, then a free track, then the rest
tracks = []
sided_y = {}
track_y = {}
track_span = {}
for channel in channels:
    xs_of = {net: [x for n, x, yv, c in stubs if n == net and c is channel] for net in channel.nets}
    for net in channel.nets:
        xs_of[net] += [x for n, x in columns if n == net and n != "VSS"]
        if net == "VSS":
            xs_of[net].append(-0.25)
    pair_reach = {}
    split = []
    for a, b in PAIRS:
        xs = [abs(x) for net in (a, b) if net in channel.nets for x in xs_of[net]]
        if xs:
            pair_reach[a] = pair_reach[b] = pair_reach[(a, b)] = pair_reach[(b, a)] = max(xs) + 0.25
        if a in channel.nets and b in channel.nets:
            # a pair with each net on its own side shares one track, split at the axis
            if max(xs_of[a]) < -0.2 and min(xs_of[b]) > 0.2:
                split.append((a, b))
            elif max(xs_of[b]) < -0.2 and min(xs_of[a]) > 0.2:
                split.append((b, a))
    entries = track_entries(channel, split)
    slot = 0
    twist = []
    for k, (net, kind) in enumerate(entries):
        ty = channel.base + (slot + (slots_of(kind) - 1) / 2) * channel.step
        slot += slots_of(kind)
        if channel.name == "input_sd" and net in ("drain_p", "drain_n"):
            twist.append(ty)
            continue
        if kind == "split":
            a, b = net
            inner = min(abs(x) for n in net for x in xs_of[n]) - 0.25
            for part, x0, x1 in ((a, -pair_reach[net], -inner), (b, inner, pair_reach[net])):
                rect(METAL3, x0, ty - 0.1, x1, ty + 0.1)
                tracks.append((part, ty, x0, x1))
                track_y[(channel.name, part)] = ty
                track_span[(channel.name, part)] = (x0, x1)
            continue
        if kind == "pair":
            # both nets of a pair run the same symmetric length
            x0, x1 = -pair_reach[net], pair_reach[net]
        elif kind == "middle":
            x1 = max(max(abs(x) for x in xs_of[net]) + 0.25, reach + 0.25)
            x0 = -x1
        elif kind == "shield":
            near = [pair_reach[n] for n, _ in entries[max(0, k - 1):k + 2] if n in pair_reach]
            x0, x1 = -max(near + [reach + 0.25]), max(near + [reach + 0.25])
        elif kind == "other":
            x0, x1 = min(xs_of[net]) - 0.25, max(xs_of[net]) + 0.25
            if x0 < reach + 0.25 and x1 > -reach - 0.25:
                # a track that crosses the pairs' columns runs symmetrically over both halves
                x1 = max(-x0, x1, reach + 0.25)
                x0 = -x1
            if x1 - x0 < 0.8:
                x0 = snap((x0 + x1) / 2 - 0.4)
                x1 = x0 + 0.8
        else:
            continue
        half = 0.3 if kind == "shield" else 0.1
        rect(METAL3, x0, ty - half, x1, ty + half)
        tracks.append((net, ty, x0, x1))
        if kind != "shield":
            track_y[(channel.name, net)] = ty
            track_span[(channel.name, net)] = (x0, x1)
    if twist:
        # The drains under the input array swap tracks at the axis, drain_p on Metal2 and drain_n
        # on Metal1, so each drain runs half its length on either side of the tail.
        near_y, far_y = twist
        reach_x = pair_reach["drain_p"]
        for net, ty, x0, x1, right in (("drain_p", near_y, -reach_x, -0.45, False),
                                       ("drain_n", far_y, -reach_x, -1.15, False),
                                       ("drain_n", near_y, 0.75, reach_x, True),
                                       ("drain_p", far_y, -0.75, reach_x, True)):
            rect(METAL3, x0, ty - 0.1, x1, ty + 0.1)
            tracks.append((net, ty, x0, x1))
            sided_y[(channel.name, net, right)] = ty
        rect(METAL2, -0.7, far_y - 0.15, -0.5, near_y + 0.15)
        square(VIA2, -0.6, near_y, 0.095)
        square(VIA2, -0.6, far_y, 0.095)
        rect(METAL1, -1.45, far_y - 0.145, 1.45, far_y + 0.145)
        square(VIA2, -1.3, far_y, 0.095)
        for x in (-1.3, 1.3):
            square(VIA1, x, far_y, 0.095)
            square(METAL2, x, far_y, 0.2)
        rect(METAL2, 1.2, far_y - 0.15, 1.4, near_y + 0.15)
        square(VIA2, 1.3, near_y, 0.095)

for net, x, yv, channel in stubs:
    ty = sided_y.get((channel.name, net, x > 0), track_y.get((channel.name, net)))
    sheet.stub(x, yv, ty)

for net, x in columns:
    ys = [ty for n, ty, x0, x1 in tracks if n == net and x0 < x - 0.2 and x1 > x + 0.2]
    sheet.column(x, ys)

# ports on their first track, with a pin box inside the metal
for port in PORTS:
    channel = nets_channels[port][0]
    ty = track_y[(channel.name, port)]
    tx = track_span[(channel.name, port)][0] + 0.15
    sheet.pin(port, METAL3, tx, ty)

sheet.write(OUTPUT)
print(f"{OUTPUT}: {len(stubs)} stubs, {len(tracks)} tracks, {len(columns)} columns, "
      f"{top.bounding_box()}")

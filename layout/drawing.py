# Shared pieces of the gdstk layouts: kit layers, device rows with their stubs, capacitors, pins
import gdstk

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = 1, 5, 6, 8, 19, 10, 29, 30
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, NWELL = 49, 50, 66, 67, 125, 126, 31
NSD, PSD, SALBLOCK, EXTBLOCK, MIM = 7, 14, 28, 111, 36

DEVICE_GAP = 1.0


def snap(value):
    return round(value / 0.01) * 0.01


def extent(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if p.layer == layer and p.datatype == 0]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def shapes(cell, layer):
    boxes = {tuple(map(tuple, p.bounding_box())) for p in cell.polygons
             if p.layer == layer and p.datatype == 0}
    return sorted(boxes)


class Channel:
    def __init__(self, name):
        self.name = name
        self.nets = []
        self.y = {}

    def use(self, net):
        if net not in self.nets:
            self.nets.append(net)


class Sheet:
    """One top cell over a library of device cells. Stubs are (net, x, y of the via on Metal2, channel)."""

    def __init__(self, name, devices):
        library = gdstk.read_gds(devices)
        self.cells = {cell.name: cell for cell in library.cells}
        self.top = gdstk.Cell(name)
        self.stubs = []
        self.channels = []
        self.cap_vias = []

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def new_channel(self, name):
        channel = Channel(name)
        self.channels.append(channel)
        return channel

    # device rows

    def mos_terminals(self, cell, x, y, diffusion, gates, below, above):
        strips = shapes(cell, METAL1)
        polys = [b for b in shapes(cell, GATPOLY)]
        assert len(strips) == len(diffusion) and len(polys) == len(gates), cell.name
        for ((x0, y0), (x1, y1)), net in zip(strips, diffusion):
            xc = x + (x0 + x1) / 2
            yv = y + y0 + 0.125
            self.rect(METAL1, xc - 0.105, yv - 0.325, xc + 0.105, yv + 0.145)
            self.square(VIA1, xc, yv, 0.095)
            self.stubs.append((net, xc, yv, below))
            below.use(net)
        for ((x0, y0), (x1, y1)), net in zip(polys, gates):
            xc = x + (x0 + x1) / 2
            yt = y + y1
            half = max(0.15, (x1 - x0) / 2)
            # the landing starts at the gate's end, clear of a narrow device's contact pads
            self.rect(GATPOLY, xc - half, yt, xc + half, yt + 0.4)
            self.square(CONT, xc, yt + 0.25, 0.08)
            self.rect(METAL1, xc - 0.14, yt + 0.07, xc + 0.14, yt + 0.43)
            self.square(VIA1, xc, yt + 0.25, 0.095)
            self.stubs.append((net, xc, yt + 0.25, above))
            above.use(net)

    def tap_terminal(self, cell, x, y, net, below):
        x0, y0, x1, y1 = extent(cell, METAL1)
        xc, yc = x + (x0 + x1) / 2, y + (y0 + y1) / 2
        self.square(VIA1, xc, yc, 0.095)
        self.stubs.append((net, xc, yc, below))
        below.use(net)

    def item_width(self, item):
        if item[0] in ("gap", "space"):
            return item[1]
        x0, _, x1, _ = extent(self.cells[item[0]], ACTIV)
        return x1 - x0

    def device_row(self, name, items, y, well=False):
        """items: (cell, diffusion nets left to right, gate nets), (tap cell, net), ("gap", width) or
        ("space", width); the first gap is centred on the axis, a space only moves the next item"""
        below, above = self.new_channel(name + "_sd"), self.new_channel(name + "_gate")
        width = sum(self.item_width(item) for item in items) + DEVICE_GAP * (len(items) - 1)
        x = snap(-width / 2)
        gaps = [k for k, item in enumerate(items) if item[0] == "gap"]
        if gaps:
            # the gap is centred on the axis
            left = items[:gaps[0]]
            x = snap(-items[gaps[0]][1] / 2 - sum(self.item_width(item) for item in left) - DEVICE_GAP * len(left))
        x_start = x
        top_y = well_top = y
        for item in items:
            if item[0] in ("gap", "space"):
                x += item[1] + DEVICE_GAP
                continue
            cell = self.cells[item[0]]
            self.top.add(gdstk.Reference(cell, (x, y)))
            if len(item) == 2:
                self.tap_terminal(cell, x, y, item[1], below)
            else:
                self.mos_terminals(cell, x, y, item[1], item[2], below, above)
            top_y = max(top_y, y + extent(cell, GATPOLY)[3] + 0.43 if len(item) == 3 else y + 1.0)
            if len(item) == 3 and well:
                well_top = max(well_top, y + extent(cell, NWELL)[3])
            x += self.item_width(item) + DEVICE_GAP
        if well:
            self.rect(NWELL, x_start - 0.5, y - 0.5, x - DEVICE_GAP + 0.5, well_top)
        return below, above, top_y, width

    # capacitors: top plate (first net) and bottom plate brought down to Metal2

    def via_stack(self, x, y, lowest=METAL2):
        for via, metal in ((VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)):
            self.square(via, x, y, 0.095)
            self.square(metal, x, y, 0.2)
        self.square(METAL2, x, y, 0.2)

    def capacitor(self, x, y, name, plate, bottom, outer_right, below):
        cell = self.cells[name]
        self.top.add(gdstk.Reference(cell, (x, y)))
        w = extent(cell, MIM)[2]
        if outer_right:
            self.rect(METAL5, x + w + 0.5, y, x + w + 2.0, y + 1.0)
            xb = x + w + 1.3
        else:
            self.rect(METAL5, x - 2.0, y, x - 0.5, y + 1.0)
            xb = x - 1.3
        self.cap_vias.extend([xb, x + w / 2])
        self.via_stack(xb, y + 0.5)
        self.stubs.append((bottom, xb, y + 0.5, below))
        xc = x + w / 2
        # a small plate's own TopMetal1 is narrower than the minimum width, so it is covered whole
        x0, _, x1, _ = extent(cell, TOPMETAL1)
        self.rect(TOPMETAL1, xc - 0.82, y - 3.2, xc + 0.82, y + (w + 0.06 if x1 - x0 < 1.64 else 0.5))
        self.rect(METAL5, xc - 0.4, y - 2.9, xc + 0.4, y - 2.1)
        self.square(TOPVIA1, xc, y - 2.5, 0.21)
        self.via_stack(xc, y - 2.5)
        self.stubs.append((plate, xc, y - 2.5, below))
        below.use(plate)
        below.use(bottom)
        return w

    # wiring: a Metal2 stub onto its Metal3 track, a Metal4 column over the tracks it joins

    def stub(self, x, yv, ty):
        if ty < yv:
            self.rect(METAL2, x - 0.1, ty - 0.15, x + 0.1, yv + 0.145)
        else:
            self.rect(METAL2, x - 0.1, yv - 0.145, x + 0.1, ty + 0.15)
        self.square(VIA2, x, ty, 0.095)

    def column(self, x, ys):
        self.rect(METAL4, x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 0.15)
        for ty in ys:
            self.square(VIA3, x, ty, 0.095)

    # ports, with a pin box inside the metal

    def pin(self, port, layer, x, y):
        self.top.add(gdstk.Label(port, (x, y), layer=layer, texttype=25))
        self.top.add(gdstk.rectangle((x - 0.06, y - 0.06), (x + 0.06, y + 0.06), layer=layer, datatype=2))

    def write(self, path):
        output = gdstk.Library(unit=1e-6, precision=1e-9)
        output.add(self.top, *self.top.dependencies(True))
        output.write_gds(path)

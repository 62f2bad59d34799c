# Devices of sar_sigdac as the generated netlist gives them, for its layout scripts
NETLIST = "circuits/sar_sigdac_drawn.spice"


def value(text):
    return float(text.rstrip("u"))


def read_devices(path=NETLIST):
    """[(name, nets, model, w, l, fingers)] for every MOS and cap_cmim; the wire loads are left out.
    The generator draws a MOS of f fingers with ps = 2 w + 0.68 f, which gives f back."""
    lines = []
    for line in open(path):
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("X") or words[0] == "X":
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        if model == "cap_cmim":
            devices.append((words[0][1:], nets, model, value(params["w"]), value(params["l"]), 1))
        elif model.startswith("sg13_lv_"):
            w, l = value(params["w"]), value(params["l"])
            fingers = round((value(params["ps"]) - 2 * w) / 0.68)
            devices.append((words[0][1:], nets, model, w, l, fingers))
    return devices


UNIT_NODES = ("u2", "u3", "u4", "u5", "u6", "c0", "c1", "c2", "c3", "c4")


def unit_of(name):
    """the unit whose switch the device is, or None"""
    prefix, _, rest = name.partition("_")
    if prefix in ("PRE", "DIS", "CMP", "SH", "HV"):
        for unit in UNIT_NODES:
            if rest in (unit, unit + "a", unit + "b", unit + "n", unit + "p"):
                return unit
    return None


def most_fingers(name):
    # The schematic gives every finger of a unit switch its own diffusions, which a multi-finger
    # device would share, so a unit's junctions would not scale with its weight.
    return 1 if unit_of(name) else 16


def pieces(w, fingers, most=16):
    """A device drawn as parallel pieces of at most `most` fingers, so taps can sit between them, with
    finger widths on the 10 nm grid that add up to w. Returns [(w, fingers)] of the pieces."""
    narrow = int(w / fingers / 0.01 + 1e-6) * 0.01
    wide = round((w - fingers * narrow) / 0.01)
    found = []
    for width, count in ((narrow + 0.01, wide), (narrow, fingers - wide)):
        parts = -(-count // most)
        for k in range(parts):
            size = count // parts + (k < count % parts)
            found.append((round(width * size, 4), size))
    return found


def cell_name(model, w, l, fingers):
    if model == "cap_cmim":
        return f"c_{side(w):.2f}"
    return f"{model[-4]}_{w:.3g}_{l:.3g}_{fingers}"


def side(w):
    # MIM sides on the 10 nm grid, well inside the 1% that LVS allows
    return round(w / 0.01) * 0.01


def read_ports(path=NETLIST):
    text = open(path).read().replace("\n+", " ")
    line = next(line for line in text.split("\n") if line.lower().startswith(".subckt sar_sigdac"))
    return line.split()[2:]

#!/usr/bin/env python3
"""gm/ID table of one device type at one corner: python3 tables/gmid.py nmos|pmos CORNER."""


import numpy as np

import spice

LENGTHS = (0.13, 0.26, 0.5, 1.0)
WIDTH = 1.0
STEPS = 120


def build(kind, corner_name):
    if kind not in ("nmos", "pmos"):
        raise spice.SimulationError(f"device must be nmos or pmos, not {kind!r}")
    vdd = spice.corner(corner_name)["vdd"]

    body = spice.model_lines(corner_name)
    body.append(f"Vsupply vdd 0 {vdd}")
    body.append(f"Vdrain d 0 {vdd / 2}")
    if kind == "nmos":
        body.append("Vsweep g 0 0")
        source = bulk = "0"
    else:
        # gate referred to the supply, so the sweep runs in VSG
        body.append("Vsweep vdd g 0")
        source = bulk = "vdd"
    for index, length in enumerate(LENGTHS):
        body.append(spice.mos(f"X{index}", "d", "g", source, bulk, kind, WIDTH, length))

    control = []
    names = []
    for index, _ in enumerate(LENGTHS):
        device = f"@n.x{index}.nsg13_lv_{kind}"
        for quantity in ("gm", "gds", "ids", "vth", "cgg"):
            control.append(f"save {device}[{quantity}]")
    control.append(f"dc Vsweep 0 {vdd} {vdd / STEPS:.6g}")
    for index, _ in enumerate(LENGTHS):
        device = f"@n.x{index}.nsg13_lv_{kind}"
        for quantity in ("gm", "gds", "ids", "vth", "cgg"):
            control.append(f"let {quantity}{index} = {device}[{quantity}]")
            names.append(f"{quantity}{index}")
    control.append(f"wrdata gmid.dat {' '.join(names)}")
    return control, body


def table(kind, corner_name):
    control, body = build(kind, corner_name)
    data = spice.run(f"gmid_{kind}_{corner_name}", f"gm/ID sweep, {kind}, {corner_name}",
                     body, control, ["gmid.dat"])["gmid.dat"]
    vgs = data["v-sweep"] if "v-sweep" in data else data[next(iter(data))]

    rows = []
    for index, length in enumerate(LENGTHS):
        current = np.abs(data[f"ids{index}"])
        gm = np.abs(data[f"gm{index}"])
        gds = np.abs(data[f"gds{index}"])
        cgg = np.abs(data[f"cgg{index}"])
        if not np.any(current > 0):
            raise spice.SimulationError(f"gmid_{kind}_{corner_name}: no drain current at L = {length} um")
        for point in range(len(vgs)):
            rows.append((
                length, vgs[point],
                gm[point] / current[point],
                current[point] / WIDTH * 1e6,
                gm[point] / (2 * np.pi * cgg[point]) * 1e-9,
                abs(data[f"vth{index}"][point]),
                gm[point] / gds[point],
            ))

    spice.write_csv(
        f"gmid_{kind}_{corner_name}.csv", "gmid.py",
        ["l_um", "vgs_v", "gm_id_per_v", "id_w_ua_per_um", "ft_ghz", "vth_v", "gm_gds"],
        rows,
    )


if __name__ == "__main__":
    spice.main(table)

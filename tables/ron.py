#!/usr/bin/env python3
"""On-resistance of NMOS, PMOS and TG switches at one corner: python3 tables/ron.py CORNER."""

import numpy as np

import spice

WIDTH = 1.0
LENGTH = 0.13
STEPS = 120
PROBE = 1e-3


def table(corner_name):
    vdd = spice.corner(corner_name)["vdd"]

    # Each switch sits between V + 0.5 mV and V - 0.5 mV, so its current gives the small-signal R
    body = spice.model_lines(corner_name)
    body += [
        f"Vsupply vdd 0 {vdd}",
        "Vpass mid 0 0",
        f"Vlow mid low {PROBE / 2}",
    ]
    for branch in ("n", "p", "t"):
        body.append(f"Vprobe_{branch} high_{branch} mid {PROBE / 2}")
    body.append(spice.mos("Xn", "high_n", "vdd", "low", "0", "nmos", WIDTH, LENGTH))
    body.append(spice.mos("Xp", "high_p", "0", "low", "vdd", "pmos", WIDTH, LENGTH))
    body.append(spice.mos("Xtn", "high_t", "vdd", "low", "0", "nmos", WIDTH, LENGTH))
    body.append(spice.mos("Xtp", "high_t", "0", "low", "vdd", "pmos", WIDTH, LENGTH))

    control = [
        f"dc Vpass 0 {vdd} {vdd / STEPS:.6g}",
        "let current_n = -i(Vprobe_n)",
        "let current_p = -i(Vprobe_p)",
        "let current_t = -i(Vprobe_t)",
        "wrdata ron.dat current_n current_p current_t",
    ]
    data = spice.run(f"ron_{corner_name}", f"switch on-resistance, {corner_name}",
                     body, control, ["ron.dat"])["ron.dat"]

    passed = data["v-sweep"]
    if not np.all(data["current_t"] > 0):
        raise spice.SimulationError(f"ron_{corner_name}: transmission gate does not conduct")

    # A single device beyond about 1 GOhm um is off, and its probe current is only junction noise
    resistance = {}
    for branch in ("n", "p", "t"):
        current = data[f"current_{branch}"]
        resistance[branch] = np.where(current > PROBE * 1e-9, PROBE / np.maximum(current, 1e-30), np.inf)
        resistance[branch] *= WIDTH * 1e-3

    rows = [(passed[point], resistance["n"][point], resistance["p"][point], resistance["t"][point])
            for point in range(len(passed))]
    spice.write_csv(f"ron_{corner_name}.csv", "ron.py",
                    ["v_pass_v", "nmos_kohm_um", "pmos_kohm_um", "tg_kohm_um"], rows)


if __name__ == "__main__":
    spice.main(table)

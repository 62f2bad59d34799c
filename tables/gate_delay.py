#!/usr/bin/env python3
"""Inverter delays at one corner: python3 tables/gate_delay.py CORNER."""

import numpy as np

import spice

CELLS = {
    "inv_min": (0.3, 0.6, 0.13),
    "inv_long": (0.3, 0.6, 1.0),
}

# Stage under test, its cell, its load cell and fan-out, and what loads each load
CHAINS = (
    ("min_fo4", "inv_min", "inv_min", 4, 4),
    ("long_fo4", "inv_long", "inv_long", 4, 1),
    ("long_fo1_min", "inv_long", "inv_min", 1, 4),
)

EDGE = 100e-12
WIDTH = 5e-9
STOP = 12e-9


def cell_lines(name, nmos_width, pmos_width, length):
    return [
        f".subckt {name} a y vdd vss",
        spice.mos("Xn", "y", "a", "vss", "vss", "nmos", nmos_width, length),
        spice.mos("Xp", "y", "a", "vdd", "vdd", "pmos", pmos_width, length),
        ".ends",
    ]


def crossing(time, voltage, level, rising, after):
    """Time of the first crossing of level after a given time, linearly interpolated."""
    above = voltage > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (time[1:] > after))
    for index in edges:
        if above[index + 1] == rising:
            fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise spice.SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V")


def table(corner_name):
    vdd = spice.corner(corner_name)["vdd"]

    body = spice.model_lines(corner_name)
    for name, sizes in CELLS.items():
        body += cell_lines(name, *sizes)
    body += [
        f"Vsupply vdd 0 {vdd}",
        f"Vin in 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {WIDTH} {2 * WIDTH + 2 * EDGE})",
    ]
    for chain, cell, load, fanout, load_fanout in CHAINS:
        # Two minimum stages shape the edge, the second one loaded like the stage under test
        body.append(f"X{chain}_shape1 in {chain}_a vdd 0 inv_min")
        body.append(f"X{chain}_shape2 {chain}_a {chain}_in vdd 0 inv_min")
        for copy in range(fanout - 1):
            body.append(f"X{chain}_side{copy} {chain}_in {chain}_side{copy} vdd 0 {cell}")
        body.append(f"X{chain}_dut {chain}_in {chain}_out vdd 0 {cell}")
        for copy in range(fanout):
            body.append(f"X{chain}_load{copy} {chain}_out {chain}_load{copy} vdd 0 {load}")
            for second in range(load_fanout):
                body.append(f"X{chain}_next{copy}_{second} {chain}_load{copy} "
                            f"{chain}_next{copy}_{second} vdd 0 inv_min")

    nodes = [f"v({chain}_{end})" for chain, *_ in CHAINS for end in ("in", "out")]
    control = [
        f"save {' '.join(nodes)}",
        f"tran 1p {STOP} 0 5p",
        f"wrdata delay.dat {' '.join(nodes)}",
    ]
    data = spice.run(f"gate_delay_{corner_name}", f"inverter delays, {corner_name}",
                     body, control, ["delay.dat"])["delay.dat"]

    time = data["time"]
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    rows = []
    for chain, cell, load, fanout, _ in CHAINS:
        stage_in = data[f"v({chain}_in)"]
        stage_out = data[f"v({chain}_out)"]
        try:
            # The stage input rises after the first input edge and falls after the second
            in_rise = crossing(time, stage_in, half, True, 0)
            out_fall = crossing(time, stage_out, half, False, in_rise - 1e-9)
            fall_start = crossing(time, stage_out, high, False, in_rise - 1e-9)
            fall_end = crossing(time, stage_out, low, False, fall_start)
            in_fall = crossing(time, stage_in, half, False, in_rise)
            out_rise = crossing(time, stage_out, half, True, in_fall - 1e-9)
            rise_start = crossing(time, stage_out, low, True, in_fall - 1e-9)
            rise_end = crossing(time, stage_out, high, True, rise_start)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"gate_delay_{corner_name}, {chain}: {error}") from None
        rows.append((
            cell, f"{fanout}x {load}",
            (out_rise - in_fall) * 1e12, (out_fall - in_rise) * 1e12,
            (rise_end - rise_start) * 1e12, (fall_end - fall_start) * 1e12,
        ))

    spice.write_csv(f"gate_delay_{corner_name}.csv", "gate_delay.py",
                    ["cell", "load", "tp_rise_ps", "tp_fall_ps", "t_rise_ps", "t_fall_ps"], rows)


if __name__ == "__main__":
    spice.main(table)

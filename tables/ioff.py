#!/usr/bin/env python3
"""Off-current of single and stacked switches at one corner: python3 tables/ioff.py CORNER."""


import spice

WIDTH = 1.0
LENGTHS = (0.13, 0.26)
STACKS = (1, 2)


def table(corner_name):
    vdd = spice.corner(corner_name)["vdd"]
    cases = [(kind, length, stack, fraction)
             for kind in ("nmos", "pmos") for length in LENGTHS
             for stack in STACKS for fraction in (1.0, 0.5)]

    # Gate tied to source; the drain current is what a floating drain node loses
    body = spice.model_lines(corner_name)
    body.append(f"Vsupply vdd 0 {vdd}")
    for index, (kind, length, stack, fraction) in enumerate(cases):
        rail = "0" if kind == "nmos" else "vdd"
        drain = vdd * fraction if kind == "nmos" else vdd * (1 - fraction)
        body.append(f"Vdrain{index} drain{index} 0 {drain:.6g}")
        nodes = [f"drain{index}"] + [f"inner{index}_{level}" for level in range(1, stack)] + [rail]
        for level in range(stack):
            body.append(spice.mos(f"X{index}_{level}", nodes[level], rail, nodes[level + 1], rail,
                                  kind, WIDTH, length))

    names = [f"current{index}" for index in range(len(cases))]
    control = ["op"]
    control += [f"let current{index} = i(Vdrain{index})" for index in range(len(cases))]
    control.append(f"wrdata ioff.dat {' '.join(names)}")
    data = spice.run(f"ioff_{corner_name}", f"off-current, {corner_name}",
                     body, control, ["ioff.dat"])["ioff.dat"]

    rows = []
    for index, (kind, length, stack, fraction) in enumerate(cases):
        current = abs(float(data[f"current{index}"][0]))
        if current == 0:
            raise spice.SimulationError(f"ioff_{corner_name}: zero current in case {index}")
        rows.append((kind, length, stack, vdd * fraction, current / WIDTH * 1e9))
    spice.write_csv(f"ioff_{corner_name}.csv", "ioff.py",
                    ["device", "l_um", "stack", "vds_v", "ioff_na_per_um"], rows)


if __name__ == "__main__":
    spice.main(table)

# The kit's PCells drawn one at a time into a library of device cells (KLayout Python)
import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.append(kit + "/python")
sys.path.append(kit + "/python/pycell4klayout-api/source/python")
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def write_devices(devices, path):
    """devices: {cell name: (PCell, parameters)}"""
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (pcell, params) in devices.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        # a PCell that fails prints its error and leaves an empty cell
        if variant.bbox().empty():
            sys.exit(f"{name}: the PCell {pcell} {params} drew nothing")
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)

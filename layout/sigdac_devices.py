# Device cells of sar_sigdac from the kit's PCells, one for each size in the netlist (KLayout Python)
from pcells import write_devices
from sigdac_netlist import cell_name, most_fingers, pieces, read_devices, side

devices = {"ptap": ("ptap1", {"w": "0.78u", "l": "0.78u"}), "ntap": ("ntap1", {"w": "1u", "l": "1u"})}
for name, nets, model, w, l, fingers in read_devices():
    if model == "cap_cmim":
        devices[cell_name(model, w, l, fingers)] = ("cmim", {"w": f"{side(w):.2f}u", "l": f"{side(l):.2f}u"})
        continue
    for piece_w, piece_fingers in pieces(w, fingers, most_fingers(name)):
        params = {"w": f"{piece_w:.4g}u", "l": f"{l:.4g}u", "ng": str(piece_fingers)}
        devices[cell_name(model, piece_w, l, piece_fingers)] = (model[-4:], params)

write_devices(devices, "build/layout/sigdac_devices.gds")

# Device cells of sar_comparator from the kit's PCells, one at a time (KLayout Python)
from pcells import write_devices

DEVICES = {
    "n_input": ("nmos", {"w": "4u", "l": "0.4u", "ng": "2"}),
    "n_finger": ("nmos", {"w": "2u", "l": "0.4u", "ng": "1"}),
    "n_tail": ("nmos", {"w": "1.4u", "l": "0.5u", "ng": "2"}),
    "n_latch": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "p_latch": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "p_reset": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "n_0u3": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "n_0u5": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "n_1u": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "p_0u3": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "p_0u6": ("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    "p_1u": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "n_slow": ("nmos", {"w": "0.15u", "l": "1.5u", "ng": "1"}),
    "p_slow": ("pmos", {"w": "0.3u", "l": "1.5u", "ng": "1"}),
    "r_85u": ("rhigh", {"w": "0.5u", "l": "85u"}),
    "r_16u5": ("rhigh", {"w": "0.5u", "l": "16.5u"}),
    "r_1u": ("rhigh", {"w": "0.5u", "l": "1u"}),
    "c_11u": ("cmim", {"w": "11u", "l": "11u"}),
    "c_14u": ("cmim", {"w": "14u", "l": "14u"}),
    "c_2u9": ("cmim", {"w": "2.9u", "l": "2.9u"}),
    "c_1u1": ("cmim", {"w": "1.15u", "l": "1.15u"}),
    "ptap": ("ptap1", {"w": "0.78u", "l": "0.78u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
}

write_devices(DEVICES, "build/layout/comparator_devices.gds")

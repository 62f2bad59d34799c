#!/usr/bin/env python3
"""DNL, INL and missing codes of the charge model with one seeded cap_cmim mismatch draw."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import after_trim, build_model, corner_from_environment, run_bench  # noqa: E402
from model.linearity import from_transitions  # noqa: E402
from model.mismatch import mismatched  # noqa: E402
from model.netlist import parse_netlist  # noqa: E402


def nominal_cap_header(header, folder):
    """Copy of the corner header with the kit's cap_cmim mismatch switched off.

    In a mismatch sample the kit draws every cap_cmim inside ngspice as well. We take the
    draw here instead, so each instance is drawn once and the draw can be repeated from the seed.
    """
    text = Path(header).read_text()
    nominal = re.sub(r"(cornerCAP\.lib\s+cap_\w+?)_mismatch\b", r"\1", text)
    path = Path(folder) / "header_nominal_cap.spice"
    path.write_text(nominal)
    return str(path)


def main():
    corner = corner_from_environment("linearity")

    header = nominal_cap_header(corner.header, corner.folder)
    model, inputs = build_model(header, corner.netlist, corner.folder, corner.vdd, corner.cap)

    # systematic part first: no draw, trimmed at 27 C with no residual
    systematic = from_transitions(after_trim(model, inputs, 0).transitions())
    print(f"dnl_draw_free_lsb = {abs(systematic.worst_dnl):.4f}")
    print(f"inl_draw_free_lsb = {abs(systematic.worst_inl):.4f}")

    # The trim's residual at 0 C or 85 C may have either sign, and the growing C(S)/Cs turns
    # it into DNL, so the worse sign is the figure.
    drawn = mismatched(model, parse_netlist(corner.netlist), corner.cap, corner.seed)
    results = [from_transitions(after_trim(drawn, inputs, sign).transitions()) for sign in (1, -1)]

    print(f"offset_residual_mv = {inputs['offset_residual_mv']:.4f}")
    print(f"dnl_lsb = {max(abs(result.worst_dnl) for result in results):.4f}")
    print(f"missing_codes = {max(result.missing_codes for result in results)}")
    print(f"inl_lsb = {max(abs(result.worst_inl) for result in results):.4f}")
    return 0


if __name__ == "__main__":
    run_bench("linearity", main)

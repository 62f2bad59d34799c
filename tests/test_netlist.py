from pathlib import Path

import numpy as np
import pytest

from model.charge import SarModel
from model.netlist import (NetlistError, cmim_capacitance, dac_capacitances, model_from_netlist,
                           parse_netlist, parse_value)

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
FF = 1e-15
U = 1e-6


def cmim(w, l, factor=1.0):
    return (factor * 1.5 * w * l + 0.04 * 2 * (w + l)) * FF


def test_cmim_formula_at_each_corner():
    assert cmim_capacitance(4.6 * U, 4.6 * U) == pytest.approx(32.476 * FF, rel=1e-9)
    assert cmim_capacitance(4.6 * U, 4.6 * U, "wcs") == pytest.approx(35.650 * FF, rel=1e-9)
    assert cmim_capacitance(4.6 * U, 4.6 * U, "bcs") == pytest.approx(29.302 * FF, rel=1e-9)
    with pytest.raises(ValueError):
        cmim_capacitance(4.6 * U, 4.6 * U, "tt")


def test_values_with_spice_suffixes():
    assert parse_value("4.6u") == pytest.approx(4.6e-6)
    assert parse_value("2f") == pytest.approx(2e-15)
    assert parse_value("1.5MEG") == pytest.approx(1.5e6)
    assert parse_value("3m") == pytest.approx(3e-3)
    assert parse_value("1e-6") == pytest.approx(1e-6)
    for garbled in ("4.6uq", "u4", "", "4.6.u", "{w}"):
        with pytest.raises(NetlistError):
            parse_value(garbled)


def test_parser_reads_caps_with_continuation_and_comments():
    subcircuits = parse_netlist(CASES / "dac_pair.spice")
    assert set(subcircuits) == {"sar_sigdac", "sar_refdac", "sar10"}
    signal = subcircuits["sar_sigdac"]
    names = [capacitor.name for capacitor in signal.cmim]
    assert names[:2] == ["XCS0", "XCS1"]
    joined = signal.cmim[1]
    assert joined.nodes == ("s", "vss") and joined.w == pytest.approx(4.6e-6) and joined.l == pytest.approx(4.6e-6)
    assert len(signal.cmim) == 16
    assert [c.c for c in signal.parasitic] == pytest.approx([10 * FF, 1.6 * FF, 0.3 * FF])
    spaced = [c for c in signal.cmim if c.name == "XCu6"][0]
    assert (spaced.w, spaced.l) == pytest.approx((2 * U, 1 * U))


def test_capacitance_by_role():
    roles = dac_capacitances(parse_netlist(CASES / "dac_pair.spice"))
    assert roles["s"] == pytest.approx(2 * cmim(4.6, 4.6) + 10 * FF + 4 * FF)
    assert roles["r"] == pytest.approx(2 * cmim(4.6, 4.6) + 10 * FF + 4 * FF)
    assert roles["replica"] == pytest.approx(19 * FF)
    assert roles["units"][0] == pytest.approx(cmim(8, 4) + 1.6 * FF)
    assert roles["units"][9] == pytest.approx(cmim(1, 1) + 0.3 * FF)
    twin_lengths = [4.1, 4.1, 2.1, 2.1, 1.1, 1.1, 1.2, 1.3, 1.4, 1.5]
    twin_widths = [8, 4, 4, 2, 2, 1, 1, 1, 1, 1]
    assert roles["twins"] == pytest.approx([cmim(w, l) for w, l in zip(twin_widths, twin_lengths)])
    assert roles["slope"][1] == pytest.approx((cmim(2, 2), cmim(2, 2)))
    assert roles["slope_twin"] == pytest.approx(cmim(1, 1) + cmim(2, 2))


def test_corner_scales_area_and_parasitic():
    typical = dac_capacitances(parse_netlist(CASES / "dac_pair.spice"), "typ")
    worst = dac_capacitances(parse_netlist(CASES / "dac_pair.spice"), "wcs")
    assert worst["replica"] == pytest.approx(1.1 * typical["replica"])
    assert worst["units"][5] == pytest.approx(cmim(1, 1, 1.1))


def test_model_from_netlist_places_slope_bits():
    path = CASES / "dac_pair.spice"
    roles = dac_capacitances(parse_netlist(path))
    model = model_from_netlist(path, slope_code=2)
    assert model.cs == pytest.approx(roles["s"] + 2 * cmim(2, 2))
    assert model.c_hold == pytest.approx(2 * cmim(1, 1))
    assert model.c_replica == pytest.approx(19 * FF)
    assert model.c_r_parasitic == pytest.approx(roles["slope_twin"])

    direct = SarModel(cs=model.cs, units=roles["units"], twins=roles["twins"], c_r0=roles["r"],
                      c_r_parasitic=roles["slope_twin"], c_replica=roles["replica"], c_hold=model.c_hold)
    vin = np.linspace(0, 1.2, 301)
    assert np.array_equal(model.codes(vin), direct.codes(vin))


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        parse_netlist(CASES / "no_such_netlist.spice")


@pytest.mark.parametrize("case", ["garbled_value.spice", "garbled_nodes.spice", "unclosed.spice"])
def test_broken_netlist_raises(case):
    with pytest.raises(NetlistError):
        parse_netlist(CASES / case)


def test_stray_ends_and_leading_continuation_raise(tmp_path):
    stray = tmp_path / "stray.spice"
    stray.write_text("* stray\n.ends\n")
    with pytest.raises(NetlistError):
        parse_netlist(stray)
    leading = tmp_path / "leading.spice"
    leading.write_text("+ w=1u\n.subckt a b\n.ends\n")
    with pytest.raises(NetlistError):
        parse_netlist(leading)


def test_netlist_without_dac_raises(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nXC1 a b cap_cmim w=1u l=1u\n.ends\n")
    with pytest.raises(NetlistError):
        model_from_netlist(path)


DAC_FILES = [ROOT / "circuits" / "sar_sigdac.spice", ROOT / "circuits" / "sar_refdac.spice"]


@pytest.mark.skipif(not all(path.is_file() for path in DAC_FILES), reason="DAC netlists not in circuits/ yet")
def test_project_dac_netlists_give_binary_units(tmp_path):
    combined = tmp_path / "dac.spice"
    combined.write_text("\n".join(path.read_text() for path in DAC_FILES))
    roles = dac_capacitances(parse_netlist(combined))
    # cparasitic pads make up for the one precharge PMOS every unit carries, which the parser does
    # not see, so the capacitors alone are binary only to within that pad
    ratios = np.array(roles["units"][:5]) / roles["units"][4]
    assert ratios == pytest.approx([16, 8, 4, 2, 1], rel=5e-3)
    assert roles["twins"] == pytest.approx(roles["units"], rel=1e-3)


def test_one_file_per_cell(tmp_path):
    text = (CASES / "dac_pair.spice").read_text()
    signal, rest = text.split(".ends sar_sigdac\n")
    (tmp_path / "sar_sigdac.spice").write_text(signal + ".ends sar_sigdac\n")
    (tmp_path / "rest.spice").write_text(rest)
    files = [tmp_path / "sar_sigdac.spice", tmp_path / "rest.spice"]
    vin = np.linspace(0, 1.2, 101)
    assert np.array_equal(model_from_netlist(files).codes(vin),
                          model_from_netlist(CASES / "dac_pair.spice").codes(vin))
    with pytest.raises(NetlistError):
        model_from_netlist([CASES / "dac_pair.spice", tmp_path / "rest.spice"])

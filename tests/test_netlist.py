import pytest

from colamp.netlist import NetlistError, integration_caps, summing_caps

PINS = ".subckt colamp_sccaps in vref vref2 inn inp out s01 s01b park parkb s0 s0b vdd vss"


def write_cell(path, lines, pins=PINS, cell_end=".ends colamp_sccaps"):
    path.write_text("\n".join([pins, *lines, cell_end, ""]))
    return path


def test_schematic_units(tmp_path):
    lines = [f"XC3{index} in inn cap_cmim w=2.5u l=2.5u" for index in range(4)]
    lines += [f"XC3P{index} join inn cap_cmim w=2.5u l=2.5u" for index in range(12)]
    lines += [f"XC4{index} inn out cap_cmim w=2.5u l=2.5u" for index in range(8)]
    lines += ["Cwinn inn vss 3f", "Cwout out vss 5f", "XMAZN inn s01 out vss sg13_hv_nmos w=0.5u l=0.45u"]
    path = write_cell(tmp_path / "cells.spice", lines)

    # 2 fF/um2 and 40 aF/um of edge: a 2.5 um unit is 12.5 fF + 0.4 fF
    feedback, summing = summing_caps(path, 2e-15, 40e-18)
    assert feedback == pytest.approx(8 * 12.9e-15, rel=1e-9)
    assert summing == pytest.approx(24 * 12.9e-15 + 3e-15, rel=1e-9)


def test_extracted_cell_with_renamed_nets(tmp_path):
    # Extraction renames the inner nets, orders the pins its own way, adds coupling between the
    # plates and shorts the ring's dummies.
    pins = ".subckt colamp_sccaps vss vdd out inn in vref vref2 inp s01 s01b park parkb s0 s0b"
    lines = ["X0 in inn cap_cmim l=2.5u w=2.5u", "X1 a_310_72# inn cap_cmim l=2.5u w=2.5u",
             "X2 out inn cap_cmim l=2.5u w=2.5u", "X3 inn out cap_cmim l=2.5u w=2.5u",
             "X4 vss vss cap_cmim l=2.5u w=2.5u", "X5 inn inn cap_cmim l=2.5u w=2.5u",
             "C0 inn out 0.34f", "C1 out inn 0.2f", "C2 inn a_310_72# 0.3f", "C3 a_310_72# in 0.7f",
             "C4 inn vss 2.5f", "C5 out vss 4f"]
    path = write_cell(tmp_path / "cells.spice", lines, pins=pins)
    feedback, summing = summing_caps(path, 2e-15, 0.0)
    assert feedback == pytest.approx(25e-15 + 0.54e-15, rel=1e-9)
    assert summing == pytest.approx(4 * 12.5e-15 + 0.54e-15 + 0.3e-15 + 2.5e-15, rel=1e-9)


def test_other_cells_do_not_count(tmp_path):
    lines = [".subckt colamp_ota inp inn out vbp vdd vss", "XCC z out cap_cmim w=29u l=29u",
             "Cwn inn vss 2f", ".ends colamp_ota", PINS, "XC3 in inn cap_cmim w=2.5u l=2.5u",
             "XC4 inn out cap_cmim w=2.5u l=2.5u", ".ends colamp_sccaps",
             ".subckt colamp_integrator bus vref out mc mcb s0 s0b vbp vdd vss",
             "XC1A bus out cap_cmim w=2.5u l=2.5u", "XC1B bus out cap_cmim w=2.5u l=2.5u",
             "XC2 c2t c2b cap_cmim w=5u l=7.5u", ".ends colamp_integrator", ""]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines))
    assert summing_caps(path, 2e-15, 0.0) == pytest.approx((12.5e-15, 25e-15), rel=1e-9)
    assert integration_caps(path, 2e-15, 0.0) == pytest.approx((25e-15, 75e-15), rel=1e-9)


@pytest.mark.parametrize("damage, message", [
    ("no cell", "no subcircuit colamp_sccaps"),
    ("no ends", "has no .ends"),
    ("no c4", "found no C4"),
    ("c4 only as wire", "found no C4"),
    ("no out pin", "no pin"),
    ("bad length", "not a SPICE number"),
    ("no width", "has no w or l"),
])
def test_damaged_cell_fails(tmp_path, damage, message):
    lines = ["XC3 in inn cap_cmim w=2.5u l=2.5u", "XC4 inn out cap_cmim w=2.5u l=2.5u", "Cwinn inn vss 3f"]
    pins, cell_end = PINS, ".ends colamp_sccaps"
    if damage == "no cell":
        pins = PINS.replace("colamp_sccaps", "colamp_scamp")
    elif damage == "no ends":
        cell_end = ""
    elif damage == "no c4":
        lines = lines[::2]
    elif damage == "c4 only as wire":
        lines[1] = "Cw4 inn out 0.3f"
    elif damage == "no out pin":
        pins = PINS.replace(" out ", " outsc ")
    elif damage == "bad length":
        lines[1] = lines[1].replace("l=2.5u", "l=2.5q")
    else:
        lines[1] = lines[1].replace("w=2.5u ", "")
    path = write_cell(tmp_path / "cells.spice", lines, pins=pins, cell_end=cell_end)
    with pytest.raises(NetlistError, match=message):
        summing_caps(path, 2e-15, 0.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        summing_caps(tmp_path / "cells.spice", 2e-15, 0.0)


def test_bad_density_fails(tmp_path):
    path = write_cell(tmp_path / "cells.spice", ["XC4 inn out cap_cmim w=2.5u l=2.5u"])
    with pytest.raises(NetlistError, match="density"):
        summing_caps(path, 0.0, 0.0)

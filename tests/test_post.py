import math
import os
import subprocess
import sys

import numpy as np
import pytest

from rawwrite import ROOT, TCLK, ideal_volts, read_bench, settle_bench, write_params, write_raw
from colamp.post import SCHEDULED
from colamp.timing import read_cycles

CHARGES = [0.0, 5e-15, 0.0, 20e-15]
RANGES = [0, 0, 1, 1]
ROLES = [0, 1, 0, 1]
CYCLES = read_cycles()
BOLTZMANN = 1.380649e-23


def post(bench, folder, use_env=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "colamp.post", bench]
    if bench in SCHEDULED:
        command += ["--schedule", str(folder / f"{bench}.schedule")]
    if use_env:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        command += ["--dir", str(folder)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = [line.split(" = ") for line in result.stdout.splitlines()]
    return result, [(name, float(value)) for name, value in figures]


def integrator_netlist(folder, coupling=0.0):
    """A cells.spice whose integrator holds C1 = 25 fF and C2 = 75 fF of 12.5 fF units at 2 fF/um2."""
    units = ["XC1A bus out cap_cmim w=2.5u l=2.5u", "XC1B bus out cap_cmim w=2.5u l=2.5u"]
    units += [f"XC2{index} c2t c2b cap_cmim w=2.5u l=2.5u" for index in range(6)]
    lines = [".subckt colamp_ota inp inn out vbp vdd vss", "XC9 inn out cap_cmim w=9u l=9u", ".ends",
             ".subckt colamp_integrator bus vref out mc mcb s0 s0b vbp vdd vss", *units,
             "XDUMMY vss vss cap_cmim w=2.5u l=2.5u", "Cw1 bus c2t 3f", "Cw2 bus vss 9f"]
    if coupling:
        lines.append(f"Cw6 bus out {coupling:g}")
    (folder / "cells.spice").write_text("\n".join(lines + [".ends colamp_integrator", ""]))


# Phase edges of the read bench's live and recorded sequencer, 14 in all
PHASE_EDGES = {"s0": [2e-6, 5e-6, 40e-6, 43e-6], "s01": [5.5e-6, 25e-6], "s1": [26.5e-6, 28e-6],
               "shr": [5.75e-6, 24.5e-6], "shs": [26.5e-6, 31.25e-6], "park": [0.5e-6, 25.5e-6]}


def read_case(folder, bench="read", volts=None, swap=False, ascii=False, charges=CHARGES, ranges=RANGES,
              roles=ROLES, coupling=0.0, edges=PHASE_EDGES, edge_shift=0.3e-9, **extra):
    if volts is None:
        volts = [ideal_volts(charge, code) for charge, code in zip(charges, ranges)]
    vectors, params = read_bench(charges, ranges, roles, volts, swap=swap,
                                 edges=edges if bench == "read" else None, shift=edge_shift)
    if bench == "read":
        params.update(mim_area_f_per_um2=2e-15, mim_edge_f_per_um=0.0)
        integrator_netlist(folder, coupling)
    params.update(extra)
    write_raw(folder / f"{bench}.raw", [("Transient Analysis", vectors)], ascii=ascii)
    write_params(folder / f"{bench}.params", params)
    return params


def settle_case(folder, long_d, built_d=None):
    long_cycles = read_cycles(overrides={"D": built_d or long_d})
    vectors, params = settle_bench(1.015, 1.0, -300.0, long_cycles)
    params["long_d"] = long_d
    write_raw(folder / "settle.raw", [("Transient Analysis", vectors)])
    write_params(folder / "settle.params", params)


def assert_failed(result, figures):
    assert result.returncode != 0
    assert figures == []
    assert len(result.stderr.strip().splitlines()) == 1


# GOOD RUNS

@pytest.mark.parametrize("use_env", [True, False])
def test_read(tmp_path, use_env):
    read_case(tmp_path)
    result, figures = post("read", tmp_path, use_env)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures] == ["gain_err_pct", "gain_err_netlist_pct", "cds_out_v"] * 2 + [
        "c1_netlist_ff", "c2_netlist_ff", "edge_diff_ns", "edges_compared"]
    assert [value for _, value in figures] == pytest.approx([0.0, 0.0, 0.4, 0.0, 0.0, 0.4, 25.0, 75.0, 0.3, 14],
                                                            abs=1e-6)
    assert result.stderr == ""


def test_read_from_ascii_raw_with_gain_error(tmp_path):
    volts = [0.0, 0.4 * 1.012, 0.0, 0.4 * 0.99]
    read_case(tmp_path, volts=volts, ascii=True)
    result, figures = post("read", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [value for name, value in figures if name == "gain_err_pct"] == pytest.approx([1.2, -1.0], abs=1e-6)


def test_read_with_overexposed_pixels(tmp_path):
    charges = [0.0, 10e-15, 40e-15, 100e-15, 100e-15]
    ranges = [0, 0, 1, 1, 0]
    volts = [0.0, 0.8, 0.8, 1.31, 1.28]
    read_case(tmp_path, volts=volts, charges=charges, ranges=ranges, roles=[0, 1, 1, 2, 2])
    result, figures = post("read", tmp_path)
    assert result.returncode == 0, result.stderr
    zero = pytest.approx(0.0, abs=1e-6)
    assert figures == [("gain_err_pct", zero), ("gain_err_netlist_pct", zero), ("cds_out_v", pytest.approx(0.8)),
                       ("gain_err_pct", zero), ("gain_err_netlist_pct", zero), ("cds_out_v", pytest.approx(0.8)),
                       ("overexposed_v", pytest.approx(1.31)), ("overexposed_v", pytest.approx(1.28)),
                       ("c1_netlist_ff", pytest.approx(25.0)), ("c2_netlist_ff", pytest.approx(75.0)),
                       ("edge_diff_ns", pytest.approx(0.3)), ("edges_compared", 14)]


def test_read_against_the_design_capacitance(tmp_path):
    # 1 fF of extracted bus-to-out coupling makes the netlist's C1 26 fF. A read that follows it is
    # 1/26 low against the design's 25 fF, which the row judges, and exact against the netlist.
    volts = [0.0, 2 * 5e-15 / 26e-15, 0.0, 2 * 20e-15 / 101e-15]
    read_case(tmp_path, volts=volts, coupling=1e-15)
    result, figures = post("read", tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(figures)
    design = [value for name, value in figures if name == "gain_err_pct"]
    assert design == pytest.approx([(25 / 26 - 1) * 100, (100 / 101 - 1) * 100], rel=1e-6)
    netlist = [value for name, value in figures if name == "gain_err_netlist_pct"]
    assert netlist == pytest.approx([0.0, 0.0], abs=1e-6)
    assert values["c1_netlist_ff"] == pytest.approx(26.0)
    assert values["c2_netlist_ff"] == pytest.approx(75.0)


@pytest.mark.parametrize("shift, worst", [({"s1": 0.8e-9}, 0.8), ({"shs": -1.5e-9, "park": 0.4e-9}, 1.5),
                                          ({"park": 0.4e-9, "shs": -1.5e-9}, 1.5)])
def test_read_edge_difference(tmp_path, shift, worst):
    read_case(tmp_path, edge_shift=shift)
    result, figures = post("read", tmp_path)
    assert result.returncode == 0, result.stderr
    assert dict(figures)["edge_diff_ns"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("phase", ["s01", "mc"])
def test_read_edge_missing_fails(tmp_path, phase):
    read_case(tmp_path)
    path = tmp_path / "read.raw"
    from colamp.rawfile import read_raw
    plot = read_raw(path)[0]
    vectors = {name: np.real(plot.vector(name)) for name in plot.names}
    live = f"v(xseq.{phase}_q)"
    vectors[live] = np.where(vectors["time"] > 20e-6, 1.2, vectors[live])
    write_raw(path, [("Transient Analysis", vectors)])
    result, figures = post("read", tmp_path)
    assert_failed(result, figures)
    assert phase in result.stderr


def test_lag(tmp_path):
    charges = [0.0, 0.0, 10e-15, 100e-15, 10e-15, 500e-15, 10e-15]
    volts = [0.0, 0.0, 0.8, 1.4, 0.8003, 1.6, 0.7995]
    read_case(tmp_path, bench="lag", volts=volts, charges=charges, ranges=[0] * 7, roles=[0, 0, 1, 2, 1, 2, 1])
    result, figures = post("lag", tmp_path)
    assert result.returncode == 0, result.stderr
    lags = [value for name, value in figures if name == "lag_mv"]
    assert lags == pytest.approx([0.3, -0.5], abs=1e-6)
    assert [value for name, value in figures if name == "lag_after_fc"] == pytest.approx([100.0, 500.0])


def test_sun(tmp_path):
    lights = [0.0, 0.1e-9, 1e-9, 10e-9, 0.0, 0.1e-9, 3e-9, 10e-9]
    volts = [0.0, 0.06, 1.55, 2.4, 0.0, 0.015, 0.95, 2.4]
    read_case(tmp_path, bench="sun", volts=volts, charges=[0.0] * 8, ranges=[0, 0, 0, 0, 1, 1, 1, 1],
              roles=[0, 1, 1, 1, 0, 1, 1, 1], read_light_a=lights)
    result, figures = post("sun", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [value for name, value in figures if name == "sun_v"] == pytest.approx([1.55, 0.95], abs=1e-6)
    assert [value for name, value in figures if name == "darker_points"] == [0, 0]


@pytest.mark.parametrize("damage", ["missing", "no cell", "no ends", "bad width"])
def test_bad_integrator_netlist_fails(tmp_path, damage):
    read_case(tmp_path)
    path = tmp_path / "cells.spice"
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "no cell":
        path.write_text(text.replace("colamp_integrator", "colamp_other"))
    elif damage == "no ends":
        path.write_text(text.replace(".ends colamp_integrator", ""))
    else:
        path.write_text(text.replace("XC1A bus out cap_cmim w=2.5u", "XC1A bus out cap_cmim w=2.5q"))
    assert_failed(*post("read", tmp_path))


def test_inl(tmp_path):
    charges = [0.0, 0.0, 12e-15, 25e-15, 37e-15, 50e-15]
    volts = [ideal_volts(q, 1) for q in charges]
    volts[3] += 1.7e-3
    read_case(tmp_path, "inl", volts=volts, charges=charges, ranges=[1] * 6, roles=[0, 1, 1, 1, 1, 1],
              full_scale_v=1.0)
    result, figures = post("inl", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("inl_pct", pytest.approx(0.17, abs=1e-6)), ("inl_points", 5)]


OFFSET = {"charges": [0.0, 0.0, 0.0, 10e-15, 0.0, 0.0, 0.0, 40e-15], "ranges": [0, 0, 0, 0, 1, 1, 1, 1],
          "roles": [0, 1, 1, 1, 0, 1, 1, 1], "read_state": [0, 0, 1, 1, 1, 1, 0, 0]}


def offset_volts(offsets_mv, gain_high=4.06 * 2 / 100e-15, gain_low=2 / 100e-15):
    high, high_dark, low_dark, low = (value * 1e-3 for value in offsets_mv)
    return [0.0, high, high_dark, high_dark + gain_high * 10e-15, 0.0, low_dark, low, low + gain_low * 40e-15]


@pytest.mark.parametrize("offsets_mv, worst", [([2.5, -0.8, 1.1, -3.4], -3.4), ([-3.4, 1.1, -0.8, 2.5], -3.4),
                                               ([0.4, 3.4, -2.5, 1.1], 3.4)])
def test_offset(tmp_path, offsets_mv, worst):
    read_case(tmp_path, "offset", volts=offset_volts(offsets_mv), **OFFSET)
    result, figures = post("offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures] == ["offset_high_mv", "offset_high_dark_mv", "offset_low_dark_mv",
                                             "offset_low_mv", "offset_mv", "ratio_err_pct",
                                             "gain_high_uv_per_e", "gain_low_uv_per_e"]
    assert [value for _, value in figures][:5] == pytest.approx(offsets_mv + [worst], abs=1e-6)
    assert dict(figures)["ratio_err_pct"] == pytest.approx(1.5, abs=1e-6)
    assert dict(figures)["gain_low_uv_per_e"] == pytest.approx(2 / 100e-15 * 1.602176634e-19 * 1e6, rel=1e-6)


def test_offset_without_charged_read_fails(tmp_path):
    kept = range(7)
    case = {name: [values[index] for index in kept] for name, values in OFFSET.items()}
    read_case(tmp_path, "offset", volts=offset_volts([1.0, 1.0, 1.0, 1.0])[:7], **case)
    result, figures = post("offset", tmp_path)
    assert_failed(result, figures)
    assert "low range has no charged read" in result.stderr


def test_settle(tmp_path):
    settle_case(tmp_path, CYCLES["D"] + 4)
    result, figures = post("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("err_mv", pytest.approx(15.0, rel=1e-6)), ("full_scale_v", pytest.approx(1.015)),
                       ("full_scale_long_v", pytest.approx(1.0)),
                       ("track_drift_mv_per_us", pytest.approx(-0.3, rel=1e-6))]


SC_UNIT = "cap_cmim w=2.5u l=2.5u"  # 12.5 fF at 2 fF/um2


def sccaps_netlist(folder, c3_units=16, c4_units=8, extra=()):
    """The integrator's cells.spice with an SC amplifier of 12.5 fF units and 3 fF of wire on inn."""
    integrator_netlist(folder)
    lines = [".subckt colamp_sccaps in vref vref2 inn inp out s01 s01b park parkb s0 s0b vdd vss"]
    lines += [f"XC3{index} in inn {SC_UNIT}" for index in range(c3_units)]
    lines += [f"XC4{index} inn out {SC_UNIT}" for index in range(c4_units)]
    lines += ["XMAZN inn s01 out vss sg13_hv_nmos w=0.5u l=0.45u", "Cwinn inn vss 3f", "Cwout out vss 5f",
              *extra, ".ends colamp_sccaps", ""]
    with open(folder / "cells.spice", "a") as stream:
        stream.write("\n".join(lines))


def noise_case(folder, **overrides):
    frequency = np.geomspace(1, 1e11, 221)
    density = 1e-6 / np.sqrt(1 + (frequency / 2e6) ** 2)
    write_raw(folder / "noise.raw", [("Noise Spectral Density Curves",
                                      {"frequency": frequency, "onoise_spectrum": density,
                                       "ota2_spectrum": 0.2 * density, "sampled_spectrum": 0.1 * density,
                                       "leak_spectrum": 0.3 * density})])
    params = {"clock_s": TCLK, "gain_v_per_e": 12.8e-6, "temp_c": 85.0, "hold_cap_f": 1e-12,
              "follower_load_f": 5e-12, "noise_gain_low": 31.0, "tau_s": 0.45e-6, "ota2_input_cap_f": 95e-15,
              "ota2_input_cap_low_f": 96e-15, "ota2_input_cap_high_f": 94e-15, "mim_area_f_per_um2": 2e-15,
              "mim_edge_f_per_um": 0.0, "vref2_cap_f": 200e-15, "vref2_gain": 3.0, "vref2_droop_s": 1e-3,
              "op_ok": 1}
    write_params(folder / "noise.params", dict(params, **overrides))


def zeros_e(summing_f, feedback_f, temp_c=85.0, gain=12.8e-6):
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) * summing_f) / feedback_f / gain


def test_noise(tmp_path):
    noise_case(tmp_path)
    sccaps_netlist(tmp_path)
    result, figures = post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures] == ["noise_spectrum_e", "noise_ota2_e", "noise_leak_e", "noise_zeros_e",
                                             "noise_hold_e", "noise_follower_e", "noise_s0_e", "noise_vref2_e",
                                             "read_noise_e",
                                             "c4_netlist_ff", "summing_cap_ff"]
    values = dict(figures)
    kt = BOLTZMANN * (85.0 + 273.15)
    assert values["noise_hold_e"] == pytest.approx(math.sqrt(2 * kt / 1e-12) / 12.8e-6, rel=1e-6)

    # 24 units of 12.5 fF, 3 fF of wire and OTA2's 95 fF on inn, 8 units across inn and out
    assert values["c4_netlist_ff"] == pytest.approx(100.0, rel=1e-9)
    assert values["summing_cap_ff"] == pytest.approx(398.0, rel=1e-9)
    assert values["noise_zeros_e"] == pytest.approx(zeros_e(398e-15, 100e-15), rel=1e-6)

    # C1 is 25 fF in the integrator's netlist, and 30 times that sits at the integrator's input
    s0_delay = (CYCLES["ZERO1_END"] - CYCLES["S0_END"]) * TCLK
    s0 = 0.25 * math.sqrt(kt * 30 * 25e-15) * math.exp(-s0_delay / 0.45e-6) / 1.602176634e-19
    assert values["noise_s0_e"] == pytest.approx(s0, rel=1e-6)

    noise_case(tmp_path, op_ok=0)
    assert_failed(*post("noise", tmp_path))


@pytest.mark.parametrize("c4_units, c3_units", [(16, 16), (4, 16), (8, 32)])
def test_noise_zeros_follow_the_units(tmp_path, c4_units, c3_units):
    noise_case(tmp_path)
    sccaps_netlist(tmp_path, c3_units=c3_units, c4_units=c4_units)
    result, figures = post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    summing = (c3_units + c4_units) * 12.5e-15 + 3e-15 + 95e-15
    assert dict(figures)["c4_netlist_ff"] == pytest.approx(c4_units * 12.5, rel=1e-9)
    assert dict(figures)["noise_zeros_e"] == pytest.approx(zeros_e(summing, c4_units * 12.5e-15), rel=1e-6)


def test_noise_zeros_of_the_sc_cell(tmp_path):
    # The SC amplifier's own cell, with every C4 unit repeated once, must double C4 and add C4 to the
    # summing node, whatever its unit count and size.
    cell = (ROOT / "cells" / "colamp_sccaps.spice").read_text()
    c4_lines = [line for line in cell.splitlines() if line.split()[1:4] == ["inn", "out", "cap_cmim"]]
    assert c4_lines
    noise_case(tmp_path)
    integrator_netlist(tmp_path)
    with open(tmp_path / "cells.spice", "a") as stream:
        stream.write(cell)
    result, figures = post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    before = dict(figures)

    repeated = "\n".join(line.replace(line.split()[0], line.split()[0] + "R", 1) for line in c4_lines)
    integrator_netlist(tmp_path)
    with open(tmp_path / "cells.spice", "a") as stream:
        stream.write(cell.replace(c4_lines[-1], c4_lines[-1] + "\n" + repeated))
    result, figures = post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    after = dict(figures)

    c4 = before["c4_netlist_ff"]
    assert after["c4_netlist_ff"] == pytest.approx(2 * c4, rel=1e-9)
    assert after["summing_cap_ff"] == pytest.approx(before["summing_cap_ff"] + c4, rel=1e-9)
    ratio = math.sqrt(after["summing_cap_ff"] / before["summing_cap_ff"]) / 2
    assert after["noise_zeros_e"] == pytest.approx(before["noise_zeros_e"] * ratio, rel=1e-6)
    assert after["noise_zeros_e"] < 0.6 * before["noise_zeros_e"]


@pytest.mark.parametrize("damage", ["no cell", "no c4", "no inn pin", "capacitance not flat"])
def test_noise_without_its_capacitances_fails(tmp_path, damage):
    noise_case(tmp_path)
    sccaps_netlist(tmp_path)
    path = tmp_path / "cells.spice"
    text = path.read_text()
    if damage == "no cell":
        path.write_text(text.replace("colamp_sccaps", "colamp_other"))
    elif damage == "no c4":
        path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XC4")))
    elif damage == "no inn pin":
        path.write_text(text.replace("vref2 inn inp", "vref2 inp"))
    else:
        noise_case(tmp_path, ota2_input_cap_high_f=80e-15)
    assert_failed(*post("noise", tmp_path))


# FAILURES

def test_swapped_samples_fail(tmp_path):
    read_case(tmp_path, swap=True)
    result, figures = post("read", tmp_path)
    assert_failed(result, figures)
    assert "wrong sign" in result.stderr


@pytest.mark.parametrize("missing", ["read.raw", "read.params"])
def test_missing_file_fails(tmp_path, missing):
    read_case(tmp_path)
    (tmp_path / missing).unlink()
    assert_failed(*post("read", tmp_path))


@pytest.mark.parametrize("ascii", [False, True])
@pytest.mark.parametrize("fraction", [0.002, 0.5, 0.999])
def test_truncated_raw_fails(tmp_path, ascii, fraction):
    read_case(tmp_path, ascii=ascii)
    path = tmp_path / "read.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[:int(len(blob) * fraction)])
    assert_failed(*post("read", tmp_path))


def test_garbled_raw_fails(tmp_path):
    read_case(tmp_path)
    path = tmp_path / "read.raw"
    blob = bytearray(path.read_bytes())
    blob[20:60] = bytes(range(200, 240))
    path.write_bytes(bytes(blob))
    assert_failed(*post("read", tmp_path))


def test_unparsed_params_fail(tmp_path):
    read_case(tmp_path)
    path = tmp_path / "read.params"
    path.write_text(path.read_text() + "c3_f = 200f\n")
    assert_failed(*post("read", tmp_path))


@pytest.mark.parametrize("missing", ["c2_f", "s0_fall_s", "tclk_s"])
def test_missing_param_fails(tmp_path, missing):
    read_case(tmp_path)
    path = tmp_path / "read.params"
    kept = [line for line in path.read_text().splitlines() if not line.startswith(missing + " ")]
    path.write_text("\n".join(kept) + "\n")
    result, figures = post("read", tmp_path)
    assert_failed(result, figures)
    assert missing in result.stderr


def test_garbled_read_timing_fails(tmp_path):
    falls = read_case(tmp_path)["s0_fall_s"]
    for garbled in (falls[:3], falls[:2] + [falls[1] + (CYCLES["LAST"] - 1) * TCLK, falls[3]]):
        read_case(tmp_path, s0_fall_s=garbled)
        assert_failed(*post("read", tmp_path))


def test_overexposed_read_with_little_charge_fails(tmp_path):
    read_case(tmp_path, volts=[0.0, 0.8, 1.3], charges=[0.0, 10e-15, 10e-15], ranges=[0, 0, 1], roles=[0, 1, 2])
    result, figures = post("read", tmp_path)
    assert_failed(result, figures)
    assert "full scale" in result.stderr


@pytest.mark.parametrize("states", [[0, 0, 1, 1, 1, 2, 0, 0], [0, 0, 1, 1, 1, 1, 0.5, 0]])
def test_garbled_read_state_fails(tmp_path, states):
    read_case(tmp_path, "offset", volts=offset_volts([1.0, 1.0, 1.0, 1.0]), **dict(OFFSET, read_state=states))
    assert_failed(*post("offset", tmp_path))


@pytest.mark.parametrize("damage", ["row_short", "no_role", "bad_range", "empty", "missing"])
def test_garbled_schedule_fails(tmp_path, damage):
    read_case(tmp_path, "offset", volts=offset_volts([1.0, 1.0, 1.0, 1.0]), **OFFSET)
    path = tmp_path / "offset.schedule"
    lines = path.read_text().splitlines()
    if damage == "row_short":
        lines[2] = lines[2].rsplit(maxsplit=1)[0]
    elif damage == "no_role":
        lines = [" ".join(word for index, word in enumerate(line.split()) if index != 2) for line in lines]
    elif damage == "bad_range":
        lines[3] = "middle " + lines[3].split(maxsplit=1)[1]
    elif damage == "empty":
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    if damage == "missing":
        path.unlink()
    result, figures = post("offset", tmp_path)
    assert_failed(result, figures)
    if damage != "missing":
        assert "offset.schedule" in result.stderr


def test_plan_given_twice_fails(tmp_path):
    read_case(tmp_path, "offset", volts=offset_volts([1.0, 1.0, 1.0, 1.0]), **OFFSET)
    path = tmp_path / "offset.params"
    path.write_text(path.read_text() + "read_role = 0 1 1 1 0 1 1 1\n")
    result, figures = post("offset", tmp_path)
    assert_failed(result, figures)
    assert "read_role" in result.stderr


@pytest.mark.parametrize("long_d", [CYCLES["D"], CYCLES["D"] - 2])
def test_settle_second_build_not_longer_fails(tmp_path, long_d):
    settle_case(tmp_path, long_d, built_d=CYCLES["D"] + 4)
    result, figures = post("settle", tmp_path)
    assert_failed(result, figures)
    assert "longer" in result.stderr


def test_truncated_settle_raw_fails(tmp_path):
    settle_case(tmp_path, CYCLES["D"] + 4)
    path = tmp_path / "settle.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert_failed(*post("settle", tmp_path))


def test_no_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "colamp.post", "read"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert_failed(result, [])


def test_unknown_bench_fails(tmp_path):
    result, figures = post("gain", tmp_path)
    assert result.returncode != 0
    assert figures == []

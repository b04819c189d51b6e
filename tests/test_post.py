import math
import os
import subprocess
import sys

import numpy as np
import pytest

from rawwrite import ROOT, ideal_volts, read_bench, write_params, write_raw

CHARGES = [0.0, 5e-15, 0.0, 20e-15]
RANGES = [0, 0, 1, 1]
ROLES = [0, 1, 0, 1]


def post(bench, folder, use_env=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "colamp.post", bench]
    if use_env:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        command += ["--dir", str(folder)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = [line.split(" = ") for line in result.stdout.splitlines()]
    return result, [(name, float(value)) for name, value in figures]


def read_case(folder, bench="read", volts=None, swap=False, ascii=False, charges=CHARGES, ranges=RANGES,
              roles=ROLES, **extra):
    if volts is None:
        volts = [ideal_volts(charge, code) for charge, code in zip(charges, ranges)]
    vectors, params = read_bench(charges, ranges, roles, volts, swap=swap)
    params.update(extra)
    write_raw(folder / f"{bench}.raw", [("Transient Analysis", vectors)], ascii=ascii)
    write_params(folder / f"{bench}.params", params)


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
    assert [name for name, _ in figures] == ["gain_err_pct", "cds_out_v"] * 2
    assert all(abs(value) < 1e-6 for name, value in figures if name == "gain_err_pct")
    assert result.stderr == ""


def test_read_from_ascii_raw_with_gain_error(tmp_path):
    volts = [0.0, 0.4 * 1.012, 0.0, 0.4 * 0.99]
    read_case(tmp_path, volts=volts, ascii=True)
    result, figures = post("read", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [value for name, value in figures if name == "gain_err_pct"] == pytest.approx([1.2, -1.0], abs=1e-6)


def test_other_read_benches(tmp_path):
    gain_low = 2 / 100e-15
    charges = [0.0, 2e-15, 10e-15, 0.0, 10e-15, 40e-15]
    ranges = [0, 0, 0, 1, 1, 1]
    roles = [0, 1, 1, 0, 1, 1]
    volts = [0.0, 1e-3 + 4.06 * gain_low * 2e-15, 1e-3 + 4.06 * gain_low * 10e-15,
             0.0, -2e-3 + gain_low * 10e-15, -2e-3 + gain_low * 40e-15]
    read_case(tmp_path, "ratio", volts=volts, charges=charges, ranges=ranges, roles=roles)
    result, figures = post("ratio", tmp_path)
    assert result.returncode == 0, result.stderr
    assert dict(figures)["ratio_err_pct"] == pytest.approx(1.5, abs=1e-6)

    read_case(tmp_path, "offset", volts=[0.0, 2.5e-3, 0.0, -0.8e-3], charges=[0.0] * 4)
    result, figures = post("offset", tmp_path)
    assert [name for name, _ in figures] == ["offset_high_mv", "offset_low_mv", "offset_mv"]
    assert [value for _, value in figures] == [pytest.approx(2.5), pytest.approx(-0.8), pytest.approx(2.5)]

    charges = [0.0, 0.0, 12e-15, 25e-15, 37e-15, 50e-15]
    volts = [ideal_volts(q, 1) for q in charges]
    volts[3] += 1.7e-3
    read_case(tmp_path, "inl", volts=volts, charges=charges, ranges=[1] * 6, roles=[0, 1, 1, 1, 1, 1],
              full_scale_v=1.0)
    result, figures = post("inl", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("inl_pct", pytest.approx(0.17, abs=1e-6)), ("inl_points", 5)]


def test_settle_and_noise(tmp_path):
    time = np.linspace(0, 24e-6, 500)
    write_raw(tmp_path / "settle.raw", [("Transient Analysis", {"time": time, "v(outs)": 1.5 - 1e-4 * time / 24e-6})])
    write_params(tmp_path / "settle.params", {"settle_sample_s": 12e-6, "final_sample_s": 24e-6})
    result, figures = post("settle", tmp_path)
    assert figures == [("err_mv", pytest.approx(0.05, rel=1e-9))]

    frequency = np.geomspace(1, 1e11, 221)
    density = 1e-6 / np.sqrt(1 + (frequency / 2e6) ** 2)
    write_raw(tmp_path / "noise.raw", [("Noise Spectral Density Curves",
                                        {"frequency": frequency, "onoise_spectrum": density})])
    params = {"interval_s": 10.25e-6, "gain_v_per_e": 12.8e-6, "temp_c": 85.0, "hold_cap_f": 1e-12,
              "hold_in_spectrum": 0, "follower_load_f": 5e-12, "c_in_f": 0.75e-12, "s0_dt_s": 4.25e-6, "tau_s": 0.6e-6,
              "vref2_cap_f": 200e-15, "vref2_gain": 3.0, "vref2_droop_s": 1e-3, "op_ok": 1}
    write_params(tmp_path / "noise.params", params)
    result, figures = post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    names = [name for name, _ in figures]
    assert names == ["noise_cds_e", "noise_hold_e", "noise_follower_e", "noise_s0_e", "noise_vref2_e",
                     "read_noise_e"]
    cds = math.sqrt(2 * 1e-12 * math.pi * 2e6 / 2) / 12.8e-6
    assert dict(figures)["noise_cds_e"] == pytest.approx(cds, rel=0.01)

    write_params(tmp_path / "noise.params", dict(params, op_ok=0))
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


def test_unparsed_and_missing_params_fail(tmp_path):
    read_case(tmp_path)
    path = tmp_path / "read.params"
    good = path.read_text()
    path.write_text(good + "c3_f = 200f\n")
    assert_failed(*post("read", tmp_path))
    path.write_text("".join(line + "\n" for line in good.splitlines() if not line.startswith("c2_f")))
    assert_failed(*post("read", tmp_path))


def test_no_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "colamp.post", "read"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert_failed(result, [])


def test_unknown_bench_fails(tmp_path):
    result, figures = post("gain", tmp_path)
    assert result.returncode != 0
    assert figures == []

import numpy as np
import pytest

from rawwrite import C1, C2, ideal_volts, read_bench
from colamp.cds import (MeasureError, Read, load_reads, offset_figures, ratio_figures, read_figures,
                        settle_figures, window_mean)
from colamp.params import Params
from colamp.rawfile import Plot

ELECTRON = 1.602176634e-19


def as_plot(vectors):
    names = list(vectors)
    return Plot("t", "d", "Transient Analysis", False, names, ["voltage"] * len(names), vectors)


def as_params(values):
    return Params({name: list(np.atleast_1d(value)) for name, value in values.items()}, "bench.params")


def measure(charges, ranges, roles, volts, swap=False, **overrides):
    vectors, values = read_bench(charges, ranges, roles, volts, swap=swap)
    values.update(overrides)
    return load_reads(as_plot(vectors), as_params(values))


# WINDOW AVERAGE

def test_window_mean_of_ramp_on_uneven_grid():
    time = np.sort(np.random.default_rng(3).uniform(0, 10, 400))
    wave = 3.0 * time - 1.0
    assert window_mean(time, wave, 2.0, 7.0) == pytest.approx(3.0 * 4.5 - 1.0, rel=1e-12)


def test_window_outside_data_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError, match="outside"):
        window_mean(time, time, 8.0, 10.5)
    with pytest.raises(MeasureError, match="empty"):
        window_mean(time, time, 5.0, 5.0)


# READ

CHARGES = [0.0, 5e-15, 0.0, 20e-15]
RANGES = [0, 0, 1, 1]
ROLES = [0, 1, 0, 1]


def ideal(charges=CHARGES, ranges=RANGES):
    return [ideal_volts(charge, code) for charge, code in zip(charges, ranges)]


def test_exact_step_gives_zero_error():
    figures = read_figures(measure(CHARGES, RANGES, ROLES, ideal()))
    errors = [value for name, value in figures if name == "gain_err_pct"]
    outputs = [value for name, value in figures if name == "cds_out_v"]
    assert len(errors) == 2
    assert max(abs(error) for error in errors) < 1e-6
    assert outputs == pytest.approx([0.4, 0.4], rel=1e-12)


@pytest.mark.parametrize("scale, expected", [(2.0, 100.0), (0.5, -50.0)])
def test_wrong_capacitance_shows(scale, expected):
    reads = measure(CHARGES, RANGES, ROLES, ideal(), c1_f=C1 * scale, c2_f=C2 * scale)
    errors = [value for name, value in read_figures(reads) if name == "gain_err_pct"]
    assert errors == pytest.approx([expected, expected], abs=1e-6)


def test_known_gain_error_per_range():
    volts = ideal()
    volts[1] *= 1.013
    volts[3] *= 0.985
    errors = [value for name, value in read_figures(measure(CHARGES, RANGES, ROLES, volts))
              if name == "gain_err_pct"]
    assert errors == pytest.approx([1.3, -1.5], abs=1e-6)


def test_swapped_samples_fail():
    reads = measure(CHARGES, RANGES, ROLES, ideal(), swap=True)
    with pytest.raises(MeasureError, match="wrong sign"):
        read_figures(reads)


def test_measured_read_needs_charge():
    reads = measure([0.0, 0.0], [0, 0], [0, 1], [0.0, 0.0])
    with pytest.raises(MeasureError, match="positive"):
        read_figures(reads)


@pytest.mark.parametrize("change", [
    {"read_role": [0, 1, 0]},
    {"read_range": [0, 2, 1, 1]},
    {"read_role": [0, 1, 0, 0.5]},
    {"window_stop_s": 25e-6},
    {"window_start_s": 24e-6, "window_stop_s": 23e-6},
    {"read_start_s": [0, 24e-6, 48e-6, 80e-6]},
    {"read_charge_c": [0, -5e-15, 0, 20e-15]},
])
def test_bad_read_parameters_fail(change):
    with pytest.raises(MeasureError):
        measure(CHARGES, RANGES, ROLES, ideal(), **change)


def test_no_measured_read_fails():
    with pytest.raises(MeasureError, match="no measured read"):
        read_figures(measure(CHARGES, RANGES, [0, 0, 0, 0], ideal()))


# RATIO

def ratio_reads(high_first, gain_high, gain_low, offset_high=3e-3, offset_low=-2e-3):
    high = [(0, q, offset_high + gain_high * q) for q in (2e-15, 10e-15)]
    low = [(1, q, offset_low + gain_low * q) for q in (8e-15, 25e-15, 40e-15)]
    rows = high + low if high_first else low + high
    return [Read(index, index * 24e-6, code, q, True, 0.0, volts)
            for index, (code, q, volts) in enumerate(rows)]


@pytest.mark.parametrize("high_first", [True, False])
def test_ratio_error_known(high_first):
    gain_low = 2 / (C1 + C2)
    figures = dict(ratio_figures(ratio_reads(high_first, 4.1 * gain_low, gain_low)))
    assert figures["ratio_err_pct"] == pytest.approx(2.5, abs=1e-9)
    assert figures["gain_low_uv_per_e"] == pytest.approx(gain_low * ELECTRON * 1e6, rel=1e-12)
    assert figures["gain_high_uv_per_e"] == pytest.approx(4.1 * gain_low * ELECTRON * 1e6, rel=1e-12)


@pytest.mark.parametrize("high_first", [True, False])
def test_ratio_error_negative(high_first):
    gain_low = 2 / (C1 + C2)
    figures = dict(ratio_figures(ratio_reads(high_first, 3.9 * gain_low, gain_low)))
    assert figures["ratio_err_pct"] == pytest.approx(-2.5, abs=1e-9)


def test_ratio_needs_two_charges_per_range():
    reads = ratio_reads(True, 4 * 2 / (C1 + C2), 2 / (C1 + C2))
    reads[1].charge_c = reads[0].charge_c
    with pytest.raises(MeasureError, match="high range"):
        ratio_figures(reads)
    with pytest.raises(MeasureError, match="low range"):
        ratio_figures([read for read in ratio_reads(True, 1e14, 2e13) if read.range_code == 0])


def test_ratio_wrong_sign_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        ratio_figures(ratio_reads(True, -8e13, 2e13))


# OFFSET

def test_offset_of_dark_reads():
    reads = measure([0.0, 0.0, 0.0, 0.0], RANGES, ROLES, [0.0, 3.2e-3, 0.0, -1.5e-3])
    figures = dict(offset_figures(reads))
    assert figures["offset_mv"] == pytest.approx(3.2, abs=1e-9)
    assert sorted([figures["offset_high_mv"], figures["offset_low_mv"]]) == pytest.approx([-1.5, 3.2], abs=1e-9)


def test_offset_worst_in_both_orders():
    first = dict(offset_figures(measure([0.0] * 4, RANGES, ROLES, [0.0, 1.1e-3, 0.0, -4.2e-3])))
    second = dict(offset_figures(measure([0.0] * 4, RANGES, ROLES, [0.0, -4.2e-3, 0.0, 1.1e-3])))
    assert first["offset_mv"] == pytest.approx(-4.2, abs=1e-9)
    assert second["offset_mv"] == pytest.approx(-4.2, abs=1e-9)


def test_offset_refuses_charge():
    reads = measure(CHARGES, RANGES, ROLES, ideal())
    with pytest.raises(MeasureError, match="no charge"):
        offset_figures(reads)


# SETTLE

def settle_case(**overrides):
    time = np.concatenate((np.linspace(0, 10e-6, 37), np.linspace(10.3e-6, 24e-6, 50)))
    outs = 1.4 + 0.2 * np.exp(-time / 1e-6)
    values = {"settle_sample_s": 17.5e-6, "final_sample_s": 24e-6}
    values.update(overrides)
    return as_plot({"time": time, "v(outs)": outs}), as_params(values), time, outs


def test_settle_error_known():
    plot, params, time, outs = settle_case()
    expected = (np.interp(17.5e-6, time, outs) - outs[-1]) * 1e3
    assert expected > 0
    assert dict(settle_figures(plot, params))["err_mv"] == pytest.approx(expected, rel=1e-12)

    # falling the other way gives the opposite sign
    plot = as_plot({"time": time, "v(outs)": 2.8 - outs})
    assert dict(settle_figures(plot, params))["err_mv"] == pytest.approx(-expected, rel=1e-12)


@pytest.mark.parametrize("change", [{"final_sample_s": 24.1e-6}, {"settle_sample_s": -1e-6},
                                    {"settle_sample_s": 24e-6, "final_sample_s": 17.5e-6}])
def test_settle_bad_times_fail(change):
    plot, params, _, _ = settle_case(**change)
    with pytest.raises(MeasureError):
        settle_figures(plot, params)

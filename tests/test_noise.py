import math

import numpy as np
import pytest

import rawwrite  # noqa: F401  (puts the repository root on the path)
from colamp import ColampError
from colamp.noise import BOLTZMANN, NoiseError, cds_variance, ktc_variance, noise_figures
from colamp.params import Params
from colamp.rawfile import Plot, find_plot, read_raw

INTERVAL = 10.25e-6
ELECTRON = 1.602176634e-19


def one_pole(corner, density=20e-9, per_decade=20):
    top = max(1000 * corner, 1e4 / INTERVAL)
    frequency = np.geomspace(1.0, top, int(per_decade * math.log10(top)) + 1)
    return frequency, density / np.sqrt(1 + (frequency / corner) ** 2)


def closed_form(corner, density=20e-9):
    return 2 * density ** 2 * (math.pi * corner / 2) * (1 - math.exp(-2 * math.pi * corner * INTERVAL))


# CDS INTEGRAL

@pytest.mark.parametrize("corner_times_interval", [0.01, 0.3, 3.0, 30.0])
def test_one_pole_through_cds(corner_times_interval):
    corner = corner_times_interval / INTERVAL
    frequency, density = one_pole(corner)
    assert cds_variance(frequency, density, INTERVAL) == pytest.approx(closed_form(corner), rel=0.01)


def test_white_band_averages_to_two():
    frequency = np.geomspace(10.0, 1e5 / INTERVAL, 200)
    density = np.full_like(frequency, 5e-9)
    expected = 2 * 5e-9 ** 2 * (frequency[-1] - frequency[0])
    assert cds_variance(frequency, density, INTERVAL, check_tail=False) == pytest.approx(expected, rel=1e-3)


def test_low_frequency_is_rejected_by_cds():
    # a band far below 1/T passes only (2 pi f T)^2 of its power
    frequency = np.geomspace(10.0, 100.0, 50)
    density = np.full_like(frequency, 1e-6)
    expected = 1e-12 * (2 * math.pi * INTERVAL) ** 2 * (100.0 ** 3 - 10.0 ** 3) / 3
    assert cds_variance(frequency, density, INTERVAL, check_tail=False) == pytest.approx(expected, rel=1e-3)


def test_sweep_stopping_early_fails():
    corner = 3 / INTERVAL
    frequency, density = one_pole(corner)
    short = frequency <= 30 * corner
    with pytest.raises(NoiseError, match="must go higher"):
        cds_variance(frequency[short], density[short], INTERVAL)
    flat = frequency <= corner / 10
    with pytest.raises(NoiseError, match="not rolled off"):
        cds_variance(frequency[flat], density[flat], INTERVAL)


def test_real_rc_spectrum_gives_twice_ktc(rc_raw):
    plot = find_plot(read_raw(rc_raw / "rc_binary.raw"), ["onoise_spectrum"])
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    expected = 2 * ktc_variance(300.15, 1e-9) * (1 - math.exp(-2 * math.pi * corner * INTERVAL))
    variance = cds_variance(plot.vector("frequency"), plot.vector("onoise_spectrum"), INTERVAL)
    assert variance == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 10.0, 5.0], [1e-9, 1e-9, 1e-9]),
    ([0.0, 10.0, 100.0], [1e-9, 1e-9, 1e-9]),
    ([1.0, 10.0, 100.0], [1e-9, -1e-9, 1e-9]),
    ([1.0], [1e-9]),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(NoiseError):
        cds_variance(np.array(frequency), np.array(density), INTERVAL)


def test_ktc_of_one_picofarad():
    assert math.sqrt(ktc_variance(300.0, 1e-12)) == pytest.approx(64.4e-6, abs=0.05e-6)


# FIGURES

PARAMS = {
    "interval_s": INTERVAL,
    "gain_v_per_e": 12.8e-6,
    "temp_c": 85.0,
    "hold_cap_f": 1e-12,
    "hold_in_spectrum": 0.0,
    "follower_load_f": 5e-12,
    "c_in_f": 0.75e-12,
    "s0_dt_s": 4.25e-6,
    "tau_s": 1.5e-6,
    "vref2_cap_f": 200e-15,
    "vref2_gain": 3.0,
    "vref2_droop_s": 1e-3,
    "op_ok": 1.0,
}


def figures(**overrides):
    values = dict(PARAMS, **overrides)
    frequency, density = one_pole(2e6, density=1e-6)
    plot = Plot("t", "d", "Noise Spectral Density Curves", False, ["frequency", "onoise_spectrum"],
                ["frequency", "voltage-density"], {"frequency": frequency, "onoise_spectrum": density})
    params = Params({name: [value] for name, value in values.items()}, "noise.params")
    return dict(noise_figures(plot, params)), closed_form(2e6, density=1e-6)


def test_noise_terms():
    result, cds = figures()
    kt = BOLTZMANN * (85.0 + 273.15)
    gain = PARAMS["gain_v_per_e"]
    expected = {
        "noise_cds_e": math.sqrt(cds) / gain,
        "noise_hold_e": math.sqrt(2 * kt / 1e-12) / gain,
        "noise_follower_e": math.sqrt(2 * kt / 5e-12) / gain,
        "noise_s0_e": math.sqrt(kt * 0.75e-12) * math.exp(-4.25 / 1.5) / ELECTRON,
        "noise_vref2_e": math.sqrt(kt / 200e-15) * 3 * (1 - math.exp(-INTERVAL / 1e-3)) / gain,
    }
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=0.01), name
    assert result["noise_hold_e"] == pytest.approx(7.77, abs=0.01)
    total = math.sqrt(sum(value ** 2 for name, value in result.items() if name != "read_noise_e"))
    assert result["read_noise_e"] == pytest.approx(total, rel=1e-12)


def test_hold_term_left_to_the_spectrum():
    separate, _ = figures()
    inside, _ = figures(hold_in_spectrum=1.0)
    assert "noise_hold_e" not in inside
    without_hold = math.sqrt(separate["read_noise_e"] ** 2 - separate["noise_hold_e"] ** 2)
    assert inside["read_noise_e"] == pytest.approx(without_hold, rel=1e-12)


def test_s0_residue_ignores_gain():
    base, _ = figures()
    doubled, _ = figures(gain_v_per_e=2 * PARAMS["gain_v_per_e"])
    assert doubled["noise_s0_e"] == base["noise_s0_e"]
    assert doubled["noise_hold_e"] == pytest.approx(base["noise_hold_e"] / 2, rel=1e-12)


@pytest.mark.parametrize("change", [{"op_ok": 0.0}, {"gain_v_per_e": -12.8e-6}, {"tau_s": 0.0},
                                    {"temp_c": -300.0}, {"hold_in_spectrum": 0.5}])
def test_noise_refusals(change):
    with pytest.raises(ColampError):
        figures(**change)

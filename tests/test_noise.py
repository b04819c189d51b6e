import math

import numpy as np
import pytest

import rawwrite  # noqa: F401  (puts the repository root on the path)
from colamp import ColampError
from colamp.noise import (BOLTZMANN, PRE_WINDOW_GAIN, READ_SAMPLES, NoiseError, input_capacitance, ktc_variance,
                          noise_figures, sample_weighting, sampled_variance)
from colamp.params import ParamError, Params
from colamp.rawfile import Plot, find_plot, read_raw
from colamp.timing import SEQUENCER, TimingError, read_cycles

CLOCK = 250e-9
INTERVAL_CYCLES = 41
INTERVAL = INTERVAL_CYCLES * CLOCK
ELECTRON = 1.602176634e-19
CYCLES = read_cycles()
READ_CYCLES = [CYCLES[name] for name, _ in READ_SAMPLES]
READ_WEIGHTS = [weight for _, weight in READ_SAMPLES]
OTA2_WEIGHTS = [1.0, -1.0, -1.0, 1.0]


def one_pole(corner, density=20e-9, per_decade=20, span=INTERVAL):
    top = max(1000 * corner, 1e4 / span)
    frequency = np.geomspace(1.0, top, int(per_decade * math.log10(top)) + 1)
    return frequency, density / np.sqrt(1 + (frequency / corner) ** 2)


def one_pole_samples(corner, cycles, weights, density=20e-9, clock=CLOCK):
    """Variance of weighted samples of one-pole noise, from its autocorrelation."""
    times = np.array(cycles) * clock
    weights = np.array(weights)
    spacing = np.abs(times[:, None] - times[None, :])
    correlation = density ** 2 * (math.pi * corner / 2) * np.exp(-2 * math.pi * corner * spacing)
    return float(weights @ correlation @ weights)


def closed_form(corner, density=20e-9):
    return 2 * density ** 2 * (math.pi * corner / 2) * (1 - math.exp(-2 * math.pi * corner * INTERVAL))


# WEIGHTING

def test_two_samples_give_four_sine_squared():
    frequency = np.geomspace(1.0, 1e9, 5000)
    expected = 4 * np.sin(np.pi * frequency * INTERVAL) ** 2
    weighting = sample_weighting(frequency, [3e-6, 3e-6 + INTERVAL], [1.0, -1.0])
    assert np.allclose(weighting, expected, rtol=1e-9, atol=1e-9)


def test_weighting_of_the_read_at_known_points():
    times = np.array(READ_CYCLES) * CLOCK
    weights = np.array(READ_WEIGHTS)
    assert sample_weighting([1e-3], times, weights)[0] == pytest.approx(0.0, abs=1e-12)
    # at the clock frequency every sample is in phase, and the weights cancel
    assert sample_weighting([1 / CLOCK], times, weights)[0] == pytest.approx(0.0, abs=1e-9)
    # at half the clock frequency each sample takes the sign of its cycle's parity
    parity = np.array([(-1) ** cycle for cycle in READ_CYCLES])
    expected = float(np.dot(weights, parity)) ** 2
    assert sample_weighting([0.5 / CLOCK], times, weights)[0] == pytest.approx(expected, abs=1e-9)


# VARIANCE OF THE SAMPLES

@pytest.mark.parametrize("corner_times_interval", [0.01, 0.3, 3.0, 30.0])
def test_one_pole_through_cds(corner_times_interval):
    corner = corner_times_interval / INTERVAL
    frequency, density = one_pole(corner)
    variance = sampled_variance(frequency, density, [0, INTERVAL_CYCLES], [-1.0, 1.0], CLOCK)
    assert variance == pytest.approx(closed_form(corner), rel=0.01)


@pytest.mark.parametrize("corner", [3e3, 30e3, 100e3, 1e6])
def test_one_pole_through_the_read(corner):
    span = (READ_CYCLES[-1] - READ_CYCLES[0]) * CLOCK
    frequency, density = one_pole(corner, span=span)
    variance = sampled_variance(frequency, density, READ_CYCLES, READ_WEIGHTS, CLOCK)
    assert variance == pytest.approx(one_pole_samples(corner, READ_CYCLES, READ_WEIGHTS), rel=0.005)


@pytest.mark.parametrize("mistake", ["doubled", "weights swapped", "instants swapped", "weight halved"])
def test_read_weighting_tells_mistakes_apart(mistake):
    # Each mistake moves the closed form by far more than the 0.5% the integral is held to.
    corner = 30e3
    cycles, weights = list(READ_CYCLES), list(READ_WEIGHTS)
    if mistake == "weights swapped":
        weights[0], weights[1] = weights[1], weights[0]
    elif mistake == "instants swapped":
        cycles[1], cycles[2] = cycles[2], cycles[1]
    elif mistake == "weight halved":
        weights[0], weights[1] = weights[0] / 2, weights[1] / 2
    right = one_pole_samples(corner, READ_CYCLES, READ_WEIGHTS)
    wrong = one_pole_samples(corner, cycles, weights) * (2 if mistake == "doubled" else 1)
    assert abs(wrong / right - 1) > 0.05
    span = (READ_CYCLES[-1] - READ_CYCLES[0]) * CLOCK
    frequency, density = one_pole(corner, span=span)
    variance = sampled_variance(frequency, density, READ_CYCLES, READ_WEIGHTS, CLOCK)
    assert variance != pytest.approx(wrong, rel=0.02)


@pytest.mark.parametrize("cycles, weights", [
    ([0, INTERVAL_CYCLES], [1.0, -1.0]),
    (READ_CYCLES, READ_WEIGHTS),
    (READ_CYCLES, OTA2_WEIGHTS),
])
def test_white_band_gives_the_sum_of_squared_weights(cycles, weights):
    frequency = np.geomspace(10.0, 1e9, 200)
    density = np.full_like(frequency, 5e-9)
    expected = sum(weight ** 2 for weight in weights) * 5e-9 ** 2 * (frequency[-1] - frequency[0])
    variance = sampled_variance(frequency, density, cycles, weights, CLOCK, check_tail=False)
    assert variance == pytest.approx(expected, rel=1e-3)


def test_read_weights_square_to_two_and_an_eighth():
    assert sum(weight ** 2 for weight in READ_WEIGHTS) == pytest.approx(2 + 2 * PRE_WINDOW_GAIN ** 2)
    assert PRE_WINDOW_GAIN == 0.25


def test_low_frequency_is_rejected_by_cds():
    # a band far below 1/T passes only (2 pi f T)^2 of its power
    frequency = np.geomspace(10.0, 100.0, 50)
    density = np.full_like(frequency, 1e-6)
    expected = 1e-12 * (2 * math.pi * INTERVAL) ** 2 * (100.0 ** 3 - 10.0 ** 3) / 3
    variance = sampled_variance(frequency, density, [0, INTERVAL_CYCLES], [1.0, -1.0], CLOCK, check_tail=False)
    assert variance == pytest.approx(expected, rel=1e-3)


def test_sweep_stopping_early_fails():
    corner = 3 / INTERVAL
    frequency, density = one_pole(corner)
    short = frequency <= 30 * corner
    with pytest.raises(NoiseError, match="must go higher"):
        sampled_variance(frequency[short], density[short], [0, INTERVAL_CYCLES], [1.0, -1.0], CLOCK)
    flat = frequency <= corner / 10
    with pytest.raises(NoiseError, match="not rolled off"):
        sampled_variance(frequency[flat], density[flat], [0, INTERVAL_CYCLES], [1.0, -1.0], CLOCK)


def test_real_rc_spectrum_gives_twice_ktc(rc_raw):
    plot = find_plot(read_raw(rc_raw / "rc_binary.raw"), ["onoise_spectrum"])
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    expected = 2 * ktc_variance(300.15, 1e-9) * (1 - math.exp(-2 * math.pi * corner * INTERVAL))
    variance = sampled_variance(plot.vector("frequency"), plot.vector("onoise_spectrum"),
                                [0, INTERVAL_CYCLES], [1.0, -1.0], CLOCK)
    assert variance == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 10.0, 5.0], [1e-9, 1e-9, 1e-9]),
    ([0.0, 10.0, 100.0], [1e-9, 1e-9, 1e-9]),
    ([1.0, 10.0, 100.0], [1e-9, -1e-9, 1e-9]),
    ([1.0], [1e-9]),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(NoiseError):
        sampled_variance(np.array(frequency), np.array(density), [0, INTERVAL_CYCLES], [1.0, -1.0], CLOCK)


@pytest.mark.parametrize("cycles, weights, message", [
    (READ_CYCLES[1:], READ_WEIGHTS[1:], "add up to"),
    (READ_CYCLES, READ_WEIGHTS[:3], "one weight"),
    ([22], [1.0], "two samples"),
    ([22, 22, 108, 128], READ_WEIGHTS, "share one clock cycle"),
    ([22, 103.5, 108, 128], READ_WEIGHTS, "whole number"),
    (READ_CYCLES, [0.25, -0.25, 0.0, 0.0], "other than zero"),
])
def test_bad_samples_fail(cycles, weights, message):
    frequency, density = one_pole(1e5)
    with pytest.raises(NoiseError, match=message):
        sampled_variance(frequency, density, cycles, weights, CLOCK)


def test_ktc_of_one_picofarad():
    assert math.sqrt(ktc_variance(300.0, 1e-12)) == pytest.approx(64.4e-6, abs=0.05e-6)


# FIGURES

PARAMS = {
    "clock_s": CLOCK,
    "gain_v_per_e": 12.8e-6,
    "temp_c": 85.0,
    "hold_cap_f": 1e-12,
    "follower_load_f": 5e-12,
    "c_in_f": 0.75e-12,
    "tau_s": 0.45e-6,
    "summing_cap_f": 0.42e-12,
    "feedback_cap_f": 0.1e-12,
    "vref2_cap_f": 200e-15,
    "vref2_gain": 3.0,
    "vref2_droop_s": 1e-3,
    "op_ok": 1.0,
}
CORNER = 30e3
OTA2_SHARE = 0.2
SAMPLED_SHARE = 0.1
LEAK_SHARE = 0.3


def spectra():
    frequency, density = one_pole(CORNER, density=1e-6, span=30e-6)
    return {"frequency": frequency, "onoise_spectrum": density, "ota2_spectrum": OTA2_SHARE * density,
            "sampled_spectrum": SAMPLED_SHARE * density, "leak_spectrum": LEAK_SHARE * density}


def noise_plot(vectors):
    kinds = ["frequency"] + ["voltage-density"] * (len(vectors) - 1)
    return Plot("t", "d", "Noise Spectral Density Curves", False, list(vectors), kinds, vectors)


def noise_params(values):
    return Params({name: [value] for name, value in values.items()}, "noise.params")


def figures(sequencer=SEQUENCER, **overrides):
    return dict(noise_figures(noise_plot(spectra()), noise_params(dict(PARAMS, **overrides)), sequencer))


def expected_terms(cycles, clock=CLOCK):
    kt = BOLTZMANN * (85.0 + 273.15)
    gain = PARAMS["gain_v_per_e"]
    read = [cycles[name] for name, _ in READ_SAMPLES]
    rest = (1 - OTA2_SHARE ** 2 - SAMPLED_SHARE ** 2 - LEAK_SHARE ** 2) * one_pole_samples(CORNER, read, READ_WEIGHTS,
                                                                                            1e-6, clock)
    leak = LEAK_SHARE ** 2 * one_pole_samples(CORNER, read, READ_WEIGHTS, 1e-6, clock)
    ota2 = OTA2_SHARE ** 2 * one_pole_samples(CORNER, read, OTA2_WEIGHTS, 1e-6, clock)
    s0_delay = (cycles["ZERO1_END"] - cycles["S0_END"]) * clock

    def held(name):
        return math.exp(-(cycles[name] - cycles["S0_END"]) * clock / 1e-3)

    droop = 3 * (held("SHS_END") - held("SHR_END")) - 2 * (held("ZERO2_END") - held("ZERO1_END"))
    return {
        "noise_spectrum_e": math.sqrt(rest) / gain,
        "noise_ota2_e": math.sqrt(ota2) / gain,
        "noise_leak_e": math.sqrt(leak) / gain,
        "noise_zeros_e": math.sqrt(2 * kt * 0.42e-12) / 0.1e-12 / gain,
        "noise_hold_e": math.sqrt(2 * kt / 1e-12) / gain,
        "noise_follower_e": math.sqrt(2 * kt / 5e-12) / gain,
        "noise_s0_e": 0.25 * math.sqrt(kt * 0.75e-12) * math.exp(-s0_delay / 0.45e-6) / ELECTRON,
        "noise_vref2_e": math.sqrt(kt / 200e-15) * abs(droop) / gain,
    }


def test_noise_terms():
    result = figures()
    for name, value in expected_terms(CYCLES).items():
        assert result[name] == pytest.approx(value, rel=0.01), name
    assert result["noise_hold_e"] == pytest.approx(7.77, abs=0.01)
    assert result["noise_zeros_e"] == pytest.approx(50.35, abs=0.01)
    total = math.sqrt(sum(value ** 2 for name, value in result.items() if name != "read_noise_e"))
    assert result["read_noise_e"] == pytest.approx(total, rel=1e-12)


def test_clock_period_scales_every_instant():
    result = figures(clock_s=2 * CLOCK)
    for name in ("noise_spectrum_e", "noise_ota2_e", "noise_s0_e", "noise_vref2_e"):
        assert result[name] == pytest.approx(expected_terms(CYCLES, 2 * CLOCK)[name], rel=0.01), name
    assert result["noise_spectrum_e"] != pytest.approx(figures()["noise_spectrum_e"], rel=0.05)


def test_sequencer_with_another_d_moves_the_samples(tmp_path):
    sequencer = tmp_path / "colamp_seq.sv"
    text = SEQUENCER.read_text(encoding="ascii")
    sequencer.write_text(text.replace("parameter int unsigned D = 20", "parameter int unsigned D = 8"), encoding="ascii")
    shorter = read_cycles(sequencer)
    assert shorter["SHR_END"] == CYCLES["SHR_END"] - 48
    assert shorter["SHS_END"] == CYCLES["SHS_END"] - 60

    moved = figures(sequencer)
    for name, value in expected_terms(shorter).items():
        assert moved[name] == pytest.approx(value, rel=0.01), name
    assert moved["noise_spectrum_e"] != pytest.approx(figures()["noise_spectrum_e"], rel=0.05)
    assert moved["noise_vref2_e"] != pytest.approx(figures()["noise_vref2_e"], rel=0.05)


def test_s0_residue_ignores_gain():
    base = figures()
    doubled = figures(gain_v_per_e=2 * PARAMS["gain_v_per_e"])
    assert doubled["noise_s0_e"] == base["noise_s0_e"]
    assert doubled["noise_hold_e"] == pytest.approx(base["noise_hold_e"] / 2, rel=1e-12)


@pytest.mark.parametrize("change", [{"op_ok": 0.0}, {"gain_v_per_e": -12.8e-6}, {"tau_s": 0.0},
                                    {"temp_c": -300.0}, {"clock_s": 0.0}, {"summing_cap_f": -1e-13}])
def test_noise_refusals(change):
    with pytest.raises(ColampError):
        figures(**change)


@pytest.mark.parametrize("name", ["clock_s", "summing_cap_f", "feedback_cap_f"])
def test_missing_parameter_fails(name):
    values = dict(PARAMS)
    del values[name]
    with pytest.raises(ParamError, match=name):
        noise_figures(noise_plot(spectra()), noise_params(values))


@pytest.mark.parametrize("part, scale", [("ota2_spectrum", 1.5), ("sampled_spectrum", -0.1), ("ota2_spectrum", None),
                                         ("leak_spectrum", 1.5), ("leak_spectrum", None)])
def test_bad_part_spectrum_fails(part, scale):
    vectors = spectra()
    if scale is None:
        del vectors[part]
    else:
        vectors[part] = scale * vectors["onoise_spectrum"]
    with pytest.raises(ColampError):
        noise_figures(noise_plot(vectors), noise_params(PARAMS))


def test_missing_or_garbled_sequencer_fails(tmp_path):
    with pytest.raises(TimingError):
        figures(tmp_path / "absent.sv")
    garbled = tmp_path / "colamp_seq.sv"
    text = SEQUENCER.read_text(encoding="ascii")
    garbled.write_text(text.replace("ZERO2_END + D;", "ZERO2_END +* D;"), encoding="ascii")
    with pytest.raises(TimingError, match="SHS_END"):
        figures(garbled)
    garbled.write_text(text.replace("localparam int unsigned ZERO1_END", "localparam int unsigned ZERO1_STOP"),
                       encoding="ascii")
    with pytest.raises(TimingError):
        figures(garbled)


# OTA2 INPUT CAPACITANCE

def gate_params(low, middle, high):
    return noise_params({"ota2_input_cap_low_f": low, "ota2_input_cap_f": middle, "ota2_input_cap_high_f": high})


def test_input_capacitance_is_the_middle_value():
    assert input_capacitance(gate_params(94e-15, 95e-15, 97e-15)) == 95e-15


@pytest.mark.parametrize("low, high", [(89e-15, 95e-15), (95e-15, 89e-15), (101e-15, 95e-15), (95e-15, 101e-15),
                                       (47.5e-15, 47.5e-15)])
def test_input_capacitance_that_is_not_flat_fails(low, high):
    with pytest.raises(NoiseError, match="not flat"):
        input_capacitance(gate_params(low, 95e-15, high))


@pytest.mark.parametrize("name", ["ota2_input_cap_low_f", "ota2_input_cap_f", "ota2_input_cap_high_f"])
def test_input_capacitance_missing_or_negative_fails(name):
    values = {"ota2_input_cap_low_f": 95e-15, "ota2_input_cap_f": 95e-15, "ota2_input_cap_high_f": 95e-15}
    with pytest.raises(ParamError, match=name):
        input_capacitance(noise_params({key: value for key, value in values.items() if key != name}))
    with pytest.raises(ParamError, match=name):
        input_capacitance(noise_params(dict(values, **{name: -95e-15})))

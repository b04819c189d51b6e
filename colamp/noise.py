import math

import numpy as np

from colamp import ColampError
from colamp.cds import ELECTRON_CHARGE
from colamp.timing import SEQUENCER, read_cycles

BOLTZMANN = 1.380649e-23
CROSS_PERIODS = 1000      # periods of the longest sample spacing resolved before the mean weight takes over
POINTS_PER_PERIOD = 64
POINTS_PER_DECADE = 400
TAIL_FRACTION = 0.01      # largest share of the variance left above the last frequency
GATE_SPREAD = 0.05        # largest change of OTA2's input capacitance over its measured decade

# SAMPLES OF A READ
# Weights of the SC output samples in units of the signal-window gain. The pre-window runs on
# 4 of the 16 C3 units.
PRE_WINDOW_GAIN = 4 / 16
READ_SAMPLES = (("ZERO1_END", PRE_WINDOW_GAIN), ("SHR_END", -PRE_WINDOW_GAIN),
                ("ZERO2_END", -1.0), ("SHS_END", 1.0))

# OTA2 has the same noise gain in both windows, so its own noise enters every sample at full weight.
# At the zeros the signal-window spectrum stands in for OTA2 in unity feedback.
OTA2_SAMPLES = (("ZERO1_END", 1.0), ("SHR_END", -1.0), ("ZERO2_END", -1.0), ("SHS_END", 1.0))


class NoiseError(ColampError):
    pass


def _trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1])) / 2.0)


def _grid(known, low, high, step=None):
    pieces = [known[(known > low) & (known < high)], [low, high]]
    decades = math.log10(high / low)
    pieces.append(np.geomspace(low, high, max(2, int(decades * POINTS_PER_DECADE) + 1)))
    if step is not None:
        pieces.append(np.arange(low, high, step))
    return np.unique(np.concatenate(pieces))


def sample_weighting(frequency, times_s, weights):
    """abs(sum_k w_k exp(-j 2 pi f t_k))^2 at every frequency."""
    frequency = np.asarray(frequency, dtype=float)
    real = np.zeros_like(frequency)
    imaginary = np.zeros_like(frequency)
    for time, weight in zip(times_s, weights):
        phase = 2.0 * np.pi * frequency * time
        real += weight * np.cos(phase)
        imaginary -= weight * np.sin(phase)
    return real * real + imaginary * imaginary


def _samples(cycles, weights):
    if len(cycles) != len(weights) or len(cycles) < 2:
        raise NoiseError("the read needs two samples at least, each with one weight")
    for cycle in cycles:
        if isinstance(cycle, bool) or not isinstance(cycle, (int, np.integer)):
            raise NoiseError(f"sample instant {cycle!r} is not a whole number of clock cycles")
    cycles = np.array(cycles, dtype=np.int64)
    weights = np.array(weights, dtype=float)
    if len(set(cycles.tolist())) != len(cycles):
        raise NoiseError("two samples share one clock cycle")
    if not np.all(np.isfinite(weights)) or np.any(weights == 0):
        raise NoiseError("every sample weight must be a finite number other than zero")

    # Weights that do not cancel pass the offset and every drift, so the integral would depend on
    # where the sweep starts.
    if abs(weights.sum()) > 1e-9 * np.abs(weights).sum():
        raise NoiseError(f"the sample weights add up to {weights.sum():g}, not to zero")
    return cycles, weights


def sampled_variance(frequency, density, cycles, weights, clock_s, check_tail=True):
    """Output variance in V^2 of samples of S (V/rtHz) taken at cycles * clock_s with the given weights."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise NoiseError("the noise spectrum needs two points at least")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("noise frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise NoiseError("the noise spectrum must be positive everywhere")
    if not clock_s > 0:
        raise NoiseError("the clock period must be positive")
    cycles, weights = _samples(cycles, weights)
    times = (cycles - cycles.min()) * clock_s

    log_frequency = np.log(frequency)
    log_power = 2.0 * np.log(density)

    def power(f):
        return np.exp(np.interp(np.log(f), log_frequency, log_power))

    # Every spacing is a whole number of cycles, so the weighting repeats every clock frequency
    # divided by the spacings' common divisor, and each of its terms starts from zero phase there.
    # Up to a whole number of those repeats past CROSS_PERIODS of the longest spacing, S^2 is
    # interpolated log-log onto POINTS_PER_PERIOD points in every period of that spacing. Above,
    # the weighting is replaced by its mean, the sum of the squared weights, which leaves an
    # error far below 0.1% for any spectrum that is smooth over one period.
    span = times.max()
    repeat = 1.0 / (np.gcd.reduce(cycles - cycles.min()) * clock_s)
    cross = math.ceil(CROSS_PERIODS / span / repeat) * repeat
    mean_weight = float(np.sum(weights ** 2))
    low, high = frequency[0], frequency[-1]
    variance = 0.0

    top = min(high, cross)
    if top > low:
        grid = _grid(frequency, low, top, step=1.0 / (POINTS_PER_PERIOD * span))
        variance += _trapezoid(grid, power(grid) * sample_weighting(grid, times, weights))

    bottom = max(low, cross)
    if high > bottom:
        grid = _grid(frequency, bottom, high)
        variance += _trapezoid(grid, mean_weight * power(grid))

    if check_tail:
        check_tail_share(frequency, density, mean_weight, variance)
    return variance


def check_tail_share(frequency, density, mean_weight, variance):
    """Refuse a sweep that stops before the roll-off, which would read low."""
    # The tail is extrapolated at the last slope of S^2 and must stay a small part of the result.
    high = frequency[-1]
    slope = 2.0 * math.log(density[-1] / density[-2]) / math.log(frequency[-1] / frequency[-2])
    if slope >= -1.0:
        raise NoiseError(f"the noise spectrum has not rolled off at {high:.3g} Hz (it goes as "
                         f"f^{slope / 2:.2f}), so the sweep must go higher")
    tail = mean_weight * density[-1] ** 2 * high / (-slope - 1.0)
    if tail > TAIL_FRACTION * variance:
        raise NoiseError(f"noise above the last frequency {high:.3g} Hz is an estimated "
                         f"{100 * tail / variance:.1f}% of the total, so the sweep must go higher")


def ktc_variance(temp_k, capacitance_f):
    return BOLTZMANN * temp_k / capacitance_f


def input_capacitance(params):
    """OTA2's input capacitance at the middle of the decade that the noise bench measures it over."""
    middle = params.positive("ota2_input_cap_f")
    for name in ("ota2_input_cap_low_f", "ota2_input_cap_high_f"):
        value = params.positive(name)
        if abs(value / middle - 1.0) > GATE_SPREAD:
            raise NoiseError(f"OTA2's input capacitance is not flat: {name} is {value * 1e15:.1f} fF against "
                             f"{middle * 1e15:.1f} fF in the middle")
    return middle


def noise_figures(plot, params, sequencer=SEQUENCER):
    if params.scalar("op_ok") != 1:
        raise NoiseError("operating-point check failed (op_ok is not 1)")

    # parameters
    clock = params.positive("clock_s")
    gain = params.positive("gain_v_per_e")
    temp_k = params.scalar("temp_c") + 273.15
    if temp_k <= 0:
        raise NoiseError(f"temp_c {params.scalar('temp_c'):g} is below absolute zero")
    hold_cap = params.positive("hold_cap_f")
    follower_load = params.positive("follower_load_f")
    input_cap = params.positive("c_in_f")
    loop_tau = params.positive("tau_s")
    summing_cap = params.positive("summing_cap_f")
    feedback_cap = params.positive("feedback_cap_f")
    vref2_cap = params.positive("vref2_cap_f")
    vref2_gain = params.positive("vref2_gain")
    vref2_droop = params.positive("vref2_droop_s")

    # sample instants
    cycles = read_cycles(sequencer)
    read_cycle = [cycles[name] for name, _ in READ_SAMPLES]
    time = {name: cycles[name] * clock for name in ("S0_END", "ZERO1_END", "SHR_END", "ZERO2_END", "SHS_END")}

    # spectra
    if plot.is_complex:
        raise NoiseError("the noise plot must be real")
    frequency = plot.vector("frequency")
    density = plot.vector("onoise_spectrum")
    parts = {}
    for name in ("ota2_spectrum", "sampled_spectrum", "leak_spectrum"):
        parts[name] = plot.vector(name)
        if np.any(parts[name] <= 0) or np.any(parts[name] > density * (1 + 1e-6)):
            raise NoiseError(f"{name} must be positive and below onoise_spectrum")
    ota2_density = parts["ota2_spectrum"]

    # The spectrum is taken in the signal window. Weighted as one, OTA2's own noise would count in
    # the pre-window at a quarter, like the integrator's, though it reaches the output there at full
    # weight. OTA2's devices are therefore taken out and weighted on their own. The hold switches
    # and the followers are taken out too, because the sampled terms below book them. The off
    # pixels' shot noise is weighted like the rest and printed apart.
    rest_power = density ** 2 - ota2_density ** 2 - parts["sampled_spectrum"] ** 2 - parts["leak_spectrum"] ** 2
    rest_density = np.sqrt(np.maximum(rest_power, 1e-12 * density ** 2))
    weights = [weight for _, weight in READ_SAMPLES]
    ota2_weights = [weight for _, weight in OTA2_SAMPLES]
    spectrum = sampled_variance(frequency, rest_density, read_cycle, weights, clock)
    ota2 = sampled_variance(frequency, ota2_density, read_cycle, ota2_weights, clock)
    leak = sampled_variance(frequency, parts["leak_spectrum"], read_cycle, weights, clock)

    # output-referred sampled terms in V^2
    # Each zero freezes its own kT/C on the summing node, and C4 carries it to the output.
    # OTA2, S01 and the join switches freeze their noise with that charge too, and it is not booked
    # here, so this term reads low.
    zeros = 2.0 * BOLTZMANN * temp_k * summing_cap / feedback_cap ** 2
    hold = 2.0 * ktc_variance(temp_k, hold_cap)

    # Both followers are taken as kT/C of their load, an estimate of a PMOS follower's noise.
    follower = 2.0 * ktc_variance(temp_k, follower_load)

    # S0 residue is a charge at the integrator input, so it skips the conversion gain. What has not
    # settled when the first zero ends moves only the reset sample, at the pre-window gain.
    s0_charge = PRE_WINDOW_GAIN * math.sqrt(BOLTZMANN * temp_k * input_cap) * math.exp(
        -(time["ZERO1_END"] - time["S0_END"]) / loop_tau)

    # vref2 is sampled once, when S0 opens, and only its droop is left. It sits on OTA2's
    # non-inverting input, which reaches the output at vref2_gain and each zero at one less.
    def held(name):
        return math.exp(-(time[name] - time["S0_END"]) / vref2_droop)

    droop = (vref2_gain * (held("SHS_END") - held("SHR_END"))
             - (vref2_gain - 1.0) * (held("ZERO2_END") - held("ZERO1_END")))
    vref2_volts = math.sqrt(ktc_variance(temp_k, vref2_cap)) * abs(droop)

    terms = [
        ("noise_spectrum_e", math.sqrt(spectrum) / gain),
        ("noise_ota2_e", math.sqrt(ota2) / gain),
        ("noise_leak_e", math.sqrt(leak) / gain),
        ("noise_zeros_e", math.sqrt(zeros) / gain),
        ("noise_hold_e", math.sqrt(hold) / gain),
        ("noise_follower_e", math.sqrt(follower) / gain),
        ("noise_s0_e", s0_charge / ELECTRON_CHARGE),
        ("noise_vref2_e", vref2_volts / gain),
    ]
    total = math.sqrt(sum(value * value for _, value in terms))
    return terms + [("read_noise_e", total)]

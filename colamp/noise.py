import math

import numpy as np

from colamp import ColampError
from colamp.cds import ELECTRON_CHARGE

BOLTZMANN = 1.380649e-23
CROSS_PERIODS = 1000      # CDS periods resolved before the mean of 4 sin^2 takes over
POINTS_PER_PERIOD = 64
POINTS_PER_DECADE = 400
TAIL_FRACTION = 0.01      # largest share of the variance left above the last frequency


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


def cds_variance(frequency, density, interval_s, check_tail=True):
    """Integral of S(f)^2 * 4 sin^2(pi f T) over the spectrum, in V^2, for S in V/rtHz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise NoiseError("the noise spectrum needs two points at least")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("noise frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise NoiseError("onoise_spectrum must be positive everywhere")
    if interval_s <= 0:
        raise NoiseError("interval_s must be positive")

    log_frequency = np.log(frequency)
    log_power = 2.0 * np.log(density)

    def power(f):
        return np.exp(np.interp(np.log(f), log_frequency, log_power))

    # S^2 is interpolated log-log onto a grid that holds POINTS_PER_PERIOD points in every
    # period 1/T of 4 sin^2(pi f T) up to CROSS_PERIODS / T. Above that the oscillation is
    # replaced by its mean of 2. The crossover is a whole number of periods, where the
    # oscillating remainder starts from zero, so the error stays far below 0.1% for any
    # spectrum that is smooth over one period.
    low, high = frequency[0], frequency[-1]
    cross = CROSS_PERIODS / interval_s
    variance = 0.0

    top = min(high, cross)
    if top > low:
        grid = _grid(frequency, low, top, step=1.0 / (POINTS_PER_PERIOD * interval_s))
        variance += _trapezoid(grid, power(grid) * 4.0 * np.sin(np.pi * grid * interval_s) ** 2)

    bottom = max(low, cross)
    if high > bottom:
        grid = _grid(frequency, bottom, high)
        variance += _trapezoid(grid, 2.0 * power(grid))

    # A sweep that stops before the roll-off would read low. The tail is extrapolated at the
    # last slope of S^2 and must stay a small part of the result.
    if check_tail:
        slope = (log_power[-1] - log_power[-2]) / (log_frequency[-1] - log_frequency[-2])
        if slope >= -1.0:
            raise NoiseError(f"onoise_spectrum has not rolled off at {high:.3g} Hz (it goes as "
                             f"f^{slope / 2:.2f}), so the sweep must go higher")
        tail = 2.0 * density[-1] ** 2 * high / (-slope - 1.0)
        if tail > TAIL_FRACTION * variance:
            raise NoiseError(f"noise above the last frequency {high:.3g} Hz is an estimated "
                             f"{100 * tail / variance:.1f}% of the total, so the sweep must go higher")
    return variance


def ktc_variance(temp_k, capacitance_f):
    return BOLTZMANN * temp_k / capacitance_f


def noise_figures(plot, params):
    if params.scalar("op_ok") != 1:
        raise NoiseError("operating-point check failed (op_ok is not 1)")

    # parameters
    interval = params.positive("interval_s")
    gain = params.positive("gain_v_per_e")
    temp_k = params.scalar("temp_c") + 273.15
    if temp_k <= 0:
        raise NoiseError(f"temp_c {params.scalar('temp_c'):g} is below absolute zero")
    hold_cap = params.positive("hold_cap_f")
    hold_in_spectrum = params.scalar("hold_in_spectrum")
    if hold_in_spectrum not in (0, 1):
        raise NoiseError("hold_in_spectrum must be 0 or 1")
    follower_load = params.positive("follower_load_f")
    input_cap = params.positive("c_in_f")
    s0_delay = params.scalar("s0_dt_s")
    if s0_delay < 0:
        raise NoiseError("s0_dt_s must not be negative")
    loop_tau = params.positive("tau_s")
    vref2_cap = params.positive("vref2_cap_f")
    vref2_gain = params.positive("vref2_gain")
    vref2_droop = params.positive("vref2_droop_s")

    if plot.is_complex:
        raise NoiseError("the noise plot must be real")
    frequency = plot.vector("frequency")
    density = plot.vector("onoise_spectrum")

    # output-referred terms in V^2
    cds = cds_variance(frequency, density, interval)
    hold = 2.0 * ktc_variance(temp_k, hold_cap)

    # Both followers are taken as kT/C of their load, an estimate of a PMOS follower's noise.
    follower = 2.0 * ktc_variance(temp_k, follower_load)

    vref2_volts = math.sqrt(ktc_variance(temp_k, vref2_cap)) * vref2_gain * (
        1.0 - math.exp(-interval / vref2_droop))

    # S0 residue is a charge at the integrator input, so it skips the conversion gain
    s0_charge = math.sqrt(BOLTZMANN * temp_k * input_cap) * math.exp(-s0_delay / loop_tau)

    # A spectrum taken on a tracking hold capacitor already holds its switch noise, and CDS of
    # that node counts it twice, which is the two branches' kT/C.
    terms = [("noise_cds_e", math.sqrt(cds) / gain)]
    if hold_in_spectrum == 0:
        terms.append(("noise_hold_e", math.sqrt(hold) / gain))
    terms += [
        ("noise_follower_e", math.sqrt(follower) / gain),
        ("noise_s0_e", s0_charge / ELECTRON_CHARGE),
        ("noise_vref2_e", vref2_volts / gain),
    ]
    total = math.sqrt(sum(value * value for _, value in terms))
    return terms + [("read_noise_e", total)]

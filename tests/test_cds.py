import re

import numpy as np
import pytest

from rawwrite import C1, C2, TCLK, ideal_volts, read_bench, settle_bench
from colamp import ColampError
from colamp.cds import (MeasureError, Read, exposure_s, lag_figures, load_reads, offset_figures, read_figures,
                        read_windows, settle_figures, sun_figures, window_mean)
from colamp.params import Params
from colamp.schedule import bench_schedule, read_schedule
from colamp.rawfile import Plot
from colamp.timing import SEQUENCER, read_cycles

ELECTRON = 1.602176634e-19
CYCLES = read_cycles()


def as_plot(vectors):
    names = list(vectors)
    return Plot("t", "d", "Transient Analysis", False, names, ["voltage"] * len(names), vectors)


def as_params(values):
    return Params({name: list(np.atleast_1d(value)) for name, value in values.items()}, "bench.params")


def measure(charges, ranges, roles, volts, swap=False, bench_cycles=None, cycles=CYCLES, drop=(), **overrides):
    vectors, values = read_bench(charges, ranges, roles, volts, swap=swap, cycles=bench_cycles)
    values.update(overrides)
    for name in drop:
        del values[name]
    return load_reads(as_plot(vectors), as_params(values), cycles)


@pytest.fixture
def longer_sequencer(tmp_path):
    """Cycle counts of a copy of the sequencer whose default D is 8 cycles longer."""
    declaration = re.compile(r"(parameter\s+int\s+unsigned\s+D\s*=\s*)(\d+)")
    text, count = declaration.subn(lambda match: match[1] + str(int(match[2]) + 8), SEQUENCER.read_text())
    assert count == 1, "the sequencer's D declaration was not found"
    copy = tmp_path / "colamp_seq.sv"
    copy.write_text(text)
    cycles = read_cycles(copy)
    assert cycles["D"] == CYCLES["D"] + 8
    return cycles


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


# READ WINDOWS

def test_windows_from_s0_falls():
    falls = [4e-6, 40e-6, 77e-6]
    params = as_params({"s0_fall_s": falls, "tclk_s": 200e-9})
    starts, window_start, window_stop = read_windows(params, CYCLES)
    assert starts == pytest.approx([fall - CYCLES["S0_END"] * 200e-9 for fall in falls], rel=1e-12)
    assert window_start == pytest.approx(CYCLES["VALID_START"] * 200e-9, rel=1e-12)
    assert window_stop == pytest.approx(CYCLES["LAST"] * 200e-9, rel=1e-12)


def test_windows_move_with_d(longer_sequencer):
    volts = [0.0, 0.4, 0.0, 0.4]
    reads = measure(CHARGES, RANGES, ROLES, volts, bench_cycles=longer_sequencer, cycles=longer_sequencer)
    assert [read.cds_v for read in reads] == pytest.approx(volts, abs=1e-12)

    # the real sequencer's windows fall elsewhere in the longer reads
    params = as_params({"s0_fall_s": [1e-6], "tclk_s": TCLK})
    assert read_windows(params, longer_sequencer)[1] > read_windows(params, CYCLES)[1]
    reads = measure(CHARGES, RANGES, ROLES, volts, bench_cycles=longer_sequencer)
    assert [read.cds_v for read in reads] != pytest.approx(volts, abs=1e-3)


# READ

CHARGES = [0.0, 5e-15, 0.0, 20e-15]
RANGES = [0, 0, 1, 1]
ROLES = [0, 1, 0, 1]


def ideal(charges=CHARGES, ranges=RANGES):
    return [ideal_volts(charge, code) for charge, code in zip(charges, ranges)]


def gain_errors(figures):
    return [value for name, value in figures if name == "gain_err_pct"]


def test_exact_step_gives_zero_error():
    figures = read_figures(measure(CHARGES, RANGES, ROLES, ideal()))
    outputs = [value for name, value in figures if name == "cds_out_v"]
    assert gain_errors(figures) == pytest.approx([0.0, 0.0], abs=1e-6)
    assert outputs == pytest.approx([0.4, 0.4], rel=1e-12)


@pytest.mark.parametrize("scale, expected", [(2.0, 100.0), (0.5, -50.0)])
def test_wrong_capacitance_shows(scale, expected):
    reads = measure(CHARGES, RANGES, ROLES, ideal(), c1_f=C1 * scale, c2_f=C2 * scale)
    assert gain_errors(read_figures(reads)) == pytest.approx([expected, expected], abs=1e-6)


def test_known_gain_error_per_range():
    volts = ideal()
    volts[1] *= 1.013
    volts[3] *= 0.985
    assert gain_errors(read_figures(measure(CHARGES, RANGES, ROLES, volts))) == pytest.approx([1.3, -1.5], abs=1e-6)


@pytest.mark.parametrize("change", [
    {"tclk_s": 2 * TCLK},
    {"tclk_s": TCLK / 2},
    {"shift": TCLK},
    {"shift": -TCLK},
    {"shift": CYCLES["S0_END"] * TCLK},
])
def test_misplaced_window_shows(change):
    vectors, values = read_bench(CHARGES, RANGES, ROLES, ideal())
    values["tclk_s"] = change.get("tclk_s", TCLK)
    values["s0_fall_s"] = [fall + change.get("shift", 0.0) for fall in values["s0_fall_s"]]
    try:
        reads = load_reads(as_plot(vectors), as_params(values), CYCLES)
    except MeasureError:
        return
    assert [read.cds_v for read in reads] != pytest.approx(ideal(), abs=1e-3)


def test_swapped_samples_fail():
    reads = measure(CHARGES, RANGES, ROLES, ideal(), swap=True)
    assert [read.cds_v for read in reads] == pytest.approx([-volts for volts in ideal()], abs=1e-12)
    with pytest.raises(MeasureError, match="wrong sign"):
        read_figures(reads)


def test_measured_read_needs_charge():
    reads = measure([0.0, 0.0], [0, 0], [0, 1], [0.0, 0.0])
    with pytest.raises(MeasureError, match="positive"):
        read_figures(reads)


def late_second_fall():
    """S0 falls that start the third read before the second read's window has ended."""
    _, values = read_bench(CHARGES, RANGES, ROLES, ideal())
    falls = list(values["s0_fall_s"])
    falls[2] = falls[1] + (CYCLES["LAST"] - 1) * TCLK
    return falls


@pytest.mark.parametrize("change", [
    {"read_role": [0, 1, 0]},
    {"s0_fall_s": [1e-6, 40e-6, 80e-6]},
    {"read_range": [0, 2, 1, 1]},
    {"read_role": [0, 1, 0, 0.5]},
    {"read_role": [0, 1, 0, 3]},
    {"read_charge_c": [0, -5e-15, 0, 20e-15]},
    {"s0_fall_s": late_second_fall()},
    {"s0_fall_s": [6e-6, 4e-6, 80e-6, 120e-6]},
    {"s0_fall_s": [3e-6, 40e-6, 80e-6, 300e-6]},
    {"tclk_s": 0.0},
    {"tclk_s": [TCLK, TCLK]},
])
def test_bad_read_parameters_fail(change):
    with pytest.raises(ColampError):
        measure(CHARGES, RANGES, ROLES, ideal(), **change)


def test_window_into_next_read_named():
    with pytest.raises(MeasureError, match="next read"):
        measure(CHARGES, RANGES, ROLES, ideal(), s0_fall_s=late_second_fall())


@pytest.mark.parametrize("missing", ["s0_fall_s", "tclk_s", "read_role", "c2_f"])
def test_missing_parameter_fails(missing):
    with pytest.raises(ColampError, match=missing):
        measure(CHARGES, RANGES, ROLES, ideal(), drop=[missing])


def test_missing_vector_fails():
    vectors, values = read_bench(CHARGES, RANGES, ROLES, ideal())
    del vectors["v(outs)"]
    with pytest.raises(ColampError, match="outs"):
        load_reads(as_plot(vectors), as_params(values), CYCLES)


def test_no_measured_read_fails():
    with pytest.raises(MeasureError, match="no measured read"):
        read_figures(measure(CHARGES, RANGES, [0, 0, 0, 0], ideal()))


# OVER-EXPOSED READS

def test_overexposed_reads_reported():
    charges = [0.0, 10e-15, 40e-15, 100e-15, 100e-15]
    ranges = [0, 0, 1, 1, 0]
    volts = ideal(charges, ranges)[:3] + [1.32, 1.27]
    figures = read_figures(measure(charges, ranges, [0, 1, 1, 2, 2], volts))
    assert [name for name, _ in figures] == ["gain_err_pct", "cds_out_v"] * 2 + ["overexposed_v"] * 2
    assert [value for name, value in figures if name == "overexposed_v"] == pytest.approx([1.32, 1.27], abs=1e-12)
    assert gain_errors(figures) == pytest.approx([0.0, 0.0], abs=1e-6)


@pytest.mark.parametrize("charge, range_code", [(10e-15, 1), (12.5e-15, 0), (40e-15, 1), (0.0, 0)])
def test_overexposed_read_needs_charge_past_full_scale(charge, range_code):
    reads = measure([0.0, 10e-15, charge], [0, 0, range_code], [0, 1, 2], [0.0, 0.8, 1.3])
    with pytest.raises(MeasureError, match="full scale"):
        read_figures(reads)


def test_overexposed_read_just_past_full_scale():
    reads = measure([0.0, 10e-15, 12.6e-15], [0, 0, 0], [0, 1, 2], [0.0, 0.8, 1.3])
    assert dict(read_figures(reads))["overexposed_v"] == pytest.approx(1.3, abs=1e-12)


# OFFSET AND RANGE RATIO

# Reads laid out as in the offset bench: a flush and dark reads in both states, then a charged read
# that keeps the state of the read before it, in each range.
OFFSET_RANGES = [0, 0, 0, 0, 1, 1, 1, 1]
OFFSET_ROLES = [0, 1, 1, 1, 0, 1, 1, 1]
OFFSET_STATES = [0, 0, 1, 1, 1, 1, 0, 0]
OFFSET_CHARGES = [0.0, 0.0, 0.0, 10e-15, 0.0, 0.0, 0.0, 40e-15]
GAIN_LOW = 2 / (C1 + C2) * 0.995


def offset_volts(offsets_mv, gain_high=4.1 * GAIN_LOW, gain_low=GAIN_LOW):
    """CDS outputs from the four dark offsets in bench order (high 0 V, high 1.0 V, low 1.0 V, low 0 V)."""
    high, high_dark, low_dark, low = (value * 1e-3 for value in offsets_mv)
    return [0.0, high, high_dark, high_dark + gain_high * 10e-15, 0.0, low_dark, low, low + gain_low * 40e-15]


def offset_reads(volts, charges=OFFSET_CHARGES, ranges=OFFSET_RANGES, roles=OFFSET_ROLES):
    return [Read(index, index * 38.5e-6, code, charge, role, C1 if code == 0 else C1 + C2, value)
            for index, (code, charge, role, value) in enumerate(zip(ranges, charges, roles, volts))]


def test_offset_and_ratio_known():
    reads = measure(OFFSET_CHARGES, OFFSET_RANGES, OFFSET_ROLES, offset_volts([3.2, -1.5, 0.9, -2.1]))
    figures = offset_figures(reads, OFFSET_STATES)
    assert [name for name, _ in figures] == ["offset_high_mv", "offset_high_dark_mv", "offset_low_dark_mv",
                                             "offset_low_mv", "offset_mv", "ratio_err_pct",
                                             "gain_high_uv_per_e", "gain_low_uv_per_e"]
    assert [value for _, value in figures][:5] == pytest.approx([3.2, -1.5, 0.9, -2.1, 3.2], abs=1e-9)
    values = dict(figures)
    assert values["ratio_err_pct"] == pytest.approx(2.5, abs=1e-6)
    assert values["gain_low_uv_per_e"] == pytest.approx(GAIN_LOW * ELECTRON * 1e6, rel=1e-9)
    assert values["gain_high_uv_per_e"] == pytest.approx(4.1 * GAIN_LOW * ELECTRON * 1e6, rel=1e-9)


@pytest.mark.parametrize("factor, error", [(3.9, -2.5), (4.0, 0.0), (8.0, 100.0)])
def test_ratio_error_known(factor, error):
    reads = offset_reads(offset_volts([1.0, -1.0, 2.0, -2.0], gain_high=factor * GAIN_LOW))
    assert dict(offset_figures(reads, OFFSET_STATES))["ratio_err_pct"] == pytest.approx(error, abs=1e-9)


def test_ratio_takes_the_dark_read_of_its_own_state():
    # The dark reads of the two states sit 5 mV apart. Paired across states, the high range would
    # lose 5 mV on 0.8 V and the low range gain 5 mV, about -1.2% of ratio error.
    reads = offset_reads(offset_volts([4.0, -1.0, -3.0, 2.0], gain_high=4 * GAIN_LOW))
    assert dict(offset_figures(reads, OFFSET_STATES))["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)

    crossed = OFFSET_STATES[:3] + [0] + OFFSET_STATES[4:7] + [1]
    gain_high = (reads[3].cds_v - reads[1].cds_v) / 10e-15
    gain_low = (reads[7].cds_v - reads[5].cds_v) / 40e-15
    expected = (gain_high / gain_low / 4 - 1) * 100
    assert expected == pytest.approx(-1.25, abs=0.05)
    assert dict(offset_figures(reads, crossed))["ratio_err_pct"] == pytest.approx(expected, abs=1e-9)


def test_ratio_takes_the_dark_read_of_its_own_range():
    # The high range's charged read moved after the low range's dark reads still pairs with a high one.
    volts = offset_volts([4.0, -1.0, 2.0, -3.0], gain_high=4 * GAIN_LOW)
    order = [0, 1, 2, 4, 5, 6, 3, 7]
    reads = offset_reads([volts[index] for index in order], [OFFSET_CHARGES[index] for index in order],
                         [OFFSET_RANGES[index] for index in order], [OFFSET_ROLES[index] for index in order])
    states = [OFFSET_STATES[index] for index in order]
    assert dict(offset_figures(reads, states))["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_charged_and_dark_read_fails():
    volts = offset_volts([1.0, -1.0, 2.0, -2.0])
    volts[2], volts[3] = volts[3], volts[2]
    with pytest.raises(MeasureError, match="high range gain .* wrong sign"):
        offset_figures(offset_reads(volts), OFFSET_STATES)


@pytest.mark.parametrize("dropped, missing", [([3], "high"), ([7], "low"), ([3, 7], "high")])
def test_missing_charged_read_fails(dropped, missing):
    kept = [index for index in range(8) if index not in dropped]
    volts = offset_volts([1.0, -1.0, 2.0, -2.0])
    reads = offset_reads([volts[index] for index in kept], [OFFSET_CHARGES[index] for index in kept],
                         [OFFSET_RANGES[index] for index in kept], [OFFSET_ROLES[index] for index in kept])
    with pytest.raises(MeasureError, match=f"{missing} range has no charged read"):
        offset_figures(reads, [OFFSET_STATES[index] for index in kept])


def test_charged_read_without_dark_read_of_its_state_fails():
    roles = OFFSET_ROLES[:2] + [0] + OFFSET_ROLES[3:]
    reads = offset_reads(offset_volts([1.0, -1.0, 2.0, -2.0]), roles=roles)
    with pytest.raises(MeasureError, match="read 3: no dark read in the high range"):
        offset_figures(reads, OFFSET_STATES)


def test_second_charged_read_in_a_range_fails():
    volts = offset_volts([1.0, -1.0, 2.0, -2.0])
    reads = offset_reads(volts + [volts[3]], OFFSET_CHARGES + [10e-15], OFFSET_RANGES + [0], OFFSET_ROLES + [1])
    with pytest.raises(MeasureError, match="read 8: a second charged read in the high range"):
        offset_figures(reads, OFFSET_STATES + [1])


def test_second_dark_read_of_a_state_fails():
    with pytest.raises(MeasureError, match="second dark read in the high range"):
        offset_figures(offset_reads(offset_volts([1.0, -1.0, 2.0, -2.0])), [0, 0, 0, 0, 1, 1, 0, 0])


def test_bench_schedule_pairs_every_charged_read():
    schedule = read_schedule(bench_schedule("offset"))
    charges, ranges = schedule.column("charge_c"), schedule.column("range")
    volts = [0.0 if charge == 0 else 2 * charge / (C1 if code == 0 else C1 + C2)
             for charge, code in zip(charges, ranges)]
    reads = offset_reads(volts, charges, ranges, schedule.column("role"))
    figures = dict(offset_figures(reads, schedule.column("state")))
    assert figures["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_high_uv_per_e"] == pytest.approx(2 * ELECTRON / C1 * 1e6, rel=1e-9)

    # near full scale with the same output swing in both ranges
    swings = {code: 2 * charge / (C1 if code == 0 else C1 + C2) for charge, code in zip(charges, ranges) if charge}
    assert swings[0] == pytest.approx(swings[1], rel=1e-9)
    assert 0.7 <= swings[0] <= 1.0


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("position", range(4))
def test_offset_worst_wherever_it_is(position, sign):
    offsets = [1.1, -2.3, 0.7, 1.9]
    offsets[position] = sign * 4.2
    reads = offset_reads(offset_volts(offsets))
    assert dict(offset_figures(reads, OFFSET_STATES))["offset_mv"] == pytest.approx(sign * 4.2, abs=1e-12)


def test_offset_worst_in_both_orders():
    for offsets, worst in [([3.0, -3.5, 0, 0], -3.5), ([-3.5, 3.0, 0, 0], -3.5),
                           ([-3.0, 3.5, 0, 0], 3.5), ([3.5, -3.0, 0, 0], 3.5)]:
        reads = offset_reads(offset_volts(offsets))
        assert dict(offset_figures(reads, OFFSET_STATES))["offset_mv"] == pytest.approx(worst, abs=1e-12)


@pytest.mark.parametrize("states", [OFFSET_STATES[:7], OFFSET_STATES + [0], OFFSET_STATES[:7] + [2],
                                    OFFSET_STATES[:7] + [0.5]])
def test_offset_bad_states_fail(states):
    reads = offset_reads(offset_volts([1.0, -1.0, 2.0, -2.0]))
    with pytest.raises(MeasureError, match="read_state"):
        offset_figures(reads, states)


# SETTLE

LONG = read_cycles(overrides={"D": CYCLES["D"] + 4})


def settle(full_scale=1.02, long_full_scale=1.0, slope=400.0, long_cycles=LONG, measure_long=None,
           swap=False, drop=(), **overrides):
    vectors, values = settle_bench(full_scale, long_full_scale, slope, long_cycles, swap=swap)
    values.update(overrides)
    for name in drop:
        del values[name]
    return dict(settle_figures(as_plot(vectors), as_params(values), CYCLES, measure_long or long_cycles))


@pytest.mark.parametrize("full_scale, long_full_scale, slope", [
    (1.02, 1.0, 400.0),
    (1.0, 1.02, -250.0),
])
def test_settle_known(full_scale, long_full_scale, slope):
    figures = settle(full_scale, long_full_scale, slope)
    assert figures["err_mv"] == pytest.approx((full_scale - long_full_scale) * 1e3, rel=1e-9)
    assert figures["full_scale_v"] == pytest.approx(full_scale, rel=1e-12)
    assert figures["full_scale_long_v"] == pytest.approx(long_full_scale, rel=1e-12)
    assert figures["track_drift_mv_per_us"] == pytest.approx(slope * 1e-3, rel=1e-6)


def test_settle_long_window_moves_with_d(longer_sequencer):
    figures = settle(long_full_scale=0.9, long_cycles=longer_sequencer)
    assert figures["full_scale_long_v"] == pytest.approx(0.9, rel=1e-12)

    # the second channel read with the windows of a build 4 cycles shorter
    figures = settle(long_full_scale=0.9, long_cycles=longer_sequencer, measure_long=LONG)
    assert figures["full_scale_long_v"] != pytest.approx(0.9, abs=1e-3)


def test_settle_swapped_samples_read_negative():
    figures = settle(swap=True)
    assert figures["full_scale_v"] == pytest.approx(-1.02, rel=1e-12)
    assert figures["full_scale_long_v"] == pytest.approx(-1.0, rel=1e-12)
    assert figures["err_mv"] == pytest.approx(-20.0, rel=1e-9)


@pytest.mark.parametrize("long_d", [0, -3])
def test_settle_second_build_must_be_longer(long_d):
    long_cycles = read_cycles(overrides={"D": CYCLES["D"] + long_d})
    vectors, values = settle_bench(1.02, 1.0, 400.0, LONG)
    with pytest.raises(MeasureError, match="longer"):
        settle_figures(as_plot(vectors), as_params(values), CYCLES, long_cycles)


@pytest.mark.parametrize("change", [
    {"drop": ["s0_fall_s"]},
    {"drop": ["s0_fall_long_s"]},
    {"drop": ["tclk_s"]},
    {"s0_fall_s": [3e-6, 40e-6]},
    {"s0_fall_long_s": [3e-6]},
    {"tclk_s": -TCLK},
    {"s0_fall_s": [3e-6, 40e-6, 400e-6]},
])
def test_settle_bad_parameters_fail(change):
    with pytest.raises(ColampError):
        settle(**change)


@pytest.mark.parametrize("garbled", ["swapped", "overlapping"])
def test_settle_garbled_falls_fail(garbled):
    _, values = settle_bench(1.02, 1.0, 400.0, LONG)
    falls = values["s0_fall_s"]
    if garbled == "swapped":
        falls = [falls[0], falls[2], falls[1]]
    else:
        falls = [falls[0], falls[1], falls[1] + (CYCLES["LAST"] - 1) * TCLK]
    with pytest.raises(MeasureError):
        settle(s0_fall_s=falls)


# LAG

LAG_CHARGES = [0.0, 0.0, 10e-15, 100e-15, 10e-15, 500e-15, 10e-15]
LAG_ROLES = [0, 0, 1, 2, 1, 2, 1]


def lag_reads(volts, charges=LAG_CHARGES, roles=LAG_ROLES, ranges=None):
    return measure(charges, ranges or [0] * len(charges), roles, volts)


def test_lag_known():
    figures = lag_figures(lag_reads([0.0, 0.0, 0.8, 1.4, 0.8021, 1.6, 0.7996]))
    assert [value for name, value in figures if name == "lag_mv"] == pytest.approx([2.1, -0.4], abs=1e-6)
    assert dict(figures)["lag_reference_v"] == pytest.approx(0.8, abs=1e-12)


def test_lag_floor_from_two_references():
    charges = [0.0, 0.0, 10e-15, 0.0, 10e-15, 100e-15, 10e-15]
    roles = [0, 0, 1, 0, 1, 2, 1]
    figures = dict(lag_figures(lag_reads([0.0, 0.0, 0.8, 0.0, 0.8004, 1.4, 0.8012], charges, roles)))
    assert figures["lag_floor_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["lag_reference_v"] == pytest.approx(0.8002, abs=1e-12)
    assert figures["lag_mv"] == pytest.approx(1.0, abs=1e-6)
    swapped = dict(lag_figures(lag_reads([0.0, 0.0, 0.8004, 0.0, 0.8, 1.4, 0.8012], charges, roles)))
    assert swapped["lag_floor_mv"] == pytest.approx(-0.4, abs=1e-6)


def test_lag_sign_follows_the_later_read():
    figures = lag_figures(lag_reads([0.0, 0.0, 0.8021, 1.4, 0.8, 1.6, 0.8]))
    assert [value for name, value in figures if name == "lag_mv"] == pytest.approx([-2.1, -2.1], abs=1e-6)


@pytest.mark.parametrize("change", ["charge", "range", "order", "alone"])
def test_lag_bad_reads_fail(change):
    charges, roles, ranges = list(LAG_CHARGES), list(LAG_ROLES), [0] * 7
    if change == "charge":
        charges[4] = 12e-15
    elif change == "range":
        ranges[4] = 1
    elif change == "order":
        roles[3], roles[4] = 1, 2
        charges[3], charges[4] = 10e-15, 100e-15
    else:
        roles = [0, 0, 1, 0, 0, 0, 0]
    with pytest.raises(MeasureError):
        lag_figures(lag_reads([0.0, 0.0, 0.8, 1.4, 0.8, 1.6, 0.8], charges, roles, ranges))


# SUN

SUN_RANGES = [0, 0, 0, 0, 0, 1, 1, 1, 1]
SUN_ROLES = [0, 1, 1, 1, 1, 1, 1, 1, 1]
SUN_LIGHTS = [0.0, 0.1e-9, 1e-9, 10e-9, 1e-6, 0.1e-9, 3e-9, 10e-9, 1e-6]
EXPOSURE = 29e-6


def sun(volts, lights=SUN_LIGHTS, ranges=SUN_RANGES, roles=SUN_ROLES):
    reads = measure([0.0] * len(volts), ranges, roles, volts)
    return sun_figures(reads, lights, EXPOSURE)


def named(figures, name):
    return [value for figure, value in figures if figure == name]


def test_sun_lowest_past_full_scale():
    # 0.1 nA collects 2.9 fC, below both full scales, so its low output is not held to 1 V.
    figures = sun([0.0, 0.06, 1.5, 2.4, 2.3995, 0.015, 1.2, 2.4, 2.4])
    assert named(figures, "sun_v") == pytest.approx([1.5, 1.2], abs=1e-12)
    assert named(figures, "darker_points") == [0, 0]


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_sun_darker_point_counted_in_either_order(order):
    volts = [0.0, 0.06, 1.5, -0.7, 2.4, 0.015, 1.2, 0.9, 2.4]
    lights, ranges, roles = list(SUN_LIGHTS), list(SUN_RANGES), list(SUN_ROLES)
    if order == "descending":
        volts = volts[:1] + volts[1:5][::-1] + volts[5:][::-1]
        lights = lights[:1] + lights[1:5][::-1] + lights[5:][::-1]
    figures = sun(volts, lights, ranges, roles)
    assert named(figures, "darker_points") == [1, 1]
    assert named(figures, "sun_v") == pytest.approx([-0.7, 0.9], abs=1e-12)


def test_sun_darker_needs_more_than_the_margin():
    figures = sun([0.0, 0.06, 1.5, 1.4995, 1.4989, 0.015, 1.2, 1.2, 1.2])
    assert named(figures, "darker_points") == [1, 0]


@pytest.mark.parametrize("change", ["same light", "no light", "none past", "all past", "length"])
def test_sun_bad_points_fail(change):
    lights = list(SUN_LIGHTS)
    if change == "same light":
        lights[3] = lights[2]
    elif change == "no light":
        lights[2] = 0.0
    elif change == "none past":
        lights[2:5] = [0.2e-9, 0.3e-9, 0.4e-9]
    elif change == "all past":
        lights[1] = 0.5e-9
    else:
        lights = lights[:-1]
    with pytest.raises(MeasureError):
        sun([0.0, 0.06, 1.5, 2.4, 2.4, 0.015, 1.2, 2.4, 2.4], lights)


def test_exposure_from_the_sequencer():
    expected = (CYCLES["LAST"] + 1 - CYCLES["RESET_S1_END"] + CYCLES["S1_END"]) * TCLK
    assert exposure_s(CYCLES, TCLK) == pytest.approx(expected)
    assert CYCLES["S1_END"] < CYCLES["RESET_S1_END"] < CYCLES["LAST"]

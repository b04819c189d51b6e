import math
import os
import subprocess
import sys

import pytest

from rawwrite import ROOT, read_bench, write_params, write_raw
from colamp.cds import FLUSH, HIGH_RANGE, LOW_RANGE, MEASURED, OVEREXPOSED, MeasureError, Read, bus_figures

CURRENTS_NA = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5]
FULL_CHARGE = {HIGH_RANGE: 12.5e-15, LOW_RANGE: 50e-15}
DESIGN_C = {HIGH_RANGE: 25e-15, LOW_RANGE: 100e-15}
DARK_V = {HIGH_RANGE: -1.2e-3, LOW_RANGE: 0.7e-3}
SUMMARY = ["bus_dark_high_na", "bus_dark_low_na", "bus_full_high_na", "bus_full_low_na"]


def sweep(range_code, dark_mv, full_pct, scale=1.0):
    """A flush, then for each current a full-scale read full_pct off 2Q/C and a dark read dark_mv
    above the range's dark level. scale stands for the corner's MIM density against tt."""
    capacitance = DESIGN_C[range_code] * scale
    ideal = 2.0 * FULL_CHARGE[range_code] / capacitance
    plan = [(FLUSH, 0.0, 0.0, 0.0)]
    for current, difference, error in zip(CURRENTS_NA, dark_mv, full_pct):
        plan.append((MEASURED, FULL_CHARGE[range_code], current * 1e-9, ideal * (1.0 + error / 100.0)))
        plan.append((MEASURED, 0.0, current * 1e-9, DARK_V[range_code] + difference * 1e-3))
    return [(range_code, role, charge, current, volts, capacitance) for role, charge, current, volts in plan]


def as_reads(plan):
    reads = [Read(index, index * 36.5e-6, range_code, charge, role, capacitance, volts)
             for index, (range_code, role, charge, _, volts, capacitance) in enumerate(plan)]
    return reads, [current for _, _, _, current, _, _ in plan]


def figures(high_dark=None, high_full=None, low_dark=None, low_full=None, scale=1.0):
    quiet = [0.0] * len(CURRENTS_NA)
    plan = sweep(HIGH_RANGE, high_dark or quiet, high_full or quiet, scale)
    plan += sweep(LOW_RANGE, low_dark or quiet, low_full or quiet, scale)
    return bus_figures(*as_reads(plan))


def named(result, name):
    return [value for figure, value in result if figure == name]


def summary(result):
    return {name: value for name, value in result if name in SUMMARY}


# GOOD SWEEPS

def test_quiet_channel_serves_every_current():
    result = figures()
    assert [name for name, _ in result[:3]] == ["bus_high_current_na", "bus_high_dark_mv", "bus_high_full_pct"]
    assert [name for name, _ in result[-4:]] == SUMMARY
    assert named(result, "bus_high_current_na") == pytest.approx(CURRENTS_NA)
    assert named(result, "bus_low_current_na") == pytest.approx(CURRENTS_NA)
    assert summary(result) == pytest.approx(dict.fromkeys(SUMMARY, 1.5))


def test_known_differences_and_errors():
    high_dark = [0.0, 0.8, 1.7, 2.6, 3.5, 4.4, 5.3, 6.6]
    high_full = [0.1, 0.2, 0.4, 0.7, 1.1, 1.6, 2.2, 3.0]
    low_dark = [0.0, -0.5, -1.1, -1.8, -2.6, -3.5, -4.5, -5.8]
    low_full = [-0.3, -0.5, -0.8, -1.2, -1.7, -2.3, -3.0, -4.0]
    result = figures(high_dark, high_full, low_dark, low_full)
    assert named(result, "bus_high_dark_mv") == pytest.approx(high_dark, abs=1e-9)
    assert named(result, "bus_high_full_pct") == pytest.approx(high_full, abs=1e-9)
    assert named(result, "bus_low_dark_mv") == pytest.approx(low_dark, abs=1e-9)
    assert named(result, "bus_low_full_pct") == pytest.approx(low_full, abs=1e-9)
    assert summary(result) == pytest.approx({"bus_dark_high_na": 1.0, "bus_dark_low_na": 1.2,
                                             "bus_full_high_na": 1.0, "bus_full_low_na": 0.8})


def test_middle_current_failing_ends_the_served_range():
    # 0.6 nA misses both bounds in the high range, and every current above it meets them again.
    high_dark = [0.0, 1.0, 2.0, 5.4, 2.0, 1.0, 0.5, 0.2]
    high_full = [0.0, 0.5, 1.0, -2.5, 1.0, 0.5, 0.2, 0.1]
    result = figures(high_dark, high_full)
    assert summary(result) == pytest.approx({"bus_dark_high_na": 0.4, "bus_dark_low_na": 1.5,
                                             "bus_full_high_na": 0.4, "bus_full_low_na": 1.5})


def test_smallest_current_failing_serves_none():
    # The dark read without bus current is the reference, so 0 nA is always met.
    low_dark = [0.0, 7.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    low_full = [0.0, 2.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    result = figures(low_dark=low_dark, low_full=low_full)
    assert summary(result) == pytest.approx({"bus_dark_high_na": 1.5, "bus_dark_low_na": 0.0,
                                             "bus_full_high_na": 1.5, "bus_full_low_na": 0.0})


def test_forced_full_scale_read_fails():
    # A forced read sits at vdd less a follower's VGS, 2.58 V at tt, 158% over 2Q/C.
    high_full = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 158.0, 158.0]
    assert summary(figures(high_full=high_full))["bus_full_high_na"] == pytest.approx(1.0)


def test_bounds_hold_in_both_directions():
    inside = [0.0, 4.99, -4.99, 0.0, 0.0, 0.0, 0.0, 0.0]
    inside_pct = [1.99, -1.99, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert summary(figures(inside, inside_pct))["bus_dark_high_na"] == pytest.approx(1.5)
    assert summary(figures(inside, inside_pct))["bus_full_high_na"] == pytest.approx(1.5)
    outside = [0.0, 0.0, -5.01, 0.0, 0.0, 0.0, 0.0, 0.0]
    outside_pct = [0.0, 0.0, 0.0, -2.01, 0.0, 0.0, 0.0, 0.0]
    result = summary(figures(outside, outside_pct))
    assert result["bus_dark_high_na"] == pytest.approx(0.2)
    assert result["bus_full_high_na"] == pytest.approx(0.4)


def test_error_against_the_corner_design_capacitance():
    # At 1.65 fF/um2 the design's C1 is 27.5 fF and 12.5 fC reads 0.909 V.
    high_full = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    result = figures(high_full=high_full, scale=1.1)
    assert named(result, "bus_high_full_pct") == pytest.approx([0.0] * 8, abs=1e-9)


def test_sweep_in_any_order():
    plan = sweep(HIGH_RANGE, [0.0, 1.0, 2.0, 3.0, 6.0, 1.0, 1.0, 1.0], [0.0] * 8)
    plan = plan[:1] + plan[1:][::-1] + sweep(LOW_RANGE, [0.0] * 8, [0.0] * 8)
    result = bus_figures(*as_reads(plan))
    assert named(result, "bus_high_current_na") == pytest.approx(CURRENTS_NA)
    assert named(result, "bus_high_dark_mv") == pytest.approx([0.0, 1.0, 2.0, 3.0, 6.0, 1.0, 1.0, 1.0], abs=1e-9)
    assert summary(result)["bus_dark_high_na"] == pytest.approx(0.6)


# MALFORMED SWEEPS

def test_full_scale_read_off_without_bus_current_fails():
    with pytest.raises(MeasureError, match="without bus current"):
        figures(high_full=[2.5, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])


def damaged(change):
    plan = sweep(HIGH_RANGE, [0.0] * 8, [0.0] * 8) + sweep(LOW_RANGE, [0.0] * 8, [0.0] * 8)
    plan = [list(read) for read in plan]
    if change == "no zero current":
        plan[1][3] = plan[2][3] = 0.1e-9
    elif change == "dark read missing":
        del plan[4]
    elif change == "two dark reads":
        plan[4][3] = plan[2][3]
    elif change == "negative current":
        plan[3][3] = plan[4][3] = -0.2e-9
    elif change == "current not a number":
        plan[5][3] = math.nan
    elif change == "overexposed read":
        plan[5][1] = OVEREXPOSED
    elif change == "two charges":
        plan[5][2] = 10e-15
    elif change == "charge of the other range":
        for read in plan:
            if read[0] == LOW_RANGE and read[2] > 0:
                read[2] = 12.5e-15
    elif change == "only zero current":
        plan = plan[:3] + plan[17:20]
    elif change == "no low range":
        plan = plan[:17]
    reads, currents = as_reads([tuple(read) for read in plan])
    if change == "currents short":
        currents = currents[:-1]
    return reads, currents


@pytest.mark.parametrize("change", ["no zero current", "dark read missing", "two dark reads", "negative current",
                                    "current not a number", "overexposed read", "two charges",
                                    "charge of the other range", "only zero current", "no low range",
                                    "currents short"])
def test_malformed_sweep_fails(change):
    with pytest.raises(MeasureError):
        bus_figures(*damaged(change))


# POST

def post_case(folder, volts, **extra):
    plan = sweep(HIGH_RANGE, [0.0] * 8, [0.0] * 8) + sweep(LOW_RANGE, [0.0] * 8, [0.0] * 8)
    ranges = [read[0] for read in plan]
    roles = [read[1] for read in plan]
    charges = [read[2] for read in plan]
    vectors, params = read_bench(charges, ranges, roles, volts)
    params["read_bus_a"] = [read[3] for read in plan]
    params.update(extra)
    write_raw(folder / "bus.raw", [("Transient Analysis", vectors)])
    write_params(folder / "bus.params", params)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, "-m", "colamp.post", "bus", "--schedule", str(folder / "bus.schedule")]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    printed = [line.split(" = ") for line in result.stdout.splitlines()]
    return result, [(name, float(value)) for name, value in printed]


def test_post_prints_the_sweep(tmp_path):
    # the dark reads of the high range drift 0.9 mV a step, so 1.0 nA is the last within 5 mV
    high = [0.0]
    for step in range(8):
        high += [1.0, -1e-3 + step * 0.9e-3]
    low = [0.0]
    for step in range(8):
        low += [1.0 if step < 6 else 1.03, 0.5e-3]
    post_case(tmp_path, high + low)
    result, printed = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert named(printed, "bus_high_dark_mv") == pytest.approx([0.9 * step for step in range(8)], abs=1e-6)
    assert named(printed, "bus_low_full_pct") == pytest.approx([0] * 6 + [3.0, 3.0], abs=1e-6)
    assert dict(printed[-4:]) == pytest.approx({"bus_dark_high_na": 1.0, "bus_dark_low_na": 1.5,
                                                "bus_full_high_na": 1.5, "bus_full_low_na": 1.0})


def test_post_without_bus_currents_fails(tmp_path):
    post_case(tmp_path, [0.0] * 34)
    schedule = tmp_path / "bus.schedule"
    lines = schedule.read_text().splitlines()
    schedule.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    result, printed = run_post(tmp_path)
    assert result.returncode != 0
    assert printed == []
    assert "read_bus_a" in result.stderr

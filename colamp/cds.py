from dataclasses import dataclass

import numpy as np

from colamp import ColampError
from colamp.linearity import least_squares_slope

ELECTRON_CHARGE = 1.602176634e-19
RANGE_RATIO = 4.0
HIGH_RANGE, LOW_RANGE = 0, 1
RANGE_NAMES = {HIGH_RANGE: "high", LOW_RANGE: "low"}
FLUSH, MEASURED, OVEREXPOSED = 0, 1, 2
FULL_SCALE_V = 1.0  # CDS output at full scale in both ranges


class MeasureError(ColampError):
    pass


@dataclass
class Read:
    index: int
    start_s: float
    range_code: int  # 0 high range (C1), 1 low range (C1+C2)
    charge_c: float
    role: int
    capacitance_f: float
    cds_v: float

    @property
    def measured(self):
        return self.role == MEASURED

    @property
    def ideal_v(self):
        return 2.0 * self.charge_c / self.capacitance_f


def _check_time(time):
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time vector is not increasing")


def window_mean(time, wave, start, stop):
    """Time average of wave over [start, stop] on an uneven grid, trapezoid rule."""
    if not stop > start:
        raise MeasureError(f"empty averaging window {start:g} s to {stop:g} s")

    # Allow rounding at the ends, since the window edges are sums of bench times.
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the data "
                           f"({time[0]:g} s to {time[-1]:g} s)")
    start = max(start, time[0])
    stop = min(stop, time[-1])

    inside = (time > start) & (time < stop)
    x = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    area = np.sum(np.diff(x) * (y[1:] + y[:-1])) / 2.0
    return float(area / (stop - start))


def read_windows(params, cycles):
    """Start of every read and its output window, from the S0 falls that the bench measured.

    The window runs from VALID_START to LAST, both taken from the sequencer.
    """
    falls = params.values("s0_fall_s")
    clock = params.positive("tclk_s")
    if np.any(np.diff(falls) <= 0):
        raise MeasureError("s0_fall_s must increase from read to read")
    starts = falls - cycles["S0_END"] * clock
    window_start = cycles["VALID_START"] * clock
    window_stop = cycles["LAST"] * clock
    if not cycles["SHS_END"] < cycles["VALID_START"] < cycles["LAST"]:
        raise MeasureError("the sequencer's VALID_START must lie after SHS_END and within the read")
    return starts, window_start, window_stop


def load_reads(plot, params, cycles):
    """Every read of a read-type bench with its CDS output from v(outr) - v(outs)."""
    starts, window_start, window_stop = read_windows(params, cycles)
    ranges = params.values("read_range")
    charges = params.values("read_charge_c")
    roles = params.values("read_role")
    c1 = params.positive("c1_f")
    c2 = params.positive("c2_f")

    # parameter checks
    lengths = {len(starts), len(ranges), len(charges), len(roles)}
    if len(lengths) != 1:
        raise MeasureError("s0_fall_s, read_range, read_charge_c and read_role differ in length")
    if not set(ranges) <= {HIGH_RANGE, LOW_RANGE}:
        raise MeasureError(f"read_range must hold 0 or 1, holds {ranges.tolist()}")
    if not set(roles) <= {FLUSH, MEASURED, OVEREXPOSED}:
        raise MeasureError(f"read_role must hold 0, 1 or 2, holds {roles.tolist()}")
    if len(starts) > 1 and window_stop > np.min(np.diff(starts)) * (1 + 1e-6):
        raise MeasureError("the averaging window runs into the next read")

    time = np.real(plot.vector("time"))
    _check_time(time)
    difference = np.real(plot.vector("v(outr)") - plot.vector("v(outs)"))

    reads = []
    for index, (start, range_code, charge, role) in enumerate(zip(starts, ranges, charges, roles)):
        if role != FLUSH and charge < 0:
            raise MeasureError(f"read {index}: negative charge {charge:g} C")
        capacitance = c1 if range_code == HIGH_RANGE else c1 + c2
        volts = window_mean(time, difference, start + window_start, start + window_stop)
        reads.append(Read(index, float(start), int(range_code), float(charge), int(role), capacitance, volts))
    return reads


def _measured(reads):
    chosen = [read for read in reads if read.measured]
    if not chosen:
        raise MeasureError("no measured read (read_role has no 1)")
    return chosen


# FIGURES

def read_figures(reads, netlist_caps=None):
    """Gain error of every measured read against 2Q/C, C the design's capacitance of its range.

    With netlist_caps (C1, C2 as the simulated netlist has them) the error against that
    capacitance follows as gain_err_netlist_pct, which separates the circuit's own gain error
    from the drawn capacitors' distance to the design values.
    """
    figures = []
    for read in _measured(reads):
        if read.charge_c <= 0:
            raise MeasureError(f"read {read.index}: charge must be positive, is {read.charge_c:g} C")
        if read.cds_v <= 0:
            raise MeasureError(f"read {read.index}: CDS output {read.cds_v:.4g} V has the wrong sign "
                               "(reset and signal samples swapped?)")
        figures.append(("gain_err_pct", (read.cds_v / read.ideal_v - 1.0) * 100.0))
        if netlist_caps is not None:
            c1, c2 = netlist_caps
            if c1 <= 0 or c2 <= 0:
                raise MeasureError("netlist capacitances must be positive")
            netlist_ideal = 2.0 * read.charge_c / (c1 if read.range_code == HIGH_RANGE else c1 + c2)
            figures.append(("gain_err_netlist_pct", (read.cds_v / netlist_ideal - 1.0) * 100.0))
        figures.append(("cds_out_v", read.cds_v))

    # An over-exposed pixel must read at full scale or above, never darker.
    for read in reads:
        if read.role == OVEREXPOSED:
            if read.charge_c <= FULL_SCALE_V * read.capacitance_f / 2.0:
                raise MeasureError(f"read {read.index}: an over-exposed read needs a charge past full scale")
            figures.append(("overexposed_v", read.cds_v))
    return figures


def lag_figures(reads):
    """Each lag read against the reference, in mV, and the run's numerical floor.

    A measured read after a dark read is a reference. A measured read after an over-exposed read of
    the same pixel is a lag read, and its difference from the mean of the references is lag. Two
    references that differ show what the simulation itself resolves.
    """
    measured = _measured(reads)
    references, lagged = [], []
    for read in measured:
        before = reads[read.index - 1] if read.index > 0 else None
        if before is not None and before.role == OVEREXPOSED:
            lagged.append(read)
        elif before is not None and before.charge_c == 0:
            references.append(read)
        else:
            raise MeasureError(f"read {read.index}: a lag read must follow an over-exposed read, "
                               "and a reference a dark read")
    if not references or not lagged:
        raise MeasureError("lag needs a reference read and at least one read after an over-exposed read")
    first = references[0]
    for read in measured:
        if read.charge_c != first.charge_c or read.range_code != first.range_code:
            raise MeasureError(f"read {read.index}: a lag read must have the reference read's charge and range")
    reference = float(np.mean([read.cds_v for read in references]))
    figures = []
    for read in lagged:
        figures.append(("lag_mv", (read.cds_v - reference) * 1e3))
        figures.append(("lag_after_fc", reads[read.index - 1].charge_c * 1e15))
    if len(references) > 1:
        figures.append(("lag_floor_mv", (references[-1].cds_v - references[0].cds_v) * 1e3))
    return figures + [("lag_reference_v", reference)]


# A read counts as darker than one with less light only past this margin, well above the
# microvolts by which two clipped or forced reads differ in a simulation.
DARKER_MARGIN_V = 1e-3


def exposure_s(cycles, clock):
    """Light collected by a read: from the S1 fall of the pixel reset before it to its transfer's S1 fall."""
    cycles_exposed = cycles["LAST"] + 1 - cycles["RESET_S1_END"] + cycles["S1_END"]
    if not cycles["S1_END"] < cycles["RESET_S1_END"] <= cycles["LAST"]:
        raise MeasureError("the sequencer's RESET_S1_END must lie after S1_END and within the read")
    return cycles_exposed * clock


def sun_figures(reads, lights, exposure_s):
    """Reads under continuous light, in each range: the lowest output past full scale, and the count
    of points that read darker than a point with less light.

    lights holds each read's photocurrent (A). A measured read's charge is its light times the
    exposure, the time from the pixel reset of the read before to the end of its own transfer, and
    it passes full scale where 2Q/C exceeds 1 V on the range's design capacitance.
    """
    if len(lights) != len(reads):
        raise MeasureError("read_light_a and the reads differ in length")
    if not exposure_s > 0:
        raise MeasureError("the exposure must be positive")
    figures = []
    for range_code, name in ((HIGH_RANGE, "high"), (LOW_RANGE, "low")):
        points = sorted(((lights[read.index], read) for read in _measured(reads) if read.range_code == range_code),
                        key=lambda point: point[0])
        if any(light <= 0 for light, _ in points):
            raise MeasureError(f"{name} range: every measured read needs a positive light")
        if len({light for light, _ in points}) != len(points):
            raise MeasureError(f"{name} range: two measured reads have the same light")
        past = [read.cds_v for light, read in points
                if light * exposure_s > FULL_SCALE_V * read.capacitance_f / 2.0]
        if not past or len(past) == len(points):
            raise MeasureError(f"{name} range needs points below and past full scale")

        darker, brightest = 0, -np.inf
        for light, read in points:
            figures.append((f"sun_{name}_out_v", read.cds_v))
            if read.cds_v < brightest - DARKER_MARGIN_V:
                darker += 1
            brightest = max(brightest, read.cds_v)
        figures += [("sun_v", min(past)), ("darker_points", darker)]
    return figures


BUS_DARK_MV = 5.0      # dark read against the dark read without bus current
BUS_FULL_PCT = 2.0     # full-scale read against 2Q/C
FULL_SCALE_SPREAD = 0.2


def bus_figures(reads, currents):
    """Dark and full-scale reads with another row drawing current from the bus, in each range.

    currents holds each read's bus current (A), and every current of a range has one dark read and
    one full-scale read. For each current the dark read's difference from the dark read without bus
    current is given in mV and the full-scale read's error against 2Q/C in %. A read forced past full
    scale sits more than 1 V above it and fails the 2% bound. Then, for each kind of read and range,
    the highest current up to which every current meets its bound, in nA.
    """
    if len(currents) != len(reads):
        raise MeasureError("read_bus_a and the reads differ in length")

    figures, served = [], {}
    for range_code, name in ((HIGH_RANGE, "high"), (LOW_RANGE, "low")):
        dark, full = {}, {}
        for read in reads:
            if read.range_code != range_code or read.role == FLUSH:
                continue
            if read.role != MEASURED:
                raise MeasureError(f"read {read.index}: a bus read is a flush or a measured read")
            current = float(currents[read.index])
            if not np.isfinite(current) or current < 0:
                raise MeasureError(f"read {read.index}: the bus current must be zero or positive, is {current:g} A")
            kind, label = (dark, "dark") if read.charge_c == 0 else (full, "full-scale")
            if current in kind:
                raise MeasureError(f"{name} range: two {label} reads at {current * 1e9:g} nA")
            kind[current] = read

        # sweep checks
        if set(dark) != set(full):
            raise MeasureError(f"{name} range: every bus current needs one dark and one full-scale read")
        if 0.0 not in dark or len(dark) < 2:
            raise MeasureError(f"{name} range needs reads without bus current and at one other current at least")
        if len({read.charge_c for read in full.values()}) != 1:
            raise MeasureError(f"{name} range: the full-scale reads must all have one charge")

        # The corner's MIM density moves 2Q/C on the design capacitance by about 10% from 1 V, so
        # only a charge meant for the other range is refused here.
        ideal = full[0.0].ideal_v
        if abs(ideal / FULL_SCALE_V - 1.0) > FULL_SCALE_SPREAD:
            raise MeasureError(f"{name} range: the full-scale charge gives 2Q/C = {ideal:.3g} V, "
                               f"not about {FULL_SCALE_V:g} V")

        reference = dark[0.0].cds_v
        dark_limit = full_limit = None
        dark_held = full_held = True
        for current in sorted(dark):
            difference_mv = (dark[current].cds_v - reference) * 1e3
            error_pct = (full[current].cds_v / full[current].ideal_v - 1.0) * 100.0
            figures += [(f"bus_{name}_current_na", current * 1e9), (f"bus_{name}_dark_mv", difference_mv),
                        (f"bus_{name}_full_pct", error_pct)]
            dark_held = dark_held and abs(difference_mv) <= BUS_DARK_MV
            full_held = full_held and abs(error_pct) <= BUS_FULL_PCT
            if dark_held:
                dark_limit = current
            if full_held:
                full_limit = current

        # A channel that misses 2Q/C without bus current serves none, and no figure can say so.
        if full_limit is None:
            error_pct = (full[0.0].cds_v / ideal - 1.0) * 100.0
            raise MeasureError(f"{name} range: the full-scale read is {error_pct:+.2f}% off 2Q/C "
                               "without bus current")
        served[f"bus_dark_{name}_na"] = dark_limit * 1e9
        served[f"bus_full_{name}_na"] = full_limit * 1e9

    order = ("bus_dark_high_na", "bus_dark_low_na", "bus_full_high_na", "bus_full_low_na")
    return figures + [(name, served[name]) for name in order]


def offset_figures(reads, states):
    """Every dark read's offset by range and state, the largest in magnitude as offset_mv, then the
    range ratio from one charged read in each range.

    A mismatch run takes one offset_mv a sample, so the worst read stands for all of them. states
    gives each read's off-pixel state (0 photodiodes at 0 V, 1 at 1.0 V). A charged read's gain is
    taken against the dark read of its own range and state, so its offset and the leakage cancel.
    """
    if len(states) != len(reads):
        raise MeasureError("read_state and the reads differ in length")
    if not set(states) <= {0, 1}:
        raise MeasureError(f"read_state must hold 0 or 1, holds {list(states)}")

    named, offsets, dark, charged = [], [], {}, []
    for read in _measured(reads):
        if read.charge_c > 0:
            charged.append(read)
            continue
        range_name = RANGE_NAMES[read.range_code]
        key = (read.range_code, states[read.index])
        if key in dark:
            raise MeasureError(f"read {read.index}: a second dark read in the {range_name} range "
                               f"with the off pixels in state {key[1]:g}")
        dark[key] = read
        state_name = "" if key[1] == 0 else "_dark"
        named.append((f"offset_{range_name}{state_name}_mv", read.cds_v * 1e3))
        offsets.append(read.cds_v * 1e3)
    if not offsets:
        raise MeasureError("no dark read")
    worst = max(offsets, key=abs)

    # gain of each range against its own dark read
    gains = {}
    for read in charged:
        range_name = RANGE_NAMES[read.range_code]
        if read.range_code in gains:
            raise MeasureError(f"read {read.index}: a second charged read in the {range_name} range")
        partner = dark.get((read.range_code, states[read.index]))
        if partner is None:
            raise MeasureError(f"read {read.index}: no dark read in the {range_name} range with the off "
                               f"pixels in state {states[read.index]:g} to take its gain against")
        gain = (read.cds_v - partner.cds_v) / read.charge_c
        if gain <= 0:
            raise MeasureError(f"read {read.index}: {range_name} range gain {gain:.4g} V/C has the wrong sign")
        gains[read.range_code] = gain
    for range_code, range_name in RANGE_NAMES.items():
        if range_code not in gains:
            raise MeasureError(f"the {range_name} range has no charged read, so the range ratio cannot be taken")

    ratio = gains[HIGH_RANGE] / gains[LOW_RANGE]
    return named + [
        ("offset_mv", worst),
        ("ratio_err_pct", (ratio / RANGE_RATIO - 1.0) * 100.0),
        ("gain_high_uv_per_e", gains[HIGH_RANGE] * ELECTRON_CHARGE * 1e6),
        ("gain_low_uv_per_e", gains[LOW_RANGE] * ELECTRON_CHARGE * 1e6),
    ]


def _window(cycles, clock, fall, first, last):
    start = fall - cycles["S0_END"] * clock
    return start + first * clock, start + last * clock


def settle_figures(plot, params, cycles, long_cycles):
    """Difference of two full-scale reads whose signal windows differ, and the tracking drift.

    Read 1 of each channel is the full-scale read. Read 2 of the first channel tracks to the end.
    """
    clock = params.positive("tclk_s")
    falls = params.values("s0_fall_s")
    long_falls = params.values("s0_fall_long_s")
    if falls.size < 3 or long_falls.size < 2:
        raise MeasureError("settle needs three S0 falls of the first channel and two of the second")
    for name, series, counts in (("s0_fall_s", falls, cycles), ("s0_fall_long_s", long_falls, long_cycles)):
        if np.any(np.diff(series) < (counts["LAST"] + 1) * clock * (1 - 1e-6)):
            raise MeasureError(f"{name} must be one read length apart or more")
    if long_cycles["D"] <= cycles["D"]:
        raise MeasureError("the second build's D must be longer than the first's")

    time = np.real(plot.vector("time"))
    _check_time(time)
    first = np.real(plot.vector("v(outr)") - plot.vector("v(outs)"))
    second = np.real(plot.vector("v(outrl)") - plot.vector("v(outsl)"))

    start, stop = _window(cycles, clock, falls[1], cycles["VALID_START"], cycles["LAST"])
    short_read = window_mean(time, first, start, stop)
    start, stop = _window(long_cycles, clock, long_falls[1], long_cycles["VALID_START"], long_cycles["LAST"])
    long_read = window_mean(time, second, start, stop)

    # tracking drift from two steps after SHS would have held until SHS opens for the pixel reset
    start, stop = _window(cycles, clock, falls[2], cycles["SHS_END"] + 2, cycles["RESET_START"] - 1)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points in the tracking window")
    drift = least_squares_slope(time[inside], first[inside])

    return [
        ("err_mv", (short_read - long_read) * 1e3),
        ("full_scale_v", short_read),
        ("full_scale_long_v", long_read),
        ("track_drift_mv_per_us", drift * 1e-3),
    ]

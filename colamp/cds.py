from dataclasses import dataclass

import numpy as np

from colamp import ColampError
from colamp.linearity import least_squares_slope

ELECTRON_CHARGE = 1.602176634e-19
RANGE_RATIO = 4.0
HIGH_RANGE, LOW_RANGE = 0, 1


class MeasureError(ColampError):
    pass


@dataclass
class Read:
    index: int
    start_s: float
    range_code: int  # 0 high range (C1), 1 low range (C1+C2)
    charge_c: float
    measured: bool
    capacitance_f: float
    cds_v: float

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


def load_reads(plot, params):
    """Every read of a read-type bench with its CDS output from v(outr) - v(outs)."""
    starts = params.values("read_start_s")
    ranges = params.values("read_range")
    charges = params.values("read_charge_c")
    roles = params.values("read_role")
    c1 = params.positive("c1_f")
    c2 = params.positive("c2_f")
    window_start = params.scalar("window_start_s")
    window_stop = params.scalar("window_stop_s")

    # parameter checks
    lengths = {len(starts), len(ranges), len(charges), len(roles)}
    if len(lengths) != 1:
        raise MeasureError("read_start_s, read_range, read_charge_c and read_role differ in length")
    if not set(ranges) <= {HIGH_RANGE, LOW_RANGE}:
        raise MeasureError(f"read_range must hold 0 or 1, holds {ranges.tolist()}")
    if not set(roles) <= {0, 1}:
        raise MeasureError(f"read_role must hold 0 or 1, holds {roles.tolist()}")
    if np.any(np.diff(starts) <= 0):
        raise MeasureError("read_start_s must increase from read to read")
    if window_start < 0 or window_stop <= window_start:
        raise MeasureError(f"bad window {window_start:g} s to {window_stop:g} s")
    if len(starts) > 1 and window_stop > np.min(np.diff(starts)):
        raise MeasureError("the averaging window runs into the next read")

    time = np.real(plot.vector("time"))
    _check_time(time)
    difference = np.real(plot.vector("v(outr)") - plot.vector("v(outs)"))

    reads = []
    for index, (start, range_code, charge, role) in enumerate(zip(starts, ranges, charges, roles)):
        measured = role == 1
        if measured and charge < 0:
            raise MeasureError(f"read {index}: negative charge {charge:g} C")
        capacitance = c1 if range_code == HIGH_RANGE else c1 + c2
        volts = window_mean(time, difference, start + window_start, start + window_stop)
        reads.append(Read(index, float(start), int(range_code), float(charge), measured, capacitance, volts))
    return reads


def _measured(reads):
    chosen = [read for read in reads if read.measured]
    if not chosen:
        raise MeasureError("no measured read (read_role has no 1)")
    return chosen


# FIGURES

def read_figures(reads):
    figures = []
    for read in _measured(reads):
        if read.charge_c <= 0:
            raise MeasureError(f"read {read.index}: charge must be positive, is {read.charge_c:g} C")
        if read.cds_v <= 0:
            raise MeasureError(f"read {read.index}: CDS output {read.cds_v:.4g} V has the wrong sign "
                               "(reset and signal samples swapped?)")
        figures.append(("gain_err_pct", (read.cds_v / read.ideal_v - 1.0) * 100.0))
        figures.append(("cds_out_v", read.cds_v))
    return figures


def range_gain(reads, range_code):
    """Slope of CDS output against charge over one range's measured reads (V/C)."""
    chosen = [read for read in _measured(reads) if read.range_code == range_code]
    charges = np.array([read.charge_c for read in chosen])
    volts = np.array([read.cds_v for read in chosen])
    name = "high" if range_code == HIGH_RANGE else "low"
    if len(set(charges.tolist())) < 2:
        raise MeasureError(f"{name} range needs measured reads at two charges at least")
    gain = least_squares_slope(charges, volts)
    if gain <= 0:
        raise MeasureError(f"{name} range gain {gain:.4g} V/C has the wrong sign")
    return gain


def ratio_figures(reads):
    gain_high = range_gain(reads, HIGH_RANGE)
    gain_low = range_gain(reads, LOW_RANGE)
    ratio = gain_high / gain_low
    return [
        ("ratio_err_pct", (ratio / RANGE_RATIO - 1.0) * 100.0),
        ("gain_high_uv_per_e", gain_high * ELECTRON_CHARGE * 1e6),
        ("gain_low_uv_per_e", gain_low * ELECTRON_CHARGE * 1e6),
    ]


def offset_figures(reads):
    """Each dark read's offset, then the largest in magnitude as the one figure a mismatch run needs."""
    offsets = []
    for read in _measured(reads):
        if read.charge_c != 0:
            raise MeasureError(f"read {read.index}: an offset read must have no charge, "
                               f"has {read.charge_c:g} C")
        offsets.append((read.range_code, read.cds_v * 1e3))
    if not offsets:
        raise MeasureError("no measured dark read")

    figures = []
    for range_code, value in offsets:
        name = "offset_high_mv" if range_code == HIGH_RANGE else "offset_low_mv"
        figures.append((name, value))
    worst = max(offsets, key=lambda item: abs(item[1]))[1]
    figures.append(("offset_mv", worst))
    return figures


def settle_figures(plot, params):
    settle_time = params.scalar("settle_sample_s")
    final_time = params.scalar("final_sample_s")
    if not final_time > settle_time:
        raise MeasureError("final_sample_s must come after settle_sample_s")

    time = np.real(plot.vector("time"))
    _check_time(time)
    outs = np.real(plot.vector("v(outs)"))
    for sample in (settle_time, final_time):
        if not time[0] <= sample <= time[-1]:
            raise MeasureError(f"sample time {sample:g} s lies outside the data "
                               f"({time[0]:g} s to {time[-1]:g} s)")
    error = np.interp(settle_time, time, outs) - np.interp(final_time, time, outs)
    return [("err_mv", float(error) * 1e3)]

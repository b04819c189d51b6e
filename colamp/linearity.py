import numpy as np

from colamp import ColampError


class FitError(ColampError):
    pass


def least_squares_slope(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    spread = x - x.mean()
    denominator = np.sum(spread * spread)
    if x.size < 2 or denominator == 0:
        raise FitError("a slope needs two distinct x values")
    return float(np.sum(spread * (y - y.mean())) / denominator)


def endpoint_deviation(x, y):
    """Deviation of every point from the line through the lowest-x and highest-x points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    low = int(np.argmin(x))
    high = int(np.argmax(x))
    if x[high] == x[low]:
        raise FitError("an end-point fit needs two distinct x values")
    slope = (y[high] - y[low]) / (x[high] - x[low])
    return y - (y[low] + slope * (x - x[low])), slope


def inl_figures(reads, full_scale_v):
    measured = [read for read in reads if read.measured]
    if any(read.range_code != 1 for read in measured):
        raise FitError("every measured INL read must be in the low range")
    if len(measured) < 3:
        raise FitError(f"INL needs three measured reads at least, has {len(measured)}")
    charges = [read.charge_c for read in measured]
    if len(set(charges)) != len(charges):
        raise FitError("INL reads must have distinct charges")
    if full_scale_v <= 0:
        raise FitError("full_scale_v must be positive")

    deviation, slope = endpoint_deviation(charges, [read.cds_v for read in measured])
    if slope <= 0:
        raise FitError(f"end-point slope {slope:.4g} V/C has the wrong sign")
    return [
        ("inl_pct", float(np.max(np.abs(deviation))) / full_scale_v * 100.0),
        ("inl_points", len(measured)),
    ]

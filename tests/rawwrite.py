import sys
from pathlib import Path

import numpy as np

# tests import colamp from the repository root without an install step
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from colamp.timing import read_cycles  # noqa: E402

KINDS = {"time": "time", "frequency": "frequency", "onoise_spectrum": "voltage-density"}


def raw_text_header(plotname, names, points, is_complex, data_keyword):
    lines = [
        "Title: synthetic bench",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{KINDS.get(name, 'voltage')}" for index, name in enumerate(names)]
    lines.append(f"{data_keyword}:")
    return ("\n".join(lines) + "\n").encode("ascii")


def plot_bytes(plotname, vectors, ascii=False):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name]) for name in names])
    is_complex = np.iscomplexobj(table)
    points = table.shape[0]
    header = raw_text_header(plotname, names, points, is_complex, "Values" if ascii else "Binary")
    if not ascii:
        if is_complex:
            pairs = np.stack([table.real, table.imag], axis=-1)
            return header + pairs.astype("<f8").tobytes()
        return header + table.astype("<f8").tobytes()

    def text(value):
        if is_complex:
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{value:.15e}"

    lines = []
    for point in range(points):
        lines.append(f" {point}\t{text(table[point, 0])}")
        lines += [f"\t{text(value)}" for value in table[point, 1:]]
        lines.append("")
    return header + ("\n".join(lines) + "\n").encode("ascii")


def write_raw(path, plots, ascii=False):
    """plots: list of (plotname, {name: array}); every vector of a plot has one length."""
    blob = b"".join(plot_bytes(plotname, vectors, ascii) for plotname, vectors in plots)
    Path(path).write_bytes(blob)
    return path


RANGE_NAMES = {0: "high", 1: "low"}
ROLE_NAMES = {0: "flush", 1: "measured", 2: "overexposed"}


def write_schedule(path, plan):
    """A schedule file from read_* lists, as a bench keeps beside its deck."""
    columns = {"range": plan.pop("read_range"), "track": plan.pop("read_track", None),
               "role": plan.pop("read_role")}
    count = len(columns["range"])
    if columns["track"] is None:
        columns["track"] = [0] * count
    for name in list(plan):
        columns[name[len("read_"):]] = plan.pop(name)

    def word(name, value):
        if name == "range":
            return RANGE_NAMES.get(value, repr(value))
        if name == "role":
            return ROLE_NAMES.get(value, repr(value))
        if name == "track":
            return str(value)
        return repr(float(value))

    lines = ["  ".join(columns)]
    lines += ["  ".join(word(name, values[index]) for name, values in columns.items()) for index in range(count)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def write_params(path, values):
    """A bench's parameter file. The read_* lists go to a schedule beside it, BENCH.schedule."""
    values = dict(values)
    plan = {name: values.pop(name) for name in list(values) if name.startswith("read_")}
    if plan:
        write_schedule(Path(path).with_suffix(".schedule"), plan)
    lines = []
    for name, value in values.items():
        if np.ndim(value) == 0:
            lines.append(f"{name} = {value!r}")
        else:
            lines.append(f"{name} = " + " ".join(repr(float(item)) for item in value))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# READ WAVEFORMS

C1 = 25e-15
C2 = 75e-15
TCLK = 250e-9
FIRST_START = 3 * TCLK


def _channel(cycles, levels, slopes=None):
    """Corners (time, outr, outr - outs) of back-to-back reads and the S0 fall of each.

    outr - outs holds levels[i] exactly from VALID_START to LAST. It overshoots before the
    window and jumps to another level after it, and outr sits higher before ZERO1_END, so a
    window in the wrong place changes the result. A read with a slope tracks from SHS_END + 2
    to LAST instead, starting at its level.
    """
    slopes = slopes or [None] * len(levels)
    period = (cycles["LAST"] + 1) * TCLK
    corners, falls = [], []
    for index, (level, slope) in enumerate(zip(levels, slopes)):
        start = FIRST_START + index * period
        falls.append(start + cycles["S0_END"] * TCLK)
        overshoot = 1.3 * level + 0.05
        late = -3.0 * level - 0.3
        shape = [(0, 2.5, 0.0), (cycles["ZERO1_END"], 2.5, 0.0), (cycles["ZERO1_END"] + 0.2, 2.2, 0.0),
                 (cycles["S1_START"], 2.2, 0.0), (cycles["SHS_END"], 2.2, overshoot)]
        if slope is None:
            shape += [(cycles["VALID_START"] - 0.2, 2.2, overshoot), (cycles["VALID_START"], 2.2, level),
                      (cycles["LAST"], 2.2, level)]
        else:
            track = cycles["SHS_END"] + 2
            shape += [(track - 0.2, 2.2, overshoot), (track, 2.2, level),
                      (cycles["LAST"], 2.2, level + slope * (cycles["LAST"] - track) * TCLK)]
        shape += [(cycles["LAST"] + 0.2, 2.2, late), (cycles["LAST"] + 0.8, 2.2, late)]
        corners += [(start + cycle * TCLK, reset, difference) for cycle, reset, difference in shape]
    corners.append((FIRST_START + len(levels) * period, 2.5, 0.0))
    corners.insert(0, (0.0, 2.5, 0.0))
    return np.array(corners).T, falls


def _grid(stop, corner_times, seed):
    # uneven, as a simulator's, with a point on every corner as at a breakpoint
    steps = np.random.default_rng(seed).uniform(20e-9, 180e-9, size=int(stop / 50e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps), corner_times))
    return np.unique(time[time <= stop])


def _outputs(time, corners, swap):
    outr = np.interp(time, corners[0], corners[1])
    outs = outr - np.interp(time, corners[0], corners[2])
    return (outs, outr) if swap else (outr, outs)


PHASE_NAMES = ("s0", "s01", "s1", "shr", "shs", "mc", "park")
PHASE_EDGE = 0.2e-9


def _phase_corners(edges, shift):
    """Corners of a 1.2 V phase that starts low and toggles at each edge time plus shift."""
    corners = [(0.0, 0.0)]
    level = 0.0
    for edge in edges:
        corners += [(edge + shift, level), (edge + shift + PHASE_EDGE, 1.2 - level)]
        level = 1.2 - level
    return np.array(corners).T


def phase_vectors(time, edges, shift):
    """Live phases (v(xseq.NAME_q)) shifted against the recorded ones (v(rec_NAME)).

    edges maps a phase to its toggle times; a dict value for shift moves single phases."""
    vectors = {}
    for name in PHASE_NAMES:
        moved = shift.get(name, 0.0) if isinstance(shift, dict) else shift
        live = _phase_corners(edges.get(name, []), moved)
        recorded = _phase_corners(edges.get(name, []), 0.0)
        vectors[f"v(xseq.{name}_q)"] = np.interp(time, live[0], live[1])
        vectors[f"v(rec_{name})"] = np.interp(time, recorded[0], recorded[1])
    return vectors


def read_bench(charges, ranges, roles, volts, swap=False, cycles=None, seed=1, edges=None, shift=0.0):
    """Transient plot and parameters of consecutive reads whose CDS outputs are volts.

    With edges, the plot also holds live and recorded phases whose edges differ by shift."""
    cycles = cycles or read_cycles()
    corners, falls = _channel(cycles, volts)
    phase_times = []
    for times in (edges or {}).values():
        for edge in times:
            for moved in [0.0] + (list(shift.values()) if isinstance(shift, dict) else [shift]):
                phase_times += [edge + moved, edge + moved + PHASE_EDGE]
    time = _grid(corners[0][-1], np.concatenate((corners[0], phase_times)), seed)
    outr, outs = _outputs(time, corners, swap)
    params = {
        "s0_fall_s": falls,
        "tclk_s": TCLK,
        "read_range": ranges,
        "read_charge_c": charges,
        "read_role": roles,
        "c1_f": C1,
        "c2_f": C2,
    }
    vectors = {"time": time, "v(outr)": outr, "v(outs)": outs}
    if edges is not None:
        vectors.update(phase_vectors(time, edges, shift))
    return vectors, params


def settle_bench(full_scale, long_full_scale, slope, long_cycles, cycles=None, swap=False, seed=2):
    """Two channels as the settle bench runs them, the second built with long_cycles.

    Read 1 of each channel holds its full-scale level, and read 2 of the first tracks with slope (V/s).
    """
    cycles = cycles or read_cycles()
    corners, falls = _channel(cycles, [0.0, full_scale, full_scale], [None, None, slope])
    long_corners, long_falls = _channel(long_cycles, [0.0, long_full_scale])
    stop = max(corners[0][-1], long_corners[0][-1])
    time = _grid(stop, np.concatenate((corners[0], long_corners[0])), seed)
    outr, outs = _outputs(time, corners, swap)
    outrl, outsl = _outputs(time, long_corners, swap)
    vectors = {"time": time, "v(outr)": outr, "v(outs)": outs, "v(outrl)": outrl, "v(outsl)": outsl}
    params = {"s0_fall_s": falls, "s0_fall_long_s": long_falls, "tclk_s": TCLK, "long_d": long_cycles["D"]}
    return vectors, params


def ideal_volts(charge, range_code, c1=C1, c2=C2):
    return 2.0 * charge / (c1 if range_code == 0 else c1 + c2)

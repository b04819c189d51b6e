import sys
from pathlib import Path

import numpy as np

# tests import colamp from the repository root without an install step
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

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


def write_params(path, values):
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
WINDOW = (20e-6, 23.5e-6)
READ_LENGTH = 24e-6


def read_bench(charges, ranges, roles, volts, swap=False, seed=1):
    """Transient plot and parameters of consecutive reads with the given CDS outputs.

    In every read outs ramps down by volts[i] from 7.5 us to 10.5 us and holds it through the
    averaging window. It moves to another level after the window, and outr sits higher before
    5.75 us, so a window in the wrong place changes the result.
    """
    generator = np.random.default_rng(seed)
    count = len(charges)
    stop = count * READ_LENGTH

    # uneven grid, as a simulator's
    steps = generator.uniform(20e-9, 180e-9, size=int(stop / 50e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    time = np.append(time, stop)

    outr = np.full_like(time, 2.2)
    outs = np.full_like(time, 2.2)
    for index, level in enumerate(volts):
        start = index * READ_LENGTH
        offset = time - start
        in_read = (offset >= 0) & (offset < READ_LENGTH)
        ramp = np.clip((offset - 7.5e-6) / 3e-6, 0.0, 1.0)
        outs = np.where(in_read, 2.2 - level * ramp, outs)

        # after the window, a different level (tracking released)
        late = in_read & (offset > WINDOW[1] + 0.2e-6)
        outs = np.where(late, 2.2 - 3.0 * level - 0.3, outs)
        outr = np.where(in_read & (offset < 5.75e-6), 2.5, outr)
    if swap:
        outr, outs = outs, outr

    params = {
        "read_start_s": [index * READ_LENGTH for index in range(count)],
        "read_range": ranges,
        "read_charge_c": charges,
        "read_role": roles,
        "c1_f": C1,
        "c2_f": C2,
        "window_start_s": WINDOW[0],
        "window_stop_s": WINDOW[1],
    }
    return {"time": time, "v(outr)": outr, "v(outs)": outs}, params


def ideal_volts(charge, range_code, c1=C1, c2=C2):
    return 2.0 * charge / (c1 if range_code == 0 else c1 + c2)

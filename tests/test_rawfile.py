import math

import numpy as np
import pytest

from rawwrite import plot_bytes, write_raw
from colamp.rawfile import RawFileError, find_plot, read_raw

REAL_FILES = ["rc_binary.raw", "rc_ascii.raw"]
BOLTZMANN = 1.380649e-23


# REAL NGSPICE FILES

@pytest.mark.parametrize("name", REAL_FILES)
def test_real_file_plots(rc_raw, name):
    plots = read_raw(rc_raw / name)
    assert [plot.plotname for plot in plots] == [
        "Transient Analysis", "Noise Spectral Density Curves", "AC Analysis"]
    assert plots[0].names == ["time", "v(a)", "v(b)"]
    assert plots[1].names == ["frequency", "onoise_spectrum"]
    assert [plot.is_complex for plot in plots] == [False, False, True]

    # RC of 1 us charged for 5 us
    transient = plots[0]
    assert transient.vector("time")[-1] == pytest.approx(6e-6)
    assert transient.vector("v(b)")[-1] == pytest.approx(1 - math.exp(-5), abs=2e-4)

    # thermal noise of 1 kOhm at 27 C, far below the corner
    density = plots[1].vector("onoise_spectrum")
    assert density[0] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 * 1e3), rel=1e-3)

    # one-pole response at 1 kHz
    ac = plots[2]
    corner = 1 / (2 * math.pi * 1e-6)
    assert ac.vector("frequency")[0].real == pytest.approx(1e3)
    assert abs(ac.vector("v(b)")[0]) == pytest.approx(1 / math.sqrt(1 + (1e3 / corner) ** 2), rel=1e-9)
    assert ac.vector("v(b)")[0].imag < 0


def test_binary_and_ascii_agree(rc_raw):
    binary = read_raw(rc_raw / "rc_binary.raw")
    ascii = read_raw(rc_raw / "rc_ascii.raw")
    for left, right in zip(binary, ascii):
        assert left.names == right.names
        for name in left.names:
            np.testing.assert_allclose(left.vector(name), right.vector(name), rtol=1e-13, atol=1e-300)


def test_node_name_aliases(rc_raw):
    transient = read_raw(rc_raw / "rc_binary.raw")[0]
    assert transient.vector("b") is transient.vector("v(b)")
    assert transient.vector("V(B)") is transient.vector("v(b)")
    with pytest.raises(RawFileError, match="no vector"):
        transient.vector("v(c)")


# SYNTHETIC ROUND TRIP

@pytest.mark.parametrize("ascii", [False, True])
def test_round_trip(tmp_path, ascii):
    time = np.linspace(0, 1e-6, 7)
    frequency = np.geomspace(1, 1e6, 5)
    plots = [
        ("Transient Analysis", {"time": time, "v(outr)": np.sin(time * 1e6), "v(outs)": -time}),
        ("AC Analysis", {"frequency": frequency + 0j, "v(out)": 1 / (1 + 1j * frequency / 1e3)}),
    ]
    path = write_raw(tmp_path / "x.raw", plots, ascii=ascii)
    read = read_raw(path)
    assert len(read) == 2
    np.testing.assert_allclose(read[0].vector("v(outr)"), np.sin(time * 1e6), rtol=1e-14)
    np.testing.assert_allclose(read[1].vector("v(out)"), 1 / (1 + 1j * frequency / 1e3), rtol=1e-14)
    assert find_plot(read, ["frequency"]) is read[1]


def test_appended_plots_are_ambiguous(tmp_path):
    vectors = {"time": np.arange(3.0), "v(outs)": np.ones(3)}
    path = write_raw(tmp_path / "x.raw", [("Transient Analysis", vectors)] * 2)
    with pytest.raises(RawFileError, match="ambiguous"):
        find_plot(read_raw(path), ["time", "v(outs)"])


# TRUNCATED FILES

def plot_boundaries(blob):
    starts = []
    position = blob.find(b"Title:", 1)
    while position > 0:
        starts.append(position)
        position = blob.find(b"Title:", position + 1)
    return starts


@pytest.mark.parametrize("name", REAL_FILES)
def test_every_cut_fails_or_drops_whole_plots(rc_raw, tmp_path, name):
    blob = (rc_raw / name).read_bytes()
    full = len(read_raw(rc_raw / name))
    boundaries = plot_boundaries(blob)
    cuts = sorted(set(range(1, len(blob), 37)) | {len(blob) - 1, len(blob) - 2, len(blob) - 3}
                  | {blob.find(b"Binary:") + 8, blob.find(b"Values:") + 8, 40, 150})
    path = tmp_path / name
    for cut in cuts:
        path.write_bytes(blob[:cut])
        try:
            plots = read_raw(path)
        except RawFileError:
            continue

        # A cut in the blank lines after a plot leaves a shorter, whole file.
        following = [start for start in boundaries if start >= cut] + [len(blob)]
        assert blob[cut:following[0]].strip() == b"", f"cut at {cut} read without error"
        assert len(plots) == full - len(following) + 1


@pytest.mark.parametrize("ascii", [False, True])
@pytest.mark.parametrize("where", ["header", "variables", "data", "last value"])
def test_truncated_synthetic(tmp_path, ascii, where):
    vectors = {"time": np.linspace(0, 1, 50), "v(outs)": np.linspace(2, 1, 50)}
    blob = plot_bytes("Transient Analysis", vectors, ascii=ascii)
    cut = {
        "header": blob.find(b"No. Points"),
        "variables": blob.find(b"v(outs)"),
        "data": len(blob) - 300,
        "last value": len(blob) - (2 if ascii else 1),
    }[where]
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:cut])
    with pytest.raises(RawFileError):
        read_raw(path)


# GARBLED FILES

def garble(blob, old, new):
    assert old in blob
    return blob.replace(old, new, 1)


GARBLES = {
    "points not a number": (b"No. Points: 50", b"No. Points: 5O"),
    "too many points": (b"No. Points: 50", b"No. Points: 51"),
    "variable count": (b"No. Variables: 2", b"No. Variables: 3"),
    "fewer variables": (b"No. Variables: 2", b"No. Variables: 1"),
    "no date": (b"Date:", b"Data:"),
    "flags": (b"Flags: real", b"Flags: realx"),
    "not a raw file": (b"Title:", b"Tytle:"),
    "header line": (b"Plotname:", b"Plotname "),
    "variable index": (b"\t1\tv(outs)", b"\t2\tv(outs)"),
}


@pytest.mark.parametrize("ascii", [False, True])
@pytest.mark.parametrize("case", sorted(GARBLES))
def test_garbled_header(tmp_path, ascii, case):
    vectors = {"time": np.linspace(0, 1, 50), "v(outs)": np.linspace(2, 1, 50)}
    blob = garble(plot_bytes("Transient Analysis", vectors, ascii=ascii), *GARBLES[case])
    path = tmp_path / "bad.raw"
    path.write_bytes(blob)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_ascii_values(tmp_path):
    vectors = {"time": np.linspace(0, 1, 5), "v(outs)": np.linspace(2, 1, 5)}
    blob = plot_bytes("Transient Analysis", vectors, ascii=True)
    for old, new in [(b"1.750000000000000e+00", b"1.75000000000000xe+00"),
                     (b"\n 3\t", b"\n 7\t"),
                     (b"Values:\n", b"Values:\n 9 9 9\n")]:
        path = tmp_path / "bad.raw"
        path.write_bytes(garble(blob, old, new))
        with pytest.raises(RawFileError):
            read_raw(path)


@pytest.mark.parametrize("ascii", [False, True])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_values_fail(tmp_path, ascii, value):
    outs = np.linspace(2, 1, 5)
    outs[3] = value
    path = write_raw(tmp_path / "nan.raw", [("Transient Analysis", {"time": np.arange(5.0), "v(outs)": outs})],
                     ascii=ascii)
    with pytest.raises(RawFileError, match="NaN or inf"):
        read_raw(path)


def test_trailing_junk_fails(tmp_path):
    blob = plot_bytes("Transient Analysis", {"time": np.arange(5.0), "v(outs)": np.ones(5)})
    path = tmp_path / "junk.raw"
    path.write_bytes(blob + b"\x00\x01\x02")
    with pytest.raises(RawFileError, match="unexpected data"):
        read_raw(path)


def test_zero_points_fail(tmp_path):
    blob = plot_bytes("Transient Analysis", {"time": np.arange(1.0), "v(outs)": np.ones(1)})
    path = tmp_path / "empty.raw"
    path.write_bytes(garble(blob, b"No. Points: 1", b"No. Points: 0")[:-16])
    with pytest.raises(RawFileError, match="no points"):
        read_raw(path)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")

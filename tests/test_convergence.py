import os
import time

import pytest

from test_post import OFFSET, offset_volts, read_case, settle_case
from colamp.convergence import collect, main, run_span_s, tables
from colamp.post import figures_for
from colamp.timing import read_cycles

CYCLES = read_cycles()
SWEEP = {"step": ["grid_step_10n", "grid_step_5n"], "shift": ["grid_shift_5n"]}


def sweep(tmp_path, offsets_mv=None, corners=("tt", "slow_cold"), sweep=SWEEP):
    """signoff sim output folders of the grid sweeps, with offset and settle runs from known waveforms."""
    offsets_mv = offsets_mv or {}
    outs = []
    for out, suffixes in sweep.items():
        outs.append(tmp_path / out)
        for corner in corners:
            for suffix in suffixes:
                folder = tmp_path / out / "spec" / "offset" / f"{corner}_{suffix}"
                folder.mkdir(parents=True)
                read_case(folder, "offset", volts=offset_volts(offsets_mv.get(suffix, [1.0, -1.0, 0.5, -0.5])),
                          **OFFSET)
                folder = tmp_path / out / "spec" / "settle" / f"{corner}_{suffix}"
                folder.mkdir(parents=True)
                settle_case(folder, CYCLES["D"] + 4)
    return outs


def test_known_spread(tmp_path):
    offsets = {"grid_step_10n": [1.0, -1.0, 0.5, -0.5], "grid_step_5n": [1.05, -1.0, 0.5, -0.5],
               "grid_shift_5n": [0.88, -1.0, 0.5, -0.62]}
    labels, corners, runs = collect(sweep(tmp_path, offsets))
    assert labels == [("grid_shift", "5n"), ("grid_step", "10n"), ("grid_step", "5n")]
    assert corners == ["slow_cold", "tt"]

    rows = {line.split(" | ")[1]: line for line in tables(labels, corners, runs).splitlines()
            if line.startswith("| tt | ")}
    assert rows["offset.offset_high_mv"].endswith("| +0.880 | +1.000 | +1.050 | 0.170 | no |")
    assert rows["offset.offset_high_dark_mv"].endswith("| 0.000 | yes |")
    assert rows["offset.offset_low_mv"].endswith("| -0.620 | -0.500 | -0.500 | 0.120 | no |")
    assert rows["settle.err_mv"].endswith("| +15.000 | +15.000 | +15.000 | 0.000 | yes |")
    assert rows["offset.ratio_err_pct"].endswith("| 0.000 |  |")


def test_figures_come_from_the_bench_measures(tmp_path):
    labels, corners, runs = collect(sweep(tmp_path, corners=("fast",)))
    folder = tmp_path / "step" / "spec" / "offset" / "fast_grid_step_5n"
    figures = dict(figures_for("offset", folder))
    assert runs[("offset", "fast", ("grid_step", "5n"))][0]["ratio_err_pct"] == figures["ratio_err_pct"]
    assert figures["ratio_err_pct"] == pytest.approx(1.5, abs=1e-6)


def test_run_time_is_the_span_of_file_times(tmp_path):
    for index, name in enumerate(["run.sp", "run.log", "offset.raw"]):
        path = tmp_path / name
        path.write_text(name)
        stamp = time.time() - 100 + [0, 37.5, 12][index]
        os.utime(path, (stamp, stamp))
    assert run_span_s(tmp_path) == pytest.approx(37.5, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing run", "missing raw", "foreign folder", "one run"])
def test_incomplete_sweep_fails(tmp_path, capsys, damage):
    if damage == "one run":
        outs = sweep(tmp_path, sweep={"step": ["grid_step_10n"]})
    else:
        outs = sweep(tmp_path)
    if damage == "missing run":
        for path in (tmp_path / "shift" / "spec" / "settle" / "tt_grid_shift_5n").iterdir():
            path.unlink()
        (tmp_path / "shift" / "spec" / "settle" / "tt_grid_shift_5n").rmdir()
    elif damage == "missing raw":
        (tmp_path / "step" / "spec" / "offset" / "slow_cold_grid_step_5n" / "offset.raw").unlink()
    elif damage == "foreign folder":
        (tmp_path / "step" / "spec" / "settle" / "tt").mkdir()
    assert main([str(out) for out in outs]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("colamp.convergence: ")

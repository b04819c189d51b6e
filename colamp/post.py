import argparse
import math
import os
import sys
from pathlib import Path

from colamp import ColampError
from colamp.cds import (bus_figures, exposure_s, lag_figures, load_reads, offset_figures, read_figures,
                        settle_figures, sun_figures)
from colamp.linearity import inl_figures
from colamp.noise import input_capacitance, noise_figures
from colamp.params import read_params
from colamp.schedule import bench_params
from colamp.rawfile import find_plot, read_raw
from colamp.netlist import integration_caps, summing_caps
from colamp.phases import edge_difference
from colamp.timing import read_cycles

TRANSIENT = ("time", "v(outr)", "v(outs)")


def _reads(measure):
    def run(plots, params, raw_path):
        plot = find_plot(plots, TRANSIENT, raw_path)
        return measure(load_reads(plot, params, read_cycles()))
    return run


def _inl(plots, params, raw_path):
    plot = find_plot(plots, TRANSIENT, raw_path)
    return inl_figures(load_reads(plot, params, read_cycles()), params.positive("full_scale_v"))


def _settle(plots, params, raw_path):
    plot = find_plot(plots, ("time", "v(outr)", "v(outs)", "v(outrl)", "v(outsl)"), raw_path)
    long_cycles = read_cycles(overrides={"D": int(params.positive("long_d"))})
    return settle_figures(plot, params, read_cycles(), long_cycles)


def _noise(plots, params, raw_path):
    # Every capacitance of the sampled terms comes from the simulated netlist at the corner's MIM
    # density, apart from OTA2's gate, which the deck measures.
    cells = Path(raw_path).parent / "cells.spice"
    area, edge = params.positive("mim_area_f_per_um2"), params.scalar("mim_edge_f_per_um")
    c1, _ = integration_caps(cells, area, edge)
    feedback, summing = summing_caps(cells, area, edge)
    summing += input_capacitance(params)
    caps = {"c_in_f": [(params.positive("noise_gain_low") - 1.0) * c1], "feedback_cap_f": [feedback],
            "summing_cap_f": [summing]}
    plot = find_plot(plots, ("frequency", "onoise_spectrum"), raw_path)
    return noise_figures(plot, params.with_plan(caps, cells)) + [("c4_netlist_ff", feedback * 1e15),
                                                                 ("summing_cap_ff", summing * 1e15)]


def _offset(plots, params, raw_path):
    plot = find_plot(plots, TRANSIENT, raw_path)
    reads = load_reads(plot, params, read_cycles())
    return offset_figures(reads, params.values("read_state").tolist())


def _read(plots, params, raw_path):
    plot = find_plot(plots, TRANSIENT, raw_path)
    reads = load_reads(plot, params, read_cycles())
    caps = integration_caps(Path(raw_path).parent / "cells.spice", params.positive("mim_area_f_per_um2"),
                            params.scalar("mim_edge_f_per_um"))
    edge_s, edges = edge_difference(plot, params.positive("tclk_s"))
    return read_figures(reads, caps) + [("c1_netlist_ff", caps[0] * 1e15), ("c2_netlist_ff", caps[1] * 1e15),
                                        ("edge_diff_ns", edge_s * 1e9), ("edges_compared", edges)]


def _sun(plots, params, raw_path):
    plot = find_plot(plots, TRANSIENT, raw_path)
    cycles = read_cycles()
    reads = load_reads(plot, params, cycles)
    return sun_figures(reads, params.values("read_light_a").tolist(), exposure_s(cycles, params.positive("tclk_s")))


def _bus(plots, params, raw_path):
    plot = find_plot(plots, TRANSIENT, raw_path)
    reads = load_reads(plot, params, read_cycles())
    return bus_figures(reads, params.values("read_bus_a").tolist())


MEASURES = {
    "read": _read,
    "lag": _reads(lag_figures),
    "sun": _sun,
    "bus": _bus,
    "offset": _offset,
    "inl": _inl,
    "settle": _settle,
    "noise": _noise,
}


# Benches whose reads come from a schedule beside the deck
SCHEDULED = ("read", "lag", "sun", "bus", "offset", "inl")


def figures_for(bench, folder, schedule=None):
    params_path = Path(folder) / f"{bench}.params"
    raw_path = Path(folder) / f"{bench}.raw"
    params = bench_params(folder, bench, schedule) if bench in SCHEDULED else read_params(params_path)
    plots = read_raw(raw_path)
    figures = MEASURES[bench](plots, params, raw_path)
    for name, value in figures:
        if not math.isfinite(value):
            raise ColampError(f"{name} is not finite")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m colamp.post")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", help="run folder, in place of $SIGNOFF_DIR")
    parser.add_argument("--schedule", help="the bench's reads, in place of benches/BENCH.schedule")
    options = parser.parse_args(argv)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"colamp.post {options.bench}: neither --dir nor SIGNOFF_DIR is set", file=sys.stderr)
        return 1

    # Every figure is computed before any is printed, so a failure prints none.
    try:
        figures = figures_for(options.bench, folder, options.schedule)
    except ColampError as error:
        print(f"colamp.post {options.bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"colamp.post {options.bench}: internal error {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

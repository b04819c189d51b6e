import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from colamp import ColampError, write_through
from colamp.schedule import read_schedule
from colamp.timing import SEQUENCER, read_cycles, spice_params

ROOT = Path(__file__).resolve().parent.parent
RECORDER = ROOT / "benches" / "colamp_seq_record_tb.sv"
PHASES = ("s0", "s01", "s1", "shr", "shs", "mc", "park")
INPUTS = ("range", "track")

# LIVE PATH DELAYS, NS
# The co-simulated sequencer sees a clock edge where the bench clock (pulse with 1 ns edges, first
# rise at tclk/2) crosses half of vddd, after the input bridge's default 1 ns and the start-up OR's
# 1 ps, and its outputs move 0.3 ns later through a 0.2 ns output bridge (benches/seqdrv.spice).
# The recording repeats that path, so that the replayed phases land on the live edges. The input
# bridge sees the clock only at ngspice's time points, which follow the clock's corner at 0.1, 0.3
# and 0.7 ns, so the crossing at 0.5 ns is taken at 0.7 ns.
CLOCK_CROSSING_NS = 0.7
INPUT_BRIDGE_NS = 1.0
WAKE_GATE_NS = 0.001
CLOCK_TO_OUTPUT_NS = 0.3
OUTPUT_EDGE_NS = 0.2
EDGE_DELAY_NS = CLOCK_CROSSING_NS + INPUT_BRIDGE_NS + WAKE_GATE_NS + CLOCK_TO_OUTPUT_NS
INPUT_EDGE_NS = 10.0  # range and track of the live sequencer, which latches them only at a read's start


class PhaseError(ColampError):
    pass


# RECORDING

def record(schedule, rtl=SEQUENCER, added=None, work=None):
    """Run colamp_seq in Icarus over the schedule's reads.

    Returns the initial level and the list of (clock edge, level) changes of every phase and input.
    Rising edge k of the recording stands for the live clock's edge at (k + 1/2) tclk, and edge 1
    starts read 0. An input change logged against edge k is made at the falling edge after it.
    """
    cycles = read_cycles(rtl)
    if added:
        unknown = sorted(set(added) - set(cycles))
        if unknown:
            raise PhaseError(f"a build names {', '.join(unknown)}, which {Path(rtl).name} does not declare")
        cycles = read_cycles(rtl, {name: cycles[name] + extra for name, extra in added.items()})
    with tempfile.TemporaryDirectory(dir=work) as folder:
        folder = Path(folder)
        image, stimulus, log = folder / "record.vvp", folder / "schedule.txt", folder / "record.log"
        stimulus.write_text("".join(f"{read['range']} {read['track']}\n" for read in schedule.reads))
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", f"-Pcolamp_seq_record_tb.D={cycles['D']}",
                                   "-o", str(image), str(RECORDER), str(rtl)], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise PhaseError(f"iverilog failed on {rtl}:\n{compiled.stdout}{compiled.stderr}")
        ran = subprocess.run(["vvp", "-n", str(image), f"+schedule={stimulus}", f"+log={log}"],
                             capture_output=True, text=True, timeout=120)
        if ran.returncode != 0 or re.search(r"(?m)^error:", ran.stdout) or not log.exists():
            raise PhaseError(f"the recording of {schedule.path} failed:\n{ran.stdout}{ran.stderr}")
        text = log.read_text()
    return parse_log(text, len(schedule.reads)), cycles


def parse_log(text, reads):
    changes = {name: [] for name in PHASES + INPUTS}
    finished = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) == 2 and words[0] == "reads" and words[1].isdigit():
            finished = int(words[1])
            continue
        if (len(words) != 4 or words[0] not in ("edge", "input") or words[2] not in changes
                or not re.fullmatch(r"-?\d+", words[1])):
            raise PhaseError(f"recording line {number}: cannot read '{line}'")
        if words[3] not in ("0", "1"):
            raise PhaseError(f"recording line {number}: {words[2]} is {words[3]}, not 0 or 1")
        changes[words[2]].append((int(words[1]), int(words[3])))
    if finished != reads:
        raise PhaseError(f"the recording ran {finished} reads, the schedule has {reads}")

    levels = {}
    for name, events in changes.items():
        if not events:
            raise PhaseError(f"the recording has no level for {name}")
        if any(later[0] < earlier[0] for earlier, later in zip(events, events[1:])):
            raise PhaseError(f"the recording of {name} goes back in time")
        # The first entry of a phase is its reset level, logged at time 0.
        initial = events[0][1]
        moves = [(edge, level) for edge, level in events[1:]]
        levels[name] = (initial, moves)
    return levels


# LIVE AGAINST RECORDED

def crossings(time, wave, level, after):
    """Times at which wave crosses level in either direction after a time, interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[time[index] > after]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_difference(plot, clock_s):
    """Largest time between a live phase edge and the same edge of the recording, with the edge count.

    Both cross half of the recorded phases' high level. Power-up, before the first clock edge, is left out.
    """
    time = np.real(plot.vector("time"))
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise PhaseError("time vector is not increasing")
    recorded = {name: np.real(plot.vector(f"v(rec_{name})")) for name in PHASES}
    level = 0.5 * max(float(np.max(wave)) for wave in recorded.values())
    if not level > 0:
        raise PhaseError("the recorded phases never rise")
    worst, count = 0.0, 0
    for name in PHASES:
        live = np.real(plot.vector(f"v(xseq.{name}_q)"))
        live_edges = crossings(time, live, level, clock_s)
        recorded_edges = crossings(time, recorded[name], level, clock_s)
        if live_edges.size != recorded_edges.size:
            raise PhaseError(f"{name}: {live_edges.size} live edges against {recorded_edges.size} recorded")
        if live_edges.size:
            worst = max(worst, float(np.max(np.abs(live_edges - recorded_edges))))
        count += live_edges.size
    if count == 0:
        raise PhaseError("no phase edge to compare")
    return worst, count


# SPICE SOURCES

def edge_time(edge):
    return f"{{{edge}.5*tclk+{EDGE_DELAY_NS:.3f}n}}"


def edge_end(edge):
    return f"{{{edge}.5*tclk+{EDGE_DELAY_NS + OUTPUT_EDGE_NS:.3f}n}}"


def _level(bit):
    return "{vddd}" if bit else "0"


def _pwl(points):
    if len(points) == 1:
        return points[0]
    lines, line = [], "pwl(0"
    for point in points:
        if len(line) > 90:
            lines.append(line)
            line = "+"
        line += f" {point}"
    lines.append(line + ")")
    return "\n".join(lines)


def _source(name, initial, moves, times):
    """A source from a level and its changes; times gives the start and end of a change's edge."""
    points = [_level(initial)]
    level = initial
    for edge, new in moves:
        start, end = times(edge)
        points += [start, _level(level), end, _level(new)]
        level = new
    return f"V{name} {name} vss {_pwl(points)}"


def phase_sources(levels, subcircuit):
    lines = [f".subckt {subcircuit} {' '.join(PHASES)} vss"]
    lines += [_source(name, *levels[name], lambda edge: (edge_time(edge), edge_end(edge))) for name in PHASES]
    lines.append(f".ends {subcircuit}")
    return "\n".join(lines)


def input_sources(levels):
    # An input changes at the falling edge after rising edge k, at (k + 1) tclk.
    def times(edge):
        return f"{{{edge + 1}*tclk}}", f"{{{edge + 1}*tclk+{INPUT_EDGE_NS:g}n}}"

    lines = [f".subckt colamp_inputs {' '.join(INPUTS)} vss"]
    lines += [_source(name, *levels[name], times) for name in INPUTS]
    lines.append(".ends colamp_inputs")
    return "\n".join(lines)


# TIME GRID
# The row falls slowly through the access transistor's turn-off after every S1 fall, and where the
# time points land there moves a read by tenths of a millivolt. Each fall therefore gets a train of
# trapezoids on a dummy node, whose corners every grid_step from the fall plus grid_shift on, over
# grid_span, are breakpoints that ngspice steps on. The deck that uses the grid sets the three .params.

def s1_falls(levels):
    """Recorder edges at which S1 opens."""
    _, moves = levels["s1"]
    return [edge for edge, level in moves if level == 0]


def grid_sources(levels, subcircuit):
    falls = s1_falls(levels)
    if not falls:
        raise PhaseError("the recording has no S1 fall to put a time grid on")
    count = "{ceil(grid_span/(3*grid_step))}"
    lines = [f".subckt {subcircuit} vss"]
    for number, edge in enumerate(falls, start=1):
        top = "grid" if number == 1 else f"grid{number - 1}"
        bottom = "vss" if number == len(falls) else f"grid{number}"
        start = f"{{{edge}.5*tclk+{EDGE_DELAY_NS:.3f}n+grid_shift}}"
        lines.append(f"Vgrid{number} {top} {bottom} pulse(0 1m {start} {{grid_step}} {{grid_step}} {{grid_step}}")
        lines.append(f"+ {{3*grid_step}} {count})")
    lines.append("Rgrid grid vss 1G")
    lines.append(f".ends {subcircuit}")
    return "\n".join(lines)


def phases_deck(schedule_path, rtl=SEQUENCER, work=None):
    schedule = read_schedule(schedule_path)
    levels, _ = record(schedule, rtl, work=work)
    parts = [
        f"* Generated by python3 -m colamp.phases from {Path(schedule_path).name} and {Path(rtl).name}, do not edit",
        "",
        "* SCHEDULE",
        f".param sched_reads = {len(schedule.reads)}",
    ]
    for name in schedule.numeric:
        parts += [f".param sched_{name}_{index} = {read[name]:.6g}" for index, read in enumerate(schedule.reads)]

    parts += ["", "* PHASES OF THE AS-BUILT SEQUENCER AT VDDD", phase_sources(levels, "colamp_phases"),
              "", "* TIME GRID OVER ITS S1 FALLS", grid_sources(levels, "colamp_grid")]
    for build, added in schedule.builds.items():
        build_levels, cycles = record(schedule, rtl, added, work=work)
        parts += ["", f"* BUILD {build.upper()}: " + ", ".join(f"{name} + {extra}" for name, extra in added.items()),
                  spice_params(cycles, f"{build}_").rstrip(), phase_sources(build_levels, f"colamp_phases_{build}"),
                  grid_sources(build_levels, f"colamp_grid_{build}")]

    parts += ["", "* RANGE AND TRACK INPUTS OF THE LIVE SEQUENCER", input_sources(levels), ""]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m colamp.phases",
                                     description="Record colamp_seq over a bench's schedule as ngspice sources.")
    parser.add_argument("schedule")
    parser.add_argument("--rtl", default=str(SEQUENCER))
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        text = phases_deck(options.schedule, options.rtl)
    except (ColampError, OSError, subprocess.SubprocessError) as error:
        print(f"colamp.phases: {error}", file=sys.stderr)
        return 1
    write_through(options.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

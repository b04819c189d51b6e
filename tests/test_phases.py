import re
import shutil
import subprocess

import numpy as np
import pytest

from rawwrite import PHASE_EDGE, ROOT, TCLK, phase_vectors, write_raw
from test_timing import replace_declaration, sequencer_copy
from colamp import ColampError
from colamp import phases
from colamp.phases import (EDGE_DELAY_NS, INPUT_EDGE_NS, OUTPUT_EDGE_NS, PHASES, PhaseError, crossings,
                           edge_difference, main, parse_log, phase_sources, phases_deck, record)
from colamp.rawfile import read_raw
from colamp.schedule import ScheduleError, read_schedule
from colamp.timing import SEQUENCER, TimingError, read_cycles

VDDD = 1.2
NS = 1e-9
REAL = SEQUENCER.read_text(encoding="ascii")
CYCLES = read_cycles()
RESET_LEVELS = {"s0": 1, "s01": 1, "s1": 0, "shr": 0, "shs": 0, "mc": 0, "park": 0}

MIXED = """\
range  track  role         charge_c  state
high   0      flush        0         0
low    1      measured     2.5e-15   1
low    0      measured     47.5e-15  0
high   1      overexposed  100e-15   1
"""
RANGES = [0, 1, 1, 0]
TRACKS = [0, 1, 0, 1]


def write_schedule(tmp_path, text, name="bench.schedule"):
    path = tmp_path / name
    path.write_text(text, encoding="ascii")
    return path


# SEQUENCER MODEL

def read_start(cycles, read):
    return 1 + read * (cycles["LAST"] + 1)


def expected_moves(cycles, ranges, tracks):
    """Every phase change over the reads, as (recorder edge, level), from the cycle counts alone."""
    moves = {name: [] for name in PHASES}
    range_bit = RESET_LEVELS["mc"]
    for read, (low, tracking) in enumerate(zip(ranges, tracks)):
        changes = [
            ("park", cycles["PARK_START"], 1),
            ("s0", cycles["S0_END"], 0),
            ("s01", cycles["ZERO1_END"], 0),
            ("shr", cycles["SHR_START"], 1),
            ("shr", cycles["SHR_END"], 0),
            ("s01", cycles["ZERO2_START"], 1),
            ("park", cycles["PARK_END"], 0),
            ("s01", cycles["ZERO2_END"], 0),
            ("s1", cycles["S1_START"], 1),
            ("shs", cycles["SHS_START"], 1),
            ("s1", cycles["S1_END"], 0),
            ("shs", cycles["RESET_START"] - 1 if tracking else cycles["SHS_END"], 0),
            ("s0", cycles["RESET_START"], 1),
            ("s1", cycles["BULK_S1_START"], 1),
            ("s1", cycles["BULK_S1_END"], 0),
            ("s0", cycles["RESET_S0_END"], 0),
            ("s1", cycles["RESET_S1_START"], 1),
            ("s1", cycles["RESET_S1_END"], 0),
        ]
        if read > 0:
            changes += [("s0", 0, 1), ("s01", 0, 1)]
        if low != range_bit:
            changes.append(("mc", 0, low))
            range_bit = low
        for name, cycle, level in changes:
            moves[name].append((read_start(cycles, read) + cycle, level))
    return {name: sorted(events) for name, events in moves.items()}


def expected_inputs(cycles, ranges, tracks):
    inputs = {}
    for name, bits in (("range", ranges), ("track", tracks)):
        moves = [(read_start(cycles, read), bits[read + 1]) for read in range(len(bits) - 1)
                 if bits[read + 1] != bits[read]]
        inputs[name] = (bits[0], moves)
    return inputs


def level_at(levels, edge):
    initial, moves = levels
    level = initial
    for moved, new in moves:
        if moved <= edge:
            level = new
    return level


# SPICE TEXT

SCALE = re.compile(r"(?<=\d)n\b")


def evaluate(token):
    """A number or brace expression of the written deck, at tclk = 250 ns and vddd = 1.2 V."""
    if token.startswith("{"):
        assert token.endswith("}"), token
        expression = SCALE.sub("e-9", token[1:-1])
        return float(eval(expression, {"__builtins__": {}}, {"tclk": TCLK, "vddd": VDDD}))
    return float(token)


def read_deck(text):
    """The .param lines and the sources of each subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    params, subcircuits, current = {}, {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".param":
            assert len(words) == 4 and words[2] == "=", line
            params[words[1]] = words[3]
        elif words[0] == ".subckt":
            current = words[1]
            subcircuits[current] = {"ports": words[2:], "sources": {}}
        elif words[0] == ".ends":
            assert words[1:] == [current], line
            current = None
        elif current.startswith("colamp_grid"):
            subcircuits[current]["sources"][words[0]] = line
        else:
            name, node, reference, value = line.split(None, 3)
            assert current is not None and name == f"V{node}" and reference == "vss", line
            subcircuits[current]["sources"][node] = value
    assert current is None
    return params, subcircuits


def pwl_tokens(value):
    """(time, level) token pairs of a pwl source, or None for a DC source."""
    if not value.startswith("pwl("):
        assert " " not in value, value
        return None
    assert value.endswith(")"), value
    tokens = value[len("pwl("):-1].split()
    assert len(tokens) % 2 == 0, value
    return list(zip(tokens[0::2], tokens[1::2]))


def pwl_points(value):
    pairs = pwl_tokens(value)
    points = [(evaluate(time), evaluate(level)) for time, level in pairs]
    times = [time for time, _ in points]
    assert times[0] == 0 and all(later > earlier for earlier, later in zip(times, times[1:])), value
    return points


def phase_points(initial, moves):
    """Corners a phase source must have, recorder edge k standing for the live edge at (k + 1/2) tclk."""
    points = [(0.0, initial * VDDD)]
    level = initial
    for edge, new in moves:
        start = (edge + 0.5) * TCLK + EDGE_DELAY_NS * NS
        points += [(start, level * VDDD), (start + OUTPUT_EDGE_NS * NS, new * VDDD)]
        level = new
    return points


def assert_points(points, expected):
    assert len(points) == len(expected)
    for (time, level), (expected_time, expected_level) in zip(points, expected):
        assert time == pytest.approx(expected_time, rel=1e-12, abs=1e-18)
        assert level == expected_level


def source_value(value, time):
    pairs = pwl_tokens(value)
    if pairs is None:
        return evaluate(value)
    points = np.array(pwl_points(value))
    return float(np.interp(time, points[:, 0], points[:, 1]))


def edge_times(value, rising):
    """Start times of the rising or falling corners of a phase source."""
    points = pwl_points(value)
    return [start for (start, before), (_, after) in zip(points[1::2], points[2::2])
            if (after > before) == rising]


# RECORDING OF THE REAL SEQUENCER

def test_recording_follows_the_read_timing(tmp_path):
    schedule = read_schedule(write_schedule(tmp_path, MIXED))
    levels, cycles = record(schedule, work=tmp_path)
    assert cycles == CYCLES
    expected = expected_moves(CYCLES, RANGES, TRACKS)
    for name in PHASES:
        assert levels[name] == (RESET_LEVELS[name], expected[name]), name


def test_recorded_edges_of_each_read(tmp_path):
    schedule = read_schedule(write_schedule(tmp_path, MIXED))
    levels, _ = record(schedule)
    period = CYCLES["LAST"] + 1
    for read in range(len(RANGES)):
        start = 1 + read * period
        assert (start + CYCLES["S0_END"], 0) in levels["s0"][1]
        assert (start + CYCLES["ZERO1_END"], 0) in levels["s01"][1]
        assert (start + CYCLES["SHR_START"], 1) in levels["shr"][1]
        assert (start + CYCLES["SHR_END"], 0) in levels["shr"][1]
        assert (start + CYCLES["S1_START"], 1) in levels["s1"][1]
        assert (start + CYCLES["SHS_START"], 1) in levels["shs"][1]
        assert (start + CYCLES["PARK_END"], 0) in levels["park"][1]
        assert (start + CYCLES["BULK_S1_START"], 1) in levels["s1"][1]
        assert (start + CYCLES["BULK_S1_END"], 0) in levels["s1"][1]
        assert (start + CYCLES["RESET_S1_END"], 0) in levels["s1"][1]

    # shs holds to the pixel reset in the tracking reads only
    shs_falls = [edge for edge, level in levels["shs"][1] if level == 0]
    assert shs_falls == [1 + CYCLES["SHS_END"],
                         1 + period + CYCLES["RESET_START"] - 1,
                         1 + 2 * period + CYCLES["SHS_END"],
                         1 + 3 * period + CYCLES["RESET_START"] - 1]


def test_recording_stops_after_the_last_read(tmp_path):
    schedule = read_schedule(write_schedule(tmp_path, MIXED))
    levels, _ = record(schedule)
    last_edge = max(edge for name in PHASES for edge, _ in levels[name][1])
    assert last_edge == read_start(CYCLES, len(RANGES) - 1) + CYCLES["RESET_S1_END"]


def test_mc_follows_the_range_read_by_read(tmp_path):
    schedule = read_schedule(write_schedule(tmp_path, MIXED))
    levels, _ = record(schedule)
    assert [level_at(levels["mc"], read_start(CYCLES, read)) for read in range(4)] == RANGES
    assert [level_at(levels["mc"], read_start(CYCLES, read) - 1) for read in range(4)] == [0] + RANGES[:-1]


def test_inputs_change_after_a_start_edge(tmp_path):
    schedule = read_schedule(write_schedule(tmp_path, MIXED))
    levels, _ = record(schedule)
    expected = expected_inputs(CYCLES, RANGES, TRACKS)
    assert levels["range"] == expected["range"] == (0, [(read_start(CYCLES, 0), 1), (read_start(CYCLES, 2), 0)])
    assert levels["track"] == expected["track"]

    # each input is steady at the start edge of its read
    starts = [read_start(CYCLES, read) for read in range(4)]
    for name, bits in (("range", RANGES), ("track", TRACKS)):
        for edge, _ in levels[name][1]:
            assert edge in starts[:-1]
        assert [level_at(levels[name], start - 1) for start in starts] == bits


def test_every_bench_schedule_records_as_timed():
    for path in sorted((ROOT / "benches").glob("*.schedule")):
        schedule = read_schedule(path)
        levels, _ = record(schedule)
        expected = expected_moves(CYCLES, schedule.column("range"), schedule.column("track"))
        for name in PHASES:
            assert levels[name] == (RESET_LEVELS[name], expected[name]), (path.name, name)


# EDITED SEQUENCER

def test_later_s0_end_moves_only_the_first_s0_fall(tmp_path):
    copy = sequencer_copy(tmp_path, replace_declaration("S0_END", str(CYCLES["S0_END"] + 3)))
    schedule = read_schedule(write_schedule(tmp_path, MIXED))
    built, _ = record(schedule)
    edited, cycles = record(schedule, rtl=copy)
    assert cycles["S0_END"] == CYCLES["S0_END"] + 3
    assert cycles["LAST"] == CYCLES["LAST"]

    for name in PHASES:
        if name != "s0":
            assert edited[name] == built[name], name
    assert edited["s0"] == (1, expected_moves(cycles, RANGES, TRACKS)["s0"])
    moved = sorted(set(edited["s0"][1]) - set(built["s0"][1]))
    gone = sorted(set(built["s0"][1]) - set(edited["s0"][1]))
    assert [edge - old for (edge, _), (old, _) in zip(moved, gone)] == [3, 3, 3, 3]
    assert gone == [(read_start(CYCLES, read) + CYCLES["S0_END"], 0) for read in range(4)]


def test_larger_lag_trim_moves_the_deck_edges(tmp_path):
    copy = sequencer_copy(tmp_path, replace_declaration("LAG_TRIM", str(CYCLES["LAG_TRIM"] + 3)))
    schedule = write_schedule(tmp_path, MIXED)
    _, built = read_deck(phases_deck(schedule))
    _, edited = read_deck(phases_deck(schedule, rtl=copy))
    built, edited = built["colamp_phases"]["sources"], edited["colamp_phases"]["sources"]

    # the pre-window and so every read ends 3 cycles earlier
    reads = range(len(RANGES))
    rises = np.subtract(edge_times(edited["shr"], True), edge_times(built["shr"], True))
    falls = np.subtract(edge_times(edited["shr"], False), edge_times(built["shr"], False))
    assert rises == pytest.approx([-3 * read * TCLK for read in reads], abs=1e-15)
    assert falls == pytest.approx([-3 * (read + 1) * TCLK for read in reads], abs=1e-15)
    s0_falls = np.subtract(edge_times(edited["s0"], False), edge_times(built["s0"], False))
    assert s0_falls[0::2] == pytest.approx([-3 * read * TCLK for read in reads], abs=1e-15)
    assert s0_falls[1::2] == pytest.approx([-3 * (read + 1) * TCLK for read in reads], abs=1e-15)


def test_long_build(tmp_path):
    schedule = write_schedule(tmp_path, "build long D+16\n" + MIXED)
    params, subcircuits = read_deck(phases_deck(schedule))
    long_cycles = read_cycles(overrides={"D": CYCLES["D"] + 16})

    assert params["long_d"] == str(CYCLES["D"] + 16)
    assert int(params["long_shs_end"]) == CYCLES["SHS_END"] + 5 * 16
    assert int(params["long_last"]) == CYCLES["LAST"] + 5 * 16
    assert subcircuits["colamp_phases_long"]["ports"] == subcircuits["colamp_phases"]["ports"]

    built = subcircuits["colamp_phases"]["sources"]
    longer = subcircuits["colamp_phases_long"]["sources"]
    expected = expected_moves(long_cycles, RANGES, TRACKS)
    for name in PHASES:
        assert_points(pwl_points(longer[name]), phase_points(RESET_LEVELS[name], expected[name]))

    # shs closes 16 cycles longer, and D enters the first fall five times
    built_rise, long_rise = edge_times(built["shs"], True)[0], edge_times(longer["shs"], True)[0]
    built_fall, long_fall = edge_times(built["shs"], False)[0], edge_times(longer["shs"], False)[0]
    assert (long_fall - long_rise) - (built_fall - built_rise) == pytest.approx(16 * TCLK, abs=1e-15)
    assert long_fall - built_fall == pytest.approx(80 * TCLK, abs=1e-15)

    # the as-built phases, their grid and the inputs are those of a schedule without the build
    _, alone = read_deck(phases_deck(write_schedule(tmp_path, MIXED, "alone.schedule")))
    for name in ("colamp_phases", "colamp_grid", "colamp_inputs"):
        assert subcircuits[name] == alone[name]
    assert grid_starts(subcircuits["colamp_grid_long"]) == pytest.approx(s1_fall_times(long_cycles), abs=1e-15)


# WRITTEN SOURCES

def test_live_path_delays():
    # clock crossing 0.7 ns, input bridge 1 ns, wake gate 1 ps and clock to output 0.3 ns
    assert EDGE_DELAY_NS == pytest.approx(2.001, abs=1e-12)
    assert OUTPUT_EDGE_NS == 0.2
    assert INPUT_EDGE_NS == 10.0


def test_phase_sources_at_the_edge_times(tmp_path):
    text = phases_deck(write_schedule(tmp_path, MIXED))
    assert text.startswith("* Generated by python3 -m colamp.phases from bench.schedule and colamp_seq.sv")
    params, subcircuits = read_deck(text)
    assert list(subcircuits) == ["colamp_phases", "colamp_grid", "colamp_inputs"]
    assert subcircuits["colamp_phases"]["ports"] == list(PHASES) + ["vss"]
    sources = subcircuits["colamp_phases"]["sources"]
    assert list(sources) == list(PHASES)

    expected = expected_moves(CYCLES, RANGES, TRACKS)
    for name in PHASES:
        assert_points(pwl_points(sources[name]), phase_points(RESET_LEVELS[name], expected[name]))
        for time, level in pwl_tokens(sources[name]):
            assert level in ("{vddd}", "0")
            assert time == "0" or re.fullmatch(r"\{\d+\.5\*tclk\+2\.[02]01n\}", time), time

    # first s0 fall and first shr rise of read 0, by hand
    s0 = pwl_points(sources["s0"])
    assert s0[1] == pytest.approx(((1 + CYCLES["S0_END"] + 0.5) * 250e-9 + 2.001e-9, VDDD))
    assert s0[2] == pytest.approx(((1 + CYCLES["S0_END"] + 0.5) * 250e-9 + 2.201e-9, 0.0))
    shr = pwl_points(sources["shr"])
    assert shr[1:3] == [pytest.approx(((1 + CYCLES["SHR_START"] + 0.5) * 250e-9 + 2.001e-9, 0.0)),
                        pytest.approx(((1 + CYCLES["SHR_START"] + 0.5) * 250e-9 + 2.201e-9, VDDD))]


def test_schedule_numbers_as_params(tmp_path):
    params, _ = read_deck(phases_deck(write_schedule(tmp_path, MIXED)))
    assert params["sched_reads"] == "4"
    charges = [evaluate(params[f"sched_charge_c_{read}"]) for read in range(4)]
    states = [evaluate(params[f"sched_state_{read}"]) for read in range(4)]
    assert charges == pytest.approx([0.0, 2.5e-15, 47.5e-15, 100e-15], rel=1e-9, abs=0)
    assert states == [0.0, 1.0, 0.0, 1.0]
    assert "sched_charge_c_4" not in params
    assert not any(name.startswith(("sched_range", "sched_track", "sched_role")) for name in params)


def test_inputs_change_at_the_falling_edge(tmp_path):
    _, subcircuits = read_deck(phases_deck(write_schedule(tmp_path, MIXED)))
    inputs = subcircuits["colamp_inputs"]
    assert inputs["ports"] == ["range", "track", "vss"]

    expected = expected_inputs(CYCLES, RANGES, TRACKS)
    for name, bits in (("range", RANGES), ("track", TRACKS)):
        value = inputs["sources"][name]
        initial, moves = expected[name]
        corners = [(0.0, initial * VDDD)]
        level = initial
        for edge, new in moves:
            corners += [((edge + 1) * TCLK, level * VDDD), ((edge + 1) * TCLK + 10 * NS, new * VDDD)]
            level = new
        assert_points(pwl_points(value), corners)

        # each change lies between a read's start edge, outputs settled, and the next clock rise
        for edge, _ in moves:
            change = (edge + 1) * TCLK
            assert (edge + 0.5) * TCLK + EDGE_DELAY_NS * NS + OUTPUT_EDGE_NS * NS < change
            assert change + INPUT_EDGE_NS * NS < (edge + 1.5) * TCLK

        # the live sequencer latches the input at each read's start edge
        for read, bit in enumerate(bits):
            latch = (read_start(CYCLES, read) + 0.5) * TCLK + phases.CLOCK_CROSSING_NS * NS
            assert source_value(value, latch) == bit * VDDD


def test_steady_phase_or_input_is_a_dc_source(tmp_path):
    _, high = read_deck(phases_deck(write_schedule(tmp_path, "range track role\nhigh 0 flush\nhigh 0 measured\n")))
    assert high["colamp_phases"]["sources"]["mc"] == "0"
    assert high["colamp_inputs"]["sources"] == {"range": "0", "track": "0"}
    assert pwl_tokens(high["colamp_phases"]["sources"]["s0"]) is not None

    _, low = read_deck(phases_deck(write_schedule(tmp_path, "range track role\nlow 1 flush\nlow 1 measured\n",
                                                  "low.schedule")))
    assert low["colamp_inputs"]["sources"] == {"range": "{vddd}", "track": "{vddd}"}
    assert_points(pwl_points(low["colamp_phases"]["sources"]["mc"]), phase_points(0, [(1, 1)]))


def test_deck_lines_stay_short(tmp_path):
    text = phases_deck(write_schedule(tmp_path, MIXED))
    assert max(len(line) for line in text.splitlines()) < 120


# TIME GRID

GRID_SOURCE = re.compile(r"Vgrid(\d+) (\w+) (\w+) pulse\(0 1m \{(\d+\.5\*tclk\+2\.001n)\+grid_shift\} "
                         r"\{grid_step\} \{grid_step\} \{grid_step\} \{3\*grid_step\} "
                         r"\{ceil\(grid_span/\(3\*grid_step\)\)\}\)$")


def s1_fall_times(cycles, ranges=RANGES, tracks=TRACKS):
    falls = [edge for edge, level in expected_moves(cycles, ranges, tracks)["s1"] if level == 0]
    return [(edge + 0.5) * TCLK + EDGE_DELAY_NS * NS for edge in falls]


def grid_starts(subcircuit):
    """Start of each pulse train of a grid subcircuit, checking that the trains form one chain."""
    sources = {name: " ".join(line.split()) for name, line in subcircuit["sources"].items()}
    assert subcircuit["ports"] == ["vss"]
    assert sources.pop("Rgrid") == "Rgrid grid vss 1G"
    starts, node = [], "grid"
    for number, line in enumerate(sources.values(), start=1):
        match = GRID_SOURCE.fullmatch(line)
        assert match, line
        assert int(match[1]) == number and match[2] == node
        node = match[3]
        starts.append(evaluate("{" + match[4] + "}"))
    assert node == "vss"
    return starts


def test_grid_on_every_s1_fall(tmp_path):
    _, subcircuits = read_deck(phases_deck(write_schedule(tmp_path, MIXED)))
    starts = grid_starts(subcircuits["colamp_grid"])
    assert len(starts) == 3 * len(RANGES)
    assert starts == pytest.approx(s1_fall_times(CYCLES), abs=1e-15)

    # the transfer, the bulk pass and the fine pass of the first read, by hand
    first = [(1 + CYCLES[name] + 0.5) * TCLK + 2.001 * NS for name in ("S1_END", "BULK_S1_END", "RESET_S1_END")]
    assert starts[:3] == pytest.approx(first, abs=1e-15)


def test_grid_without_an_s1_fall_fails():
    levels = {name: (RESET_LEVELS[name], []) for name in PHASES}
    with pytest.raises(PhaseError, match="no S1 fall"):
        phases.grid_sources(levels, "colamp_grid")


@pytest.mark.parametrize("step, shift", [(5e-9, 0.0), (10e-9, 0.0), (10e-9, 5e-9)])
def test_grid_times_are_simulated(tmp_path, step, shift):
    """ngspice steps on every grid time from each S1 fall over the span, and takes its own steps elsewhere."""
    span = 300e-9
    phases_file = tmp_path / "phases.spice"
    phases_file.write_text(phases_deck(write_schedule(tmp_path, MIXED)))
    stop = (1 + 2 * (CYCLES["LAST"] + 1)) * TCLK
    (tmp_path / "grid.cir").write_text(f"""grid test
.param tclk=250n vddd=1.2 grid_step={step!r} grid_shift={shift!r} grid_span={span!r}
.include {phases_file}
XGRID 0 colamp_grid
V1 a 0 pulse(0 1 1u 10n 10n 5u 20u)
R1 a b 1k
C1 b 0 1n
.control
tran 100n {stop!r}
write grid.raw v(b)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "grid.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    time = np.real(read_raw(tmp_path / "grid.raw")[0].vector("time"))

    count = 3 * int(np.ceil(span / (3 * step) - 1e-9))
    forced = []
    for fall in [fall for fall in s1_fall_times(CYCLES) if fall < stop]:
        grid = fall + shift + step * np.arange(count + 1)
        nearest = np.min(np.abs(time[:, None] - grid[None, :]), axis=0)
        assert np.max(nearest) < 1e-15, f"grid time missed by {np.max(nearest):g} s after the fall at {fall:g} s"
        forced.append((grid[0], grid[-1]))

    # away from the falls the steps stay long
    free = np.ones(time.size - 1, bool)
    for first, last in forced:
        free &= ~((time[1:] > first - 1e-12) & (time[:-1] < last + 200e-9))
    assert np.median(np.diff(time)[free]) > 50e-9


def test_late_edge_keeps_its_half_cycle():
    levels = {name: (RESET_LEVELS[name], []) for name in PHASES}
    levels["s0"] = (1, [(123456, 0)])
    _, subcircuits = read_deck(phase_sources(levels, "colamp_phases"))
    assert_points(pwl_points(subcircuits["colamp_phases"]["sources"]["s0"]), phase_points(1, [(123456, 0)]))


# LOG PARSING

def minimal_log(reads=1):
    lines = ["input -1 range 0", "input -1 track 1"]
    lines += [f"edge 0 {name} {RESET_LEVELS[name]}" for name in PHASES]
    lines += ["edge 13 s0 0", "edge 20 park 1", "input 1 range 1", "edge 30 s0 1", f"reads {reads}"]
    return lines


def test_parse_minimal_log():
    levels = parse_log("\n".join(minimal_log()), 1)
    assert levels["s0"] == (1, [(13, 0), (30, 1)])
    assert levels["park"] == (0, [(20, 1)])
    assert levels["shr"] == (0, [])
    assert levels["range"] == (0, [(1, 1)])
    assert levels["track"] == (1, [])


@pytest.mark.parametrize("line", [
    "edge 13 s0",
    "edge 13 s0 0 0",
    "edge 13 sx 0",
    "step 13 s0 0",
    "",
    "edge thirteen s0 0",
    "reads one",
])
def test_garbled_log_line_fails(line):
    lines = minimal_log()
    lines.insert(3, line)
    with pytest.raises(PhaseError, match="recording line 4: cannot read"):
        parse_log("\n".join(lines), 1)


@pytest.mark.parametrize("level", ["x", "z", "X", "2"])
def test_unknown_level_fails(level):
    lines = minimal_log()
    lines.insert(5, f"edge 40 shr {level}")
    with pytest.raises(PhaseError, match=f"recording line 6: shr is {level}, not 0 or 1"):
        parse_log("\n".join(lines), 1)


@pytest.mark.parametrize("logged, scheduled", [(1, 2), (3, 1), (0, 1)])
def test_read_count_against_the_schedule(logged, scheduled):
    with pytest.raises(PhaseError, match=f"ran {logged} reads, the schedule has {scheduled}"):
        parse_log("\n".join(minimal_log(logged)), scheduled)


def test_log_without_a_read_count_fails():
    lines = [line for line in minimal_log() if not line.startswith("reads")]
    with pytest.raises(PhaseError, match="the schedule has 1"):
        parse_log("\n".join(lines), 1)


def test_log_going_back_in_time_fails():
    lines = minimal_log() + ["edge 25 s0 0"]
    with pytest.raises(PhaseError, match="recording of s0 goes back in time"):
        parse_log("\n".join(lines), 1)


@pytest.mark.parametrize("name", ["park", "track"])
def test_log_without_a_level_fails(name):
    lines = [line for line in minimal_log() if line.split()[2:3] != [name]]
    with pytest.raises(PhaseError, match=f"no level for {name}"):
        parse_log("\n".join(lines), 1)


# RECORDING FAILURES

def test_more_reads_than_the_recorder_holds(tmp_path):
    path = write_schedule(tmp_path, "range track role\n" + "high 0 measured\n" * 65)
    with pytest.raises(PhaseError, match="ran 64 reads, the schedule has 65"):
        record(read_schedule(path))


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("endmodule", ""),
    lambda text: text.replace("assign start      =", "assign start      = = "),
    lambda text: text.replace("WIDTH'(LAST)", "WIDTH'(FINAL)"),
], ids=["no_endmodule", "syntax", "undeclared"])
def test_rtl_that_does_not_compile(tmp_path, broken):
    text = broken(REAL)
    assert text != REAL
    copy = sequencer_copy(tmp_path, text)
    schedule = read_schedule(write_schedule(tmp_path, MIXED))
    with pytest.raises(PhaseError, match="iverilog failed on"):
        record(schedule, rtl=copy)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(TimingError, match="cannot read the sequencer"):
        phases_deck(write_schedule(tmp_path, MIXED), rtl=tmp_path / "absent.sv")


def test_build_of_a_localparam_fails(tmp_path):
    schedule = write_schedule(tmp_path, "build long SHR_END+4\n" + MIXED)
    with pytest.raises(TimingError, match="no parameter named SHR_END"):
        phases_deck(schedule)


def test_build_of_an_unknown_parameter_fails(tmp_path):
    schedule = write_schedule(tmp_path, "build long E+4\n" + MIXED)
    with pytest.raises(ColampError, match=r"\bE\b"):
        phases_deck(schedule)


def test_recorder_under_a_folder_named_error(tmp_path, monkeypatch):
    folder = tmp_path / "error_cases"
    folder.mkdir()
    recorder = folder / phases.RECORDER.name
    shutil.copy(phases.RECORDER, recorder)
    monkeypatch.setattr(phases, "RECORDER", recorder)
    levels, _ = record(read_schedule(write_schedule(tmp_path, MIXED)))
    assert levels["s0"] == (1, expected_moves(CYCLES, RANGES, TRACKS)["s0"])


@pytest.mark.parametrize("text, error", [
    ("range track role\nmedium 0 flush\n", "range must be high or low"),
    ("range track role\nhigh 0 dark\n", "role must be flush, measured or overexposed"),
    ("range track role charge_c\nhigh 0 flush\n", "3 values for 4 columns"),
    ("range track charge_c\nhigh 0 0\n", "no column role"),
    ("range track role range\nhigh 0 flush high\n", "each column once"),
    ("range track role\n", "holds no read"),
    ("build long D16\nrange track role\nhigh 0 flush\n", "cannot read 'D16'"),
])
def test_bad_schedule_fails_before_recording(tmp_path, text, error):
    with pytest.raises(ScheduleError, match=error):
        phases_deck(write_schedule(tmp_path, text))


def test_missing_schedule_fails(tmp_path):
    with pytest.raises(ScheduleError, match="cannot read the schedule"):
        phases_deck(tmp_path / "absent.schedule")


# COMMAND LINE

def test_main_writes_the_deck(tmp_path):
    schedule = write_schedule(tmp_path, MIXED)
    out = tmp_path / "phases" / "bench.spice"
    assert main([str(schedule), "--out", str(out)]) == 0
    assert out.read_text() == phases_deck(schedule)
    assert sorted(path.name for path in out.parent.iterdir()) == ["bench.spice"]


def test_main_with_an_edited_rtl(tmp_path):
    copy = sequencer_copy(tmp_path, replace_declaration("S0_END", str(CYCLES["S0_END"] + 3)))
    schedule = write_schedule(tmp_path, MIXED)
    out = tmp_path / "bench.spice"
    assert main([str(schedule), "--rtl", str(copy), "--out", str(out)]) == 0
    _, subcircuits = read_deck(out.read_text())
    first_fall = edge_times(subcircuits["colamp_phases"]["sources"]["s0"], False)[0]
    assert first_fall == pytest.approx((1 + CYCLES["S0_END"] + 3 + 0.5) * TCLK + EDGE_DELAY_NS * NS, rel=1e-12)


@pytest.mark.parametrize("case", ["bad_schedule", "missing_schedule", "broken_rtl", "missing_rtl", "local_build"])
def test_main_fails_without_output(tmp_path, capsys, case):
    schedule = write_schedule(tmp_path, MIXED)
    rtl = SEQUENCER
    if case == "bad_schedule":
        schedule = write_schedule(tmp_path, "range track role\nhigh 0 dark\n")
    elif case == "missing_schedule":
        schedule = tmp_path / "absent.schedule"
    elif case == "broken_rtl":
        rtl = sequencer_copy(tmp_path, REAL.replace("endmodule", ""))
    elif case == "missing_rtl":
        rtl = tmp_path / "nokit" / "colamp_seq.sv"
    elif case == "local_build":
        schedule = write_schedule(tmp_path, "build long SHS_END+4\n" + MIXED)

    out = tmp_path / "phases" / "bench.spice"
    assert main([str(schedule), "--rtl", str(rtl), "--out", str(out)]) != 0
    assert not out.parent.exists()
    assert capsys.readouterr().err.startswith("colamp.phases: ")


def test_main_keeps_an_old_deck_on_failure(tmp_path):
    out = tmp_path / "bench.spice"
    out.write_text("* earlier deck\n")
    schedule = write_schedule(tmp_path, "range track role\n")
    assert main([str(schedule), "--out", str(out)]) != 0
    assert out.read_text() == "* earlier deck\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bench.schedule", "bench.spice"]


def test_main_gives_up_on_an_rtl_that_never_starts(tmp_path, capsys):
    text, count = re.subn(r"assign\s+start\s*=\s*run\b", "assign start = 1'b0", REAL)
    assert count == 1
    copy = sequencer_copy(tmp_path, text)
    out = tmp_path / "bench.spice"
    assert main([str(write_schedule(tmp_path, MIXED)), "--rtl", str(copy), "--out", str(out)]) != 0
    assert not out.exists()
    assert "no read started" in capsys.readouterr().err


# LIVE AGAINST RECORDED

EDGES = {"s0": [0.4e-6, 1.6e-6], "s01": [0.6e-6, 1.2e-6], "s1": [1.3e-6, 1.5e-6], "shr": [0.7e-6, 1.1e-6],
         "shs": [1.3e-6, 1.8e-6], "park": [0.3e-6, 1.15e-6]}
EDGE_COUNT = 12


class Waves:
    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


def edge_plot(shift=0.0, extra=None):
    """Recorded phases toggling at EDGES, and live ones moved by shift with the extra edges added.

    Every corner is a sample, so the crossings interpolate exactly.
    """
    shifts = shift if isinstance(shift, dict) else dict.fromkeys(PHASES, shift)
    live_edges = {name: sorted(EDGES.get(name, []) + (extra or {}).get(name, [])) for name in PHASES}
    corners = [edge + moved + ramp for name in PHASES for edge in live_edges[name]
               for moved in (0.0, shifts.get(name, 0.0)) for ramp in (0.0, PHASE_EDGE)]
    time = np.unique(np.concatenate([np.linspace(0, 2e-6, 201), corners]))
    recorded = phase_vectors(time, EDGES, 0.0)
    live = phase_vectors(time, live_edges, shift)
    vectors = {"time": time}
    for name in PHASES:
        vectors[f"v(rec_{name})"] = recorded[f"v(rec_{name})"]
        vectors[f"v(xseq.{name}_q)"] = live[f"v(xseq.{name}_q)"]
    return Waves(vectors)


def test_crossings_in_both_directions():
    time = np.arange(11.0)
    wave = np.array([0, 2, 4, 6, 8, 10, 8, 6, 4, 2, 0], dtype=float)
    assert crossings(time, wave, 5.0, -1.0) == pytest.approx([2.5, 7.5])
    assert crossings(time, wave, 2.5, -1.0) == pytest.approx([1.25, 8.75])
    assert crossings(time, wave, 5.0, 3.0) == pytest.approx([7.5])
    assert crossings(time, wave, 5.0, 8.0).size == 0
    assert crossings(time, wave, 12.0, -1.0).size == 0


def test_equal_edges(tmp_path):
    vectors = edge_plot().vectors
    write_raw(tmp_path / "read.raw", [("Transient Analysis", vectors)])
    plot = read_raw(tmp_path / "read.raw")[0]
    assert edge_difference(plot, TCLK) == (pytest.approx(0.0, abs=1e-15), EDGE_COUNT)


@pytest.mark.parametrize("shift", [0.3e-9, -0.3e-9, 40e-9, -40e-9])
def test_known_shift(shift):
    worst, count = edge_difference(edge_plot(shift), TCLK)
    assert worst == pytest.approx(abs(shift), rel=1e-9)
    assert count == EDGE_COUNT


def test_worst_phase_sets_the_difference():
    worst, count = edge_difference(edge_plot({"shs": 2e-9, "park": -7e-9, "s1": 5e-9}), TCLK)
    assert worst == pytest.approx(7e-9, rel=1e-9)
    assert count == EDGE_COUNT


def test_unequal_edge_counts_fail():
    with pytest.raises(PhaseError, match="s1: 3 live edges against 2 recorded"):
        edge_difference(edge_plot(extra={"s1": [1.9e-6]}), TCLK)


def test_power_up_is_left_out():
    # A live mc pulse at 200 ns falls inside the first clock period and is not compared, while the
    # park edge at 300 ns is.
    plot = edge_plot(extra={"mc": [200e-9, 210e-9]})
    assert edge_difference(plot, TCLK) == (pytest.approx(0.0, abs=1e-15), EDGE_COUNT)
    with pytest.raises(PhaseError, match="mc: 2 live edges against 0 recorded"):
        edge_difference(plot, 150e-9)


def test_edges_are_timed_at_half_the_recorded_high():
    # live shs edges take 2 ns against the recording's 0.2 ns, so both of them cross 0.6 V 0.9 ns late
    time = np.linspace(0, 2e-6, 20001)
    vectors = {"time": time}
    for name in PHASES:
        vectors[f"v(rec_{name})"] = vectors[f"v(xseq.{name}_q)"] = np.zeros_like(time)
    for prefix, ramp in (("v(rec_shs)", 0.2e-9), ("v(xseq.shs_q)", 2e-9)):
        vectors[prefix] = np.interp(time, [0, 1.3e-6, 1.3e-6 + ramp, 1.8e-6, 1.8e-6 + ramp, 2e-6],
                                    [0, 0, VDDD, VDDD, 0, 0])
    worst, count = edge_difference(Waves(vectors), TCLK)
    assert worst == pytest.approx(0.9e-9, rel=1e-6)
    assert count == 2


def test_time_going_back_fails():
    plot = edge_plot()
    plot.vectors["time"] = plot.vectors["time"][::-1].copy()
    with pytest.raises(PhaseError, match="not increasing"):
        edge_difference(plot, TCLK)


def test_flat_recording_fails():
    plot = edge_plot()
    for name in PHASES:
        plot.vectors[f"v(rec_{name})"] = np.zeros_like(plot.vectors["time"])
    with pytest.raises(PhaseError, match="never rise"):
        edge_difference(plot, TCLK)


def test_no_edge_after_the_first_clock_period_fails():
    with pytest.raises(PhaseError, match="no phase edge to compare"):
        edge_difference(edge_plot(), 1.9e-6)

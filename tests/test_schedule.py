import re

import pytest

from rawwrite import ROOT
from colamp import ColampError
from colamp.params import ParamError
from colamp.schedule import (RANGES, ROLES, ScheduleError, bench_params, bench_schedule, read_plan,
                             read_schedule)

BENCH_SCHEDULES = sorted((ROOT / "benches").glob("*.schedule"))

# Line 5 is the first read
PREAMBLE = "# dark, then two charges\n\nrange  track  role  charge_c\nhigh 0 flush 0\n"


def write(tmp_path, text, name="bench.schedule"):
    path = tmp_path / name
    path.write_text(text, encoding="ascii")
    return path


# BENCH SCHEDULES

def test_model_channel_schedule():
    schedule = read_schedule(bench_schedule("model_channel"))
    assert schedule.path == ROOT / "benches" / "model_channel.schedule"
    assert schedule.numeric == ["charge_c"]
    assert schedule.builds == {}
    assert read_plan(schedule) == {
        "read_range": [0, 0, 0],
        "read_track": [0, 0, 0],
        "read_role": [0, 1, 1],
        "read_charge_c": [0.0, 0.0, 10e-15],
    }


def test_settle_schedule_has_the_long_build():
    schedule = read_schedule(bench_schedule("settle"))
    assert schedule.builds == {"long": {"D": 16}}
    assert schedule.column("track") == [0, 0, 1]
    assert schedule.column("charge_c") == [0.0, 12.5e-15, 0.0]


@pytest.mark.parametrize("path", BENCH_SCHEDULES, ids=[path.stem for path in BENCH_SCHEDULES])
def test_every_bench_schedule_reads(path):
    schedule = read_schedule(path)
    assert 1 <= len(schedule.reads) <= 64  # MAX_READS of the recording testbench
    assert set(schedule.column("range")) <= {0, 1}
    assert set(schedule.column("role")) <= {0, 1, 2}


# READS

def test_codes():
    assert RANGES == {"high": 0, "low": 1}
    assert ROLES == {"flush": 0, "measured": 1, "overexposed": 2}


def test_columns_in_any_order(tmp_path):
    path = write(tmp_path, """
# a comment line, then a blank one

state  role         charge_c  track  range   # trailing comment
1      overexposed  100e-15   1      low
0.5    flush        -2.5e-15  0      high
""")
    schedule = read_schedule(path)
    assert schedule.numeric == ["state", "charge_c"]
    assert schedule.reads == [
        {"state": 1.0, "role": 2, "charge_c": 100e-15, "track": 1, "range": 1},
        {"state": 0.5, "role": 0, "charge_c": -2.5e-15, "track": 0, "range": 0},
    ]
    assert read_plan(schedule) == {
        "read_range": [1, 0],
        "read_track": [1, 0],
        "read_role": [2, 0],
        "read_state": [1.0, 0.5],
        "read_charge_c": [100e-15, -2.5e-15],
    }


def test_only_the_needed_columns(tmp_path):
    schedule = read_schedule(write(tmp_path, "range track role\nlow 0 measured\n"))
    assert schedule.numeric == []
    assert read_plan(schedule) == {"read_range": [1], "read_track": [0], "read_role": [1]}


def test_build_lines(tmp_path):
    path = write(tmp_path, """
# two further builds
build long D+16
build wide D+4 WIDE_START+0
range track role
high 0 flush
""")
    assert read_schedule(path).builds == {"long": {"D": 16}, "wide": {"D": 4, "WIDE_START": 0}}


# PARAMETER FILE

def test_bench_params_merges_the_plan(tmp_path):
    write(tmp_path, "c1_f = 2.5e-14\ntclk_s = 250e-9\n", "read.params")
    schedule = write(tmp_path, "range track role charge_c\nhigh 0 flush 0\nlow 1 measured 40e-15\n")
    params = bench_params(tmp_path, "read", schedule)
    assert params.path == tmp_path / "read.params"
    assert params.scalar("c1_f") == 2.5e-14
    assert params.values("read_range").tolist() == [0, 1]
    assert params.values("read_track").tolist() == [0, 1]
    assert params.values("read_role").tolist() == [0, 1]
    assert params.values("read_charge_c").tolist() == [0.0, 40e-15]


def test_bench_params_takes_the_bench_schedule_by_default(tmp_path):
    write(tmp_path, "c1_f = 2.5e-14\n", "model_channel.params")
    params = bench_params(tmp_path, "model_channel")
    assert params.values("read_role").tolist() == [0, 1, 1]
    assert params.values("read_charge_c").tolist() == [0.0, 0.0, 10e-15]


@pytest.mark.parametrize("name", ["read_role", "read_charge_c"])
def test_bench_params_refuses_a_name_given_twice(tmp_path, name):
    write(tmp_path, f"c1_f = 2.5e-14\n{name} = 1 1\n", "read.params")
    schedule = write(tmp_path, "range track role charge_c\nhigh 0 flush 0\nlow 1 measured 40e-15\n")
    with pytest.raises(ParamError, match=re.escape(f"{name} also given by {schedule}")):
        bench_params(tmp_path, "read", schedule)


def test_bench_params_without_a_parameter_file(tmp_path):
    schedule = write(tmp_path, "range track role\nhigh 0 flush\n")
    with pytest.raises(ParamError, match="cannot read parameter file"):
        bench_params(tmp_path, "read", schedule)


# REFUSED ROWS

@pytest.mark.parametrize("row, message", [
    ("medium 0 measured 1e-15", "range must be high or low, is 'medium'"),
    ("HIGH 0 measured 1e-15", "range must be high or low, is 'HIGH'"),
    ("high 0 dark 1e-15", "role must be flush, measured or overexposed, is 'dark'"),
    ("high 2 measured 1e-15", "track must be 0 or 1, is '2'"),
    ("high yes measured 1e-15", "track must be 0 or 1, is 'yes'"),
    ("high 0 measured 10fC", "charge_c is not a number, '10fC'"),
    ("high 0 measured nan", "charge_c is not finite"),
    ("high 0 measured inf", "charge_c is not finite"),
    ("high 0 measured", "3 values for 4 columns"),
    ("high 0 measured 1e-15 1e-15", "5 values for 4 columns"),
])
def test_bad_row_fails_on_its_line(tmp_path, row, message):
    path = write(tmp_path, PREAMBLE + row + "\nhigh 0 measured 2e-15\n")
    with pytest.raises(ScheduleError) as raised:
        read_schedule(path)
    assert f"{path}:5: {message}" in str(raised.value)


# REFUSED HEADERS

@pytest.mark.parametrize("header, message", [
    ("range track charge_c", "the header has no column role"),
    ("role charge_c", "the header has no column range, track"),
    ("charge_c state", "the header has no column range, track, role"),
    ("range track role role", "must name each column once"),
    ("range track role charge_c charge_c", "must name each column once"),
    ("Range track role", "in lower case"),
    ("range track role charge-c", "in lower case"),
    ("range track role 2nd", "in lower case"),
])
def test_bad_header_fails(tmp_path, header, message):
    path = write(tmp_path, f"# header on line 2\n{header}\nhigh 0 flush 0 0\n")
    with pytest.raises(ScheduleError) as raised:
        read_schedule(path)
    assert str(raised.value).startswith(f"{path}:2: ")
    assert message in str(raised.value)


@pytest.mark.parametrize("text", ["", "\n\n", "# comments only\n# and no header\n", "range track role\n",
                                  "build long D+16\nrange track role  # no read below\n"])
def test_schedule_without_reads_fails(tmp_path, text):
    path = write(tmp_path, text)
    with pytest.raises(ScheduleError, match="holds no read"):
        read_schedule(path)


# REFUSED BUILD LINES

@pytest.mark.parametrize("line, message", [
    ("build long", "a build line is 'build NAME PARAM+CYCLES ...'"),
    ("build D+16", "a build line is 'build NAME PARAM+CYCLES ...'"),
    ("build Long D+16", "a build line is 'build NAME PARAM+CYCLES ...'"),
    ("build long D16", "cannot read 'D16', expected PARAM+CYCLES"),
    ("build long D+", "cannot read 'D+', expected PARAM+CYCLES"),
    ("build long D+-4", "cannot read 'D+-4', expected PARAM+CYCLES"),
    ("build long D-4", "cannot read 'D-4', expected PARAM+CYCLES"),
    ("build long d+16", "cannot read 'd+16', expected PARAM+CYCLES"),
    ("build long D+1.5", "cannot read 'D+1.5', expected PARAM+CYCLES"),
])
def test_bad_build_line_fails(tmp_path, line, message):
    path = write(tmp_path, f"build short D+2\n{line}\nrange track role\nhigh 0 flush\n")
    with pytest.raises(ScheduleError) as raised:
        read_schedule(path)
    assert f"{path}:2: {message}" in str(raised.value)


def test_build_line_after_the_header_fails(tmp_path):
    path = write(tmp_path, "range track role\nhigh 0 flush\nbuild long D+16\n")
    with pytest.raises(ScheduleError, match=re.escape(f"{path}:3: ") + ".*before the header"):
        read_schedule(path)


def test_build_given_twice_fails(tmp_path):
    path = write(tmp_path, "build long D+16\nbuild long D+8\nrange track role\nhigh 0 flush\n")
    with pytest.raises(ScheduleError, match=re.escape(f"{path}:2: build long given twice")):
        read_schedule(path)


def test_parameter_given_twice_in_a_build_fails(tmp_path):
    path = write(tmp_path, "build long D+4 D+8\nrange track role\nhigh 0 flush\n")
    with pytest.raises(ScheduleError):
        read_schedule(path)


# FILES

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.schedule"
    with pytest.raises(ScheduleError, match=re.escape(f"{path}: cannot read the schedule")):
        read_schedule(path)


def test_folder_instead_of_a_file_fails(tmp_path):
    with pytest.raises(ScheduleError, match="cannot read the schedule"):
        read_schedule(tmp_path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "bench.schedule"
    path.write_bytes("range track role\nhigh 0 flush  # 10 \u00b5A\n".encode("utf-8"))
    with pytest.raises(ScheduleError, match="not plain text"):
        read_schedule(path)


def test_every_refusal_is_a_colamp_error():
    assert issubclass(ScheduleError, ColampError)

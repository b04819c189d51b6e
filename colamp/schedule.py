import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from colamp import ColampError, read_ascii
from colamp.params import read_params

ROOT = Path(__file__).resolve().parent.parent
RANGES = {"high": 0, "low": 1}
ROLES = {"flush": 0, "measured": 1, "overexposed": 2}
NEEDED = ("range", "track", "role")
COLUMN = re.compile(r"[a-z][a-z0-9_]*$")
BUILD = re.compile(r"([A-Z][A-Z0-9_]*)\+(\d+)$")


class ScheduleError(ColampError):
    pass


@dataclass
class Schedule:
    path: Path
    reads: list                                  # one dict a read, column name to value
    numeric: list                                # columns other than range, track and role
    builds: dict = field(default_factory=dict)   # name to {parameter: cycles added}

    def column(self, name):
        return [read[name] for read in self.reads]


def bench_schedule(bench, root=ROOT):
    return Path(root) / "benches" / f"{bench}.schedule"


def read_schedule(path):
    """A bench's reads: an optional 'build NAME PARAM+CYCLES' line a further build, a header naming
    the columns, then one read a line. range is high or low, track 0 or 1, role flush, measured or
    overexposed, and every other column a number."""
    path = Path(path)
    text = read_ascii(path, "the schedule", ScheduleError)

    columns, reads, builds = None, [], {}
    for number, raw_line in enumerate(text.splitlines(), start=1):
        line = raw_line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        where = f"{path}:{number}"

        if words[0] == "build":
            if columns is not None or len(words) < 3 or not COLUMN.match(words[1]):
                raise ScheduleError(f"{where}: a build line is 'build NAME PARAM+CYCLES ...' before the header")
            added = {}
            for word in words[2:]:
                match = BUILD.match(word)
                if not match:
                    raise ScheduleError(f"{where}: cannot read '{word}', expected PARAM+CYCLES")
                if match.group(1) in added:
                    raise ScheduleError(f"{where}: {match.group(1)} given twice in one build")
                added[match.group(1)] = int(match.group(2))
            if words[1] in builds:
                raise ScheduleError(f"{where}: build {words[1]} given twice")
            builds[words[1]] = added
            continue

        if columns is None:
            if not all(COLUMN.match(word) for word in words) or len(set(words)) != len(words):
                raise ScheduleError(f"{where}: the header must name each column once, in lower case")
            missing = [name for name in NEEDED if name not in words]
            if missing:
                raise ScheduleError(f"{where}: the header has no column {', '.join(missing)}")
            columns = words
            continue

        if len(words) != len(columns):
            raise ScheduleError(f"{where}: {len(words)} values for {len(columns)} columns")
        read = {}
        for name, word in zip(columns, words):
            if name == "range":
                if word not in RANGES:
                    raise ScheduleError(f"{where}: range must be high or low, is '{word}'")
                read[name] = RANGES[word]
            elif name == "role":
                if word not in ROLES:
                    raise ScheduleError(f"{where}: role must be flush, measured or overexposed, is '{word}'")
                read[name] = ROLES[word]
            elif name == "track":
                if word not in ("0", "1"):
                    raise ScheduleError(f"{where}: track must be 0 or 1, is '{word}'")
                read[name] = int(word)
            else:
                try:
                    value = float(word)
                except ValueError:
                    raise ScheduleError(f"{where}: {name} is not a number, '{word}'") from None
                if not math.isfinite(value):
                    raise ScheduleError(f"{where}: {name} is not finite")
                read[name] = value
        reads.append(read)

    if columns is None or not reads:
        raise ScheduleError(f"{path}: the schedule holds no read")
    numeric = [name for name in columns if name not in NEEDED]
    return Schedule(path, reads, numeric, builds)


def read_plan(schedule):
    """The reads as the measurement takes them, under the names of a bench's parameter file."""
    plan = {
        "read_range": schedule.column("range"),
        "read_track": schedule.column("track"),
        "read_role": schedule.column("role"),
    }
    for name in schedule.numeric:
        plan[f"read_{name}"] = schedule.column(name)
    return plan


def bench_params(folder, bench, schedule=None):
    """A run's parameter file with its bench's read plan, from benches/BENCH.schedule unless given."""
    schedule = Path(schedule) if schedule else bench_schedule(bench)
    params = read_params(Path(folder) / f"{bench}.params")
    return params.with_plan(read_plan(read_schedule(schedule)), schedule)

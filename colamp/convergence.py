import argparse
import re
import sys
from pathlib import Path

from colamp import ColampError
from colamp.post import figures_for

# Figures judged for convergence, each with the spread it must stay within (None: printed only)
FIGURES = {
    "settle": {"err_mv": 0.1},
    "offset": {"offset_high_mv": 0.1, "offset_high_dark_mv": 0.1, "offset_low_dark_mv": 0.1,
               "offset_low_mv": 0.1, "ratio_err_pct": None},
}
GRID_PARAMETERS = ("grid_step", "grid_shift")
RUN_FOLDER = re.compile(rf"(?P<corner>\w+?)_(?P<name>{'|'.join(GRID_PARAMETERS)})_(?P<value>[0-9.]+[a-z]*)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class ConvergenceError(ColampError):
    pass


def seconds(value):
    match = re.fullmatch(r"([0-9.]+)([munp]?)s?", value)
    if not match:
        raise ConvergenceError(f"cannot read the time '{value}'")
    return float(match[1]) * SCALE[match[2]]


def run_span_s(folder):
    """A run's simulation time, the span of the file times in its folder."""
    times = [path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file()]
    if len(times) < 2:
        raise ConvergenceError(f"{folder} holds too few files to time the run")
    return max(times) - min(times)


def collect(outs):
    """Figures and run times of every swept run under the signoff sim output folders given.

    Returns the run labels in column order and {(bench, corner, label): (figures, seconds)}.
    """
    runs = {}
    for out in outs:
        for bench in FIGURES:
            spec = Path(out) / "spec" / bench
            if not spec.is_dir():
                raise ConvergenceError(f"{spec} is missing")
            for folder in sorted(spec.iterdir()):
                match = RUN_FOLDER.fullmatch(folder.name)
                if not folder.is_dir() or not match:
                    raise ConvergenceError(f"{folder} is not a run swept over {' or '.join(GRID_PARAMETERS)}")
                label = (match["name"], match["value"])
                key = (bench, match["corner"], label)
                if key in runs:
                    raise ConvergenceError(f"{bench} at {match['corner']} with {label[0]} = {label[1]} ran twice")
                figures = dict(figures_for(bench, folder))
                missing = [name for name in FIGURES[bench] if name not in figures]
                if missing:
                    raise ConvergenceError(f"{folder}: no {', '.join(missing)}")
                runs[key] = ({name: figures[name] for name in FIGURES[bench]}, run_span_s(folder))

    labels = sorted({key[2] for key in runs}, key=lambda label: (label[0], -seconds(label[1])))
    corners = sorted({key[1] for key in runs})
    for bench in FIGURES:
        for corner in corners:
            for label in labels:
                if (bench, corner, label) not in runs:
                    raise ConvergenceError(f"no {bench} run at {corner} with {label[0]} = {label[1]}")
    if len(labels) < 2:
        raise ConvergenceError("convergence needs two runs of each bench at least")
    return labels, corners, runs


def tables(labels, corners, runs):
    heads = [f"{name} {value}" for name, value in labels]
    lines = ["| Corner | Figure | " + " | ".join(heads) + " | Spread | Within |",
             "|---|---|" + "---|" * len(heads) + "---|---|"]
    for corner in corners:
        for bench, limits in FIGURES.items():
            for name, limit in limits.items():
                values = [runs[(bench, corner, label)][0][name] for label in labels]
                spread = max(values) - min(values)
                verdict = "" if limit is None else ("yes" if spread <= limit else "no")
                lines.append(f"| {corner} | {bench}.{name} | " + " | ".join(f"{value:+.3f}" for value in values)
                             + f" | {spread:.3f} | {verdict} |")

    lines += ["", "| Corner | Bench | " + " | ".join(f"{head} (s)" for head in heads) + " |",
              "|---|---|" + "---|" * len(heads)]
    for corner in corners:
        for bench in FIGURES:
            lines.append(f"| {corner} | {bench} | "
                         + " | ".join(f"{runs[(bench, corner, label)][1]:.0f}" for label in labels) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m colamp.convergence",
                                     description="Settle and offset figures over the swept time grids.")
    parser.add_argument("out", nargs="+", help="signoff sim output folders of the grid sweeps")
    options = parser.parse_args(argv)
    try:
        text = tables(*collect(options.out))
    except ColampError as error:
        print(f"colamp.convergence: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

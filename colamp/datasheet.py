"""Fill a datasheet template with the figures of a finished sign-off run.

python3 -m colamp.datasheet --run build/signoff/colamp --template doc/datasheet.in.md --out doc/datasheet.md

The template is Markdown with placeholders of the form {{KIND ARGUMENT ...}}, each on one line.
Arguments are split as a shell would, so a label with spaces is quoted. FORMAT is a printf format
with a precision (%.2f, %+.3f, %.4g, %.1e). The first argument of a placeholder may be @NAME, which
takes its figures from the sign-off folder NAME beside the run folder (build/signoff/NAME) in
place of the run folder itself.

{{run}}
    The run folder as given on the command line.
{{version}}
    The signoff version that wrote the run's report.json.
{{spec [BENCH=LABEL ...]}}
    The specification table of spec/table.md, every row as signoff wrote it, with a Source column
    added. Empty Worst, Where, Least and Greatest cells read "none". The source of a row is read
    from the cells.spice of its bench's runs: "extracted core" when some cells are extracted and
    the others are schematics, "extracted layout" when all are extracted, "schematic" when none
    is. A bench that runs a command has no cells to read, so its label is given as BENCH=LABEL.
    Rows are matched to the configuration signoff/NAME.toml (NAME is the run folder's name up to
    its first dot) by their about text.
{{value ROW CORNER[#N[/M]] FORMAT}}
    One value of spec/values.csv: row ROW where the first word of its "where" field is CORNER.
    #N picks the Nth value of the row at that corner, in file order, and is needed when they
    differ. /M fails the placeholder unless there are exactly M of them. CORNER worst picks the
    value that the table prints as the row's Worst.
{{where ROW}}
    The Where cell of the row in the table (the corner of its worst value).
{{fig BENCH CORNER NAME[#N[/M]] FORMAT}}
    A figure that the bench printed as a line "NAME = NUMBER" in spec/BENCH/CORNER/run.log,
    post.log or command.log. #N picks the Nth printing, in that order of the logs, and is needed
    when the printings differ. /M fails the placeholder unless there are exactly M printings.
{{source BENCH [CORNER]}}
    The source of a bench's figures, as in the Source column, at one corner or at every corner
    that the run holds.
{{timing BENCH CORNER}}
    A table of the sequencer's integer parameters and localparams (colamp.timing) in clock cycles
    and microseconds, with the clock period from the tclk_s or clock_s line of
    spec/BENCH/CORNER/BENCH.params.
{{cycle NAME}}
    One of those parameters in clock cycles.
{{report NAME FORMAT}}
    A figure of the run's report.json (such as colamp_integrator.area_um2).
{{check CHECK ITEM}}
    The text of one item of a check in the run's report.json (such as lvs colamp_integrator).

A placeholder that cannot be filled stops the run with every such placeholder listed, and no
output is written.
"""

import argparse
import csv
import json
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

from colamp import ColampError
from colamp.params import read_params
from colamp.timing import read_cycles

ROOT = Path(__file__).resolve().parent.parent
PLACEHOLDER = re.compile(r"\{\{(.*?)\}\}")
FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
FORMAT = re.compile(r"%[+ ]?\.\d+[fFeEgG]")
SELECTOR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)(?:#(\d+)(?:/(\d+))?)?")
LOGS = ("run.log", "post.log", "command.log")
VALUE_COLUMNS = ("Worst", "Where", "Least", "Greatest")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(ColampError):
    pass


def _format(value, form):
    if not FORMAT.fullmatch(form):
        raise DatasheetError(f"'{form}' is not a format with a precision, such as %.2f or %.3g")
    return form % value


def _select(text):
    """NAME, NAME#N or NAME#N/M, with N counted from 1 and M the count expected."""
    match = SELECTOR.fullmatch(text)
    if not match:
        raise DatasheetError(f"'{text}' is not a name, NAME#N or NAME#N/M")
    index = int(match.group(2)) if match.group(2) else None
    count = int(match.group(3)) if match.group(3) else None
    if index == 0 or (count is not None and index > count):
        raise DatasheetError(f"'{text}': values are counted from #1 up to the count after the slash")
    return match.group(1), index, count


def _pick(found, selector, what, hint):
    """One value of those found, by index or because they all agree."""
    index, count = selector
    if not found:
        raise DatasheetError(f"{what} is missing")

    # A bench that skips a printing shifts every later index, so the template can pin the count.
    if count is not None and len(found) != count:
        raise DatasheetError(f"{what} has {len(found)} value(s) where the template expects {count}")
    if index is not None:
        if index > len(found):
            raise DatasheetError(f"{what} has {len(found)} value(s), so #{index} does not exist")
        return found[index - 1]
    if len(set(found)) > 1:
        listed = ", ".join(f"{value:g}" for value in found)
        raise DatasheetError(f"{what} has {len(found)} different values ({listed}). Pick one with {hint}#N")
    return found[0]


# RUN FOLDER

class Run:
    def __init__(self, folder, config_dir):
        self.folder = Path(folder)
        self.config_dir = Path(config_dir)
        if not self.folder.is_dir():
            raise DatasheetError(f"run folder {self.folder} does not exist")
        self._table = None
        self._values = None
        self._config = None
        self._report = None
        self._logs = {}

    @property
    def name(self):
        return self.folder.name.split(".")[0]

    # spec table
    def table(self):
        if self._table is None:
            self._table = read_table(self.folder / "spec" / "table.md")
        return self._table

    def values(self):
        if self._values is None:
            self._values = read_values(self.folder / "spec" / "values.csv")
        return self._values

    def config(self):
        if self._config is None:
            self._config = read_config(self.config_dir / f"{self.name}.toml")
        return self._config

    def report(self):
        if self._report is None:
            path = self.folder / "report.json"
            try:
                self._report = json.loads(path.read_text(encoding="utf-8"))
            except OSError as error:
                raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
            except json.JSONDecodeError as error:
                raise DatasheetError(f"{path}: not JSON ({error})") from None
        return self._report

    def table_row(self, row):
        spec = self.config()["spec"]
        if row not in spec:
            raise DatasheetError(f"no row {row} in the configuration {self.config()['path']}")
        about = spec[row].get("about", row)
        header, rows = self.table()
        matches = [cells for cells in rows if cells[header.index("Row")] in (about, row)]
        if len(matches) != 1:
            raise DatasheetError(f"row {row} ('{about}') appears {len(matches)} times in the table "
                                 f"{self.folder / 'spec' / 'table.md'}")
        return dict(zip(header, matches[0]))

    # bench logs
    def bench_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"no run of bench {bench} at {corner} ({folder} does not exist)")
        return folder

    def figures(self, bench, corner):
        key = (bench, corner)
        if key not in self._logs:
            folder = self.bench_folder(bench, corner)
            logs = [folder / name for name in LOGS if (folder / name).is_file()]
            if not logs:
                raise DatasheetError(f"{folder} holds none of {', '.join(LOGS)}")
            printed = {}
            for log in logs:
                for line in log.read_text(encoding="utf-8", errors="replace").splitlines():
                    match = FIGURE_LINE.fullmatch(line)
                    if match:
                        printed.setdefault(match.group(1), []).append(float(match.group(2)))
            self._logs[key] = printed
        return self._logs[key]

    def source(self, bench, corners=None):
        if corners is None:
            base = self.folder / "spec" / bench
            corners = sorted(path.name for path in base.iterdir() if path.is_dir()) if base.is_dir() else []
            if not corners:
                raise DatasheetError(f"the run holds no corner of bench {bench}")
        labels = []
        for corner in corners:
            label = cells_source(self.bench_folder(bench, corner) / "cells.spice")
            if label not in labels:
                labels.append(label)
        return " and ".join(labels)


def read_table(path):
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the specification table ({error.strerror})") from None
    rows = [_cells(line) for line in lines if line.strip().startswith("|")]
    if len(rows) < 2 or not all(set(cell) <= set("-: ") and cell for cell in rows[1]):
        raise DatasheetError(f"{path}: not a Markdown table with a header line")
    header, body = rows[0], rows[2:]
    if "Row" not in header:
        raise DatasheetError(f"{path}: the table has no Row column")
    for cells in body:
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells against {len(header)} in the header")
    return header, body


def _cells(line):
    text = line.strip()
    if text.startswith("|"):
        text = text[1:]
    if text.endswith("|") and not text.endswith("\\|"):
        text = text[:-1]
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", text)]


def read_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header must be {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where {len(VALUES_HEADER)} belong")
        entry = dict(zip(VALUES_HEADER, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{entry['value']}' is not a number") from None
        if not math.isfinite(entry["value"]):
            raise DatasheetError(f"{path}:{number}: the value is not finite")
        entry["corner"] = entry["where"].split(",")[0].strip()
        values.append(entry)
    return values


def read_config(path):
    """Rows and benches of a sign-off configuration, with its included limits."""
    path = Path(path)

    def load(file):
        try:
            return tomllib.loads(file.read_text(encoding="utf-8"))
        except OSError as error:
            raise DatasheetError(f"{file}: cannot read the configuration ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: {error}") from None

    top = load(path)
    documents = []
    includes = top.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        candidates = [ROOT / include, path.parent / include]
        found = next((candidate for candidate in candidates if candidate.is_file()), None)
        if found is None:
            raise DatasheetError(f"{path}: included file {include} not found")
        documents.append(load(found))
    documents.append(top)

    spec, benches, cells = {}, {}, set()
    for document in documents:
        for row in document.get("spec", []):
            spec[row["name"]] = row
        for bench in document.get("bench", []):
            benches[bench["name"]] = bench
        for cell in document.get("cell", []):
            cells.add(cell["name"])
        library = document.get("library", {})
        cells.update(library.get("cells", []))
    return {"path": path, "spec": spec, "bench": benches, "cell": cells}


def cells_source(path):
    """extracted core, extracted layout or schematic, from the header line above every cell."""
    try:
        lines = Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    extracted, schematic = [], []
    previous = ""
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            name = words[1]
            if re.fullmatch(rf"\*\s*{re.escape(name)},\s*extracted\b.*", previous.strip()):
                extracted.append(name)
            else:
                schematic.append(name)
        if line.strip():
            previous = line
    if not extracted and not schematic:
        raise DatasheetError(f"{path} holds no cell, so the source of its figures cannot be named")
    if extracted and schematic:
        return "extracted core"
    return "extracted layout" if extracted else "schematic"


# PLACEHOLDERS

class Filler:
    def __init__(self, run):
        self.run = run
        self.others = {}

    def _run_for(self, arguments):
        if arguments and arguments[0].startswith("@"):
            name = arguments[0][1:]
            if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
                raise DatasheetError(f"'{arguments[0]}' is not a run name")
            if name not in self.others:
                self.others[name] = Run(self.run.folder.parent / name, self.run.config_dir)
            return self.others[name], arguments[1:]
        return self.run, arguments

    def fill(self, text):
        try:
            words = shlex.split(text)
        except ValueError as error:
            raise DatasheetError(f"cannot split the arguments ({error})") from None
        if not words:
            raise DatasheetError("empty placeholder")
        kind, arguments = words[0], words[1:]
        handler = getattr(self, f"_{kind}", None)
        if handler is None:
            raise DatasheetError(f"unknown placeholder kind '{kind}'")
        run, arguments = self._run_for(arguments)
        return handler(run, arguments)

    @staticmethod
    def _count(arguments, low, high, usage):
        if not low <= len(arguments) <= high:
            raise DatasheetError(f"usage: {{{{{usage}}}}}")

    def _run(self, run, arguments):
        self._count(arguments, 0, 0, "run")
        return str(run.folder)

    def _version(self, run, arguments):
        self._count(arguments, 0, 0, "version")
        version = run.report().get("version")
        if not version:
            raise DatasheetError(f"{run.folder}/report.json names no version")
        return str(version)

    def _value(self, run, arguments):
        self._count(arguments, 3, 3, "value ROW CORNER[#N[/M]] FORMAT")
        row, corner_text, form = arguments
        corner, index, count = _select(corner_text)
        entries = [entry for entry in run.values() if entry["row"] == row]
        if not entries:
            raise DatasheetError(f"row {row} has no value in {run.folder}/spec/values.csv")
        if corner == "worst":
            if index is not None:
                raise DatasheetError("worst takes no #N or /M")
            return _format(self._worst(run, row, entries), form)
        found = [entry["value"] for entry in entries if entry["corner"] == corner]
        return _format(_pick(found, (index, count), f"row {row} at {corner}", corner), form)

    def _worst(self, run, row, entries):
        cells = run.table_row(row)
        printed, where = cells.get("Worst", ""), cells.get("Where", "")
        if not printed:
            raise DatasheetError(f"the table gives row {row} no worst value (status: {cells.get('Status', '')})")
        try:
            worst = float(printed)
        except ValueError:
            raise DatasheetError(f"the table's worst value of row {row}, '{printed}', is not a number") from None

        # The table rounds to a few digits, so the full value is the one of values.csv that rounds to it.
        digits = len(re.sub(r"[^0-9]", "", re.split(r"[eE]", printed)[0]).lstrip("0")) or 1
        tolerance = 0.51 * 10 ** (math.floor(math.log10(abs(worst))) - digits + 1) if worst else 1e-12
        found = sorted({entry["value"] for entry in entries
                        if entry["where"] == where and abs(entry["value"] - worst) <= tolerance})
        if len(found) != 1:
            raise DatasheetError(f"{len(found)} values of row {row} at '{where}' match the table's worst {printed}")
        return found[0]

    def _where(self, run, arguments):
        self._count(arguments, 1, 1, "where ROW")
        cells = run.table_row(arguments[0])
        if not cells.get("Where"):
            raise DatasheetError(f"the table gives row {arguments[0]} no Where (status: {cells.get('Status', '')})")
        return cells["Where"]

    def _fig(self, run, arguments):
        self._count(arguments, 4, 4, "fig BENCH CORNER NAME[#N[/M]] FORMAT")
        bench, corner, name_text, form = arguments
        name, index, count = _select(name_text)
        found = run.figures(bench, corner).get(name, [])
        return _format(_pick(found, (index, count), f"figure {name} of bench {bench} at {corner}", name), form)

    def _source(self, run, arguments):
        self._count(arguments, 1, 2, "source BENCH [CORNER]")
        return run.source(arguments[0], arguments[1:] or None)

    def _cycle(self, run, arguments):
        self._count(arguments, 1, 1, "cycle NAME")
        cycles = read_cycles()
        if arguments[0] not in cycles:
            raise DatasheetError(f"the sequencer declares no parameter {arguments[0]}")
        return str(cycles[arguments[0]])

    def _timing(self, run, arguments):
        self._count(arguments, 2, 2, "timing BENCH CORNER")
        bench, corner = arguments
        params = read_params(run.bench_folder(bench, corner) / f"{bench}.params")
        keys = [key for key in ("tclk_s", "clock_s") if key in params]
        if not keys:
            raise DatasheetError(f"{bench}.params at {corner} gives no tclk_s or clock_s")
        clock = params.positive(keys[0])
        lines = ["| Localparam | Cycles | Time (us) |", "|---|---|---|"]
        for name, cycles in read_cycles().items():
            lines.append(f"| {name} | {cycles} | {cycles * clock * 1e6:.2f} |")
        return "\n".join(lines)

    def _report(self, run, arguments):
        self._count(arguments, 2, 2, "report NAME FORMAT")
        name, form = arguments
        figures = run.report().get("figures", {})
        if name not in figures or not isinstance(figures[name], (int, float)):
            raise DatasheetError(f"{run.folder}/report.json has no figure {name}")
        return _format(figures[name], form)

    def _check(self, run, arguments):
        self._count(arguments, 2, 2, "check CHECK ITEM")
        check, item = arguments
        items = run.report().get("checks", {}).get(check, {}).get("items", [])
        texts = [entry.get("text", "") for entry in items if entry.get("name") == item]
        if len(texts) != 1 or not texts[0]:
            raise DatasheetError(f"{run.folder}/report.json has no item {item} of check {check}")
        return texts[0]

    def _spec(self, run, arguments):
        labels = {}
        for argument in arguments:
            bench, equals, label = argument.partition("=")
            if not equals or not bench or not label:
                raise DatasheetError(f"'{argument}' is not BENCH=LABEL")
            labels[bench] = label

        config = run.config()
        for bench in labels:
            if "command" not in config["bench"].get(bench, {}):
                raise DatasheetError(f"{bench} is not a bench that runs a command in {config['path']}, "
                                     "so its source is read from the run")

        header, rows = run.table()
        by_about = {row.get("about", name): name for name, row in config["spec"].items()}
        values = run.values()
        lines = ["| " + " | ".join(header + ["Source"]) + " |", "|" + "---|" * (len(header) + 1)]
        for cells in rows:
            text = cells[header.index("Row")]
            name = by_about.get(text, text if text in config["spec"] else None)
            if name is None:
                raise DatasheetError(f"the table row '{text}' is not a row of {config['path']}; "
                                     "the configuration has changed since the run")
            corners = []
            for entry in values:
                if entry["row"] == name and entry["corner"] not in corners:
                    corners.append(entry["corner"])
            source = self._row_source(run, config, name, corners, labels) if corners else "none"
            copied = [cell if cell or column not in VALUE_COLUMNS else "none"
                      for column, cell in zip(header, cells)]
            lines.append("| " + " | ".join(copied + [source]) + " |")
        return "\n".join(lines)

    @staticmethod
    def _row_source(run, config, name, corners, labels):
        figure = config["spec"][name].get("figure", "")
        prefix = figure.split(".")[0]
        bench = config["bench"].get(prefix)
        if bench is None:
            if prefix in config["cell"]:
                return "layout"
            raise DatasheetError(f"row {name}: figure {figure} names no bench or cell of {config['path']}")
        if "command" in bench:
            if prefix not in labels:
                raise DatasheetError(f"row {name}: bench {prefix} runs a command, so its source cannot be "
                                     f"read from the run; give it as {prefix}=LABEL")
            return labels[prefix]
        return run.source(prefix, corners)


def generate(template_text, filler, template_name):
    """The filled text, or DatasheetError listing every placeholder that could not be filled."""
    errors = []
    output = []
    for number, line in enumerate(template_text.splitlines(keepends=True), start=1):
        def replace(match):
            try:
                return filler.fill(match.group(1).strip())
            except ColampError as error:
                errors.append(f"{template_name}:{number}: {match.group(0)}: {error}")
                return match.group(0)

        filled = PLACEHOLDER.sub(replace, line)
        rest = PLACEHOLDER.sub("", line)
        if "{{" in rest or "}}" in rest:
            errors.append(f"{template_name}:{number}: unparsed placeholder (an unmatched {{{{ or }}}})")
        output.append(filled)
    if errors:
        raise DatasheetError("\n".join(errors))
    return "".join(output)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m colamp.datasheet",
                                     description="Fill a datasheet template from a finished sign-off run.")
    parser.add_argument("--run", required=True, help="sign-off run folder, such as build/signoff/colamp")
    parser.add_argument("--template", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--config-dir", default=str(ROOT / "signoff"),
                        help="folder of the sign-off configurations, NAME.toml for the run folder NAME")
    options = parser.parse_args(argv)

    template = Path(options.template)
    out = Path(options.out)
    try:
        if out.resolve() == template.resolve():
            raise DatasheetError("the output would overwrite the template")
        try:
            text = template.read_text(encoding="utf-8")
        except OSError as error:
            raise DatasheetError(f"{template}: cannot read the template ({error.strerror})") from None
        body = generate(text, Filler(Run(options.run, options.config_dir)), str(template))
    except ColampError as error:
        print(f"colamp.datasheet: {error}", file=sys.stderr)
        return 1

    command = "python3 -m colamp.datasheet " + shlex.join(argv)
    header = (f"<!-- Generated by {command} from the template {template}. "
              "Do not edit this file. Edit the template and run make datasheet. -->\n")
    partial = out.with_name(out.name + ".tmp")
    try:
        partial.write_text(header + body, encoding="utf-8")
        partial.replace(out)
    except OSError as error:
        print(f"colamp.datasheet: cannot write {out} ({error.strerror})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The datasheet's table of figures, written from the reports of `signoff run`.

Every [[spec]] row of each configuration gets a line: its limit, the least, typical (tt) and
greatest value over the corners and the rows' conditions (spec/values.csv of the run), the
condition of the worst, and its status as the report gives it, with the pending reason from
signoff/pending. A row that the report lacks and that is not pending stops the table.
"""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS_SUFFIX = ".limits.toml"
DIGITS = 5
SCHEMATIC_NOTE = re.compile(r"^(.+): simulated from the SPICE netlist, with no layout extracted$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed) on the (?:schematic|layout)\b")
BLOCK_NAMES = {"malgap_core": "core", "malgap_amp": "amplifier"}
NO_VALUE = "-"


class DatasheetError(Exception):
    pass


# CONFIGURATION

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    locked: bool = False


@dataclass
class Config:
    path: Path
    name: str
    kind: str
    rows: list[Row]
    cells: list[str] = field(default_factory=list)
    drawn: list[str] = field(default_factory=list)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def read_config(path, root=ROOT):
    """A configuration with its included files, its rows in the order signoff lists them: included first."""
    path = Path(path)
    top = read_toml(root / path)
    parts = []
    includes = top.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts.append(read_toml(root / include))
    parts.append(top)
    kind = next((part["kind"] for part in parts if "kind" in part), None)
    if kind is None:
        raise DatasheetError(f"{path}: no kind")
    rows = []
    for part in parts:
        for spec in part.get("spec", []):
            try:
                rows.append(Row(spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                                spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)), part is not top))
            except KeyError as error:
                raise DatasheetError(f"{path}: a [[spec]] row has no {error.args[0]}")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a [[spec]] row name is repeated")
    library = {}
    for part in parts:
        library.update(part.get("library", {}))
    drawn = [cell["name"] for part in parts for cell in part.get("cell", []) if "layout" in cell]
    if "layout" in library:
        drawn = list(library.get("cells", []))
    return Config(path, top.get("name", path.stem), kind, rows, list(library.get("cells", [])), drawn)


def config_paths(folder):
    return sorted(path for path in Path(folder).glob("*.toml") if not path.name.endswith(LIMITS_SUFFIX))


# PENDING

def read_pending(path):
    """Each row of the pending list as (key, reason); keys without a colon are the project's parts."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise DatasheetError(f"{path}:{number}: a key with no reason")
        entries.append((fields[0], fields[1].strip()))
    return entries


def pending_reason(entries, config, row):
    """The reason of the pending row that covers NAME:spec:ROW, or None."""
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase("spec", parts[1]):
            continue
        name = parts[0]
        if not (fnmatch.fnmatchcase(config, name) or config.startswith(name + "-")):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, ":".join(parts[2:])):
            return reason
    return None


# REPORT

@dataclass
class Report:
    path: Path
    data: dict
    values: dict


def read_report(folder, name):
    path = Path(folder) / name / "report.json"
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON: {error}")
    for key in ("version", "name", "verdict", "checks", "figures"):
        if key not in data:
            raise DatasheetError(f"{path}: no '{key}'")
    if data["name"] != name:
        raise DatasheetError(f"{path}: the report is of '{data['name']}', expected '{name}'")
    if "spec" not in data["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return Report(path, data, read_values(Path(folder) / name / "spec" / "values.csv"))


def read_values(path):
    """Each row's (where, value, unit) from spec/values.csv."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise DatasheetError(f"{path}: header is not 'row,where,value,unit,...'")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(lines[0]):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, header has {len(lines[0])}")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{fields[2]}' is not a number")
        netlist = fields[4] if len(fields) > 4 else ""
        values.setdefault(fields[0], []).append((fields[1], value, fields[3], netlist))
    return values


def schematic_blocks(report):
    """The blocks that the report says were simulated from their schematics, or None if it names none."""
    for note in report.data["checks"]["spec"].get("notes", []):
        match = SCHEMATIC_NOTE.match(note)
        if match:
            return sorted(name.strip() for name in match[1].split(","))
    return None


def stretch_statuses(report):
    statuses = {}
    for note in report.data["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            statuses[match[1]] = match[2]
    return statuses


# ONE LINE

def number(value):
    return f"{value:.{DIGITS}g}"


def limit(row):
    if row.low is not None and row.high is not None:
        text = f"{number(row.low)} to {number(row.high)} {row.unit}"
    elif row.low is not None:
        text = f"at least {number(row.low)} {row.unit}"
    elif row.high is not None:
        text = f"at most {number(row.high)} {row.unit}"
    else:
        text = "none"
    return text.strip() + (" (stretch)" if row.stretch else "")


def corner(where):
    return re.split(r"[ ,]", where, 1)[0]


def spread(values):
    if not values:
        return NO_VALUE
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def worst_where(name, values, figure):
    """The conditions whose value is the report's worst figure; ties are all named."""
    tolerance = 1e-9 * max(1.0, abs(figure))
    wheres = [where for where, value, _, _ in values if abs(value - figure) <= tolerance]
    if not wheres:
        raise DatasheetError(f"row {name}: the report's figure {figure:g} is none of the row's values")
    return ", ".join(dict.fromkeys(wheres))


def source(config, row, values, macro):
    if row.figure.split(".", 1)[0] == "model":
        return "model"
    if config.kind == "analog":
        # a block's own configuration: signoff marks each value with the netlist it simulated
        netlists = {netlist for _, _, _, netlist in values}
        if netlists == {"layout"}:
            return "extracted"
        if netlists == {"schematic"}:
            return "schematic"
        if values:
            raise DatasheetError(f"{config.name}: row {row.name} mixes netlists {', '.join(sorted(netlists))}")
        return "extracted" if config.drawn else "schematic"
    return macro


def macro_source(config, report):
    """Which blocks the whole-macro rows simulated from layout, from the configuration, checked against the report."""
    schematic = sorted(set(config.cells) - set(config.drawn))
    said = schematic_blocks(report)
    if said is not None and said != schematic:
        raise DatasheetError(f"{report.path}: the run simulated {', '.join(said)} from schematics, "
                             f"the configuration draws all but {', '.join(schematic) or 'none'}")
    if said is None and schematic:
        raise DatasheetError(f"{report.path}: no note names the blocks simulated from schematics")
    drawn = [cell for cell in config.cells if cell in config.drawn]
    if not drawn:
        return "schematic"
    names = " and ".join(BLOCK_NAMES.get(cell, cell) for cell in sorted(drawn, key=lambda cell: cell != "malgap_core"))
    return f"{names} extracted, other blocks schematic" if schematic else f"{names} extracted"


def note(notes, text):
    """The number of a note below the table; rows with the same reason share one."""
    if text not in notes:
        notes.append(text)
    return notes.index(text) + 1


def line(config, row, report, pending, macro, notes):
    """The table's cells for one row; a reason goes to the notes below the table."""
    items = {item["name"]: item for item in report.data["checks"]["spec"].get("items", [])}
    figure = report.data["figures"].get(f"spec.{row.name}")
    values = report.values.get(row.name, [])
    reason = pending_reason(pending, config.name, row.name)
    for where, value, unit, _ in values:
        if unit != row.unit:
            raise DatasheetError(f"{report.path.parent}/spec/values.csv: {row.name} at {where} is in '{unit}', "
                                 f"the row's unit is '{row.unit}'")

    if row.stretch:
        status = stretch_statuses(report).get(row.name)
        if status is None and reason is None:
            raise DatasheetError(f"{report.path}: no note gives the status of stretch row {row.name}, and it is not pending")
        status = f"stretch, {status}" if status else "pending"
    elif row.name in items:
        item = items[row.name]
        if item["status"] == "pass":
            status = "met"
        elif reason is not None:
            status = "pending"
        elif item["status"] == "fail":
            status = "missed"
        elif item["status"] == "error":
            status = "error"
        else:
            raise DatasheetError(f"{report.path}: row {row.name} has status '{item['status']}'")
    elif reason is not None:
        status = "pending"
    else:
        raise DatasheetError(f"{report.path}: row {row.name} of {config.path} is neither reported nor pending; "
                             "run signoff again or list it in signoff/pending")

    if figure is None:
        if status == "met" or status.startswith("stretch"):
            raise DatasheetError(f"{report.path}: row {row.name} is {status} but has no figure")
        worst = "no figure"
    else:
        if not values:
            raise DatasheetError(f"{report.path.parent}/spec/values.csv: no values of row {row.name}, "
                                 f"whose figure is {figure:g}")
        worst = worst_where(row.name, values, figure)
    if status == "pending":
        status = f"pending ({note(notes, reason)})"
    elif status == "error" or figure is None:
        # a row that failed without a figure, or could not run: the report's words say why
        status = f"{status} ({note(notes, items[row.name].get('text', ''))})"
    elif status not in ("met", "missed", "stretch, met", "stretch, missed"):
        raise DatasheetError(f"{report.path}: row {row.name} has status '{status}'")

    numbers = [value for _, value, _, _ in values]
    typical = [value for where, value, _, _ in values if corner(where) == "tt"]
    least = number(min(numbers)) if numbers else NO_VALUE
    greatest = number(max(numbers)) if numbers else NO_VALUE
    return [row.name, row.about, limit(row), least, spread(typical), greatest, worst, status,
            source(config, row, values, macro)]


# THE RUN

def git(*arguments, root=ROOT):
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if done.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {done.stderr.strip() or 'failed'}")
    return done.stdout


def changed_inputs(report, root=ROOT):
    """The run's tracked inputs whose content differs from this tree's."""
    tracked = set(git("ls-files", root=root).split())
    changed = []
    for name, digest in sorted(report.data.get("inputs", {}).items()):
        path = (root / name).resolve()
        relative = path.relative_to(root.resolve()).as_posix() if path.is_relative_to(root.resolve()) else name
        if relative not in tracked:
            continue
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(relative)
    return sorted(set(changed))


def run_line(report):
    data = report.data
    date = data.get("date")
    if date is None:
        written = datetime.datetime.fromtimestamp(report.path.stat().st_mtime, datetime.timezone.utc)
        date = f"report.json written {written:%Y-%m-%d %H:%M} UTC (the report holds no date)"
    return f"{data['name']}: signoff {data['version']}, verdict {data['verdict']}, {date}"


def write(configs, runs, pending_path, root=ROOT):
    """The text of the table, for the configurations in the order given."""
    pending = read_pending(root / pending_path)
    reports = {config.name: read_report(runs, config.name) for config in configs}
    header = ["Row", "About", "Limit", "Minimum", "Typical (tt)", "Maximum", "Worst at", "Status", "Source"]
    lines, notes = [], []
    for config in configs:
        report = reports[config.name]
        macro = macro_source(config, report) if config.kind != "analog" else "extracted"
        lines += [line(config, row, report, pending, macro, notes) for row in config.rows]
    head = git("rev-parse", "--short", "HEAD", root=root).strip()
    text = ["Generated by `make datasheet-table` from the reports of `signoff run` on each configuration; "
            "do not edit it by hand.", ""]
    text.append(f"Table generated at commit {head} from these reports:")
    text.append("")
    text += [f"- {run_line(reports[config.name])}" for config in configs]
    changed = sorted({name for report in reports.values() for name in changed_inputs(report, root)})
    text.append("")
    text.append("The runs' tracked inputs match this tree." if not changed else
                f"Tracked inputs that differ between the runs and this tree: {', '.join(changed)}.")
    text += ["", "Minimum, typical and maximum are over the corners and the rows' conditions (for mismatch rows, over "
             "the samples or the statistic's bounds); 'Worst at' names the conditions of the report's figure. "
             "'Source' says what was simulated: the Python model, the extracted layout of one block, or the "
             "whole macro.", ""]
    text.append("| " + " | ".join(header) + " |")
    text.append("|" + "---|" * len(header))
    for cells in lines:
        text.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    if notes:
        text += ["", "Notes:", ""] + [f"{index}. {note}" for index, note in enumerate(notes, 1)]
    return "\n".join(text) + "\n"


def write_binding(configs, runs, pending_path, root=ROOT):
    """The short table of the specification's binding rows (the included limits, not stretch), for the README:
    limit, worst figure, where and source, from the same reports as the datasheet's table."""
    pending = read_pending(root / pending_path)
    header = ["Row", "Limit", "Worst", "Where", "Status", "Source"]
    text = [f"Generated by `make datasheet-table` from the same reports as the datasheet's table (commit "
            f"{git('rev-parse', '--short', 'HEAD', root=root).strip()}); do not edit it by hand.", "",
            "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for config in configs:
        if config.kind == "analog":
            continue
        report = read_report(runs, config.name)
        macro = macro_source(config, report)
        for row in config.rows:
            if not row.locked or row.stretch:
                continue
            cells = line(config, row, report, pending, macro, [])
            figure = report.data["figures"].get(f"spec.{row.name}")
            worst = "no figure" if figure is None else f"{number(figure)} {row.unit}"
            status = cells[7].split(" (", 1)[0]
            where = cells[6] if figure is not None else NO_VALUE
            text.append("| " + " | ".join(cell.replace("|", "\\|") for cell in
                                          [row.about, cells[2], worst, where, status, cells[8]]) + " |")
    return "\n".join(text) + "\n"


BEGIN = "<!-- figures: generated by `make datasheet-table` (malgap/datasheet.py) from the CI run's reports; do not edit below -->"
END = "<!-- figures: end of the generated table -->"
BINDING_BEGIN = "<!-- binding rows: generated by `make datasheet-table` (malgap/datasheet.py) from the CI run's reports; do not edit below -->"
BINDING_END = "<!-- binding rows: end of the generated table -->"


def splice(document, table, begin=BEGIN, end=END):
    """The document with the text between its begin and end marker lines replaced by the table."""
    lines = document.split("\n")
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise DatasheetError("the document does not hold the table's two marker lines once each, in order")
    first, last = lines.index(begin), lines.index(end)
    return "\n".join(lines[:first + 1] + [""] + table.rstrip("\n").split("\n") + [""] + lines[last:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m malgap.datasheet", description=__doc__.split("\n")[0])
    parser.add_argument("--runs", default="build/signoff", help="signoff's output folder, with NAME/report.json for each configuration")
    parser.add_argument("--configs", default="signoff", help="folder of the configurations (*.toml, not *.limits.toml)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", help="a file that holds the table alone")
    parser.add_argument("--into", help="a document whose lines between the markers BEGIN and END take the table")
    parser.add_argument("--binding-into", help="a document whose lines between the binding markers take the binding rows' table")
    options = parser.parse_args(argv)
    if bool(options.out) == bool(options.into):
        parser.error("give one of --out and --into")
    try:
        paths = config_paths(ROOT / options.configs)
        if not paths:
            raise DatasheetError(f"{options.configs}: no configuration")
        configs = [read_config(path.relative_to(ROOT), ROOT) for path in paths]
        # the macro first, then the blocks
        configs.sort(key=lambda config: (config.kind == "analog", config.name))
        text = write(configs, options.runs, options.pending)
        binding = write_binding(configs, options.runs, options.pending) if options.binding_into else None
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if options.out:
        Path(options.out).write_text(text)
        print(f"{options.out}: {text.count(chr(10))} lines")
        return 0
    try:
        document = splice(Path(options.into).read_text(), text)
    except (OSError, DatasheetError) as error:
        print(f"error: {options.into}: {error}", file=sys.stderr)
        return 1
    if binding is not None:
        try:
            readme = splice(Path(options.binding_into).read_text(), binding, BINDING_BEGIN, BINDING_END)
        except (OSError, DatasheetError) as error:
            print(f"error: {options.binding_into}: {error}", file=sys.stderr)
            return 1
    Path(options.into).write_text(document)
    print(f"{options.into}: the table's {text.count(chr(10))} lines between its markers")
    if binding is not None:
        Path(options.binding_into).write_text(readme)
        print(f"{options.binding_into}: the binding rows' {binding.count(chr(10))} lines between their markers")
    return 0


if __name__ == "__main__":
    sys.exit(main())

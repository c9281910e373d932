#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ldo.toml"
CORE_CONFIG = "signoff/core.toml"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.md"

README_MARKERS = (
    "<!-- results table: written by doc/write_tables.py from the sign-off run; do not edit by hand -->",
    "<!-- end of results table -->",
)
DATASHEET_MARKERS = (
    "<!-- electrical table: written by doc/write_tables.py from the sign-off run; do not edit by hand -->",
    "<!-- end of electrical table -->",
)

# command benches and what their figures come from
COMMAND_SOURCES = {"model": "model", "rtl": "logic simulation", "flow": "routed logic"}
README_SOURCES = {"schematic, no core": "schematic", "schematic": "schematic", "extracted core": "extracted core"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+?)(?::|$)")


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    quantity: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool = False
    values: list = field(default_factory=list)  # (where, value)
    nominal: float | None = None
    status: str = ""
    source: str = ""
    label: str = ""


# NUMBERS AND LIMITS

def figure(value, digits=3):
    """Three significant digits, or as many as asked, and whole numbers from 1000 up."""
    if value == 0:
        return "0"
    if abs(float(f"{value:.{digits}g}")) >= 1000:
        return f"{value:.0f}"
    text = f"{value:#.{digits}g}"
    if "e" in text:
        return f"{value:.2e}"
    return text.rstrip(".")


def bound(value):
    return f"{value:g}"


def digits_for(row):
    """Three significant digits, or as many as the row's limit has, so a figure near 1.218 shows its gap."""
    counts = [len(bound(abs(value)).replace(".", "").strip("0")) for value in (row.low, row.high)
              if value is not None and value != 0 and "e" not in bound(value)]
    return max([3] + counts)


def limit_text(row, with_unit=True):
    unit = f" {row.unit}" * bool(with_unit and row.unit)
    if row.low is not None and row.high is not None:
        if row.low == -row.high:
            return f"within {bound(row.high)}{unit}"
        return f"{bound(row.low)} to {bound(row.high)}{unit}"
    if row.high is not None:
        if row.high == 0 and not row.unit:
            return "0"
        return f"at most {bound(row.high)}{unit}"
    if row.low is not None:
        return f"at least {bound(row.low)}{unit}"
    return ""


def margin(row, value):
    """Distance inside the row's limits; negative outside."""
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides, default=0.0)


def worst(row, values):
    """The (where, value) pair nearest to a limit or furthest beyond it; the first of equals."""
    if not values:
        raise TableError(f"{row.name}: no values to compare")
    return min(values, key=lambda pair: margin(row, pair[1]))


def corner_of(where):
    return where.split(",")[0].split()[0]


# CONFIGURATION

def git_reader(commit):
    def read(path):
        shown = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True, text=True)
        if shown.returncode != 0:
            raise TableError(f"git has no {path} at {commit}: {shown.stderr.strip()}")
        return shown.stdout
    return read


def file_reader(base):
    def read(path):
        full = Path(base) / path
        if not full.is_file():
            raise TableError(f"{full} is missing")
        return full.read_text()
    return read


def load_config(read, path, seen=()):
    """Rows and benches of a configuration, its includes first, as signoff merges them."""
    if path in seen:
        raise TableError(f"{path} includes itself")
    try:
        data = tomllib.loads(read(path))
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    includes = data.get("include", [])
    rows, benches = [], {}
    for included in [includes] if isinstance(includes, str) else includes:
        more_rows, more_benches = load_config(read, included, (*seen, path))
        rows += more_rows
        benches |= more_benches
    for entry in data.get("spec", []):
        bench, _, quantity = entry.get("figure", "").partition(".")
        if not (entry.get("name") and bench and quantity):
            raise TableError(f"{path}: a row without a name or a figure BENCH.NAME")
        rows.append(Row(entry["name"], bench, quantity, entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), bool(entry.get("stretch", False))))
    for entry in data.get("bench", []):
        benches[entry["name"]] = entry
    return rows, benches


# RUN FOLDER

def read_values(path):
    """values.csv as {row: [(where, value, unit)]}, in the file's order."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: header is {header}, not row,where,value,unit,netlist")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 5:
                raise TableError(f"{path}:{number}: {len(fields)} fields, not 5")
            name, where, text, unit, _ = fields
            if not re.fullmatch(NUMBER, text.strip()):
                raise TableError(f"{path}:{number}: value {text!r} is not a number")
            value = float(text)
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {text!r} is not finite")
            if not where:
                raise TableError(f"{path}:{number}: no corner in the where column")
            found.setdefault(name, []).append((where, value, unit))
    return found


def read_report(path):
    """(report, spec check) of report.json; fails without a spec check."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    for key in ("verdict", "checks"):
        if key not in report:
            raise TableError(f"{path} has no {key}")
    spec = report["checks"].get("spec")
    if spec is None:
        raise TableError(f"{path} has no spec check")
    for key in ("items", "notes", "figures"):
        if key not in spec:
            raise TableError(f"{path}: the spec check has no {key}")
    broken = [item for item in spec["items"] if item.get("name") == "run"]
    if broken:
        raise TableError(f"{path}: the spec check could not run: {broken[0].get('text', '')}")
    return report, spec


def core_netlist(cells):
    """What a run simulated of ldo_core, from the cells file that signoff wrote for it."""
    if not cells.is_file():
        raise TableError(f"{cells} is missing")
    comment = None
    for line in cells.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["*"] and len(fields) > 1:
            comment = line
        elif len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == "ldo_core":
            return "extracted core" if comment and "extracted" in comment else "schematic"
    return "schematic, no core"


def bench_source(run, row, benches):
    if row.bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[row.bench]
    entry = benches.get(row.bench)
    if entry is None:
        raise TableError(f"{row.name}: the configuration has no bench {row.bench}")
    if "command" in entry:
        raise TableError(f"{row.name}: no source is known for the command bench {row.bench}")
    folders = sorted((run / "spec" / row.bench).glob("*/cells.spice"))
    if not folders:
        raise TableError(f"{row.name}: {run / 'spec' / row.bench} holds no run with a cells.spice")
    kinds = {core_netlist(path) for path in folders}
    if len(kinds) != 1:
        raise TableError(f"{row.name}: the runs of bench {row.bench} differ: {', '.join(sorted(kinds))}")
    return kinds.pop()


def nominal_from_log(run, row):
    """The row's figure as the nominal tt run of its bench printed it, or None without such a run."""
    log = run / "spec" / row.bench / "tt" / "run.log"
    if not log.is_file():
        return None
    pattern = re.compile(rf"^\s*{re.escape(row.quantity)}\s*=\s*({NUMBER})(?:\s|$)")
    printed = [float(match.group(1)) for line in log.read_text(errors="replace").splitlines()
               if (match := pattern.match(line))]
    if not printed:
        raise TableError(f"{log} prints no {row.quantity}")
    return worst(row, [("tt", value) for value in printed])[1]


def item_status(row, items, values):
    mine = [item for item in items if item.get("name") == row.name or item.get("name", "").startswith(row.name + "/")]
    if not mine:
        raise TableError(f"report.json has no item for row {row.name}")
    if all(item.get("status") == "pass" for item in mine):
        return "met"
    listed = any(item.get("pending") for item in mine if item.get("status") != "pass")
    if not values:
        return "not built, listed" if listed else "not measured"
    return "missed, listed" if listed else "missed"


def stretch_status(row, notes):
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match and match.group(1) == row.name:
            said = match.group(2)
            for word in ("not measured", "missed", "met", "measured"):
                if said.startswith(word):
                    return word
            raise TableError(f"report.json: stretch row {row.name} has status {said!r}")
    raise TableError(f"report.json has no note for stretch row {row.name}")


def collect(run, read_config, config_path):
    """The configuration's rows, each with its values, typical, status and source from one run."""
    run = Path(run)
    rows, benches = load_config(read_config, config_path)
    values = read_values(run / "spec" / "values.csv")
    report, spec = read_report(run / "report.json")
    names = {row.name for row in rows}
    if unknown := sorted(set(values) - names):
        raise TableError(f"values.csv has rows that {config_path} lacks at this commit: {', '.join(unknown)}")
    for row in rows:
        found = values.get(row.name, [])
        units = {unit for _, _, unit in found}
        if units and units != {row.unit}:
            raise TableError(f"{row.name}: values.csv gives the unit {', '.join(sorted(units))}, the configuration {row.unit!r}")
        row.values = [(where, value) for where, value, _ in found]
        if row.stretch:
            row.status = stretch_status(row, spec["notes"])
        else:
            row.status = item_status(row, spec["items"], row.values)
        measured = f"spec.{row.name}" in spec["figures"]
        if measured and not row.values:
            raise TableError(f"row {row.name} has a figure in report.json, and is missing from values.csv")
        if row.values and not measured:
            raise TableError(f"row {row.name} is in values.csv, and has no figure in report.json")
        if row.values:
            row.source = bench_source(run, row, benches)
            # a statistic over the samples (a sigma) stands for its corner itself
            plain = [value for where, value in row.values if where == "tt" or where.startswith("tt, ")]
            row.nominal = plain[0] if plain else nominal_from_log(run, row)
    return rows, report


# TABLES

def tt_values(row):
    return [(where, value) for where, value in row.values if corner_of(where) == "tt"]


def tt_text(row):
    at_tt = tt_values(row)
    return figure(worst(row, at_tt)[1], digits_for(row)) + f" {row.unit}" * bool(row.unit) if at_tt else ""


def worst_text(row):
    if not row.values:
        return ""
    unit = f" {row.unit}" * bool(row.unit)
    if {corner_of(where) for where, _ in row.values} == {"tt"}:
        return "(tt only)"
    digits = digits_for(row)
    if len({value for _, value in row.values}) == 1:
        return figure(row.values[0][1], digits) + unit
    if row.low is not None and row.high is not None and row.low != -row.high:
        least = min(row.values, key=lambda pair: pair[1])
        most = max(row.values, key=lambda pair: pair[1])
        return (f"{figure(least[1], digits)}{unit} and {figure(most[1], digits)}{unit} "
                f"({corner_of(least[0])}, {corner_of(most[0])})")
    where, value = worst(row, row.values)
    return f"{figure(value, digits)}{unit} ({corner_of(where)})"


def readme_lines(rows, core_rows=()):
    lines = ["| row | limit | tt | worst case | netlist | status |", "|---|---|---|---|---|---|"]
    index = 0
    while index < len(rows):
        row = rows[index]
        group = [row]
        if row.status == "not built, listed":
            while (index + len(group) < len(rows) and rows[index + len(group)].bench == row.bench
                   and rows[index + len(group)].status == row.status):
                group.append(rows[index + len(group)])
        index += len(group)
        limits = {limit_text(member) for member in group}
        name = ", ".join(member.name for member in group) + " (stretch)" * row.stretch
        lines.append(f"| {name} | {limits.pop() if len(limits) == 1 else ''} | {tt_text(row)} | "
                     f"{worst_text(row)} | {row.source} | {row.status} |")
    for row in core_rows:
        lines.append(f"| {row.name} (`{CORE_CONFIG}`) | {limit_text(row)} | {tt_text(row)} | "
                     f"{worst_text(row)} | drawn core, extracted | {row.status} |")
    return lines


def typical_text(row):
    """Nominal tt, or the median of the tt samples marked with an asterisk where no nominal run exists."""
    if row.nominal is not None:
        return figure(row.nominal, digits_for(row)), False
    at_tt = [value for _, value in tt_values(row)]
    if not at_tt:
        return "", False
    return figure(statistics.median(at_tt), digits_for(row)) + "\\*", True


def datasheet_lines(rows, report, commit, core=None):
    corners = list(dict.fromkeys(corner_of(where) for row in rows for where, _ in row.values))
    sampled = any("sample" in where for row in rows for where, _ in row.values)
    run = f"`signoff run {CONFIG}` on commit {commit} (signoff {report.get('version', '?')}, verdict {report['verdict']}"
    if report.get("not_run"):
        run += f", checks not run: {', '.join(report['not_run'])}"
    run += ")"
    if core is not None:
        run += f" and `signoff run {CORE_CONFIG}` (verdict {core[1]['verdict']})"
    lines = [f"Figures from {run}. Minimum and maximum are taken over {', '.join(corners)}"
             + " and the mismatch samples" * sampled + ", and typical is tt without mismatch.", "",
             "| parameter | min | typ | max | unit | limit | source | status |",
             "|---|---|---|---|---|---|---|---|"]
    starred = False
    for row, source in [(row, README_SOURCES.get(row.source, row.source)) for row in rows] + \
            [(row, "extracted core") for row in (core[0] if core else [])]:
        numbers = [value for _, value in row.values]
        typical, star = typical_text(row)
        starred |= star
        digits = digits_for(row)
        least, most = (figure(min(numbers), digits), figure(max(numbers), digits)) if numbers else ("", "")
        lines.append(f"| {row.name}{' (stretch)' * row.stretch} | {least} | {typical} | {most} | {row.unit} | "
                     f"{limit_text(row, with_unit=False)} | {source} | {row.status} |")
    if starred:
        lines += ["", "\\* median of the tt mismatch samples, where the run has no nominal tt point for the bench"]
    return lines


# MARKED REGIONS

def replace_between(text, markers, body, name):
    """The text with the lines between the two marker lines replaced by body."""
    lines = text.split("\n")
    starts = [number for number, line in enumerate(lines) if line.strip() == markers[0]]
    ends = [number for number, line in enumerate(lines) if line.strip() == markers[1]]
    for marker, found in zip(markers, (starts, ends)):
        if len(found) != 1:
            raise TableError(f"{name}: the line {marker!r} is there {len(found)} times, not once")
    if ends[0] < starts[0]:
        raise TableError(f"{name}: the end marker comes before the start marker")
    return "\n".join(lines[:starts[0] + 1] + body + lines[ends[0]:])


# COMMAND

def resolve_commit(commit):
    found = subprocess.run(["git", "rev-parse", "--verify", "--short", f"{commit}^{{commit}}"], cwd=ROOT,
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise TableError(f"git knows no commit {commit}")
    return found.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the README's results table and the datasheet's "
                                     "electrical table from a sign-off run.")
    parser.add_argument("run", type=Path, help="a copy of build/signoff/ldo after signoff run signoff/ldo.toml")
    parser.add_argument("commit", help="the commit that the run was made on")
    parser.add_argument("core_run", type=Path, nargs="?", help="a copy of build/signoff/core")
    options = parser.parse_args(argv)
    try:
        commit = resolve_commit(options.commit)
        read = git_reader(commit)
        rows, report = collect(options.run, read, CONFIG)
        core = collect(options.core_run, read, CORE_CONFIG) if options.core_run else None
        readme = replace_between(README.read_text(), README_MARKERS,
                                 readme_lines(rows, core[0] if core else ()), "README.md")
        datasheet = replace_between(DATASHEET.read_text(), DATASHEET_MARKERS,
                                    datasheet_lines(rows, report, commit, core), "doc/datasheet.md")
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    README.write_text(readme)
    DATASHEET.write_text(datasheet)
    print(f"wrote the tables of README.md and doc/datasheet.md from {options.run} on commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

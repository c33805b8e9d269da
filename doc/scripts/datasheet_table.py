#!/usr/bin/env python3
# Datasheet row table

import argparse
import csv
import datetime
import json
import math
import os
import re
import sys
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]
CORNER_WORD = re.compile(r"^(\w+)(?:$|[ ,])")
UNITS = {"temp": "C", "vdd": "V"}
TABLE_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
MODEL_BEGIN = ".. begin generated model table"
MODEL_END = ".. end generated model table"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
OFFSET_BEGIN = ".. begin generated offset table"
OFFSET_END = ".. end generated offset table"
OFFSET_LINE = re.compile(r"^dc (\w+) vdd=(\S+): (.*)$")
# model bench figures: column heading, figure, format
MODEL_COLUMNS = [("Code", "code", "{:.0f}"), ("Model f0", "f0_khz", "{:.1f} kHz"),
                 ("Transistor f0", "transistor_f0_khz", "{:.1f} kHz"), ("f0 error", "f0_error_pct", "{:+.2f} %"),
                 ("Model Q", "q", "{:.3f}"), ("Model gain", "gain_db", "{:.3f} dB"),
                 ("Transistor gain", "transistor_gain_db", "{:.3f} dB"), ("Model THD", "thd_db", "{:.1f} dB"),
                 ("Transistor THD", "transistor_thd_db", "{:.1f} dB"), ("e", "e_pct", "{:+.2f} %")]


class TableError(Exception):
    pass


def say(message):
    print(f"datasheet_table: {message}", file=sys.stderr)


# Inputs

def read_config(path, parents=()):
    """Return (corners, typical corner, specs, whether a cell has a layout) of a configuration.

    The rows of included files come first, in the order of the includes.
    """
    if path in parents:
        raise TableError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: file not found") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    say(f"read {path}")

    corners, typical, specs, layouts = [], [], [], False
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more = read_config(name, (*parents, path))
        corners += more[0]
        typical += [more[1]] if more[1] else []
        specs += more[2]
        layouts = layouts or more[3]
    corners += [corner["name"] for corner in config.get("corner", [])]
    typical += [corner["name"] for corner in config.get("corner", []) if corner.get("process") == "tt"]
    specs += config.get("spec", [])
    layouts = layouts or any("layout" in cell for cell in config.get("cell", []))
    if parents:
        return corners, typical[0] if typical else None, specs, layouts

    # judge the whole configuration once
    if not corners:
        raise TableError(f"{path} and its includes name no corner")
    if len(typical) != 1:
        raise TableError(f"{path} and its includes name {len(typical)} corners of process tt, expected 1")
    if not specs:
        raise TableError(f"{path} and its includes hold no row")
    for spec in specs:
        if "name" not in spec or "." not in spec.get("figure", ""):
            raise TableError(f"row {spec.get('name', '?')} has no name or no figure BENCH.NAME")
        if "min" not in spec and "max" not in spec:
            raise TableError(f"row {spec['name']} has neither min nor max")
        for key in ("min", "max"):
            limit = spec.get(key, 0.0)
            if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
                raise TableError(f"row {spec['name']} has a {key} of {limit!r}, which is not a finite number")
        if "min" in spec and "max" in spec and spec["min"] >= spec["max"]:
            raise TableError(f"row {spec['name']} has min {spec['min']} not below max {spec['max']}")
        if ("min" in spec) != ("max" in spec) and spec.get("min", spec.get("max")) == 0:
            raise TableError(f"row {spec['name']} has its one limit at 0, which leaves its margin no base")
    return corners, typical[0], specs, layouts


def read_values(path, corners):
    """Return {row: [(corner, where, value, unit)]} from a values.csv of signoff."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise TableError(f"{path}: file not found, run signoff run first") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, text, unit, _ = fields
        match = CORNER_WORD.match(where)
        if not match or match.group(1) not in corners:
            raise TableError(f"{path}:{number}: {where!r} does not begin with a corner")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {text!r} is not finite")
        values.setdefault(row, []).append((match.group(1), where, value, unit))
    say(f"read {path}, {len(lines) - 1} values of {len(values)} rows")
    return values


# Worst values

def margin(value, low=None, high=None):
    """Distance of a value inside its limits, negative outside."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    if not distances:
        raise TableError("a row needs a min or a max")
    return min(distances)


def worst_per_corner(entries, low=None, high=None):
    """Return {corner: (value, where)} of the value nearest to or beyond a limit at each corner.

    entries holds (corner, where, value) tuples. The first of equal values is kept.
    """
    worst = {}
    for corner, where, value in entries:
        if corner not in worst or margin(value, low, high) < margin(worst[corner][0], low, high):
            worst[corner] = (value, where)
    return worst


def margin_percent(value, low=None, high=None):
    """Margin of a value in percent of the band, or of the limit's magnitude for a row with one limit."""
    if low is not None and high is not None:
        base = high - low
    elif low is not None or high is not None:
        base = abs(high if low is None else low)
    else:
        raise TableError("a row needs a min or a max")
    if not base > 0:
        raise TableError(f"limits {low} and {high} leave the margin no base")
    return 100 * margin(value, low, high) / base


def row_margin(worst, corners, low=None, high=None):
    """Return (percent, corner) of the smallest margin over the worst values of a row's corners.

    worst is the answer of worst_per_corner. The first of equal margins in corner order is kept.
    """
    smallest = None
    for corner in corners:
        if corner in worst:
            percent = margin_percent(worst[corner][0], low, high)
            if smallest is None or percent < smallest[0]:
                smallest = (percent, corner)
    if smallest is None:
        raise TableError("a row with no value has no margin")
    return smallest


def expected_count(spec):
    """Values that signoff gives a row at each of its corners, one a sample (or statistic) and point of at."""
    count = 1
    if "samples" in spec:
        count = 1 if "statistic" in spec else spec["samples"]
    for value in spec.get("at", {}).values():
        count *= len(value) if isinstance(value, list) else 1
    return count


def row_corners(spec, corners, typical):
    """Corners at which a row is required, the typical one alone for mismatch rows."""
    if "corners" in spec:
        return list(spec["corners"])
    if "samples" in spec:
        return [typical]
    return list(corners)


# Table

def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def condition(where, corner):
    """The part of a 'where' that follows the corner, in words."""
    words = where[len(corner):].lstrip(" ,").split()
    if not all("=" in word for word in words):
        return " ".join(words)

    # write temp=125 vdd=2.97 as 125 C, 2.97 V
    parts = []
    for word in words:
        key, _, value = word.partition("=")
        parts.append(f"{number(float(value))} {UNITS[key]}" if key in UNITS else word)
    return ", ".join(parts)


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"+/-{number(high)}" if low == -high else f"{number(low)} to {number(high)}"
    return f"at least {number(low)}" if low is not None else f"at most {number(high)}"


def is_model_bench(bench):
    return bench == "model" or bench.endswith("_model")


def table_rows(corners, typical, specs, values, layouts, source=None):
    """Rows of the table. source is the Source text of every row not judged on a model bench."""
    rows = []
    for spec in specs:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        entries = [(corner, where, value) for corner, where, value, _ in values.get(name, [])]
        units = {unit for *_, unit in values.get(name, []) if unit}
        unit = spec.get("unit", units.pop() if len(units) == 1 else "")
        required = row_corners(spec, corners, typical)

        # check that every run of the row gave its value
        for corner in corners:
            count = sum(entry[0] == corner for entry in entries)
            if count and corner not in required:
                raise TableError(f"row {name} has values at {corner}, where it is not required")
            if count and count != expected_count(spec):
                raise TableError(f"row {name} has {count} values at {corner}, expected {expected_count(spec)}")

        worst = worst_per_corner(entries, spec.get("min"), spec.get("max"))
        cells = []
        for corner in corners:
            if corner in worst:
                value, where = worst[corner]
                detail = condition(where, corner)
                cells.append(f"{number(value)} ({detail})" if detail else number(value))
            else:
                cells.append("not measured" if corner in required else "not required")

        # margin only when every required corner has its values
        if all(corner in worst for corner in required):
            percent, corner = row_margin(worst, corners, spec.get("min"), spec.get("max"))
            margin_cell = f"{percent:.1f} % ({corner})"
        else:
            margin_cell = "not measured"

        if is_model_bench(bench):
            origin = "model"
        elif source is not None:
            origin = source
        else:
            origin = "extracted layout" if layouts else "schematic"
        label = f"{name} (stretch)" if spec.get("stretch") else name
        rows.append([label, limit_text(spec), *cells, unit, margin_cell, bench, origin])
    return rows


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def run_note(report_path, values_path):
    """Verdict and time of the run that wrote values.csv."""
    try:
        with open(report_path) as handle:
            verdict = json.load(handle)["verdict"]
    except (OSError, ValueError, KeyError) as error:
        raise TableError(f"{report_path}: cannot read the verdict ({error})") from None
    written = datetime.datetime.fromtimestamp(os.path.getmtime(values_path), datetime.timezone.utc)
    return f"SIGNOFF {verdict}, values written {written:%Y-%m-%d %H:%M} UTC"


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error})") from None


def model_rows(folder, corners):
    """Rows of the model table from the figures that the model bench printed at each corner."""
    rows = []
    for corner in corners:
        path = os.path.join(folder, corner, "command.log")
        text = read_text(path)
        figures = {}
        for line in text.splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise TableError(f"{path}: {line.strip()!r} is not a number") from None
        missing = [name for _, name, _ in MODEL_COLUMNS if name not in figures]
        if missing:
            raise TableError(f"{path} prints no {', '.join(missing)}")
        if not all(math.isfinite(figures[name]) for _, name, _ in MODEL_COLUMNS):
            raise TableError(f"{path} prints a figure that is not finite")
        rows.append([corner, *(form.format(figures[name]) for _, name, form in MODEL_COLUMNS)])
    return rows


def offset_rows(path, corners):
    """Rows of the systematic offset table, one a corner, from the dc lines of 'make offset'."""
    text = read_text(path)
    offsets = {}
    for line in text.splitlines():
        match = OFFSET_LINE.match(line.strip())
        if not match:
            continue
        corner, vdd, rest = match.groups()
        figures = dict(part.split("=", 1) for part in rest.split(", ") if "=" in part)
        try:
            offsets[(corner, float(vdd))] = float(figures["offset_na"])
        except (KeyError, ValueError):
            raise TableError(f"{path}: no readable offset_na in {line.strip()!r}") from None
    supplies = sorted({vdd for _, vdd in offsets})
    rows = []
    for corner in corners:
        missing = [vdd for vdd in supplies if (corner, vdd) not in offsets]
        if not supplies or missing:
            raise TableError(f"{path} gives no offset at {corner} for every supply")
        rows.append([corner, *(f"{offsets[(corner, vdd)]:+.0f} nA" for vdd in supplies)])
    return [f"{vdd:g} V" for vdd in supplies], rows


def markers(name):
    return f".. begin generated {name} table", f".. end generated {name} table"


def splice(path, lines, begin, end, also=()):
    """Replace the lines between the begin and end markers of a page, which must hold each once.

    also holds more (lines, begin, end) blocks for the same page, which is written once, after
    every block's markers are found.
    """
    page = read_text(path).splitlines()
    for block, first_marker, last_marker in [(lines, begin, end), *also]:
        if page.count(first_marker) != 1 or page.count(last_marker) != 1 or page.index(first_marker) > page.index(last_marker):
            raise TableError(f"{path} must hold the lines {first_marker!r} and {last_marker!r} once each, in that order")
        first, last = page.index(first_marker), page.index(last_marker)
        page = [*page[:first + 1], "", *block, *page[last:]]
    with open(path, "w") as handle:
        handle.write("\n".join(page) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write a datasheet row table from a signoff run into its page.")
    parser.add_argument("--config", default="signoff/prism_biquad.toml", help="signoff configuration")
    parser.add_argument("--values", default="build/signoff/prism_biquad/spec/values.csv",
                        help="values.csv of 'signoff run' on the configuration")
    parser.add_argument("--model-runs", help="folder of the model bench's runs, one folder a corner, whose figures "
                        "are written into the page's model table")
    parser.add_argument("--offset-log", help="output of 'make offset', whose dc lines are written into the page's "
                        "offset table")
    parser.add_argument("--table", default="row",
                        help="name of the table, whose lines '.. begin generated NAME table' and "
                        "'.. end generated NAME table' enclose it in the page")
    parser.add_argument("--source", help="text of the Source column for every row not judged on a model bench, "
                        "instead of 'extracted layout' or 'schematic' taken from the configuration's cells")
    parser.add_argument("--out", default="doc/datasheet.rst",
                        help="reStructuredText page whose generated table is replaced")
    args = parser.parse_args()

    try:
        # the model and offset markers belong to --model-runs and --offset-log
        if not TABLE_NAME.match(args.table) or args.table in ("model", "offset"):
            raise TableError(f"--table {args.table!r} is not a table name of lower-case letters, digits and "
                             "underscores other than model and offset")
        if args.source is not None and not args.source.strip():
            raise TableError("--source is empty")
        corners, typical, specs, layouts = read_config(args.config)
        values = read_values(args.values, corners)
        unknown = sorted(set(values) - {spec["name"] for spec in specs})
        if unknown:
            raise TableError(f"{args.values} holds rows that {args.config} lacks: {', '.join(unknown)}")
        rows = table_rows(corners, typical, specs, values, layouts, args.source)
        report = os.path.join(os.path.dirname(os.path.dirname(args.values)), "report.json")
        note = run_note(report, args.values)
    except TableError as error:
        print(f"datasheet_table: error: {error}", file=sys.stderr)
        return 1

    # splice the table into its page under its generated-file comment
    lines = [
        f".. The table below is generated by doc/scripts/datasheet_table.py from {args.values}, the run",
        f"   'signoff run {args.config}' ({note}).",
        "   Do not edit it by hand, run 'make datasheet' instead.",
        "",
    ]

    # explain the margin once, in the row table
    if args.table == "row":
        lines += [
            "The margin is the distance of the row's worst value from its nearest limit, taken over every corner,",
            "supply and temperature end and sample of the row. It is given in percent of the band (max - min) for a",
            "row with two limits, and in percent of the limit's magnitude for a row with one. A negative margin means",
            "that the row fails, and a row that misses a required corner has no margin.",
            "",
        ]
    lines += [
        *list_table(["Row", "Limit", *corners, "Unit", "Margin", "Bench", "Source"], rows),
        "",
    ]
    try:
        also = []
        if args.model_runs:
            also.append(([
                ".. The table below is generated by doc/scripts/datasheet_table.py from the model bench's runs in",
                f"   {args.model_runs}. Do not edit it by hand, run 'make datasheet' instead.",
                "",
                *list_table(["Corner", *(heading for heading, _, _ in MODEL_COLUMNS)], model_rows(args.model_runs, corners)),
                "",
            ], MODEL_BEGIN, MODEL_END))
        if args.offset_log:
            supplies, offsets = offset_rows(args.offset_log, corners)
            also.append(([
                f".. The table below is generated by doc/scripts/datasheet_table.py from {args.offset_log}, the output",
                "   of 'make offset'. Do not edit it by hand, run 'make datasheet' instead.",
                "",
                *list_table(["Corner", *supplies], offsets),
                "",
            ], OFFSET_BEGIN, OFFSET_END))
        splice(args.out, lines, *markers(args.table), also=also)
    except TableError as error:
        print(f"datasheet_table: error: {error}", file=sys.stderr)
        return 1
    say(f"wrote {args.out}, {args.table} table of {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())

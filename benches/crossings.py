#!/usr/bin/env python3
# Crossings of the corners

import argparse
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "scripts"))

import datasheet_table  # noqa: E402
import trim  # noqa: E402

CONFIG = "signoff/prism_biquad.toml"
LIMITS = "signoff/prism_biquad.limits.toml"
NAME = "xing_crossings"
TRIM_AT = {"temp": trim.TRIM_TEMP, "vdd": trim.TRIM_VDD}
RESULT = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
OFFSET_TERMS = ("nbias", "na_sink", "pb_source", "sensor", "x1", "b", "cancel", "adder", "sum")
BEGIN = ".. begin generated crossings"
END = ".. end generated crossings"
COLUMNS = ["crossing", "code", "f0 error at 27 C, 3.3 V (%)", "f0 (kHz)", "f0 drift (%)", "DC gain (dB)",
           "peaking (dB)", "offset (nA)", "supply (uA)", "headroom (V)", "reference start-up (%)"]

# rows whose figure comes from another bench at a crossing
FIGURE_AT_CROSSING = {
    "startup.iref_pct": "bias.iref_pct",
    "drift.dc_gain_db": "ac.dc_gain_db",
    "drift.peaking_db": "ac.peaking_db",
    "drift.margin_v": "dc.margin_v",
    "drift.f0_drift_pct": "ac.f0_drift_pct",
}


def read_toml(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def ends(rows, key):
    values = []
    for row in rows:
        value = row.get("at", {}).get(key, [])
        values += value if isinstance(value, list) else [value]
    return min(values), max(values)


def crossing_corners(corners, rows):
    """The crossings that the specification's supply and temperature ranges allow."""
    slow, fast = corners["slow_cold"], corners["fast_hot"]
    low_vdd, _ = ends(rows, "vdd")
    cold, hot = ends(rows, "temp")
    high = {"res": slow["res"], "cap": slow["cap"]}
    low = {"res": fast["res"], "cap": fast["cap"]}
    return [
        {"name": "ss_high_cold", "process": slow["process"], "temp": cold, **high},
        {"name": "ff_low_hot", "process": fast["process"], "temp": hot, **low},
        {"name": "ff_high_cold", "process": fast["process"], "temp": cold, **high},
        {"name": "ff_high_hot", "process": fast["process"], "temp": hot, **high},
        {"name": "ss_low_cold", "process": slow["process"], "temp": cold, **low},
        {"name": "ss_low_hot", "process": slow["process"], "temp": hot, **low},
    ], low_vdd


def passives(corner):
    return f"{corner['process']}_{corner['res']}"


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(part) for part in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(part)}" for key, part in value.items()) + "}"
    return f"{value:g}" if isinstance(value, float) else str(value)


def write_config(path, corners, codes):
    """A models configuration of the project's cells, benches and corners plus the crossings, with no rows."""
    project, limits = read_toml(CONFIG), read_toml(LIMITS)
    lines = [f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', "",
             "[models]", f"no_liberty = {toml_value(limits['models']['no_liberty'])}", ""]
    for corner in corners:
        lines.append("[[corner]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
        if corner["name"] in codes:
            lines.append(f"params = {{trim_code = {codes[corner['name']]}}}")
        lines.append("")
    library = {key: value for key, value in project.get("library", {}).items() if key in ("cells", "schematic")}
    if library:
        lines += ["[library]", *(f"{key} = {toml_value(value)}" for key, value in library.items()), ""]
    for cell in project.get("cell", []):
        lines += ["[[cell]]", *(f"{key} = {toml_value(value)}" for key, value in cell.items()
                                 if key in ("name", "layout", "schematic", "ports", "parasitics")), ""]
    lines += ["[spice]", f"init = {toml_value(project['spice']['init'])}", ""]
    benches = [bench for bench in project["bench"] if bench["name"] in ("ac", "dc", "trim")]
    benches += [{"name": "bias", "deck": "benches/bias.sp"}, {"name": "offset_terms", "deck": "benches/offset_terms.sp"}]
    for bench in benches:
        lines += ["[[bench]]", *(f"{key} = {toml_value(value)}" for key, value in bench.items()), ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def simulate(config, out, benches, corners, at=(), schematic=False):
    command = ["signoff", "sim", "-j", "2", config, *benches, "--corner", ",".join(corners),
               *(["--schematic"] if schematic else []), "--samples", "0", "--out", out,
               *(word for pair in at for word in ("--at", pair))]
    print(f"crossings: {' '.join(command)}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, out + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise SystemExit(f"crossings: signoff sim exited with {result.returncode}, see {out}.log")
    return read_results(result.stdout)


def read_results(text):
    """Figures and failures of each bench run that signoff sim prints, keyed by bench, corner and point."""
    figures, failures = {}, {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match or match.group(1) == "row":
            continue
        bench, corner, where, rest = match.groups()
        key = (bench, corner, where.strip())
        pairs = [FIGURE.match(part.strip()) for part in rest.split(", ")]
        if all(pairs):
            figures[key] = {pair.group(1): float(pair.group(2)) for pair in pairs}
        else:
            failures[key] = rest
    return figures, failures


def judge(rows, crossing, values):
    """A line for each row that a crossing would miss, with its figure and limit."""
    missed = []
    for row in rows:
        if row.get("stretch") or row.get("samples"):
            continue
        figure = FIGURE_AT_CROSSING.get(row["figure"], row["figure"])
        if figure not in values:
            continue
        value = values[figure]
        low, high = row.get("min", -float("inf")), row.get("max", float("inf"))
        if not low <= value <= high:
            limit = " to ".join(f"{bound:g}" for bound in (row.get("min"), row.get("max")) if bound is not None)
            note = " (the row holds at tt only)" if row.get("corners") == ["tt"] else ""
            missed.append(f"{crossing}: {row['name']} {figure} = {value:.4g} against {limit}{note}")
    return missed


def main():
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossings of the corners.")
    parser.add_argument("--out", default="build/crossings", help="folder for the configuration and the runs")
    parser.add_argument("--page", default="doc/crossings.rst", help="page whose generated tables are replaced")
    args = parser.parse_args()
    os.makedirs(os.path.join(ROOT, args.out), exist_ok=True)
    config = os.path.join(args.out, f"{NAME}.toml")

    limits, project = read_toml(LIMITS), read_toml(CONFIG)
    rows = limits.get("spec", []) + project.get("spec", [])
    corners = {corner["name"]: corner for corner in limits["corner"]}
    crossings, low_vdd = crossing_corners(corners, rows)
    for crossing in crossings:
        crossing["vdd"] = low_vdd
    every = list(corners.values()) + crossings

    # pick the code at 27 C and 3.3 V for each process and passive pair
    write_config(os.path.join(ROOT, config), every, {})
    first = {}
    for crossing in crossings:
        first.setdefault(passives(crossing), crossing["name"])
    trims, failures = simulate(config, f"{args.out}/trim", ["trim"], list(first.values()))
    picked = {}
    for (_, corner, _), values in trims.items():
        picked[passives(next(c for c in crossings if c["name"] == corner))] = values
    if failures or len(picked) != len(first):
        raise SystemExit(f"crossings: the trim failed at {failures or 'some crossing'}")
    codes = {crossing["name"]: int(picked[passives(crossing)]["code"]) for crossing in crossings}

    # run the shortest benches at each crossing with its code
    write_config(os.path.join(ROOT, config), every, codes)
    names = [crossing["name"] for crossing in crossings]
    runs, failures = simulate(config, f"{args.out}/benches", ["bias", "ac", "dc"], names)
    checks, check_failures = simulate(config, f"{args.out}/check", ["ac"], list(first.values()),
                                      [f"{key}={value:g}" for key, value in TRIM_AT.items()])
    failures |= check_failures

    # systematic offset at the project's corners and supply ends, default code
    # The term deck probes devices inside the core, so this one runs on the schematic.
    _, high_vdd = ends(rows, "vdd")
    offsets, offset_failures = simulate(config, f"{args.out}/offset", ["dc", "offset_terms"], list(corners),
                                        [f"vdd={low_vdd:g},{high_vdd:g}"], schematic=True)
    failures |= offset_failures

    # table of the crossings
    missed, report, crossing_rows, offset_rows = [], [], [], []
    report.append("crossing | process | res, cap | temp | code | f0 error at 27 C % | f0 kHz | f0 drift % | DC gain dB "
          "| peaking dB | offset nA | supply uA | headroom V | reference start-up %")
    for crossing in crossings:
        name, picked_trim = crossing["name"], picked[passives(crossing)]
        values = {}
        for bench in ("bias", "ac", "dc"):
            values |= {f"{bench}.{key}": value for key, value in runs.get((bench, name, ""), {}).items()}
        values |= {f"trim.{key}": value for key, value in picked_trim.items()}
        check = checks.get(("ac", first[passives(crossing)], f"temp={TRIM_AT['temp']:.1f} vdd={TRIM_AT['vdd']}"), {})
        if "ac.f0_khz" in values:
            values["ac.f0_drift_pct"] = 100 * (values["ac.f0_khz"] / picked_trim["f0_khz"] - 1)
        if not check:
            missed.append(f"{name}: the ac check at {TRIM_AT['temp']:g} C and {TRIM_AT['vdd']:g} V gave no f0")
        elif abs(check["f0_khz"] / picked_trim["f0_khz"] - 1) > 0.005:
            missed.append(f"{name}: the ac bench at the trim point reads {check['f0_khz']:.1f} kHz, "
                          f"the trim {picked_trim['f0_khz']:.1f} kHz, so the code did not reach the decks")
        missed += judge(rows, name, values)
        cells = [values.get(key) for key in ("trim.code", "trim.f0_error_pct", "ac.f0_khz", "ac.f0_drift_pct",
                                               "ac.dc_gain_db", "ac.peaking_db", "dc.offset_na", "dc.idd_ua",
                                               "dc.margin_v", "bias.iref_pct")]
        text = ["-" if value is None else f"{value:.4g}" for value in cells]
        report.append(f"{name} | {crossing['process']} | {crossing['res']} | {crossing['temp']:g} | " + " | ".join(text))
        crossing_rows.append([name, *text])

    report.append("\ncorner | vdd | offset nA | " + " | ".join(OFFSET_TERMS))
    for corner in corners:
        for vdd in (low_vdd, high_vdd):
            where = f"vdd={vdd:g}"
            dc = offsets.get(("dc", corner, where), {})
            terms = offsets.get(("offset_terms", corner, where), {})
            cells = [dc.get("offset_na")] + [terms.get(f"offset_{term}_na") for term in OFFSET_TERMS]
            text = ["-" if value is None else f"{value:.1f}" for value in cells]
            report.append(f"{corner} | {vdd:g} | " + " | ".join(text))
            offset_rows.append([corner, f"{vdd:g} V", *text])
            dv = [f"{term} {terms[f'dv_{term}_mv']:.0f}" for term in ("nbias", "na", "pb", "sensor", "x1", "b", "cancel", "fb", "out")
                  if f"dv_{term}_mv" in terms]
            report.append(f"  vds over the diode, mV: {', '.join(dv)}")

    report.append("")
    for key, text in failures.items():
        missed.append(f"{key[1]} {key[2]}: {key[0]} failed: {text}")
    report += [f"missed: {line}" for line in missed]
    report.append(f"crossings: {len(missed)} crossing figures missed or failed")
    with open(os.path.join(ROOT, args.out, "table.txt"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    print("\n".join(report))

    # write the tables into the page
    page = [
        f".. The tables below are generated by benches/crossings.py into {args.out}. Do not edit them by hand,",
        "   run 'make crossings' instead.",
        "",
        *datasheet_table.list_table(COLUMNS, crossing_rows),
        "",
        "Systematic output offset at the default code, with its first-order terms in nA (schematic):",
        "",
        *datasheet_table.list_table(["corner", "supply", "offset", *OFFSET_TERMS], offset_rows),
        "",
        *(f"- missed: {line}" for line in missed),
        "" if missed else "No crossing figure was missed and no bench failed.",
        "",
    ]
    try:
        datasheet_table.splice(os.path.join(ROOT, args.page), page, BEGIN, END)
    except datasheet_table.TableError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    print(f"crossings: wrote the tables into {args.page}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

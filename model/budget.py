#!/usr/bin/env python3
# f0 and Q error budget from the model

import argparse
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "doc", "scripts")]

import datasheet_table  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
GROUPS = ("R", "C", "mirror", "bias share", "loss")
BEGIN = ".. begin generated budget"
END = ".. end generated budget"
MIRROR = ("k_in", "g_in", "c_in", "rho_a", "tau_a", "c1_par", "tau_b", "c2_par", "rho_c", "tau_c", "k_f", "k_o",
          "g_out", "c_out", "v_pin", "v_out", "i_out")


def read_record(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise measure.MeasureError(f"{path}: file not found") from None
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"{path}: not JSON ({error})") from None
    for key in ("corner", "code", "conditions"):
        if key not in record:
            raise measure.MeasureError(f"{path}: no {key}")
    return record


def untrimmed(record):
    """The condition of a record at the default code and the corner's own supply and temperature."""
    conditions = record["conditions"]
    label = "corner" if record["code"] == trim.DEFAULT_CODE else "default"
    if label not in conditions:
        raise measure.MeasureError(f"{record['corner']}: no characterisation at the default code")
    return conditions[label]


def variants(base, moved, base_resistor, moved_resistor):
    """Parameter sets with one group moved from base to moved, then all moved.

    gm1 and gm2 change three ways. The R group scales both as 1/R. The bias
    share scales gm2 by the square root of the X2 current over the current
    that X2 would carry if it tracked the bias as X1 does, because the sensor
    share of X2 is fixed. The mirror group takes what is left of the gm change,
    with the node poles, copy ratios and port figures.
    """
    for name in ("gm1", "gm2", "i1", "i2", "c1", "c2", "e", *MIRROR):
        for values in (base, moved):
            if name not in values or not math.isfinite(values[name]):
                raise measure.MeasureError(f"parameter {name} is missing or not finite")
    if not (base_resistor > 0 and moved_resistor > 0):
        raise measure.MeasureError("resistor values must be positive")

    r_scale = base_resistor / moved_resistor
    tracked_i2 = base["i2"] * moved["i1"] / base["i1"]
    share = math.sqrt(moved["i2"] / tracked_i2)
    gm1_rest = moved["gm1"] / (base["gm1"] * r_scale)
    gm2_rest = moved["gm2"] / (base["gm2"] * r_scale * share)

    def with_changes(changes):
        values = dict(base)
        values.update(changes)
        return values

    sets = {"typical": dict(base)}
    sets["R"] = with_changes({"gm1": base["gm1"] * r_scale, "gm2": base["gm2"] * r_scale})
    sets["C"] = with_changes({"c1": moved["c1"], "c2": moved["c2"]})
    mirror = {name: moved[name] for name in MIRROR}
    mirror.update(gm1=base["gm1"] * gm1_rest, gm2=base["gm2"] * gm2_rest)
    sets["mirror"] = with_changes(mirror)
    sets["bias share"] = with_changes({"gm2": base["gm2"] * share})
    sets["loss"] = with_changes({"e": moved["e"]})
    sets["all"] = dict(moved)
    return sets, {"r_scale": r_scale, "share": share}


def split(figures):
    """Terms of each group against the typical set, their total and the residue, in % as 100 ln(ratio).

    Log ratios add, so the residue holds only the interaction of the groups.
    """
    for name in ("typical", "all", *GROUPS):
        if name not in figures or not figures[name] > 0:
            raise measure.MeasureError(f"figure of the set {name!r} is missing or not positive")
    reference = figures["typical"]
    terms = {group: 100 * math.log(figures[group] / reference) for group in GROUPS}
    total = 100 * math.log(figures["all"] / reference)
    return terms, total, total - sum(terms.values())


def model_f0s(folder, name, sets):
    """Run every parameter set in one ngspice session, each with its own sensor source and load."""
    resistance, capacitance = model.sensor_source()
    netlist, control = [], []
    for index, values in enumerate(sets.values()):
        card = model.model_card(values).replace("prism_model", f"prism_model{index}", 1)
        netlist += [
            f"isensor{index} vpin{index} iin{index} dc 10u ac 1",
            f"rsensor{index} iin{index} vpin{index} {resistance:g}",
            f"csensor{index} iin{index} vpin{index} {capacitance:g}",
            f"vpin{index} vpin{index} 0 1",
            card,
            f"ndut{index} iin{index} iout{index} prism_model{index}",
            f"vload{index} iout{index} load{index} 0",
            model.load_device(f"xload{index}", f"load{index}"),
        ]
        control += [f"let pin{index} = v(iin{index})", f"alter vpin{index} dc = pin{index}"]
    waves = []
    for index in range(len(sets)):
        waves += [f"let iload{index} = i(vload{index})", f"wrdata {name}_{index}.dat iload{index}"]
    lines = [
        f"prism-biquad model budget {name}",
        f".include {trim.environment('SIGNOFF_HEADER')}",
        *netlist,
        ".control",
        *model.osdi_lines(),
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *control,
        model.SWEEP,
        *waves,
        ".endc",
        ".end",
        "",
    ]
    trim.run_ngspice(folder, name, lines)
    f0s = {}
    for index, label in enumerate(sets):
        vector = f"iload{index}"
        data = measure.read_wrdata(os.path.join(folder, f"{name}_{index}.dat"), ["frequency", vector, vector])
        f0s[label] = measure.ac_figures(data["frequency"], data[vector])[2]
    return f0s


def budget_rows(folder, name, where, base, moved, base_resistor, moved_resistor):
    """Two table rows, f0 and Q, of one budget, and the scales of its gm groups."""
    sets, scales = variants(base, moved, base_resistor, moved_resistor)
    f0s = model_f0s(folder, name, sets)
    qs = {label: model.model_q(values)[1] for label, values in sets.items()}
    rows = []
    for figure, values in (("f0", f0s), ("Q", qs)):
        terms, total, residue = split(values)
        change = 100 * (values["all"] / values["typical"] - 1)
        rows.append([where if figure == "f0" else "", figure, *(f"{terms[group]:+.2f}" for group in GROUPS),
                     f"{residue:+.2f}", f"{total:+.2f}", f"{change:+.2f}"])
    return rows, f0s, scales


def table(title, header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [*lines, rule, ""]


def main():
    parser = argparse.ArgumentParser(description="Split the model's f0 and Q errors into groups of parameters.")
    parser.add_argument("--runs", required=True, help="folder holding the model bench's corner folders")
    parser.add_argument("--out", required=True, help="reStructuredText page whose generated budget is replaced")
    args = parser.parse_args()

    try:
        runs = os.path.abspath(args.runs)
        records = {corner: read_record(os.path.join(runs, corner, "model_params.json")) for corner in CORNERS}
        folder = os.path.join(runs, "budget")
        os.makedirs(folder, exist_ok=True)
        os.environ["SIGNOFF_HEADER"] = os.path.join(runs, "tt", "header.spice")

        # untrimmed f0 and Q of each corner against tt, at the default code
        typical = untrimmed(records["tt"])
        process_rows, drift_rows = [], []
        for corner in CORNERS[1:]:
            moved = untrimmed(records[corner])
            print(f"budget: {corner} against tt at the default code", file=sys.stderr)
            rows, f0s, scales = budget_rows(folder, f"process_{corner}", corner, typical["parameters"],
                                            moved["parameters"], typical["resistor_ohm"], moved["resistor_ohm"])
            process_rows += rows
            print(f"budget: {corner} f0 {f0s['typical'] / 1e3:.1f} to {f0s['all'] / 1e3:.1f} kHz, "
                  f"R scale {scales['r_scale']:.3f}, bias share {scales['share']:.3f}", file=sys.stderr)


        # drift at the picked code, from 27 C and 3.3 V to each supply and temperature end
        for corner in CORNERS:
            record = records[corner]
            conditions = record["conditions"]
            base = conditions["trim"] if "trim" in conditions else conditions["corner"]
            if (base["temp"], base["vdd"]) != (trim.TRIM_TEMP, trim.TRIM_VDD):
                raise measure.MeasureError(f"{corner}: no characterisation at 27 C and 3.3 V")
            ends = [label for label in conditions if label.startswith("end_")]
            if len(ends) != 4:
                raise measure.MeasureError(f"{corner}: {len(ends)} drift ends characterised, expected 4")
            for label in ends:
                moved = conditions[label]
                print(f"budget: {corner} drift at code {record['code']} to {label}", file=sys.stderr)
                where = f"{corner}, {moved['temp']:g} C, {moved['vdd']:g} V"
                rows, *_ = budget_rows(folder, f"drift_{corner}_{label}", where, base["parameters"],
                                       moved["parameters"], base["resistor_ohm"], moved["resistor_ohm"])
                drift_rows += rows

        header = ["where", "figure", *GROUPS, "residue", "total", "change"]
        lines = [
            ".. The tables below are generated by model/budget.py from the model bench runs in",
            f"   {os.path.relpath(runs, trim.ROOT)}. Do not edit them by hand, run 'make budget' instead.",
            "",
            *table("Untrimmed error against tt at the default code, 100 ln(ratio) in %", header, process_rows),
            *table("Drift with the code held, from 27 C and 3.3 V, 100 ln(ratio) in %", header, drift_rows),
        ]
        datasheet_table.splice(args.out, lines, BEGIN, END)
        print(f"budget: wrote the budget into {args.out}", file=sys.stderr)
    except (measure.MeasureError, datasheet_table.TableError, ValueError, KeyError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

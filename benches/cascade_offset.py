#!/usr/bin/env python3
# Cascade offset sigma from the mismatch runs

import argparse
import math
import pathlib
import re
import sys

import cascade_measure
import measure

SAMPLE = re.compile(r"^(?P<group>.+)_sample_(?P<sample>\d+)$")


def read_offsets(runs, figure):
    """{group: {sample: value}} of one printed figure, from the run.log of every sample folder."""
    folder = pathlib.Path(runs)
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: no such folder")
    line = re.compile(rf"^{re.escape(figure)} = (\S+)\s*$", re.M)
    groups = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        try:
            text = log.read_text(errors="replace")
        except FileNotFoundError:
            raise measure.MeasureError(f"{log}: file not found") from None
        values = line.findall(text)
        if not values:
            raise measure.MeasureError(f"{log}: no line '{figure} = number'")
        try:
            value = float(values[-1])
        except ValueError:
            raise measure.MeasureError(f"{log}: {figure} is {values[-1]!r}, not a number") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{log}: {figure} is {values[-1]}")
        groups.setdefault(match.group("group"), {})[int(match.group("sample"))] = value
    if not groups:
        raise measure.MeasureError(f"{folder}: no sample folders (NAME_sample_N)")
    return groups


def main():
    parser = argparse.ArgumentParser(description="Sigma of the cascade's output offset over its mismatch samples.")
    parser.add_argument("--runs", required=True, help="the cascade_ac bench's folder of runs, e.g. build/.../spec/cascade_ac")
    parser.add_argument("--figure", default="mode4_offset_na", help="offset figure printed by each run")
    parser.add_argument("--samples", type=int, default=30, help="samples each group must hold")
    args = parser.parse_args()

    try:
        groups = read_offsets(args.runs, args.figure)
        sigmas = {}
        for group, values in sorted(groups.items()):
            if len(values) != args.samples:
                raise measure.MeasureError(f"{group}: {len(values)} samples, expected {args.samples}")
            samples = [values[key] for key in sorted(values)]
            sigmas[group] = cascade_measure.sample_sigma(samples)
            print(f"cascade_offset: {group}: {len(samples)} samples, mean {sum(samples) / len(samples):.1f} nA, "
                  f"sigma {sigmas[group]:.1f} nA", file=sys.stderr)
        figures = measure.check_figures({"offset_sigma_na": max(sigmas.values())})
    except measure.MeasureError as error:
        print(f"cascade_offset: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Cascade noise terms

import argparse
import math
import re
import sys

import measure

# one device's integrated output noise, as ngspice prints it from the integrated plot
DEVICE_TERM = re.compile(r"^onoise_total\.m\.(\S+)\.msky130_fd_pr__([np]fet_g5v0d10v5)\s*=\s*(\S+)\s*$")
TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$")


def read_terms(path):
    """Return (total, {device: value}) of the integrated output noise in V (1 V per A at iout)."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise measure.MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"{path}: cannot read ({error})") from None

    total = None
    devices = {}
    for line in lines:
        match = TOTAL.match(line)
        if match:
            total = _number(path, match.group(1))
            continue
        match = DEVICE_TERM.match(line)
        if match:
            devices[f"{match.group(1)} ({match.group(2)})"] = _number(path, match.group(3))
    if total is None:
        raise measure.MeasureError(f"{path}: no onoise_total line")
    if not math.isfinite(total) or total <= 0:
        raise measure.MeasureError(f"{path}: onoise_total is {total}, not a positive number")
    if not devices:
        raise measure.MeasureError(f"{path}: no device terms; run .noise with a points-per-summary count")
    return total, devices


def _number(path, text):
    try:
        return float(text)
    except ValueError:
        raise measure.MeasureError(f"{path}: {text!r} is not a number") from None


def main():
    parser = argparse.ArgumentParser(description="Devices whose noise ngspice leaves out of the cascade's output noise.")
    parser.add_argument("--file", default="cascade_noise.txt", help="noise2 print in SIGNOFF_DIR")
    parser.add_argument("--largest", type=int, default=5, help="largest device terms to list")
    args = parser.parse_args()

    try:
        path = measure.run_folder_file(args.file)
        total, devices = read_terms(path)
        print(f"cascade_dc_post: read {path}, {len(devices)} device terms", file=sys.stderr)

        # list the terms that the kit's fully-on nfet_g5v0d10v5 turns to nan or below zero
        dropped = sorted(name for name, value in devices.items() if not value >= 0)
        finite = {name: value for name, value in devices.items() if value >= 0}
        root_sum = math.sqrt(sum(value * value for value in finite.values()))
        for name in sorted(finite, key=finite.get, reverse=True)[:args.largest]:
            print(f"cascade_dc_post: {name} {finite[name] * 1e9:.4g} nA", file=sys.stderr)
        figures = measure.check_figures({
            "noise_mos_na": root_sum * 1e9,
            "noise_dropped_terms": float(len(dropped)),
        })
    except measure.MeasureError as error:
        print(f"cascade_dc_post: error: {error}", file=sys.stderr)
        return 1

    if dropped:
        print(f"note: the kit's trap on fully-on nfet_g5v0d10v5 applies: {len(dropped)} devices have a nan or "
              f"negative noise term, which noise_na leaves out: {', '.join(dropped)}")
    else:
        print("note: no device has a nan or negative noise term")
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

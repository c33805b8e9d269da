#!/usr/bin/env python3
# Step settling figure

import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser(description="Settling time and overshoot of the load current after an input step.")
    parser.add_argument("--step-time", type=float, required=True, help="time of the input step in s")
    parser.add_argument("--file", default="step.dat", help="data file in SIGNOFF_DIR")
    args = parser.parse_args()

    try:
        # read the record from the run folder
        path = measure.run_folder_file(args.file)
        data = measure.read_wrdata(path, ["time", "iload"])
        print(f"step_post: read {path}, {len(data['time'])} points", file=sys.stderr)

        # settle to 1% of the step, and overshoot
        settle = measure.settle_time(data["time"], data["iload"], args.step_time)
        overshoot = measure.overshoot_pct(data["time"], data["iload"], args.step_time)
        figures = measure.check_figures({"settle_us": settle * 1e6, "overshoot_pct": overshoot})
    except measure.MeasureError as error:
        print(f"step_post: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

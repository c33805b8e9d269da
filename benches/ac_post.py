#!/usr/bin/env python3
# AC response figures

import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser(description="1 kHz gain, peaking and cutoff of the current gain.")
    parser.add_argument("--file", default="ac.dat", help="data file in SIGNOFF_DIR")
    args = parser.parse_args()

    try:
        # read the sweep from the run folder
        path = measure.run_folder_file(args.file)
        data = measure.read_wrdata(path, ["frequency", "iload", "iload"])
        frequency = data["frequency"]
        print(f"ac_post: read {path}, {len(frequency)} points, "
              f"{frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz", file=sys.stderr)

        # read iload as the gain because the AC input is 1 A
        dc_gain_db, peaking_db, f0_hz = measure.ac_figures(frequency, data["iload"])
        figures = measure.check_figures({
            "dc_gain_db": dc_gain_db,
            "peaking_db": peaking_db,
            "f0_khz": f0_hz / 1e3,
        })
    except measure.MeasureError as error:
        print(f"ac_post: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Transient tone figures

import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser(description="Gain and THD of the load current for a sine input.")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods analysed at the end")
    parser.add_argument("--amplitude", type=float, required=True, help="input peak amplitude in A")
    parser.add_argument("--file", default="tran.dat", help="data file in SIGNOFF_DIR")
    args = parser.parse_args()

    try:
        # read the record from the run folder
        path = measure.run_folder_file(args.file)
        data = measure.read_wrdata(path, ["time", "iload"])
        print(f"tran_post: read {path}, {len(data['time'])} points", file=sys.stderr)

        # measure the last periods of the tone
        dc, amplitude, thd_db = measure.tone(data["time"], data["iload"], args.freq, args.periods)
        print(f"tran_post: dc {dc:.6g} A, fundamental {amplitude:.6g} A peak", file=sys.stderr)
        figures = measure.check_figures({
            "gain_db": measure.gain_db(amplitude, args.amplitude),
            "thd_db": thd_db,
        })
    except measure.MeasureError as error:
        print(f"tran_post: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

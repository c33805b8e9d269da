#!/usr/bin/env python3
# Cascade tone figures

import argparse
import os
import sys

import cascade_measure
import measure

# tone at a tenth of the nominal second cutoff of a 1 MHz first cutoff
FIRST_CUTOFF_HZ = 1e6
TONE_FRACTION = 0.1


def tone_hz(code):
    return TONE_FRACTION * cascade_measure.nominal_ratio(code) * FIRST_CUTOFF_HZ


def main():
    parser = argparse.ArgumentParser(description="Gain and THD of the cascade's load current for the code's tone.")
    parser.add_argument("--periods", type=int, default=10, help="whole periods analysed at the end")
    parser.add_argument("--amplitude", type=float, default=5e-6, help="input peak amplitude in A")
    parser.add_argument("--file", default="cascade_tone.dat", help="data file in SIGNOFF_DIR")
    args = parser.parse_args()

    try:
        # take the tone frequency from the run's fc2 code
        code = cascade_measure.fc2_code(os.environ)
        freq = tone_hz(code)

        # read the record from the run folder
        path = measure.run_folder_file(args.file)
        data = measure.read_wrdata(path, ["time", "iload"])
        print(f"cascade_tone_post: read {path}, {len(data['time'])} points, fc2 code {code}, "
              f"tone {freq / 1e3:.6g} kHz", file=sys.stderr)

        # measure the last periods as the second-order tone bench does
        dc, amplitude, thd_db = measure.tone(data["time"], data["iload"], freq, args.periods)
        print(f"cascade_tone_post: dc {dc:.6g} A, fundamental {amplitude:.6g} A peak", file=sys.stderr)
        figures = measure.check_figures({
            "tone_khz": freq / 1e3,
            "gain_db": measure.gain_db(amplitude, args.amplitude),
            "thd_db": thd_db,
        })
    except measure.MeasureError as error:
        print(f"cascade_tone_post: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

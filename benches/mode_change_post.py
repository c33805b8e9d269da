#!/usr/bin/env python3
# Mode change figures

import argparse
import sys

import numpy as np

import cascade_measure
import measure

COLUMNS = ["time", "iload", "vref", "iref", "ix2", "order4"]


def extremes_pct(values, reference):
    if not reference > 0:
        raise measure.MeasureError(f"reference value {reference:.6g} is not positive")
    return 100 * float(np.min(values)) / reference, 100 * float(np.max(values)) / reference


def main():
    parser = argparse.ArgumentParser(
        description="Settling of the load current after order4 falls and rises, with section 1's reference and X2.")
    parser.add_argument("--file", default="mode_change.dat", help="data file in SIGNOFF_DIR")
    parser.add_argument("--band", type=float, default=0.01, help="band about the final value, as a fraction of it")
    args = parser.parse_args()

    try:
        # read the record from the run folder
        path = measure.run_folder_file(args.file)
        data = measure.read_wrdata(path, COLUMNS)
        time = data["time"]
        print(f"mode_change_post: read {path}, {len(time)} points", file=sys.stderr)

        # find the falling, then the rising edge of order4 at half its high level
        order4 = data["order4"]
        found = cascade_measure.edges(time, order4, 0.5 * float(np.max(order4)))
        if [direction for _, direction in found] != [-1, 1]:
            raise measure.MeasureError(f"order4 must fall once and then rise once, found edges {found}")
        (fall, _), (rise, _) = found

        # end the low state where order4 leaves it, so that the rising edge is not in its final window
        starts = [when for when, direction in cascade_measure.edges(time, order4, 0.1 * float(np.max(order4)))
                  if direction > 0 and fall < when <= rise]
        if not starts:
            raise measure.MeasureError("order4 does not leave its low level before it rises")
        low_end = starts[0]
        print(f"mode_change_post: order4 falls at {fall * 1e6:.4g} us and rises at {rise * 1e6:.4g} us",
              file=sys.stderr)

        # time the settling to the final value of each state
        fall_settle, mode2_final = cascade_measure.settle_to_final(time, data["iload"], fall, low_end, args.band)
        rise_settle, mode4_final = cascade_measure.settle_to_final(time, data["iload"], rise, time[-1], args.band)

        # compare the reference and X2 with their values before the first edge
        # The reference's excursion is read from the voltage on ref, its current times the ladder's
        # resistance, because the replica's drain current also carries the charge of each fast edge.
        before = time < fall
        iref = float(np.mean(data["iref"][before]))
        vref = float(np.mean(data["vref"][before]))
        x2 = float(np.mean(data["ix2"][before]))
        ref_low, ref_high = extremes_pct(data["vref"], vref)
        x2_low, x2_high = extremes_pct(data["ix2"], x2)

        figures = measure.check_figures({
            "settle_us": max(fall_settle, rise_settle) * 1e6,
            "fall_settle_us": fall_settle * 1e6,
            "rise_settle_us": rise_settle * 1e6,
            "mode2_iout_ua": mode2_final * 1e6,
            "mode4_iout_ua": mode4_final * 1e6,
            "iref_ua": iref * 1e6,
            "vref_mv": vref * 1e3,
            "ref_low_pct": ref_low,
            "ref_high_pct": ref_high,
            "x2_ua": x2 * 1e6,
            "x2_low_pct": x2_low,
            "x2_high_pct": x2_high,
        })
    except measure.MeasureError as error:
        print(f"mode_change_post: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

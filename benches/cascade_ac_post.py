#!/usr/bin/env python3
# Cascade AC figures

import argparse
import os
import sys

import cascade_measure
import measure

# section 2's fit band, in its own -3 dB frequency
FIT_LOW = 0.1
FIT_HIGH = 1.0

# stop band, in the nominal second cutoff
STOP_MULTIPLE = 10.0


def read_sweep(name):
    path = measure.run_folder_file(name)
    data = measure.read_wrdata(path, ["frequency", "iload", "iload"])
    frequency = data["frequency"]
    print(f"cascade_ac_post: read {path}, {len(frequency)} points, "
          f"{frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz", file=sys.stderr)
    return frequency, data["iload"]


def main():
    parser = argparse.ArgumentParser(
        description="Second-order and cascade figures, and section 2's ratio, Q and stop band.")
    parser.add_argument("--mode2", default="cascade_mode2.dat", help="order4 low sweep in SIGNOFF_DIR")
    parser.add_argument("--mode4", default="cascade_mode4.dat", help="order4 high sweep in SIGNOFF_DIR")
    args = parser.parse_args()

    try:
        code = cascade_measure.fc2_code(os.environ)
        ratio_nominal = cascade_measure.nominal_ratio(code)
        freq2, mode2 = read_sweep(args.mode2)
        freq4, mode4 = read_sweep(args.mode4)

        # measure each mode against its own 1 kHz gain
        mode2_gain, mode2_peaking, mode2_f0 = measure.ac_figures(freq2, mode2)
        mode4_gain, mode4_peaking, mode4_f0 = measure.ac_figures(freq4, mode4)

        # divide out section 1, because section 2's input diode matches the load
        freq, section2 = cascade_measure.section_response(freq4, mode4, freq2, mode2)
        _, _, section2_f0 = measure.ac_figures(freq, section2)
        ratio = section2_f0 / mode2_f0
        gain, fit_f0, q, delay, fit_error = cascade_measure.fit_lowpass_delay(
            freq, section2, FIT_LOW * section2_f0, FIT_HIGH * section2_f0)
        print(f"cascade_ac_post: fc2 code {code}, section 2 fit {FIT_LOW:g} to {FIT_HIGH:g} times "
              f"{section2_f0 / 1e3:.6g} kHz: gain {gain:.6g}, f0 {fit_f0 / 1e3:.6g} kHz, Q {q:.4f}, "
              f"delay {delay * 1e9:.4g} ns, rms error {100 * fit_error:.3g} %", file=sys.stderr)

        # read the stop band at ten times the nominal second cutoff
        stop_hz = STOP_MULTIPLE * ratio_nominal * mode2_f0
        stopband = cascade_measure.stopband_db(freq4, mode4, stop_hz)

        figures = measure.check_figures({
            "mode2_gain_db": mode2_gain,
            "mode2_peaking_db": mode2_peaking,
            "mode2_f0_khz": mode2_f0 / 1e3,
            "mode4_gain_db": mode4_gain,
            "mode4_peaking_db": mode4_peaking,
            "mode4_f0_khz": mode4_f0 / 1e3,
            "stopband_db": stopband,
            "stop_khz": stop_hz / 1e3,
            "section2_f0_khz": section2_f0 / 1e3,
            "ratio": ratio,
            "ratio_error_pct": 100 * (ratio / ratio_nominal - 1),
            "section2_q": q,
            "section2_fit_error_pct": 100 * fit_error,
        })
    except measure.MeasureError as error:
        print(f"cascade_ac_post: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

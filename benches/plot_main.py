#!/usr/bin/env python3
# Main-job plots

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure


def main():
    parser = argparse.ArgumentParser(description="Plot the tt ac and transient runs of the whole filter.")
    parser.add_argument("--ac", required=True, help="ac.dat of the tt ac run")
    parser.add_argument("--tran", required=True, help="tran.dat of the tt transient run")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    try:
        ac = measure.read_wrdata(args.ac, ["frequency", "iload", "iload"])
        tran = measure.read_wrdata(args.tran, ["time", "iload"])
        dc_gain_db, peaking_db, f0_hz = measure.ac_figures(ac["frequency"], ac["iload"])
    except measure.MeasureError as error:
        print(f"plot_main: error: {error}", file=sys.stderr)
        return 1

    # draw the current gain
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    axis.semilogx(ac["frequency"], 20 * np.log10(np.abs(ac["iload"])))
    axis.axvline(f0_hz, color="gray", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("current gain (dB)")
    axis.set_ylim(-40, 5)
    axis.set_title(f"prism-biquad, tt, extracted layout: f0 {f0_hz / 1e3:.0f} kHz, peaking {peaking_db:.2f} dB")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    path = os.path.join(args.out, "ac_tt.png")
    figure.savefig(path)
    print(f"plot_main: wrote {path}", file=sys.stderr)

    # draw the load current of the tone
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    axis.plot(tran["time"] * 1e6, tran["iload"] * 1e6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("load current (uA)")
    axis.set_title("prism-biquad, tt, extracted layout: 5 uA peak, 100 kHz on 10 uA")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    path = os.path.join(args.out, "tran_tt.png")
    figure.savefig(path)
    print(f"plot_main: wrote {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

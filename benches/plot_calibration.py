#!/usr/bin/env python3
"""Plot of the calibration run (make demo): the replica's ramps and the filter's output.

Usage: plot_calibration.py SIM_FOLDER OUT_FOLDER
Reads calibration_wave.txt (ngspice wrdata on a 10 us grid: time and value pairs for v(outp),
v(outn), v(inp), v(inn), v(xip.a), v(xip.b), v(done), v(chop), v(int_rst)) from the calibration
run under SIM_FOLDER, prints code, time and gain from its figures, and writes
OUT_FOLDER/calibration.png.
"""
import glob
import os
import sys

import numpy as np


def main(sim, out):
    waves = glob.glob(os.path.join(sim, "**", "calibration_wave.txt"), recursive=True)
    if len(waves) != 1:
        sys.exit("plot_calibration: expected one calibration_wave.txt under %s, found %d"
                 % (sim, len(waves)))
    d = np.loadtxt(waves[0])
    if d.ndim != 2 or d.shape[1] != 18:
        sys.exit("plot_calibration: %s has %s columns, expected 18" % (waves[0], d.shape))
    t = d[:, 0] * 1e3
    outp, outn, inp, inn, a, b, done, chop, rst = (d[:, 2 * k + 1] for k in range(9))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True)
    ax1.plot(t, 1e3 * (a - b), lw=0.8, label="replica ramp v(a,b)")
    ax1.plot(t, 100 * done, lw=0.8, label="done (x100 mV/V)")
    ax1.set_ylabel("mV")
    ax1.legend(loc="upper right", fontsize=8)
    ax1.set_title("Laoris: calibration then a 150 Hz, 100 mVpp tone (tt, gm_cell as extracted)")
    ax2.plot(t, 1e3 * (inp - inn), lw=0.8, label="input v(inp,inn)")
    ax2.plot(t, 1e3 * (outp - outn), lw=0.8, label="output v(outp,outn)")
    ax2.set_xlabel("time (ms)")
    ax2.set_ylabel("mV")
    ax2.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    os.makedirs(out, exist_ok=True)
    fig.savefig(os.path.join(out, "calibration.png"), dpi=90)
    print("wrote %s" % os.path.join(out, "calibration.png"))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))

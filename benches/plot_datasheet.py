#!/usr/bin/env python3
"""Plots of the datasheet from model bench runs (docs/response.png, docs/mismatch_hist.png).

Usage:
    plot_datasheet.py response OUT.png CORNER=RUN_FOLDER [CORNER=RUN_FOLDER ...]
    plot_datasheet.py mismatch OUT.png MODEL_SAMPLES TRANSISTOR_SAMPLES

response: for each corner, the model bench's command.log in RUN_FOLDER (the folder of one
`signoff sim signoff/laoris.toml model` run at that corner) gives G1..G4, gX (nS), C1, C2 (pF) at
the model's code and the transistor .ac cutoff there; the curve is the biquad of the model on those
transistor-measured values,
    H(s) = G1 G3 / ((s C1 + gX)(s C2 + G4) + G2 G3),
and a marker shows the transistor .ac's -3 dB point (fc_transistor_hz). The figure says so.
mismatch: every tt_sample_N/command.log under MODEL_SAMPLES (the model bench's mismatch run)
gives model.fc_hz, and under TRANSISTOR_SAMPLES (the calibrated command's run on the same seeds)
the whole circuit's own calibrated cutoff; a histogram of each against the row's 138-162 Hz. A sample whose log holds no figure is counted and named in the title, never
dropped silently.
"""
import glob
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import laoris_meas as lm  # noqa: E402


def figures(folder, names):
    with open(os.path.join(folder, "command.log")) as f:
        text = f.read()
    return {n: lm.read_figure(text, n) for n in names}


def biquad_db(f, g):
    s = 2j * math.pi * np.asarray(f)
    g1, g2, g3, g4, gx = (g[k] * 1e-9 for k in ("g1_ns", "g2_ns", "g3_ns", "g4_ns", "gx_ns"))
    c1, c2 = g["c1_pf"] * 1e-12, g["c2_pf"] * 1e-12
    h = g1 * g3 / ((s * c1 + gx) * (s * c2 + g4) + g2 * g3)
    return 20 * np.log10(np.abs(h))


def response(out, runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = ["g1_ns", "g2_ns", "g3_ns", "g4_ns", "gx_ns", "c1_pf", "c2_pf", "code", "fc_hz",
             "fc_transistor_hz"]
    f = np.logspace(0, 3, 400)
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for corner, folder in runs:
        g = figures(folder, names)
        db = biquad_db(f, g)
        ax.semilogx(f, db - db[0], label="%s: code %d, model %.1f Hz, transistor %.1f Hz"
                    % (corner, g["code"], g["fc_hz"], g["fc_transistor_hz"]))
        ax.plot([g["fc_transistor_hz"]], [-3.0103], "k.", ms=5)
    ax.axvline(150, color="0.6", lw=0.8)
    ax.axhline(-3.0103, color="0.6", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain re 1 Hz (dB)")
    ax.set_ylim(-30, 3)
    ax.set_title("Calibrated response: model biquad on transistor-measured G, C\n"
                 "(dots: transistor .ac -3 dB point; model bench runs)", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def sample_cutoffs(folder):
    """fc_hz of every tt_sample_N under folder, and the samples whose log holds none."""
    logs = sorted(glob.glob(os.path.join(folder, "tt_sample_*", "command.log")),
                  key=lambda p: int(re.search(r"tt_sample_(\d+)", p).group(1)))
    if not logs:
        sys.exit("plot_datasheet: no tt_sample_*/command.log under %s" % folder)
    got, unread = [], []
    for p in logs:
        try:
            got.append(figures(os.path.dirname(p), ["fc_hz"])["fc_hz"])
        except (lm.MeasureError, OSError):
            unread.append(re.search(r"tt_sample_(\d+)", p).group(1))
    return got, unread, len(logs)


def mismatch(out, model_folder, transistor_folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    model, unread, n = sample_cutoffs(model_folder)
    tr, unread_tr, n_tr = sample_cutoffs(transistor_folder)
    unread = ["model %s" % k for k in unread] + ["transistor %s" % k for k in unread_tr]
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    bins = np.arange(136, 164.1, 1.0)
    ax.hist(model, bins=bins, alpha=0.7, label="model.fc_hz (model's calibration)")
    ax.hist(tr, bins=bins, histtype="step", color="k", label="whole circuit's own calibration (.ac)")
    for x in (138, 162):
        ax.axvline(x, color="r", lw=0.8)
    ax.set_xlabel("calibrated cutoff (Hz)")
    ax.set_ylabel("samples")
    title = "Mismatch at tt: model %d of %d samples, transistor %d of %d" % (len(model), n, len(tr), n_tr)
    if unread:
        title += "; unread: %s" % ", ".join(unread)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    if len(argv) >= 4 and argv[1] == "response":
        runs = [a.split("=", 1) for a in argv[3:]]
        if any(len(r) != 2 for r in runs):
            sys.exit("plot_datasheet: response takes CORNER=RUN_FOLDER")
        response(argv[2], runs)
    elif len(argv) == 5 and argv[1] == "mismatch":
        mismatch(argv[2], argv[3], argv[4])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
"""ecg_mcsharry: an ECG-like test record, the project's own, for the model's long records.

Method: McSharry, Clifford, Tarassenko and Smith, "A dynamical model for generating synthetic
electrocardiogram signals" (IEEE Transactions on Biomedical Engineering, 2003), section II: a
point (x, y) runs round the unit limit cycle once a beat, and z, the ECG, is pushed by five
Gaussian events (P, Q, R, S, T) at fixed angles:
    dx/dt = a x - w y,   dy/dt = a y + w x,   a = 1 - sqrt(x^2 + y^2)
    dz/dt = - sum_i a_i dth_i exp(-dth_i^2 / (2 b_i^2)) - (z - z0(t))
with th = atan2(y, x), dth_i = (th - th_i) wrapped to -pi..pi, w = 2 pi / RR(t), and the baseline
z0(t) = A sin(2 pi f2 t) (respiration, A = 0.15, f2 = 0.25 Hz). The event angles, sizes and widths
are the paper's Table 1; the RR tachogram is drawn as in its section II-A: a bimodal spectrum
(Mayer waves at f1 = 0.1 Hz, respiratory sinus arrhythmia at f2 = 0.25 Hz, widths 0.01 Hz, LF/HF
0.5) with random phases, scaled to a mean of 60 / HR s and a standard deviation of 0.05 s.
The phases come from numpy's generator with a fixed seed, so a record is the same on every run.

The record is scaled to a given peak-to-peak span (the filter's input is differential, centred on
0: the span is split evenly about the mean of the extremes) and sampled at fs.

    python3 tests/cases/ecg_mcsharry.py OUT.txt [--seconds 12] [--fs 2000] [--span 0.1]

writes one "t v" pair a line (s, V).
"""
import argparse
import math

import numpy as np

# Table 1 of the paper: P, Q, R, S, T
THETA = [-math.pi / 3, -math.pi / 12, 0.0, math.pi / 12, math.pi / 2]
A_EV = [1.2, -5.0, 30.0, -7.5, 0.75]
B_EV = [0.25, 0.1, 0.1, 0.1, 0.4]


def rr_tachogram(n_beats, hr_bpm, rng, rr_std=0.05, f1=0.1, f2=0.25, c1=0.01, c2=0.01, lf_hf=0.5):
    """RR intervals (s) of n_beats beats with the paper's bimodal spectrum (section II-A)."""
    n = 1
    while n < 2 * n_beats:
        n *= 2
    rr_mean = 60.0 / hr_bpm
    f = np.arange(n // 2 + 1) / (n * rr_mean)           # the tachogram is sampled once a beat
    s = lf_hf / (math.sqrt(2 * math.pi) * c1) * np.exp(-(f - f1) ** 2 / (2 * c1 ** 2)) + \
        1.0 / (math.sqrt(2 * math.pi) * c2) * np.exp(-(f - f2) ** 2 / (2 * c2 ** 2))
    phase = rng.uniform(0.0, 2 * math.pi, len(f))
    spec = np.sqrt(s) * np.exp(1j * phase)
    spec[0] = 0.0
    rr = np.fft.irfft(spec, n)[:n_beats]
    if np.std(rr) == 0:
        raise ValueError("flat tachogram")
    return rr_mean + rr_std * (rr - np.mean(rr)) / np.std(rr)


def ecg(seconds, fs, seed=2003, hr_bpm=72.0, sub=2):
    """z(t) at fs for seconds (the paper's model units, mV-like), integrated by RK4 at sub x fs."""
    if seconds <= 0 or fs <= 0 or sub < 1:
        raise ValueError("seconds, fs and sub must be positive")
    rng = np.random.default_rng(seed)
    rr = rr_tachogram(int(seconds * hr_bpm / 60.0) + 8, hr_bpm, rng)
    beat_t = np.concatenate([[0.0], np.cumsum(rr)])
    h = 1.0 / (fs * sub)
    th_ev = np.array(THETA)
    a_ev = np.array(A_EV)
    b_ev = np.array(B_EV)

    def deriv(t, s):
        x, y, z = s
        k = min(int(np.searchsorted(beat_t, t, side="right")) - 1, len(rr) - 1)
        w = 2 * math.pi / rr[k]
        al = 1.0 - math.sqrt(x * x + y * y)
        th = math.atan2(y, x)
        dth = np.remainder(th - th_ev + math.pi, 2 * math.pi) - math.pi
        z0 = 0.15 * math.sin(2 * math.pi * 0.25 * t)
        dz = -float(np.sum(a_ev * dth * np.exp(-dth * dth / (2 * b_ev * b_ev)))) - (z - z0)
        return np.array([al * x - w * y, al * y + w * x, dz])

    n = int(round(seconds * fs)) + 1
    out = np.empty(n)
    s = np.array([-1.0, 0.0, 0.0])     # start half a beat before the R wave
    t = 0.0
    for k in range(n):
        out[k] = s[2]
        if k == n - 1:
            break
        for _ in range(sub):
            k1 = deriv(t, s)
            k2 = deriv(t + h / 2, s + h / 2 * k1)
            k3 = deriv(t + h / 2, s + h / 2 * k2)
            k4 = deriv(t + h, s + h * k3)
            s = s + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t += h
    return np.arange(n) / fs, out


def scaled(v, span):
    """v scaled to a peak-to-peak span, centred so that its extremes sit at +-span/2."""
    lo, hi = float(np.min(v)), float(np.max(v))
    if not hi > lo:
        raise ValueError("flat record")
    return (v - (lo + hi) / 2) * span / (hi - lo)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out")
    ap.add_argument("--seconds", type=float, default=12.0)
    ap.add_argument("--fs", type=float, default=2000.0)
    ap.add_argument("--span", type=float, default=0.1, help="peak-to-peak, V")
    ap.add_argument("--seed", type=int, default=2003)
    a = ap.parse_args()
    t, z = ecg(a.seconds, a.fs, a.seed)
    v = scaled(z, a.span)
    with open(a.out, "w") as f:
        for tk, vk in zip(t, v):
            f.write("%.9e %.9e\n" % (tk, vk))


if __name__ == "__main__":
    main()

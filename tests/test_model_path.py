"""Tests of the signal-path measurements (benches/model_path.py) and of the records'
ideal filter (benches/model_records.py), on signals with known answers; and their refusals of a
missing or garbled input.
"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_path as mb  # noqa: E402
import model_records as mr  # noqa: E402

G = dict(g1=20e-9, g2=20e-9, g3=40e-9, g4=40e-9, gx=0.1e-9)
C1, C2 = 30e-12, 30e-12


def synthetic_transient(gain=(1.0, 1.0, 1.0, 1.0), cap=30e-12, bend=0.0, off=(1e-10, -2e-10)):
    """What deck a's slow transient would write for cells I_k(v) = G_k (v + bend v^3) scaled by
    gain, with a capacitance cap on the held node (its current C dv/dt on the ammeter)."""
    starts, stop = mb.path_times()
    tm = np.unique(np.concatenate([np.linspace(0, stop, 6001)] +
                                  [np.array([s, s + mb.P_T, s + 3 * mb.P_T, s + 4 * mb.P_T]) for s in starts]))
    ramps = []
    for s in starts:
        ramps.append(np.interp(tm, [s, s + mb.P_T, s + 3 * mb.P_T, s + 4 * mb.P_T], [0, -mb.P_VMAX, mb.P_VMAX, 0]))
    vi, vx, vo = ramps
    f = lambda v: v + bend * v ** 3    # noqa: E731
    dvx, dvo = np.gradient(vx, tm), np.gradient(vo, tm)
    ix = off[0] + gain[0] * G["g1"] * f(vi) - gain[1] * G["g2"] * f(vo) - G["gx"] * vx - cap * dvx
    io = off[1] + gain[2] * G["g3"] * f(vx) - gain[3] * G["g4"] * f(vo) - cap * dvo
    return {"time": tm, "pvi": vi, "pvx": vx, "pvo": vo, "pix": ix, "pio": io}


def test_path_tables_known_cells():
    grid, tabs, ratio, ix0, io0, dyn = mb.path_tables(synthetic_transient(), G)
    assert abs(ix0 - 1e-10) < 1e-13 and abs(io0 + 2e-10) < 1e-13
    # capacitive currents cancel between the passes: the tables are the cells
    k = int(np.argmin(np.abs(grid - 0.1)))
    assert tabs["i1"][k] == pytest.approx(1e-10 + G["g1"] * 0.1, rel=2e-3)
    assert tabs["i4"][k] == pytest.approx(G["g4"] * 0.1, rel=2e-3)
    assert tabs["i3"][k] == pytest.approx(-2e-10 + G["g3"] * 0.1, rel=2e-3)
    for r in ("i1", "i2", "i3", "i4"):
        assert ratio[r] == pytest.approx(1.0, abs=2e-3)
    # offsets: where I1 and I3 cross zero
    assert mb.zero_of(grid, tabs["i1"]) == pytest.approx(-1e-10 / G["g1"], rel=1e-2)


def test_path_tables_compression_kept_and_slope_matched():
    # a compressive cell (bend < 0) keeps its shape; its slope at zero is the .ac's G
    grid, tabs, ratio, *_ = mb.path_tables(synthetic_transient(bend=-2.0), G)
    sec = mb.table_secant(grid, tabs["i1"], 0.1) / G["g1"]
    assert sec == pytest.approx(1 - 2.0 * 0.01, abs=3e-3)
    assert mb.slope_at_zero(grid, tabs["i1"]) == pytest.approx(G["g1"], rel=1e-9)


def test_path_tables_refuse_factor_two_and_garbage():
    with pytest.raises(mb.MeasureError):
        mb.path_tables(synthetic_transient(gain=(2.0, 1.0, 1.0, 1.0)), G)     # DC G twice the .ac's
    with pytest.raises(mb.MeasureError):
        mb.path_tables(synthetic_transient(gain=(1.0, 1.0, 1.0, -1.0)), G)    # a swapped sign
    t = synthetic_transient()
    with pytest.raises(mb.MeasureError):
        mb.path_tables({k: v[: len(v) // 2] for k, v in t.items()}, G)       # cut short
    t = synthetic_transient()
    t["pvo"] = t["pvo"] + 1e-3 * (t["time"] > mb.path_times()[0][0])        # a hold that did not hold
    with pytest.raises(mb.MeasureError):
        mb.path_tables(t, G)


def test_noise_fit_recovers_known_densities():
    f = np.array([0.5 * 10 ** (k / 20) for k in range(67)])
    want = (4e-28, 2e-27, 1e-27, 5e-27)
    hx, ho = mb.noise_basis(f, G, C1, C2)
    s = hx * (want[0] + want[1] / f) + ho * (want[2] + want[3] / f)
    got, worst = mb.fit_noise(f, s, G, C1, C2)
    for a, b in zip(got, want):
        assert a == pytest.approx(b, rel=1e-6)
    assert worst < 1e-6
    with pytest.raises(mb.MeasureError):
        mb.fit_noise(f, -s, G, C1, C2)


def test_band_rms_known_answers():
    f = np.array([0.5 * 10 ** (k / 20) for k in range(67)])
    # flat density: S (f1 - f0); 1/f: S0 ln(f1 / f0)
    assert mb.band_rms(f, np.full(len(f), 1e-12)) == pytest.approx(math.sqrt(1e-12 * 999.5), rel=1e-9)
    assert mb.band_rms(f, 1e-12 / f) == pytest.approx(math.sqrt(1e-12 * math.log(2000)), rel=1e-9)
    with pytest.raises(mb.MeasureError):
        mb.band_rms(f[:40], np.full(40, 1e-12))      # the sweep stops short of 1 kHz
    with pytest.raises(mb.MeasureError):
        mb.band_rms(f[5:], np.full(len(f) - 5, 1e-12))   # no point at 0.5 Hz


def test_record_band_rms_white():
    rng = np.random.default_rng(7)
    fs, s = 10e3, 1e-12                        # one-sided V^2/Hz
    v = rng.normal(0.0, math.sqrt(s * fs / 2), 200000)
    want = math.sqrt(s * 999.5)
    assert mb.record_band_rms(v, fs) == pytest.approx(want, rel=0.03)
    with pytest.raises(mb.MeasureError):
        mb.record_band_rms(v[:8], fs)


def test_ideal_butterworth():
    # -3 dB at fc (a 150 Hz tone, steady state, fine steps) and unity at DC; 300 Hz is -12.3 dB
    t = np.arange(0, 0.1, 1 / 200e3)
    for f, want in ((150.0, 1 / math.sqrt(2)), (300.0, 1 / math.sqrt(17))):
        y = mr.butterworth2(t, np.sin(2 * math.pi * f * t), 150.0)
        tail = y[len(y) // 2:]
        assert (tail.max() - tail.min()) / 2 == pytest.approx(want, rel=1e-3)
    y = mr.butterworth2(t, np.ones(len(t)), 150.0)
    assert y[-1] == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(mb.MeasureError):
        mr.butterworth2(np.array([0, 1e-3, 3e-3]), np.zeros(3), 150.0)

"""Tests of the model bench's measurements (benches/model_meas.py) on inputs with known answers,
in both orders where a result depends on order, and their refusals of missing or garbled input.
"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_meas as mm  # noqa: E402

MeasureError = mm.MeasureError


# ---- tables and interpolation ---------------------------------------------------------------
def test_read_table_columns_by_name():
    t = mm.read_table(" v-sweep a b\n0 1 2\n1 3 4\n", ["b", "v-sweep"])
    assert list(t["b"]) == [2, 4] and list(t["v-sweep"]) == [0, 1]


@pytest.mark.parametrize("text", ["", " a b\n", " a b\n1 2 3\n", " a b\n1 x\n", " a b\n1 nan\n",
                                  " a a\n1 2\n"])
def test_read_table_refuses_garbled(text):
    with pytest.raises(MeasureError):
        mm.read_table(text, ["a"])


def test_interp_exact_on_a_cubic_and_refuses_outside():
    x = np.linspace(0, 1, 9)
    y = 2 * x ** 3 - x + 0.5
    assert mm.interp(x, y, 0.37) == pytest.approx(2 * 0.37 ** 3 - 0.37 + 0.5, rel=1e-12)
    with pytest.raises(MeasureError):
        mm.interp(x, y, 1.1)
    with pytest.raises(MeasureError):
        mm.interp(x[::-1], y, 0.5)


def test_root_finds_the_sign_change_and_refuses_none():
    assert mm.root(lambda v: 0.3 - v, 0, 1, "t") == pytest.approx(0.3, abs=1e-12)
    with pytest.raises(MeasureError):
        mm.root(lambda v: v - 0.3, 0, 1, "t")       # rising: not the sign change asked for


# ---- bias and G --------------------------------------------------------------------------
def test_nbias_codes_known_answer():
    unit = 100e-9 / 32
    inj = 8 * unit * (1.12 ** np.arange(23) - 1)                   # a diode: 8 units at 0.11 V
    v = 0.11 + 0.036 * np.log(1 + inj / (8 * unit))
    got = mm.nbias_codes(v, inj, [c * unit for c in range(64)])
    for c in (0, 21, 63):
        assert got[c] == pytest.approx(0.11 + 0.036 * math.log(1 + c / 8), abs=2e-6)
    with pytest.raises(MeasureError):
        mm.nbias_codes(v, inj, [c * 4 * unit for c in range(64)])   # code 63 beyond the sweep
    with pytest.raises(MeasureError):
        mm.nbias_codes(v[1:], inj[1:], [c * unit for c in range(64)])


def test_odd_g_and_chop_mean_g_cancel_offsets_and_keep_sign():
    g, off, d = 20e-9, 3e-10, 5e-3
    assert mm.odd_g(off + g * d, off - g * d, d) == pytest.approx(g)
    assert mm.odd_g(off - g * d, off + g * d, d) == pytest.approx(-g)   # swapped: sign shows
    vq = 0.025
    assert mm.chop_mean_g(off + g * vq, -(off - g * vq), vq) == pytest.approx(g)
    with pytest.raises(MeasureError):
        mm.chop_mean_g(1e-9, 1e-9, 0.0)
    with pytest.raises(MeasureError):
        mm.positive("g", [1e-9, -1e-12])


# ---- capacitances, comparator, window ------------------------------------------------------
def test_capacitance_from_phasors():
    f, c, v = 63e3, 2.5e-12, 1.0
    i = -1j * 2 * math.pi * f * c * v + 1e-8            # a conductance adds a real part only
    assert mm.cap_from_phasors(i, v, f) == pytest.approx(c)
    with pytest.raises(MeasureError):
        mm.cap_from_phasors(-i, v, f)                    # the wrong sign is no capacitance
    assert mm.c_r_eff(2.5e-12, 0.1e-12) == pytest.approx(2.6e-12 ** 2 / 2.5e-12)


def test_window_end_and_crossings():
    t = np.linspace(0, 560e-6, 5601)
    rst = np.interp(t, [0, 19.99e-6, 20.01e-6], [1.2, 1.2, 0.0])
    chop = np.interp(t, [0, 269.99e-6, 270.01e-6], [0.0, 0.0, 1.2])
    vab = np.clip(t - 20e-6, 0, None) * 200.0           # 0.2 mV/us
    assert mm.window_end(t, vab, rst, chop, 0.6, 500e-6) == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(MeasureError):
        mm.window_end(t, vab, rst, np.interp(t, [0, 279.99e-6, 280.01e-6], [0.0, 0.0, 1.2]), 0.6, 500e-6)
    cmp = np.interp(t, [0, 103.99e-6, 104.01e-6], [0.0, 0.0, 1.2])
    assert mm.crossings(t, cmp, 0.6, True) == [pytest.approx(104e-6, abs=1e-9)]
    assert mm.crossings(t, cmp, 0.6, False) == []


# ---- response -----------------------------------------------------------------------------
def test_cutoff_of_a_butterworth_and_the_biquad():
    f = 0.1 * 10 ** (np.arange(0, 401) / 100)
    fc = 150.0
    mag = 1 / np.sqrt(1 + (f / fc) ** 4)
    assert mm.cutoff_hz(f, mag, 1.0) == pytest.approx(fc, rel=2e-3)
    with pytest.raises(MeasureError):
        mm.cutoff_hz(f[::-1], mag[::-1], 1.0)
    c = 30e-12
    g = 2 * math.pi * fc * c / math.sqrt(2)             # w0 = sqrt(2) G / C, Q = 0.707
    assert mm.biquad_fc(g, g, 2 * g, 2 * g, 0.0, c, c) == pytest.approx(fc, rel=1e-6)
    with pytest.raises(MeasureError):
        mm.biquad_fc(g, -g, 2 * g, 2 * g, 0.0, c, c)


# ---- runs ---------------------------------------------------------------------------------
def test_same_draw():
    a = {"fp_dac": 3.2e-5, "fp_cmp": 3.0e-7}
    assert mm.same_draw({"g": a, "c": dict(a)}) == 0.0
    with pytest.raises(MeasureError):
        mm.same_draw({"g": a, "c": dict(a, fp_dac=3.21e-5)})
    with pytest.raises(MeasureError):
        mm.same_draw({"g": a})


def test_check_log():
    mm.check_log("d", "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(MeasureError):
        mm.check_log("d", "Error: no such vector vab\n")
    fallback = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(MeasureError):
        mm.check_log("d", fallback)
    mm.check_log("d", fallback, transient_op=True)
    with pytest.raises(MeasureError):
        mm.check_log("d", "Warning: source stepping failed\n", transient_op=True)

"""model_meas: the model bench's measurements from what its decks write (benches/model.py).

Every reader raises MeasureError on a missing, repeated or garbled input: a figure that cannot be
measured is never a zero.
"""
import math
import os
import re

import numpy as np

import laoris_meas as lm

MeasureError = lm.MeasureError


# -------------------------------------------------------------------------------------------
# TABLES
# -------------------------------------------------------------------------------------------
def read_table(path_or_text, names):
    """Columns of a `wrdata` file (set wr_singlescale, wr_vecnames) as float arrays by name.

    The header must hold every name asked for once; every row as many numbers as the header; no
    nan or inf; at least one row.
    """
    if "\n" in path_or_text or not os.path.exists(path_or_text):
        text, src = path_or_text, "table"
    else:
        with open(path_or_text) as f:
            text = f.read()
        src = os.path.basename(path_or_text)
    lines = [l.split() for l in text.splitlines() if l.strip()]
    if len(lines) < 2:
        raise MeasureError("%s: no data rows" % src)
    head = lines[0]
    for n in names:
        if head.count(n) != 1:
            raise MeasureError("%s: column %s found %d times in %s" % (src, n, head.count(n), head))
    rows = []
    for k, l in enumerate(lines[1:]):
        if len(l) != len(head):
            raise MeasureError("%s: row %d has %d values, header %d" % (src, k, len(l), len(head)))
        try:
            rows.append([float(x) for x in l])
        except ValueError:
            raise MeasureError("%s: row %d is not numeric: %r" % (src, k, l))
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise MeasureError("%s: nan or inf in the data" % src)
    return {n: a[:, head.index(n)] for n in names}


def interp(x, y, x0, n=4, slack=0.0):
    """y(x0) through the n points of a strictly rising x around x0 (Lagrange); x0 inside x, or
    at most slack beyond its ends."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < n or np.any(np.diff(x) <= 0):
        raise MeasureError("interpolation: x not strictly rising, or fewer than %d points" % n)
    if not (x[0] - slack - 1e-12 * abs(x[0]) <= x0 <= x[-1] + slack + 1e-12 * abs(x[-1])):
        raise MeasureError("interpolation: %.6g outside %.6g..%.6g" % (x0, x[0], x[-1]))
    k = int(np.clip(np.searchsorted(x, x0) - n // 2, 0, len(x) - n))
    xs, ys = x[k:k + n], y[k:k + n]
    v = 0.0
    for i in range(n):
        li = 1.0
        for j in range(n):
            if j != i:
                li *= (x0 - xs[j]) / (xs[i] - xs[j])
        v += ys[i] * li
    return float(v)


def root(f, lo, hi, what):
    """x in lo..hi where f changes sign (f(lo) > 0 > f(hi)), by bisection to 1e-12 of the span."""
    if not (f(lo) > 0 > f(hi)):
        raise MeasureError("%s: not between %.4g and %.4g" % (what, lo, hi))
    for _ in range(60):
        mid = (lo + hi) / 2
        if f(mid) > 0:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


# -------------------------------------------------------------------------------------------
# BIAS AND G
# -------------------------------------------------------------------------------------------
def nbias_codes(v, inj, di):
    """V(nbias) of every code with nbias free: inj(v) is the bench current that puts code 0's free
    node at v (dense in v, rising), di[c] the current that code c adds (its steered units, cascoded
    by their switches: the same at any V). Code c sits where inj(V) = di[c]."""
    if abs(inj[0]) > 0 or di[0] != 0:
        raise MeasureError("nbias: the sweep must start at code 0 with no bench current")
    out = [v[0]] + [root(lambda x: di[c] - interp(v, inj, x), v[0], v[-1], "nbias at code %d" % c)
                    for c in range(1, 64)]
    if np.any(np.diff(out) <= 0):
        raise MeasureError("nbias does not rise with the code")
    return out


def odd_g(i_plus, i_minus, d):
    """(I(+d) - I(-d)) / (2 d): the slope of a current against its drive, offsets cancelled."""
    if not abs(d) > 0:
        raise MeasureError("drive %r V" % d)
    return (np.asarray(i_plus, dtype=float) - np.asarray(i_minus, dtype=float)) / (2 * d)


def chop_mean_g(ia0, ia1, vq):
    """The window's mean G: plates' current I(+Vq) with chop = 0 and -I(-Vq) with chop = 1; their
    sum I(+Vq) - I(-Vq) cancels the offset current: G = (ia0 + ia1) / (2 Vq)."""
    ia0, ia1, vq = (np.asarray(z, dtype=float) for z in (ia0, ia1, vq))
    if np.any(np.abs(vq) < 1e-4):
        raise MeasureError("replica input %s V" % vq)
    return (ia0 + ia1) / (2 * vq)


def positive(name, g):
    g = np.asarray(g, dtype=float)
    if not np.all(g > 0):
        raise MeasureError("%s not positive: %.4g S at worst" % (name, float(np.min(g))))
    return g


# -------------------------------------------------------------------------------------------
# CAPACITANCES, COMPARATOR, WINDOW
# -------------------------------------------------------------------------------------------
def cap_from_phasors(i, v, f):
    """Capacitance (F) of a node pair driven with v, i the current it pushes into the bench:
    the node returns it as -j w C v, so C = -Im(i / v) / w."""
    v = complex(v)
    if abs(v) < 1e-3:
        raise MeasureError("capacitance: drive %r V" % v)
    c = -(complex(i) / v).imag / (2 * math.pi * f)
    if not (c > 0 and math.isfinite(c)):
        raise MeasureError("capacitance %r F" % c)
    return c


def c_r_eff(cp, cs):
    """Effective C_R of the chopped window (model rule 2): (Cp + Cs)^2 / Cp ~ Cp + 2 Cs."""
    if not (cp > 0 and cs >= 0):
        raise MeasureError("C_R parts: plate %r F, cell side %r F" % (cp, cs))
    return (cp + cs) ** 2 / cp


def crossings(x, y, level, rising):
    """x where y crosses level (linear interpolation), rising or falling."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    out = []
    for k in range(len(y) - 1):
        a, b = y[k], y[k + 1]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(x[k] + (x[k + 1] - x[k]) * a / (a - b))
    return out


def window_end(t, vab, rst, chop, vhalf, t_win):
    """v(a,b) at the capture edge, t_win after int_rst falls; chop must rise once, half-way."""
    tf = crossings(t, rst, vhalf, False)
    tc = crossings(t, chop, vhalf, True)
    if len(tf) != 1 or len(tc) != 1:
        raise MeasureError("window: int_rst fell %d times, chop rose %d times" % (len(tf), len(tc)))
    if abs((tc[0] - tf[0]) - t_win / 2) > 1e-8:
        raise MeasureError("window: chop %.4g s after int_rst, %.4g expected" % (tc[0] - tf[0], t_win / 2))
    t = np.asarray(t, dtype=float)
    if not t[0] <= tf[0] + t_win <= t[-1]:
        raise MeasureError("window: no data at the capture edge")
    return float(np.interp(tf[0] + t_win, t, vab))


# -------------------------------------------------------------------------------------------
# RESPONSE
# -------------------------------------------------------------------------------------------
def cutoff_hz(freq, mag, f_ref=1.0):
    """-3 dB frequency: the first point above f_ref where |H| falls to |H(f_ref)| / sqrt(2),
    linear in log f against dB between the two points around it. f_ref must be a sweep point."""
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if len(freq) != len(mag) or len(freq) < 3:
        raise MeasureError("response: %d frequencies, %d magnitudes" % (len(freq), len(mag)))
    if np.any(np.diff(freq) <= 0) or np.any(mag <= 0):
        raise MeasureError("response: frequencies not rising or |H| not positive")
    k0 = int(np.argmin(np.abs(freq - f_ref)))
    if abs(freq[k0] - f_ref) > 1e-6 * f_ref:
        raise MeasureError("response: no point at %.6g Hz" % f_ref)
    target = 20 * math.log10(mag[k0]) - 10 * math.log10(2)
    db = 20 * np.log10(mag)
    for k in range(k0, len(freq) - 1):
        if db[k] >= target > db[k + 1]:
            x0, x1 = math.log10(freq[k]), math.log10(freq[k + 1])
            return 10 ** (x0 + (db[k] - target) / (db[k] - db[k + 1]) * (x1 - x0))
    raise MeasureError("response never falls 3 dB below its %.3g Hz gain" % f_ref)


def biquad_fc(g1, g2, g3, g4, gx, c1, c2):
    """-3 dB frequency of H = G1 G3 / ((s C1 + gX)(s C2 + G4) + G2 G3), by bisection in log f."""
    for n, v in (("g1", g1), ("g2", g2), ("g3", g3), ("g4", g4), ("c1", c1), ("c2", c2)):
        if not (v > 0 and math.isfinite(v)):
            raise MeasureError("biquad: %s = %r" % (n, v))

    def mag(f):
        w = 2 * math.pi * f
        return g1 * g3 / abs(complex(gx * g4 - w * w * c1 * c2 + g2 * g3, w * (c1 * g4 + c2 * gx)))
    target = mag(0.0) / math.sqrt(2)
    return math.exp(root(lambda lf: mag(math.exp(lf)) - target, math.log(1e-3), math.log(1e9),
                         "biquad cutoff"))


# -------------------------------------------------------------------------------------------
# RUNS
# -------------------------------------------------------------------------------------------
def same_draw(fingerprints):
    """All decks drew the same devices: {deck: {device: width}} agree within 1e-9 relative.
    Returns the largest relative difference."""
    decks = sorted(fingerprints)
    if len(decks) < 2:
        raise MeasureError("same draw: fewer than two decks to compare")
    ref, worst = fingerprints[decks[0]], 0.0
    for d in decks[1:]:
        fp = fingerprints[d]
        if set(fp) != set(ref):
            raise MeasureError("same draw: %s printed %s, %s printed %s" % (decks[0], sorted(ref), d, sorted(fp)))
        worst = max([worst] + [abs(fp[k] - ref[k]) / abs(ref[k]) for k in ref])
    if worst > 1e-9:
        raise MeasureError("decks drew different devices (widths differ by %.3g)" % worst)
    return worst


BAD = re.compile(r"\berror\b|simulation\(s\) aborted|timestep too small|DC solution failed|"
                 r"op failed|iteration limit|Unable to open|no such vector|"
                 r"not found|unknown parameter|is not a valid", re.I)
FALLBACK = re.compile(r"source stepping failed|Transient op", re.I)


def check_log(tag, out, transient_op=False):
    """An ngspice log with no error; and, unless transient_op, every operating point by DC (no
    `optran` fallback after failed gmin and source stepping)."""
    bad = [l for l in out.splitlines() if BAD.search(l) and not l.startswith("OSDI(debug)")]
    if bad:
        raise MeasureError("%s: %s" % (tag, bad[0].strip()))
    if not transient_op and FALLBACK.search(out):
        raise MeasureError("%s: an operating point fell back to the transient op" % tag)
    if transient_op and out.count("source stepping failed") > out.count("Transient op finished successfully"):
        raise MeasureError("%s: no operating point (source stepping and the transient op failed)" % tag)

#!/usr/bin/env python3
"""model_path: the model's signal path and its development bench, for `make model-records` (outside
CI; benches/model_records.py). The model's rows are judged by benches/model.py in CI; this is the
earlier whole-circuit bench kept for the records: the signal path's large-signal tables and noise fit
(deck a at the model's code) and the filter's G and cutoff at chosen codes, each after the code's
cold operating point (the 2 ms transient op, 17-29 min of ngspice a run).

It runs with SIGNOFF_DIR, SIGNOFF_HEADER (models, temperature, seed, vdd) and SIGNOFF_NETLIST (the
leaf cells) as a command bench would: `make model-records` takes the header and cells of a CI model
bench run at each corner. Every deck below is the header, the cells, circuits/{filter,replica,
laoris}.spice and then the top instance `Xip ... laoris` as the first element, so that every deck of a
run draws the same devices; each prints the drawn width of a few devices (fp_* lines) and the run
fails unless they agree across decks.

Transistor measurements (ngspice, one session a deck):
  b       replica, cal_en = 1, code 0, plates held at vcm by ammeters: a DC sweep of a bench
          current into nbias (0 to 70 LSB) with chop = 0, then chop = 1, then the ladder taps
          forced to +-2.5 mV. Chop swaps the cell's input and its outputs, so the plates' current
          with chop = 0 is I(+Vq) and with chop = 1 is -I(-Vq): their mean over 2 Vq is the chopped
          mean G of the window (offset cancelled), G_R(V(nbias)); the forced pair gives G at zero
          input. A code changes the cells only through V(nbias) (pbias is made from it), so
          G_R(code) = G_R(V1(code)), with V1 the nbias of that code at cal_en = 1 (deck s).
  s       after b, cal_en = 1, the bench of b at chop = 0, nbias held by a source at three
          voltages (code 0's own nbias, where b's injection reaches 68 nominal LSB, and their
          midpoint): at each a DC sweep of the code lines, 0 to 63 one code a step, gives the
          current the circuit drives into nbias, i(c, V) = I_dac(c, V) - I_load(V). Free, nbias
          carries none: V1(c) solves dI(c, V) = I_inj(V), with dI(c, V) = i(c, V) - i(0, V) the
          code's added DAC current (weak in V, quadratic through the three holds) and I_inj(V)
          = -i(0, V) deck b's injection (checked against s at the holds). Held, nbias and all it
          biases stay put while the code lines change, and each step converges from the last;
          with nbias free a code step is a Newton failure (a sweep of the free circuit with the
          bits ramped over 5 steps a code still fell to 10-13 s of gmin stepping at about every
          code, some 14 min for the table at that rate; at cal_en = 0 to the 2 ms transient op).
  e       at the code estimated from b, cal_en = 1: (1) G_R measured directly with the real code
          lines (chop swept 0 to vdd, plates held): checks b's G_R(V1), and its cold operating
          point checks deck s's V1 there; (2) three one-point .ac runs at 63 kHz,
          the plates and the replica cell's outputs each held or driven by a source through a
          1 F DC block, or let free: C_tot (plates driven, cell side free), Cs (cell side driven,
          plates held) and Cp = C_tot - Cs, at v(a,b) near Vref/2 (Cp measured directly too, as
          a check); C_R_eff = (Cp + Cs)^2 / Cp (model rule 2: the cell side's charge reverses at the
          chop); (3) comparator: plates driven through 10 kOhm, a slow DC search of v(a,b) - Vref
          from -8 to +8 mV and back (40 uV steps): offset = mean of the rising and falling trips,
          hysteresis = their difference; (4) lag on a 0.2 mV/us ramp from 8 mV below Vref, after
          v(a,b) - Vref crosses the offset.
  w       deck e's netlist at the model's first code c1 (DC G and .ac capacitances alone), in a
          session of its own (after deck e's analyses a window's transient once stopped at time
          step too small): (5) residual: vip and vin tied, one 64-period window in transient
          (int_rst falls at 20 us, chop rises 32 periods later), v(a,b) at the capture edge over
          Vref; (6) the same window on the ladder's step: its signal part (6 less 5) over
          G_R VQ T / C_R_eff is the window's own gain K_WIN (the ramp moves the cell's outputs, and
          the comparator loads the plates, as no DC or .ac point shows). Taken at c1, not at deck
          e's estimate: the window's terms move with the code (at ff_hot, -1.1 % at code 26).
  a<c>    filter, cal_en = 0 (half unit on), one deck a code, only at the codes the model needs:
          the model's final code and its neighbours, and code 32. One .ac (0.1 Hz-1 kHz, 100
          points a decade) after the code's cold operating point (ngspice's .ac solves it anew;
          gmin and source stepping fail here and the 2 ms transient op finds it). X and OUT carry
          bench networks of series L-C branches, each a short at one frequency only: at 0.1, 0.126
          and 0.158 Hz they hold X and OUT at (0, 0), (1, 0) and (0, 1) V differential while the
          input is driven with 1 V, so the currents into the networks give G1, G2, G3, G4 and X's
          own conductance gX (OUT's is part of G4); from 1 Hz up they are open and the same sweep
          is the filter's response: fc_transistor, 3.0103 dB below the 1 Hz gain. At code 32 the
          sweep runs on to 100 kHz, where two more branches force X (79.4 kHz) and OUT (100 kHz):
          C1 and C2 as differential totals with all their non-MIM loads. Only that deck carries
          those two branches: lossless at 79 and 100 kHz, they ring through the transient op
          (code 21 with them 297 s, without 109 s). The operating point also gives V0 = V(nbias)
          (vgs of a dac6 device on nbias and vss): the half unit is I_inj(V0) - I_inj(V1) on b's
          sweep.
Order: b and a32 start; e and s follow b. With b, e and s read, the model runs once on DC G and
.ac capacitances alone (code c1; its parameters hold no filter G); deck w at c1 and decks a at c1
and its neighbours follow; with w's residual and K_WIN the model runs again for its code (deck a
is added at that code if c1's neighbours missed it); then once more with the filter's G, and must
end at the same code. So model_tables.csv holds V1, G_R
at every code but V0 and the filter's G and cutoffs only at the codes deck a measured.
The model (model/laoris_model.sv, Icarus, with rtl/laoris_cal.sv unmodified and a 128 kHz clock)
takes the parameters that model.py writes to SIGNOFF_DIR/laoris_model_params.svh, runs the
calibration and prints its code and the biquad's cutoff at that code.

Figures: fc_hz, code, match_pct = 100 (fc_hz / fc_transistor_hz - 1) at the model's code, and the
parameters at that code. Any failed simulation, unread or implausible figure, or a deck that drew
other devices ends the run with a non-zero exit: a figure is never guessed.
Cost at tt on the extracted gm_cell, one core a deck (as the model bench of commit 58903dd, two
decks at a time), before deck w was split off: b 152 s, a32 285 s, s 212 s,
e 140 s, a20, a21, a22 105, 116 and 99 s; 1119 s of ngspice, 651 s from the first deck to the
figures, 10 min 54 s for the whole signoff command. Decks run LAORIS_MODEL_JOBS at a time (default 2; one alone would need about
19 min of ngspice, past the bench's 20 minutes with extraction).
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import laoris_meas as lm  # noqa: E402

MeasureError = lm.MeasureError

OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
TIMEOUT_S = {"s": 600, "a": 900, "b": 600, "e": 900, "w": 600, "p": 900, "model": 300}   # s: decks, Icarus
V1_TOL = 1e-4             # V: nbias of a code from deck s against deck e's cold operating point
S_TOL = 5e-11             # A: deck s's current at code 0 against deck b's injection at the holds
T_CLK = 1.0 / 128e3            # the SAR's clock
T_WIN = 64 * T_CLK             # the replica's window, 500 us
LSB_NOM = 100e-9 / 32          # Iref / 32: the nominal DAC unit, for the injection grid only

def dec_point(start, per_decade, k):
    """The k-th frequency of `ac dec per_decade start ...` as ngspice makes it (acan.c: one
    factor exp(ln 10 / N), multiplied in k times), so that an L-C branch can be tuned to it to the
    last bit."""
    delta = math.exp(math.log(10.0) / per_decade)
    f = float(start)
    for _ in range(k):
        f *= delta
    return f


# deck a: frequency-selective bench branches (series L-C, a short only at its own frequency)
F_HOLD = [dec_point(0.1, 100, k) for k in (0, 10, 20)]  # 0.1, 0.126, 0.158 Hz
L_HOLD = 1e14                                           # H: at 1 Hz each branch is 6e14 Ohm
F_CX, F_CO = dec_point(0.1, 100, 590), dec_point(0.1, 100, 600)   # 79.4 and 100 kHz: C1, C2
C_SER_A = 1e-16            # F: off its frequency a branch is 1e13 Ohm at 150 Hz
CAP_CODE = 32
# deck e: the replica's capacitances, three one-point .ac runs at F_E, each port held or driven
# through C_BLK (a DC block: 2.5 uOhm at F_E against the port's ~1 MOhm) or let free (1e-30 F)
F_E = 63095.734448         # Hz
C_BLK = 1.0                # F
# deck a at the signal path's code: one slow transient with X and OUT held differentially by
# sources (their common mode left to the CMFB): Vin, then X, then Vout from 0 to -P_VMAX, to
# +P_VMAX and back to 0, the other two at 0 (a DC sweep of the same stopped at a failed point
# every few steps, each costing a transient op); then .noise of v(outp, outn) against the input
P_VMAX = 0.2               # V
P_STEP = 0.005             # V: the tables' grid
P_T = 10e-3                # s: one quarter of a sweep (20 V/s)
P_T0 = 1e-3                # s: at rest after the operating point
P_TMAX = 0.2e-3            # s: the transient's largest step
P_NVD = int(round(2 * P_VMAX / P_STEP)) + 1      # table points, -P_VMAX .. +P_VMAX
NOISE_BAND = (0.5, 1000.0)  # Hz: the specification's noise band
NOISE_PER_DEC = 20
NOISE_REC_S = 10.0         # s: the model's noise record
NOISE_FS = 10e3            # Hz: its output samples (means over each interval)
PATH_TOL = 0.03            # the DC sweep's slope at zero against the .ac holds' G


# -------------------------------------------------------------------------------------------
# measurement code
# -------------------------------------------------------------------------------------------
def read_table(path_or_text, names):
    """Columns of a `wrdata` file (set wr_singlescale, wr_vecnames) as float arrays by name.

    The header must hold every name asked for; every row must have as many numbers as the
    header; no value may be nan or inf; at least one row.
    """
    if "\n" in path_or_text or not os.path.exists(path_or_text):
        text = path_or_text
        src = "table"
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


def index_of(freq, f, rel=1e-6):
    """Index of the sweep point at frequency f; the sweep must contain it."""
    k = int(np.argmin(np.abs(freq - f)))
    if abs(freq[k] - f) > rel * f:
        raise MeasureError("no sweep point at %.6g Hz (nearest %.6g)" % (f, freq[k]))
    return k


def solve_holds(vi, vx, vo, ix, io, tol=1e-6):
    """G1, G2, gX, G3, G4 (S) from the three hold points (real parts of the phasors).

    At each point k: ix = G1 vi - G2 vo - gX vx and io = G3 vx - G4 vo + g_io vi, where ix, io
    are the differential currents that the cells drive into X and OUT. The holds must be what
    they claim: (vx, vo) within tol of (0, 0), (1, 0), (0, 1).
    """
    vi, vx, vo, ix, io = (np.real(np.asarray(z, dtype=complex)) for z in (vi, vx, vo, ix, io))
    if any(len(z) != 3 for z in (vi, vx, vo, ix, io)):
        raise MeasureError("expected three hold points")
    want = np.array([[0, 0], [1, 0], [0, 1]], dtype=float)
    got = np.column_stack([vx, vo])
    if np.max(np.abs(got - want)) > tol:
        raise MeasureError("X/OUT holds off by %.3g V: %s" % (np.max(np.abs(got - want)), got.tolist()))
    if np.min(np.abs(vi)) < 0.5:
        raise MeasureError("input drive %s V at the holds" % vi.tolist())
    ax = np.column_stack([vi, -vo, -vx])
    g1, g2, gx = np.linalg.solve(ax, ix)
    ao = np.column_stack([vx, -vo, vi])
    g3, g4, gio = np.linalg.solve(ao, io)
    g = dict(g1=g1, g2=g2, gx=gx, g3=g3, g4=g4, gio=gio)
    for n in ("g1", "g2", "g3", "g4"):
        if not (g[n] > 0 and math.isfinite(g[n])):
            raise MeasureError("%s = %r S" % (n, g[n]))
    return g


def cap_from_phasors(i, v, f):
    """Differential capacitance (F) of a node pair driven with v, taking i into its network.

    i is the current that the node's own elements push into the bench network, so the node's
    capacitance returns it as -j w C v: C = -Im(i / v) / w.
    """
    v = complex(v)
    if abs(v) < 1e-3:
        raise MeasureError("capacitance: drive %r V" % v)
    c = -(complex(i) / v).imag / (2 * math.pi * f)
    if not (c > 0 and math.isfinite(c)):
        raise MeasureError("capacitance %r F" % c)
    return c


def cutoff_hz(freq, mag, f_ref=1.0):
    """-3 dB frequency: the first point above f_ref where |H| falls to |H(f_ref)| / sqrt(2).

    Interpolated linearly in log f against dB between the two points around it. mag is |H| (a
    ratio, not dB). f_ref must be a sweep point.
    """
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if len(freq) != len(mag) or len(freq) < 3:
        raise MeasureError("response: %d frequencies, %d magnitudes" % (len(freq), len(mag)))
    if np.any(np.diff(freq) <= 0) or np.any(mag <= 0):
        raise MeasureError("response: frequencies not rising or |H| not positive")
    k0 = index_of(freq, f_ref)
    target_db = 20 * math.log10(mag[k0]) - 10 * math.log10(2)
    db = 20 * np.log10(mag)
    for k in range(k0, len(freq) - 1):
        if db[k] >= target_db > db[k + 1]:
            x0, x1 = math.log10(freq[k]), math.log10(freq[k + 1])
            t = (db[k] - target_db) / (db[k] - db[k + 1])
            return 10 ** (x0 + t * (x1 - x0))
    raise MeasureError("response never falls 3 dB below its %.3g Hz gain" % f_ref)


def chop_mean_g(ia0, ia1, vq):
    """The window's mean G: plates' current I(+Vq) with chop = 0 and -I(-Vq) with chop = 1.

    Their sum is I(+Vq) - I(-Vq): the offset current cancels and G = (ia0 + ia1) / (2 Vq).
    """
    ia0, ia1, vq = (np.asarray(z, dtype=float) for z in (ia0, ia1, vq))
    if np.any(np.abs(vq) < 1e-4):
        raise MeasureError("replica input %s V" % vq)
    g = (ia0 + ia1) / (2 * vq)
    if np.any(g <= 0):
        raise MeasureError("replica G not positive: %s" % g)
    return g


def c_r_eff(cp, cs):
    """Effective C_R of the chopped window (model rule 2).

    Both sides ramp together to v1 = Q / (Cp + Cs); at the swap the cell side meets the plates
    reversed, v -> v1 (Cp - Cs) / (Cp + Cs); the second half adds Q / (Cp + Cs) again, so
    v(T) = 2 Q Cp / (Cp + Cs)^2 = 2 Q / C_eff with C_eff = (Cp + Cs)^2 / Cp ~ Cp + 2 Cs.
    """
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


def trip_points(od_up, cmp_up, od_dn, cmp_dn, vhalf):
    """Comparator trips of a DC search: (offset, hysteresis) in V.

    od_* is v(a,b) - Vref along the rising and the falling sweep, cmp_* the output there. The
    rising sweep must cross vhalf exactly once upwards, the falling one once downwards. offset is
    their mean, hysteresis rising minus falling.
    """
    up = crossings(od_up, cmp_up, vhalf, True)
    dn = crossings(od_dn, cmp_dn, vhalf, False)
    if len(up) != 1 or len(dn) != 1:
        raise MeasureError("comparator: %d rising and %d falling trips (one each expected)"
                           % (len(up), len(dn)))
    if crossings(od_up, cmp_up, vhalf, False) or crossings(od_dn, cmp_dn, vhalf, True):
        raise MeasureError("comparator output chatters in the DC search")
    return (up[0] + dn[0]) / 2, up[0] - dn[0]


def lag_s(t, od, cmp, offset, vhalf):
    """Comparator lag on a rising ramp: cmp rising through vhalf after od crosses the offset."""
    tx = crossings(t, od, offset, True)
    tc = crossings(t, cmp, vhalf, True)
    if len(tx) != 1:
        raise MeasureError("lag: the ramp crosses the trip %d times" % len(tx))
    if len(tc) != 1:
        raise MeasureError("lag: cmp rises %d times" % len(tc))
    lag = tc[0] - tx[0]
    if not lag > 0:
        raise MeasureError("lag: cmp rose %.3g s before the ramp crossed" % -lag)
    return lag


def value_at(t, y, t0):
    """y at t0 by linear interpolation; t0 must lie inside t."""
    t = np.asarray(t, dtype=float)
    if not (t[0] <= t0 <= t[-1]):
        raise MeasureError("no data at t = %.6g s" % t0)
    return float(np.interp(t0, t, y))


def interp3(x, y, x0):
    """y(x0) by three-point (quadratic) interpolation on a strictly rising x; x0 inside x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or np.any(np.diff(x) <= 0):
        raise MeasureError("interpolation: x not strictly rising")
    if not (x[0] - 1e-12 * abs(x[0]) <= x0 <= x[-1] + 1e-12 * abs(x[-1])):
        raise MeasureError("interpolation: %.6g outside %.6g..%.6g" % (x0, x[0], x[-1]))
    k = int(np.clip(np.searchsorted(x, x0) - 1, 0, len(x) - 3))
    xs, ys = x[k:k + 3], y[k:k + 3]
    v = 0.0
    for i in range(3):
        li = 1.0
        for j in range(3):
            if j != i:
                li *= (x0 - xs[j]) / (xs[i] - xs[j])
        v += ys[i] * li
    return float(v)


def injected(v_sweep, i_sweep, v):
    """The bench current into nbias (deck b, code 0, cal_en = 1) that puts nbias at v."""
    v_sweep = np.asarray(v_sweep, dtype=float)
    if np.any(np.diff(v_sweep) <= 0):
        raise MeasureError("nbias does not rise with the injected current")
    return interp3(v_sweep, i_sweep, v)


def biquad_h(g, c1, c2, f):
    """H(j 2 pi f) = G1 G3 / ((s C1 + gX)(s C2 + G4) + G2 G3) of the biquad (g: g1..g4, gx)."""
    s = 2j * math.pi * f
    return g["g1"] * g["g3"] / ((s * c1 + g["gx"]) * (s * c2 + g["g4"]) + g["g2"] * g["g3"])


def table_secant(grid, i, v):
    """(I(+v) - I(-v)) / (2 v) of a table on grid (linear between points)."""
    return (float(np.interp(v, grid, i)) - float(np.interp(-v, grid, i))) / (2 * v)


def biquad_fc(g1, g2, g3, g4, gx, c1, c2):
    """-3 dB frequency of H = G1 G3 / ((s C1 + gX)(s C2 + G4) + G2 G3), by bisection in log f."""
    for n, v in (("g1", g1), ("g2", g2), ("g3", g3), ("g4", g4), ("c1", c1), ("c2", c2)):
        if not (v > 0 and math.isfinite(v)):
            raise MeasureError("biquad: %s = %r" % (n, v))

    def mag(f):
        w = 2 * math.pi * f
        return g1 * g3 / abs(complex(gx * g4 - w * w * c1 * c2 + g2 * g3, w * (c1 * g4 + c2 * gx)))

    target = mag(0.0) / math.sqrt(2)
    lo, hi = 1e-3, 1e9
    if not (mag(lo) > target > mag(hi)):
        raise MeasureError("biquad: no cutoff between %g and %g Hz" % (lo, hi))
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if mag(mid) > target:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def same_draw(fingerprints):
    """All decks drew the same devices: {deck: {device: width}} agree within 1e-9 relative.

    Returns the largest relative difference found.
    """
    decks = sorted(fingerprints)
    if len(decks) < 2:
        raise MeasureError("same draw: fewer than two decks to compare")
    ref = fingerprints[decks[0]]
    worst = 0.0
    for d in decks[1:]:
        fp = fingerprints[d]
        if set(fp) != set(ref):
            raise MeasureError("same draw: %s printed %s, %s printed %s"
                               % (decks[0], sorted(ref), d, sorted(fp)))
        for k in ref:
            rel = abs(fp[k] - ref[k]) / abs(ref[k])
            worst = max(worst, rel)
    if worst > 1e-9:
        raise MeasureError("decks drew different devices (widths differ by %.3g)" % worst)
    return worst


def echoed(text, name):
    """A `name = value` line from a log, exactly once (laoris_meas.read_figure)."""
    return lm.read_figure(text, name)


# -------------------------------------------------------------------------------------------
# netlist reading (instance names, never sizes)
# -------------------------------------------------------------------------------------------
def subckt_lines(text, name):
    m = re.search(r"^\.subckt\s+%s\b.*?$(.*?)^\.ends" % re.escape(name), text, re.M | re.S | re.I)
    if not m:
        raise MeasureError("no subckt %s in the netlist" % name)
    out, cur = [], ""
    for l in m.group(1).splitlines():
        l = l.split(";")[0].rstrip()
        if not l or l.lstrip().startswith("*"):
            continue
        if l.startswith("+"):
            cur += " " + l[1:]
        else:
            if cur:
                out.append(cur)
            cur = l
    if cur:
        out.append(cur)
    return [l.split() for l in out]


def first_mos(lines):
    for t in lines:
        if t[0][0] in "xX" and len(t) > 5 and t[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            return t[0].lower(), "n" + t[5].lower()
    raise MeasureError("no sg13_lv MOS instance found")


def instance_of(lines, cell):
    for t in lines:
        if t[0][0] in "xX" and any(x.lower() == cell for x in t[1:]) and \
                [x for x in t[1:] if "=" not in x][-1].lower() == cell:
            return t[0].lower()
    raise MeasureError("no instance of %s" % cell)


def probe_devices(cells_text):
    """OSDI names of the devices whose drawn widths fingerprint the draw, and of the device that
    gives V(nbias) (a dac6 MOS with gate nbias and source vss: its vgs)."""
    circ = ""
    for f in ("filter.spice", "replica.spice", "laoris.spice"):
        with open(os.path.join(ROOT, "circuits", f)) as fh:
            circ += fh.read() + "\n"
    top = subckt_lines(circ, "laoris")
    xf, xd = instance_of(top, "filter"), instance_of(top, "dac6")
    xr, xc = instance_of(top, "replica"), instance_of(top, "comparator")
    xg1 = instance_of(subckt_lines(circ, "filter"), "gm_cell")
    xgr = instance_of(subckt_lines(circ, "replica"), "gm_cell")
    gm = first_mos(subckt_lines(cells_text, "gm_cell"))
    dac_lines = subckt_lines(cells_text, "dac6")
    da = first_mos(dac_lines)
    cm = first_mos(subckt_lines(cells_text, "comparator"))
    fp = {
        "fp_filter": "n.xip.%s.%s.%s.%s" % (xf, xg1, gm[0], gm[1]),
        "fp_replica": "n.xip.%s.%s.%s.%s" % (xr, xgr, gm[0], gm[1]),
        "fp_dac": "n.xip.%s.%s.%s" % (xd, da[0], da[1]),
        "fp_cmp": "n.xip.%s.%s.%s" % (xc, cm[0], cm[1]),
    }
    vnb = None
    for t in dac_lines:
        if t[0][0] in "xX" and len(t) > 5 and t[5].lower() == "sg13_lv_nmos" and \
                t[2].lower() == "nbias" and t[3].lower() == "vss":
            vnb = "n.xip.%s.%s.nsg13_lv_nmos" % (xd, t[0].lower())
            break
    if vnb is None:
        raise MeasureError("dac6 has no NMOS with gate nbias and source vss")
    return fp, vnb


# -------------------------------------------------------------------------------------------
# decks
# -------------------------------------------------------------------------------------------
HEAD = """.include {root}/circuits/filter.spice
.include {root}/circuits/replica.spice
.include {root}/circuits/laoris.spice
* the top instance first: every deck of the run draws the same devices
Xip   vdd 0 inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp laoris
Vdd   vdd 0 {vdd}
Iref  iref 0 100n                       ; the chip sinks Iref = 100 nA out of the iref pin
Ecm   hcm 0 xip.vcm 0 1                 ; bench copy of vcm for holds and drives
"""
# where gmin and source stepping fail, the operating point comes from a 2 ms transient with the
# sources at their values from the start (as in the calibrated command's decks); 1 pS from every
# node (rshunt) keeps the MOhm-GOhm nodes from false DC points.
OPTRAN = "optran 1 1 1 1u 2m 0\n"
RSHUNT = 1e12
NODESET = """.option method=gear reltol=1e-4 noopiter rshunt=%.6g
.nodeset v(xip.vcm)={vdd/2} v(xip.vrefp)={13*vdd/24} v(xip.vrefn)={11*vdd/24} v(xip.vip)={49*vdd/96} v(xip.vin)={47*vdd/96}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xip.xfilt.xp)={vdd/2} v(xip.xfilt.xn)={vdd/2}
""" % RSHUNT


def code_sources(code, vdd):
    return "".join("Vb%d   b%d 0 %.6g\n" % (k, k, vdd * ((code >> k) & 1)) for k in range(5, -1, -1))


def fp_lines(fp):
    s = ""
    for k, dev in sorted(fp.items()):
        s += "let %s = @%s[w]\nprint %s\n" % (k, dev, k)
    return s


def lc_branch(tag, node, f, l_or_c, amp):
    """A series L-C branch from node, a short at f only, to a source of AC amplitude amp (or to
    ground). l_or_c: ('L', value) fixes L, ('C', value) fixes C.

    rshunt also hangs 1/RSHUNT on the branch's inner node m, which swings I X at resonance (1e6 V
    at a hold): that would put X^2 / RSHUNT in series with the branch (6e4 Ohm for deck e's 63 kHz
    branch, 4e8 Ohm for deck a's 79 kHz one) and leave the node unheld. R<tag> = -RSHUNT cancels it
    exactly (the real part of m's diagonal sums to 0)."""
    w2 = (2 * math.pi * f) ** 2
    if l_or_c[0] == "L":
        lv, cv = l_or_c[1], 1 / (w2 * l_or_c[1])
    else:
        cv, lv = l_or_c[1], 1 / (w2 * l_or_c[1])
    s = "L%s %s m%s %.17g\n" % (tag, node, tag, lv)
    s += "R%s m%s 0 %.6g\n" % (tag, tag, -RSHUNT)
    if amp == 0:
        s += "C%s m%s 0 %.17g\n" % (tag, tag, cv)
    else:
        s += "C%s m%s s%s %.17g\nV%s s%s 0 dc 0 ac %.6g\n" % (tag, tag, tag, cv, tag, tag, amp)
    return s


def diff_network(name, p, n, branches):
    """Ammeters from the node pair (p, n) to a network of L-C branches [(f, (L|C, v), amp)]:
    each branch drives the pair with +amp/2 and -amp/2 at its frequency."""
    s = "Vm%sp %s h%sp 0\nVm%sn %s h%sn 0\n" % (name, p, name, name, n, name)
    for k, (f, lc, amp) in enumerate(branches):
        s += lc_branch("%s%dp" % (name, k), "h%sp" % name, f, lc, amp / 2)
        s += lc_branch("%s%dn" % (name, k), "h%sn" % name, f, lc, -amp / 2)
    return s


def path_times():
    """Deck a's signal-path transient: each of Vin, X, Vout in turn (the other two at 0) goes from 0
    to -P_VMAX in P_T, to +P_VMAX in 2 P_T and back to 0 in P_T, each after P_T0 at rest, and
    P_T0 at rest after the last. Returns the sweeps' start times and the stop time."""
    starts = [P_T0 + (4 * P_T + P_T0) * k for k in range(3)]
    return starts, starts[-1] + 4 * P_T + P_T0


def path_pwl(k):
    """PWL(time) of sweep k (0: Vin, 1: X, 2: Vout): zero outside its own 4 P_T."""
    t0 = path_times()[0][k]
    pts = [(0, 0), (t0, 0), (t0 + P_T, -P_VMAX), (t0 + 3 * P_T, P_VMAX), (t0 + 4 * P_T, 0)]
    return "dc 0 pwl(" + " ".join("%.9g %.9g" % p for p in pts) + ")"


def path_elements():
    """Bench elements of the signal path: the input's slow part and floating holds of X and OUT
    (their common mode left to the CMFB), each through 1e15 Ohm (open) until the transient lowers
    it to 1 mOhm."""
    return """* the signal path's slow ramps: input, X and OUT (differential holds)
Vds   ds 0 %s
Rhx   xip.xfilt.xp hx 1e15
Vmhx  hx hx2 0
Vhx   hx2 xip.xfilt.xn %s
Rho   outp ho 1e15
Vmho  ho ho2 0
Vho   ho2 outn %s
""" % (path_pwl(0), path_pwl(1), path_pwl(2))


def path_control(code):
    """Control lines of the signal path: the slow transient with X and OUT held (its operating
    point from the transient op, as deck a's: skipping gmin and source stepping gave nan), then .noise of
    v(outp, outn) against the input source with the holds open again."""
    return """alter rhx = 1m
alter rho = 1m
optran 1 1 1 1u 2m 0
save v(inp) v(inn) v(xip.xfilt.xp) v(xip.xfilt.xn) v(outp) v(outn) i(vmhx) i(vmho)
tran %(step).6g %(stop).6g 0 %(tmax).6g
let pvi = v(inp) - v(inn)
let pvx = v(xip.xfilt.xp) - v(xip.xfilt.xn)
let pvo = v(outp) - v(outn)
let pix = i(vmhx)
let pio = i(vmho)
wrdata p_tr_c%(code)d.txt pvi pvx pvo pix pio
destroy all
alter rhx = 1e15
alter rho = 1e15
* the transient's save list would leave .noise nothing to save ("no data saved")
save all
noise v(outp,outn) vd dec %(per)d %(f0).6g %(f1).6g
setplot noise1
let pon = onoise_spectrum
let pin = inoise_spectrum
wrdata p_noise_c%(code)d.txt pon pin
setplot noise2
let pon_total_c%(code)d = onoise_total
let pin_total_c%(code)d = inoise_total
print pon_total_c%(code)d pin_total_c%(code)d
""" % dict(step=P_TMAX / 10, stop=path_times()[1], tmax=P_TMAX, code=code, per=NOISE_PER_DEC,
           f0=NOISE_BAND[0], f1=NOISE_BAND[1])


def deck_a(code, vdd, fp, vnb, caps, path=False, ac=True):
    """One code: its cold operating point and one .ac (holds, the cutoff; C1 and C2 if caps);
    with path, the signal path's DC sweep and .noise after it (deck p: those alone, ac = False)."""
    hold = ("L", L_HOLD)
    cap = ("C", C_SER_A)
    body = HEAD + code_sources(code, vdd) + """Vcal  cal_en 0 0                        ; after done: half unit on, replica off
Virst int_rst 0 0
Vchop chop 0 0
Vcms  cms 0 {vdd/2}                     ; the preamplifier: CM vdd/2, 10 kOhm a side
Vd    d 0 dc 0 ac 1
Einp  inp_s cms d 0 0.5
Einn  inn_s cms d 0 -0.5
Rsp   inp_s inp 10k
Rsn   inn_s inn 10k
Clp   outp 0 0.5p                       ; the next stage, 0.5 pF a side
Cln   outn 0 0.5p
Rpa   xip.a hcm 1g                      ; the idle replica's plates: a DC point, nothing else
Rpb   xip.b hcm 1g
"""
    xb = [(F_HOLD[0], hold, 0), (F_HOLD[1], hold, 1), (F_HOLD[2], hold, 0)]
    ob = [(F_HOLD[0], hold, 0), (F_HOLD[1], hold, 0), (F_HOLD[2], hold, 1)]
    if caps:
        body += "* X and OUT: holds at F_HOLD (0,0), (1,0), (0,1) V; C1 and C2 at F_CX, F_CO\n"
        xb += [(F_CX, cap, 1), (F_CO, cap, 0)]
        ob += [(F_CX, cap, 0), (F_CO, cap, 1)]
    else:
        body += "* X and OUT: holds at F_HOLD (0,0), (1,0), (0,1) V\n"
    body += diff_network("x", "xip.xfilt.xp", "xip.xfilt.xn", xb)
    body += diff_network("o", "outp", "outn", ob)
    if path:
        body = body.replace("Vd    d 0 dc 0 ac 1\n", "Vd    d ds dc 0 ac 1\n")
        body += path_elements()
    body += NODESET
    ctl = ".control\nset num_threads=1\n" + OPTRAN + "set wr_singlescale\nset wr_vecnames\n"
    ctl += fp_lines(fp)
    if not ac:
        return body + ctl + path_control(code) + ".endc\n.end\n"
    ctl += "save v(d) v(outp) v(outn) v(inp) v(inn) v(xip.xfilt.xp) v(xip.xfilt.xn) " \
           "i(vmxp) i(vmxn) i(vmop) i(vmon)\n"
    ctl += "ac dec 100 0.1 %s\n" % ("100k" if caps else "1k")
    ctl += """let vnb_c%d = @%s[vgs]
print vnb_c%d
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let vx = v(xip.xfilt.xp) - v(xip.xfilt.xn)
let ix = (i(vmxp) - i(vmxn))/2
let io = (i(vmop) - i(vmon))/2
let vd_re = real(v(d))
let vd_im = imag(v(d))
let vo_re = real(vo)
let vo_im = imag(vo)
let vi_re = real(vi)
let vi_im = imag(vi)
let vx_re = real(vx)
let vx_im = imag(vx)
let ix_re = real(ix)
let ix_im = imag(ix)
let io_re = real(io)
let io_im = imag(io)
wrdata a_c%d.txt vd_re vd_im vo_re vo_im vi_re vi_im vx_re vx_im ix_re ix_im io_re io_im
""" % (code, vnb, code, code)
    if path:
        ctl += path_control(code)
    return body + ctl + ".endc\n.end\n"


S_HOLDS = 3      # deck s: nbias held at 3 voltages across b's range


def s_holds(b):
    """Deck s's nbias holds: from code 0's own nbias (b's first point) to where b's injection
    reaches 68 nominal LSB (63 codes and 8 % to spare), and their midpoint."""
    lo = float(b["v"][0])
    hi = interp3(b["i_inj"], b["v"], 68 * LSB_NOM)
    return [lo + (hi - lo) * k / (S_HOLDS - 1) for k in range(S_HOLDS)]


def deck_s(vdd, fp, holds):
    """cal_en = 1, the bench of b at chop = 0, nbias held by a source at each of holds: a DC sweep
    of the code (0..63, one code a step) gives the current the circuit drives into nbias there.
    Held, nbias and everything it biases stay put while the code changes."""
    def bit(k):
        return "pwl(v(s)," + ",".join("%d,%d" % (c, (c >> k) & 1) for c in range(64)) + ")"
    body = HEAD + "".join("Bb%d   b%d 0 V = {vdd}*%s\n" % (k, k, bit(k)) for k in range(5, -1, -1))
    body += """Vs    s 0 0                             ; the sweep's position: the code
Vnbf  xip.nbias 0 dc %.9g                ; nbias held
Vcal  cal_en 0 {vdd}
Virst int_rst 0 0
Vchop chop 0 0
Vcms  cms 0 {vdd/2}
Rsp   cms inp 10k
Rsn   cms inn 10k
Clp   outp 0 0.5p
Cln   outn 0 0.5p
Vap   xip.a hcm 0                       ; the plates held at vcm (as deck b)
Vbn   xip.b hcm 0
""" % holds[0]
    body += NODESET
    body += ".control\nset num_threads=1\n" + OPTRAN + "set wr_singlescale\nset wr_vecnames\n"
    body += fp_lines(fp)
    for k, v in enumerate(holds):
        body += """alter vnbf dc = %.9g
save v(s) i(vnbf) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
dc vs 0 63 1
let inb = i(vnbf)
let vb5 = v(b5)
let vb4 = v(b4)
let vb3 = v(b3)
let vb2 = v(b2)
let vb1 = v(b1)
let vb0 = v(b0)
wrdata s%d.txt inb vb5 vb4 vb3 vb2 vb1 vb0
destroy all
""" % (v, k)
    body += ".endc\n.end\n"
    return body


def injection_grid():
    """Bench current into nbias along deck b's sweep: points (i_inj, chop, g_force, v_force)."""
    grid = [0.5 * k * LSB_NOM for k in range(141)]          # 0 .. 70 LSB
    pts = [(i, 0.0, 0.0, 0.0) for i in grid]                 # pass 1: chop = 0
    pts += [(grid[-1], k / 60, 0.0, 0.0) for k in range(1, 61)]
    pts += [(i, 1.0, 0.0, 0.0) for i in reversed(grid)]      # pass 2: chop = 1
    vd = 2.5e-3
    pts += [(0.0, 1.0, 1e-3 * k / 20, vd * k / 20) for k in range(1, 21)]
    pts += [(i, 1.0, 1e-3, vd) for i in grid]                # pass 3: taps forced to +vd
    pts += [(grid[-1], 1.0, 1e-3, vd * (1 - 2 * k / 10)) for k in range(1, 11)]
    pts += [(i, 1.0, 1e-3, -vd) for i in reversed(grid)]     # pass 4: -vd
    n = len(grid)
    passes = {"p1": (0, n), "p2": (n + 60, 2 * n + 60), "p3": (2 * n + 80, 3 * n + 80),
              "p4": (3 * n + 90, 4 * n + 90)}
    return pts, passes


def deck_b(vdd, fp):
    pts, _ = injection_grid()

    def pwl(col):
        return "pwl(v(s)," + ",".join("%d,%.10g" % (k, p[col]) for k, p in enumerate(pts)) + ")"
    body = HEAD + code_sources(0, vdd) + """Vcal  cal_en 0 {vdd}
Virst int_rst 0 0
Vs    s 0 0                             ; the sweep's position
Bchop chop 0 V = {vdd}*%s
Binj  0 xip.nbias I = %s
Bg    g 0 V = %s
Bvt   vt 0 V = %s
* the taps forced (pass 3, 4) through a conductance g to vcm +- vt/2
Bfp   0 xip.vip I = v(g)*(v(hcm) + v(vt)/2 - v(xip.vip))
Bfn   0 xip.vin I = v(g)*(v(hcm) - v(vt)/2 - v(xip.vin))
Vcms  cms 0 {vdd/2}
Rsp   cms inp 10k
Rsn   cms inn 10k
Clp   outp 0 0.5p
Cln   outn 0 0.5p
Vap   xip.a hcm 0                       ; the plates held at vcm: their currents
Vbn   xip.b hcm 0
""" % (pwl(1), pwl(0), pwl(2), pwl(3))
    body += NODESET
    body += ".control\nset num_threads=1\n" + OPTRAN + """set wr_singlescale
set wr_vecnames
%s
save v(s) v(xip.nbias) v(xip.vip) v(xip.vin) v(xip.vrefp) v(xip.vrefn) i(vap) i(vbn)
dc vs 0 %d 1
let vnb = v(xip.nbias)
let vq = v(xip.vip) - v(xip.vin)
let vref = v(xip.vrefp) - v(xip.vrefn)
let ia = (i(vap) - i(vbn))/2
wrdata b.txt vnb vq vref ia
.endc
.end
""" % (fp_lines(fp), len(pts) - 1)
    return body


def block_port(name, p, n):
    """A port (p, n) through ammeters and a DC block C_BLK a side to sources of AC amplitude
    +-amp/2 (set by cap_runs): held at 0 V AC, driven, or (C_BLK altered to 1e-30 F) free."""
    s = ""
    for sd, node in (("p", p), ("n", n)):
        s += "Vm%s%s %s h%s%s 0\n" % (name, sd, node, name, sd)
        s += "Cb%s%s h%s%s s%s%s %g\n" % (name, sd, name, sd, name, sd, C_BLK)
        s += "Vd%s%s s%s%s 0 dc 0 ac 0\n" % (name, sd, name, sd)
    return s


# deck e (2): which port is driven (1), held (0) or free (None) in each one-point .ac
CAP_RUNS = (("e2t", 1, None), ("e2s", 0, 1), ("e2p", 1, 0))


def cap_runs():
    """Control lines of the three .ac runs: C_tot (plates driven, cell side free), Cs (cell side
    driven, plates held) and Cp (plates driven, cell side held), each on its own operating point
    (about 9 s a run at tt)."""
    s = ""
    for tag, pa, sa in CAP_RUNS:
        for name, amp in (("p", pa), ("s", sa)):
            c = C_BLK if amp is not None else 1e-30
            a = amp or 0
            s += "alter cb%sp = %g\nalter cb%sn = %g\n" % (name, c, name, c)
            s += "alter @vd%sp[acmag] = %g\nalter @vd%sn[acmag] = %g\n" % (name, a / 2, name, a / 2)
            s += "alter @vd%sn[acphase] = 180\n" % name
        s += "save v(xip.a) v(xip.b) v(xip.xrep.outp) v(xip.xrep.outn) i(vmpp) i(vmpn) i(vmsp) i(vmsn)\n"
        s += "ac lin 1 %.10g %.10g\n" % (F_E, F_E)
        s += """let vp = v(xip.a) - v(xip.b)
let vs = v(xip.xrep.outp) - v(xip.xrep.outn)
let ip = (i(vmpp) - i(vmpn))/2
let is = (i(vmsp) - i(vmsn))/2
let vp_re = real(vp)
let vp_im = imag(vp)
let vs_re = real(vs)
let vs_im = imag(vs)
let ip_re = real(ip)
let ip_im = imag(ip)
let is_re = real(is)
let is_im = imag(is)
wrdata %s.txt vp_re vp_im vs_re vs_im ip_re ip_im is_re is_im
destroy all
""" % tag
    return s


def deck_e(code, vdd, fp, windows=False):
    """Deck e at code: (1)-(4); with windows, deck w: the same netlist, and (5), (6) alone."""
    body = HEAD + code_sources(code, vdd) + """Vcal  cal_en 0 {vdd}
* int_rst and chop: DC levels, or the window in transient (rmode, cmode = 1). The edges are PWL
* voltage sources, not pwl(time) in the B sources: those set no breakpoints, and the 2 us steps of
* the window ran into the 20 ns edges until the step collapsed (time step too small).
Vrmode rmode 0 0
Vcmode cmode 0 0
Vchopdc chopdc 0 0
Vtr   tr 0 dc 1 pwl(0 1 20u 1 20.02u 0)     ; int_rst falls at 20 us
Vtc   tc 0 dc 0 pwl(0 0 270u 0 270.02u 1)   ; chop rises 32 periods later
Birst int_rst 0 V = {vdd}*v(rmode)*v(tr)
Bchop chop 0 V = v(chopdc) + {vdd}*v(cmode)*v(tc)
Vcms  cms 0 {vdd/2}
Rsp   cms inp 10k
Rsn   cms inn 10k
Clp   outp 0 0.5p
Cln   outn 0 0.5p
* (1) plates held at vcm through 1 mOhm and ammeters (altered to 1e15 to let them go)
Rha   xip.a ha 1m
Rhb   xip.b hb 1m
Vha   ha hcm 0
Vhb   hb hcm 0
* (2) a DC point for the integrating plates: 1 MOhm and a bench current to v(a,b) ~ vdd/24
Rab   xip.a xip.b 1e15
Iab   xip.b xip.a dc 0
* (3, 4) the comparator's input: v(a,b) = Vref + od + rmp through 10 kOhm a side
Vs2   s2 0 0
Bod   od 0 V = pwl(v(s2), 0,-8m, 400,8m, 800,-8m)
Vrmp  rmp 0 dc 0 pwl(0 0 120u 24m)      ; 0.2 mV/us
Bda   da 0 V = v(hcm) + (v(xip.vrefp) - v(xip.vrefn) + v(od) + v(rmp))/2
Bdb   db 0 V = v(hcm) - (v(xip.vrefp) - v(xip.vrefn) + v(od) + v(rmp))/2
Rda   da xip.a 1e15
Rdb   db xip.b 1e15
Ccmp  cmp 0 2f                          ; the SAR's synchroniser input
* (5) vip and vin tied for the residual
Rtie  xip.vip xip.vin 1e15
"""
    body += "* plates (p) and the replica cell's outputs (s): ammeters, DC blocks, AC sources\n"
    body += block_port("p", "xip.a", "xip.b") + block_port("s", "xip.xrep.outp", "xip.xrep.outn")
    body += NODESET
    e_ctl = ".control\nset num_threads=1\n" + OPTRAN + """set wr_singlescale
set wr_vecnames
%(fp)s
* (1) G_R with the real code lines: chop swept from 0 to vdd, plates held
save v(xip.nbias) v(xip.vip) v(xip.vin) v(xip.vrefp) v(xip.vrefn) i(vha) i(vhb) v(chop)
dc vchopdc 0 %(vdd).6g %(step).6g
let vnb = v(xip.nbias)
let vq = v(xip.vip) - v(xip.vin)
let vref = v(xip.vrefp) - v(xip.vrefn)
let ia = (i(vha) - i(vhb))/2
let ch = v(chop)
wrdata e1.txt vnb vq vref ia ch
destroy all
* (2) capacitances of the replica, integrating at v(a,b) ~ vdd/24
alter rha = 1e15
alter rhb = 1e15
alter rab = 1e6
alter iab dc = %(iab).6g
%(ac)s* every port free for the DC searches and transients
alter cbpp = 1e-30
alter cbpn = 1e-30
alter cbsp = 1e-30
alter cbsn = 1e-30
* (3) comparator: slow DC search of v(a,b) - Vref, -8 mV to +8 mV and back
alter rab = 1e15
alter iab dc = 0
alter rda = 1e4
alter rdb = 1e4
save v(xip.a) v(xip.b) v(xip.vrefp) v(xip.vrefn) v(cmp) v(vdd)
dc vs2 0 800 1
let dd = v(xip.a) - v(xip.b) - v(xip.vrefp) + v(xip.vrefn)
let vc = v(cmp)
wrdata e3.txt dd vc
destroy all
* (4) lag on 0.2 mV/us from 8 mV below the threshold
tran 0.05u 100u 0 0.1u
let dd = v(xip.a) - v(xip.b) - v(xip.vrefp) + v(xip.vrefn)
let vc = v(cmp)
wrdata e4.txt dd vc
.endc
.end
""" % dict(fp=fp_lines(fp), vdd=vdd, step=vdd / 60, iab=vdd / 24 / 1e6, ac=cap_runs())
    windows_ctl = ".control\nset num_threads=1\n" + OPTRAN + """set wr_singlescale
set wr_vecnames
%(fp)s
* the plates let go of vcm, every port free
alter rha = 1e15
alter rhb = 1e15
alter cbpp = 1e-30
alter cbpn = 1e-30
alter cbsp = 1e-30
alter cbsn = 1e-30
* (5) residual: vip and vin tied, one 64-period window, int_rst falls at 20 us
alter rtie = 1
alter vrmode dc = 1
alter vcmode dc = 1
save v(xip.a) v(xip.b) v(int_rst) v(chop)
tran 0.1u 522u 0 1u
let vab = v(xip.a) - v(xip.b)
let vr = v(int_rst)
let vch = v(chop)
wrdata w5.txt vab vr vch
destroy all
* (6) the same window on the ladder's step (vip and vin apart again): the window's own gain
alter rtie = 1e15
save v(xip.a) v(xip.b) v(int_rst) v(chop)
tran 0.1u 522u 0 1u
let vab = v(xip.a) - v(xip.b)
let vr = v(int_rst)
let vch = v(chop)
wrdata w6.txt vab vr vch
.endc
.end
""" % dict(fp=fp_lines(fp))
    return body + (windows_ctl if windows else e_ctl)


# -------------------------------------------------------------------------------------------
# running
# -------------------------------------------------------------------------------------------
def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError("%s is not set: run this through signoff" % name)
    return v


def write_spiceinit(d):
    pdk = env("PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += ["osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/%s.osdi" % (pdk, o) for o in OSDI]
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


BAD = re.compile(r"\berror\b|simulation\(s\) aborted|timestep too small|"
                 r"DC solution failed|op failed|singular matrix|iteration limit|Unable to open|"
                 r"no such vector|not found|unknown parameter|is not a valid", re.I)


def check_log(tag, out, log):
    bad = [l for l in out.splitlines() if BAD.search(l) and not l.startswith("OSDI(debug)")]
    if bad:
        raise MeasureError("%s: %s (see %s)" % (tag, bad[0].strip(), log))
    # every operating point found: where source stepping failed, the transient op must have finished
    if out.count("source stepping failed") > out.count("Transient op finished successfully"):
        raise MeasureError("%s: no operating point (source stepping failed, no transient op; see %s)"
                           % (tag, log))


class Deck:
    def __init__(self, d, tag, text):
        self.d, self.tag = d, tag
        self.path = os.path.join(d, "model_%s.spice" % tag)
        self.log = os.path.join(d, "model_%s.log" % tag)
        with open(self.path, "w") as f:
            f.write(text)
        self.proc = None
        self.t0 = None

    def start(self):
        self.fh = open(self.log, "w")
        self.t0 = time.time()
        self.proc = subprocess.Popen(["ngspice", "-b", self.path], cwd=self.d, stdout=self.fh,
                                     stderr=subprocess.STDOUT)

    def done(self):
        if self.proc.poll() is None:
            if time.time() - self.t0 > TIMEOUT_S[self.tag[0]]:
                self.proc.kill()
                self.proc.wait()
                self.fh.close()
                raise MeasureError("%s: ngspice ran past %d s" % (self.tag, TIMEOUT_S[self.tag[0]]))
            return False
        self.fh.close()
        self.seconds = time.time() - self.t0
        with open(self.log) as f:
            self.out = f.read()
        if self.proc.returncode != 0:
            raise MeasureError("%s: ngspice exit %d (see %s)" % (self.tag, self.proc.returncode, self.log))
        check_log(self.tag, self.out, self.log)
        return True


def run_decks(decks, jobs, on_done=None):
    """Run decks, at most jobs at a time; on_done(deck) may return more decks to run, which start
    before those already queued."""
    queue, running, finished = list(decks), [], {}
    try:
        while queue or running:
            while queue and len(running) < jobs:
                dk = queue.pop(0)
                dk.start()
                running.append(dk)
            time.sleep(0.5)
            for dk in list(running):
                if dk.done():
                    running.remove(dk)
                    finished[dk.tag] = dk
                    if on_done:
                        queue[:0] = on_done(dk) or []     # ahead of what was queued before
    finally:
        for dk in running:
            if dk.proc and dk.proc.poll() is None:
                dk.proc.kill()
                dk.proc.wait()
    return finished


def header_text():
    with open(env("SIGNOFF_HEADER")) as f:
        header = f.read()
    with open(env("SIGNOFF_NETLIST")) as f:
        cells = f.read()
    return header, cells


def assemble(title, header, cells, body, vdd):
    return title + "\n" + header + "\n" + cells + "\n" + body.replace("{root}", ROOT)


# -------------------------------------------------------------------------------------------
# reading the decks
# -------------------------------------------------------------------------------------------
A_COLS = ["frequency", "vd_re", "vd_im", "vo_re", "vo_im", "vi_re", "vi_im", "vx_re", "vx_im",
          "ix_re", "ix_im", "io_re", "io_im"]


def read_a(d, log, code, caps):
    """One code: G1..G4, gX (S), fc_transistor (Hz), V0 = V(nbias); (C1, C2) if caps, else None."""
    t = read_table(os.path.join(d, "a_c%d.txt" % code), A_COLS)
    f = t["frequency"]
    z = {n: t[n + "_re"] + 1j * t[n + "_im"] for n in ("vd", "vo", "vi", "vx", "ix", "io")}
    ks = [index_of(f, fh) for fh in F_HOLD]
    g = solve_holds(z["vi"][ks], z["vx"][ks], z["vo"][ks], z["ix"][ks], z["io"][ks])
    h = z["vo"] / z["vd"]
    k1 = index_of(f, 1.0)
    lm.check_passband(20 * math.log10(abs(h[k1])), math.degrees(np.angle(h[k1])))
    upto = f <= 1000 * (1 + 1e-9)
    g["fc"] = cutoff_hz(f[upto], np.abs(h[upto]), 1.0)
    g["v0"] = echoed(log, "vnb_c%d" % code)
    c12 = None
    if caps:
        kx, ko = index_of(f, F_CX), index_of(f, F_CO)
        c12 = (cap_from_phasors(z["ix"][kx], z["vx"][kx], F_CX),
               cap_from_phasors(z["io"][ko], z["vo"][ko], F_CO))
    return g, c12


def read_s(d, vdd, holds):
    """Deck s: per hold, the current into nbias at every code (the code lines exactly at 0 or
    vdd and in order). i(c, V) = I_dac(c, V) - I_load(V): the DAC's output less what the diode,
    the pbias branch and the gates take at V."""
    bits = ["vb%d" % k for k in range(5, -1, -1)]
    cur = []
    for k in range(len(holds)):
        t = read_table(os.path.join(d, "s%d.txt" % k), ["v-sweep", "inb"] + bits)
        if len(t["inb"]) != 64:
            raise MeasureError("s%d: %d sweep points, 64 expected" % (k, len(t["inb"])))
        for c in range(64):
            lines = [float(t[b][c]) for b in bits]
            if abs(t["v-sweep"][c] - c) > 1e-9 or any(min(abs(v), abs(v - vdd)) > 1e-9 for v in lines) \
                    or lm.code_from_lines(lines, vdd) != c:
                raise MeasureError("s%d: point %d is not code %d: %s" % (k, c, c, lines))
        cur.append(np.array(t["inb"], dtype=float))
    return cur


def nbias_codes(b, holds, cur, tol=S_TOL):
    """V1 = V(nbias) of every code at cal_en = 1, nbias free.

    Free, the node's current is zero: i(c, V1) = 0. With i(c, V) = dI(c, V) + i(0, V), where
    dI(c, V) = i(c, V) - i(0, V) = I_dac(c, V) - I_dac(0, V) is the code's added DAC current
    (weak in V: the steered units' output conductance, quadratic through the holds) and
    -i(0, V) = I_inj(V) is deck b's injection (dense in V), V1(c) solves dI(c, V) = I_inj(V).
    Deck b and s meet where they overlap: -i(0, V) at each hold against b's I_inj (tol, A).
    Returns (V1 per code, worst b-s difference in A)."""
    b_i = [interp3(b["v"], b["i_inj"], v) for v in holds]
    worst = max(abs(-cur[k][0] - b_i[k]) for k in range(len(holds)))
    if worst > tol:
        raise MeasureError("s: code 0's current at the holds %.3g A off deck b's injection" % worst)
    v1 = []
    for c in range(64):
        di = [cur[k][c] - cur[k][0] for k in range(len(holds))]

        def f(v):
            return interp3(holds, di, v) - interp3(b["v"], b["i_inj"], v)
        lo, hi = holds[0], holds[-1]
        if c == 0:
            v1.append(lo)
            continue
        if not (f(lo) > 0 > f(hi)):
            raise MeasureError("s: code %d's nbias not between the holds %.4g and %.4g V" % (c, lo, hi))
        for _ in range(60):
            mid = (lo + hi) / 2
            if f(mid) > 0:
                lo = mid
            else:
                hi = mid
        v1.append((lo + hi) / 2)
    return v1, worst


def read_b(d):
    t = read_table(os.path.join(d, "b.txt"), ["vnb", "vq", "vref", "ia"])
    pts, passes = injection_grid()
    if len(t["vnb"]) != len(pts):
        raise MeasureError("b: %d sweep points, %d expected" % (len(t["vnb"]), len(pts)))

    def cut(p, rev):
        a, b = passes[p]
        sl = {k: v[a:b] for k, v in t.items()}
        if rev:
            sl = {k: v[::-1] for k, v in sl.items()}
        return sl
    p1, p2, p3, p4 = cut("p1", False), cut("p2", True), cut("p3", False), cut("p4", True)
    i_inj = np.array([p[0] for p in pts[passes["p1"][0]:passes["p1"][1]]])
    dv = np.max(np.abs(p1["vnb"] - p2["vnb"]))
    if dv > 1e-4:
        raise MeasureError("b: nbias differs by %.3g V between the chop passes" % dv)
    g_work = chop_mean_g(p1["ia"], p2["ia"], p1["vq"])
    dq = p3["vq"] - p4["vq"]
    if np.any(dq < 1e-3):
        raise MeasureError("b: forced input step %.3g V" % np.min(dq))
    g_zero = (p3["ia"] - p4["ia"]) / dq
    return dict(v=(p1["vnb"] + p2["vnb"]) / 2, i_inj=i_inj, g_work=g_work, g_zero=g_zero,
                vq=float(np.mean(p1["vq"])), vref=float(np.mean(p1["vref"])),
                vq_spread=float(np.ptp(p1["vq"])))


def estimate_code(b):
    """The code that the calibration lands near, from deck b with the nominal DAC unit and a
    nominal 2.6 pF C_R: only where deck e measures its capacitances, comparator and G directly."""
    target = b["vref"] * 2.6e-12 / (b["vq"] * T_WIN)
    best = 0
    for c in range(64):
        i1 = c * LSB_NOM
        if i1 > b["i_inj"][-1]:
            break
        if interp3(b["i_inj"], b["g_work"], i1) <= target:
            best = c
    return best


def window_end(d, tag, vdd):
    """v(a,b) at the capture edge, 64 periods after int_rst falls, in deck w's window tag."""
    w = read_table(os.path.join(d, tag + ".txt"), ["time", "vab", "vr", "vch"])
    tf = crossings(w["time"], w["vr"], vdd / 2, False)
    tc = crossings(w["time"], w["vch"], vdd / 2, True)
    if len(tf) != 1 or len(tc) != 1:
        raise MeasureError("%s: int_rst fell %d times, chop rose %d times" % (tag, len(tf), len(tc)))
    if abs((tc[0] - tf[0]) - T_WIN / 2) > 1e-8:
        raise MeasureError("%s: chop %.4g s after int_rst, %.4g expected" % (tag, tc[0] - tf[0], T_WIN / 2))
    return value_at(w["time"], w["vab"], tf[0] + T_WIN)


def read_e(d, vdd):
    e1 = read_table(os.path.join(d, "e1.txt"), ["vnb", "vq", "vref", "ia", "ch"])
    if not (abs(e1["ch"][0]) < 1e-6 and abs(e1["ch"][-1] - vdd) < 1e-6 * vdd):
        raise MeasureError("e1: chop sweep from %.4g to %.4g V" % (e1["ch"][0], e1["ch"][-1]))
    g_direct = float(chop_mean_g(e1["ia"][0], e1["ia"][-1], e1["vq"][0]))
    v1_direct = float(e1["vnb"][0])
    ph = {}
    for tag, pa, sa in CAP_RUNS:
        t = read_table(os.path.join(d, tag + ".txt"), ["frequency", "vp_re", "vp_im", "vs_re",
                                                       "vs_im", "ip_re", "ip_im", "is_re", "is_im"])
        if len(t["frequency"]) != 1 or abs(t["frequency"][0] / F_E - 1) > 1e-9:
            raise MeasureError("%s: frequencies %s, %.10g Hz expected" % (tag, t["frequency"], F_E))
        ph[tag] = {k: complex(t[k + "_re"][0], t[k + "_im"][0]) for k in ("vp", "vs", "ip", "is")}
        for port, amp in (("vp", pa), ("vs", sa)):
            if amp is not None and abs(ph[tag][port] - amp) > 1e-6:
                raise MeasureError("%s: %s port at %.6g V, %d V expected" % (tag, port[1], abs(ph[tag][port]), amp))
    c_tot = cap_from_phasors(ph["e2t"]["ip"], ph["e2t"]["vp"], F_E)
    cs = cap_from_phasors(ph["e2s"]["is"], ph["e2s"]["vs"], F_E)
    cp_direct = cap_from_phasors(ph["e2p"]["ip"], ph["e2p"]["vp"], F_E)
    cp = c_tot - cs
    e3 = read_table(os.path.join(d, "e3.txt"), ["v-sweep", "dd", "vc"])
    n = len(e3["dd"])
    if n != 801:
        raise MeasureError("e3: %d points, 801 expected" % n)
    os_v, hyst = trip_points(e3["dd"][:401], e3["vc"][:401], e3["dd"][400:], e3["vc"][400:], vdd / 2)
    e4 = read_table(os.path.join(d, "e4.txt"), ["time", "dd", "vc"])
    lag = lag_s(e4["time"], e4["dd"], e4["vc"], os_v, vdd / 2)
    return dict(g_direct=g_direct, v1_direct=v1_direct, vq=float(e1["vq"][0]),
                vref=float(e1["vref"][0]), c_tot=c_tot, cs=cs, cp=cp, cp_direct=cp_direct,
                offset=os_v, hyst=hyst, lag=lag)


def read_w(d, vdd):
    """Deck w: the window's end at zero input (residual) and on the ladder's step."""
    return dict(v_cap=window_end(d, "w5", vdd), v_sig=window_end(d, "w6", vdd))


def slope_at_zero(v, i, half=2):
    """dI/dV at V = 0 of a table on a grid holding 0: least-squares line through the 2 half + 1
    points around it."""
    v = np.asarray(v, dtype=float)
    k0 = int(np.argmin(np.abs(v)))
    if abs(v[k0]) > 1e-9 or k0 < half or k0 + half >= len(v):
        raise MeasureError("table: no zero point with %d points each side" % half)
    sl = slice(k0 - half, k0 + half + 1)
    return float(np.polyfit(v[sl], np.asarray(i, dtype=float)[sl], 1)[0])


def resample(v, i, grid):
    """i(v) on grid, linear between samples and along the end segments past them; v strictly
    monotonic (either way)."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if len(v) < 4:
        raise MeasureError("resample: %d samples" % len(v))
    if v[0] > v[-1]:
        v, i = v[::-1], i[::-1]
    if np.any(np.diff(v) <= 0):
        raise MeasureError("resample: the swept voltage does not move one way")
    out = np.interp(grid, v, i)
    lo, hi = grid < v[0], grid > v[-1]
    out[lo] = i[0] + (grid[lo] - v[0]) * (i[1] - i[0]) / (v[1] - v[0])
    out[hi] = i[-1] + (grid[hi] - v[-1]) * (i[-1] - i[-2]) / (v[-1] - v[-2])
    return out


def path_tables(t, g, tol=PATH_TOL):
    """The signal path's large-signal currents from deck a's slow transient (X and OUT held).

    t: columns time, pvi, pvx, pvo, pix, pio; g: the .ac holds' G1..G4, gx at the same code.
    At each instant ix = I1(vi) - I2(vo) - IX(vx) + C dv/dt terms and io = I3(vx) - I4(vo) + ...
    (the input's feed to OUT, tiny, is not kept). Each sweep moves one of vi, vx, vo (the other two
    held at 0 within 0.1 mV) down from 0 to -P_VMAX, up to +P_VMAX and down to 0, with rests of
    P_T0 between: on the grid
    -P_VMAX .. P_VMAX (P_STEP) the rising pass and the falling passes are resampled against the
    measured voltage (samples within 3 P_TMAX of a ramp's corner left out) and averaged, which
    cancels the held node's capacitive current (equal and opposite on the two passes). Tables:
        I1(v) = ix(vin sweep)   I2(v) = ix(vo sweep, 0) - ix(vo sweep, v)   IX likewise on vx
        I3(v) = io(vx sweep)    I4(v) = io(vo sweep, 0) - io(vo sweep, v)
    and ix0, io0 the currents at rest (all three at 0) before the sweeps. Each table's part beyond
    its zero value is scaled so that its slope at zero is the .ac's G (both are the same small
    signal, at DC and 0.1 Hz; they must agree within tol). I1..I4 must rise with v, and the rest
    point must come back after each sweep (1 % of the tables' span).
    Returns grid, tables {i1..i4, ix}, the DC/AC slope ratios, ix0, io0 and the largest half
    difference of the passes over the table's span for I1..I4 (the ramps' dynamic part)."""
    tm = np.asarray(t["time"], dtype=float)
    starts, stop = path_times()
    if abs(tm[-1] - stop) > 1e-6 or tm[0] != 0:
        raise MeasureError("path transient: %.6g to %.6g s, 0 to %.6g expected" % (tm[0], tm[-1], stop))
    grid = -P_VMAX + P_STEP * np.arange(P_NVD)
    rest = (tm > 0.5 * P_T0) & (tm <= P_T0)
    if np.count_nonzero(rest) < 1:
        raise MeasureError("path transient: no sample at rest")
    ix0, io0 = float(np.mean(t["pix"][rest])), float(np.mean(t["pio"][rest]))
    names = ("pvi", "pvx", "pvo")
    mean, dyn = {}, 0.0
    edge = 3 * P_TMAX
    for k, drv in enumerate(names):
        t0 = starts[k]
        others = [n for n in names if n != drv]
        during = (tm >= t0) & (tm <= t0 + 4 * P_T)
        for n in others:
            if np.max(np.abs(t[n][during])) > 1e-4:
                raise MeasureError("path transient (%s): %s off 0 by %.3g V" % (drv, n, np.max(np.abs(t[n][during]))))
        nominal = np.interp(tm, [t0, t0 + P_T, t0 + 3 * P_T, t0 + 4 * P_T], [0, -P_VMAX, P_VMAX, 0])
        if np.max(np.abs(t[drv][during] - nominal[during])) > 1e-3:
            raise MeasureError("path transient: %s off its ramp by %.3g V" % (drv, np.max(np.abs(t[drv][during] - nominal[during]))))

        def inside(a, b):
            return (tm > a + edge) & (tm < b - edge)
        up = inside(t0 + P_T, t0 + 3 * P_T)
        dn1, dn2 = inside(t0, t0 + P_T), inside(t0 + 3 * P_T, t0 + 4 * P_T)
        for col in ("pix", "pio"):
            r = resample(t[drv][up], t[col][up], grid)
            vd = np.concatenate([t[drv][dn2], t[drv][dn1]])     # +P_VMAX .. 0, then 0 .. -P_VMAX
            f = resample(vd, np.concatenate([t[col][dn2], t[col][dn1]]), grid)
            mean[drv, col] = (r + f) / 2
            # the ramps' dynamic part on the tables' own columns (X's sweep into X is all C1 dv/dt)
            if (drv, col) in (("pvi", "pix"), ("pvx", "pio"), ("pvo", "pix"), ("pvo", "pio")):
                dyn = max(dyn, float(np.max(np.abs(r - f))) / 2 / np.ptp(mean[drv, col]))
        back = (tm > t0 + 4 * P_T + 0.5 * P_T0) & (tm <= t0 + 4 * P_T + P_T0)
        span = max(np.ptp(mean[drv, "pix"]), np.ptp(mean[drv, "pio"]))
        for col, z in (("pix", ix0), ("pio", io0)):
            if np.count_nonzero(back) < 1 or abs(float(np.mean(t[col][back])) - z) > 0.01 * span:
                raise MeasureError("path transient (%s): %s did not return to rest" % (drv, col))
    k0 = int(np.argmin(np.abs(grid)))
    raw = dict(i1=mean["pvi", "pix"], i2=mean["pvo", "pix"][k0] - mean["pvo", "pix"],
               ix=mean["pvx", "pix"][k0] - mean["pvx", "pix"],
               i3=mean["pvx", "pio"], i4=mean["pvo", "pio"][k0] - mean["pvo", "pio"])
    tabs, ratio = {}, {}
    for k, gk in (("i1", "g1"), ("i2", "g2"), ("i3", "g3"), ("i4", "g4"), ("ix", "gx")):
        s = slope_at_zero(grid, raw[k])
        ratio[k] = s / g[gk]
        if k != "ix" and not abs(ratio[k] - 1) <= tol:
            raise MeasureError("path: %s's DC slope %.4g nS against the .ac's %.4g nS"
                               % (k, 1e9 * s, 1e9 * g[gk]))
        if k != "ix" and np.any(np.diff(raw[k]) <= 0):
            raise MeasureError("path: %s does not rise with its input" % k)
        z = raw[k][k0]
        tabs[k] = z + (raw[k] - z) * (g[gk] / s if s != 0 else 1.0)
    return grid, tabs, ratio, ix0, io0, dyn


def zero_of(grid, i):
    """v where a rising table i(v) crosses 0 (linear between points); it must, inside the grid."""
    x = crossings(grid, i, 0.0, True)
    if len(x) != 1:
        raise MeasureError("table crosses zero %d times" % len(x))
    return x[0]


def noise_basis(f, g, c1, c2):
    """|Vout / iX|^2 and |Vout / iO|^2 at f for the biquad's small-signal G and C (see
    model/laoris_model.sv, laoris_filter)."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    zx = 1j * w * c1 + g["gx"]
    d = zx * (1j * w * c2 + g["g4"]) + g["g2"] * g["g3"]
    return np.abs(g["g3"] / d) ** 2, np.abs(zx / d) ** 2


def fit_noise(f, s_out, g, c1, c2):
    """White and 1/f current densities into X and OUT, all >= 0, whose output density best fits
    ngspice's onoise^2 (relative least squares over the sweep):
        S_out = |Hx|^2 (SX_W + SX_F / f) + |Ho|^2 (SO_W + SO_F / f).
    Every subset of the four terms is solved and the best with no negative term is kept.
    Returns (sx_w, sx_f, so_w, so_f), the worst error in dB."""
    f = np.asarray(f, dtype=float)
    s_out = np.asarray(s_out, dtype=float)
    if len(f) < 8 or np.any(s_out <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("noise: %d points, or a density not positive" % len(f))
    hx, ho = noise_basis(f, g, c1, c2)
    basis = np.column_stack([hx, hx / f, ho, ho / f]) / s_out[:, None]
    best = None
    for mask in range(1, 16):
        cols = [k for k in range(4) if mask >> k & 1]
        sol, *_ = np.linalg.lstsq(basis[:, cols], np.ones(len(f)), rcond=None)
        if np.any(sol < 0):
            continue
        c = np.zeros(4)
        c[cols] = sol
        r = float(np.sum((basis @ c - 1) ** 2))
        if best is None or r < best[0]:
            best = (r, c)
    if best is None:
        raise MeasureError("noise: no fit with non-negative terms")
    c = best[1]
    fit = (hx * (c[0] + c[1] / f) + ho * (c[2] + c[3] / f))
    worst_db = float(np.max(np.abs(10 * np.log10(fit / s_out))))
    return tuple(float(x) for x in c), worst_db


def band_rms(f, s, band=NOISE_BAND):
    """sqrt of the integral of a one-sided density s (V^2/Hz) over band, each segment between
    sweep points a power law (as ngspice integrates its noise). The band's start must be a sweep
    point; its end may lie up to one step of the log sweep past the last point (the last segment's
    law carried on: ngspice's `dec` sweep stops short of an end that is not on its grid)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if len(f) < 3 or np.any(np.diff(f) <= 0) or np.any(s <= 0):
        raise MeasureError("band: frequencies not rising or density not positive")
    k0 = index_of(f, band[0])
    step = f[-1] / f[-2]
    if not f[-1] * (1 - 1e-9) <= band[1] * 1.0 <= f[-1] * step or k0 > len(f) - 3:
        if not f[-1] >= band[1]:
            raise MeasureError("band: the sweep ends at %.6g Hz, short of %.6g" % (f[-1], band[1]))
    total = 0.0
    for k in range(k0, len(f) - 1):
        fa, fb, sa, sb = f[k], f[k + 1], s[k], s[k + 1]
        n = math.log(sb / sa) / math.log(fb / fa)
        fb_eff = min(fb, band[1])
        if k == len(f) - 2 and fb < band[1]:
            fb_eff = band[1]                    # carried past the last point
        if fb_eff <= fa:
            break
        r = fb_eff / fa
        total += sa * fa * (math.log(r) if abs(n + 1) < 1e-9 else (r ** (n + 1) - 1) / (n + 1))
        if fb >= band[1]:
            break
    return math.sqrt(total)


def record_band_rms(v, fs, band=NOISE_BAND):
    """rms over band of a record of interval means at fs (Hann window, mean and slope removed;
    the mean over each interval's sinc^2 is divided out)."""
    v = np.asarray(v, dtype=float)
    n = len(v)
    if n < 16 or not np.all(np.isfinite(v)):
        raise MeasureError("noise record: %d samples, or not finite" % n)
    k = np.arange(n)
    v = v - np.polyval(np.polyfit(k, v, 1), k)
    win = np.hanning(n)
    spec = np.fft.rfft(v * win)
    f = np.fft.rfftfreq(n, 1.0 / fs)
    psd = 2 * np.abs(spec) ** 2 / (fs * np.sum(win ** 2))      # one-sided, V^2/Hz
    psd /= np.maximum(np.sinc(f / fs) ** 2, 1e-12)
    sel = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(sel) < 10:
        raise MeasureError("noise record: too short for the band")
    return math.sqrt(float(np.sum(psd[sel]) * (f[1] - f[0])))


def read_path(d, code, g, c1, c2):
    """Deck a's (or p's) signal path at code: tables, offsets, noise fit, ngspice's noise."""
    t = read_table(os.path.join(d, "p_tr_c%d.txt" % code), ["time", "pvi", "pvx", "pvo", "pix", "pio"])
    grid, tabs, ratio, ix0, io0, dyn = path_tables(t, g)
    nz = read_table(os.path.join(d, "p_noise_c%d.txt" % code), ["frequency", "pon", "pin"])
    s_out = nz["pon"] ** 2
    fitc, fit_db = fit_noise(nz["frequency"], s_out, g, c1, c2)
    return dict(code=code, grid=grid, tabs=tabs, ratio=ratio, ix0=ix0, io0=io0, dyn=dyn,
                x_offset=zero_of(grid, tabs["i1"]), out_offset=zero_of(grid, tabs["i3"]),
                noise=fitc, noise_fit_db=fit_db, f=nz["frequency"], s_out=s_out,
                out_rms=band_rms(nz["frequency"], s_out),
                in_rms=band_rms(nz["frequency"], nz["pin"] ** 2))


def path_params(pa):
    """The signal path's lines of laoris_model_params.svh."""
    s = "  // ---- signal path at code SP_CODE: deck a's DC sweep (X, OUT held) and .noise ----\n"
    s += "  localparam integer SP_CODE = %d;\n" % pa["code"]
    s += "  localparam real VD0 = %.10e;     // table grid: VD0 + k VDS, V\n" % pa["grid"][0]
    s += "  localparam real VDS = %.10e;\n" % (pa["grid"][1] - pa["grid"][0])
    s += "  localparam integer NVD = %d;\n" % len(pa["grid"])
    names = (("sx_w", "SX_W", "white noise current density into X, A^2/Hz"),
             ("sx_f", "SX_F", "1/f noise into X: SX_F / f, A^2"),
             ("so_w", "SO_W", "white noise current density into OUT, A^2/Hz"),
             ("so_f", "SO_F", "1/f noise into OUT: SO_F / f, A^2"))
    for k, (_, n, what) in enumerate(names):
        s += "  localparam real %s = %.10e;  // %s\n" % (n, pa["noise"][k], what)
    for k, what in (("i1", "I1(Vin) into X, with X's offset current, A"),
                    ("i2", "I2(Vout) out of X, A"), ("i3", "I3(X) into OUT, with OUT's offset current, A"),
                    ("i4", "I4(Vout) out of OUT, with OUT's own conductance, A"),
                    ("ix", "IX(X): X's own conductance's current, A")):
        s += "  // %s\n  function automatic real t_%s(input integer k);\n    case (k)\n" % (what, k)
        for j, v in enumerate(pa["tabs"][k]):
            s += "      %d: t_%s = %.10e;\n" % (j, k, v)
        s += "      default: t_%s = 0.0;\n    endcase\n  endfunction\n" % k
    return s


def run_record(d, tag, rec_in, rec_out, noise, avg, seed=1):
    """laoris_record_run on the parameters in d: rec_in through the signal path to rec_out.
    Returns the log text."""
    vvp = os.path.join(d, "laoris_record.vvp")
    log = os.path.join(d, "model_icarus_%s.log" % tag)
    compile_model(d, "laoris_record_run", vvp, ["model/laoris_model.sv"], log, "iverilog (record)")
    r = subprocess.run(["vvp", "-n", vvp, "+in=%s" % rec_in, "+out=%s" % rec_out,
                        "+noise=%d" % noise, "+avg=%d" % avg, "+seed=%d" % seed], cwd=d,
                       capture_output=True, text=True, timeout=4 * TIMEOUT_S["model"])
    out = r.stdout + r.stderr
    with open(log, "w") as f:
        f.write(out)
    if r.returncode != 0 or re.search(r"\berror\b|fatal", out, re.I):
        raise MeasureError("record run %s: exit %d (see %s)" % (tag, r.returncode, log))
    return out


def model_noise_uvrms(d):
    """The model's output noise over NOISE_BAND: a NOISE_REC_S record at zero input, noise on,
    fixed seed, read back as interval means at NOISE_FS."""
    n = int(round(NOISE_REC_S * NOISE_FS))
    rec = os.path.join(d, "noise_in.txt")
    with open(rec, "w") as f:
        for k in range(n + 1):
            f.write("%.9e 0\n" % (k / NOISE_FS))
    out = run_record(d, "noise", rec, os.path.join(d, "noise_out.txt"), 1, 1)
    if echoed(out, "samples") != n + 1:
        raise MeasureError("noise record: %d samples, %d written" % (echoed(out, "samples"), n + 1))
    t = np.loadtxt(os.path.join(d, "noise_out.txt"))
    if t.shape != (n + 1, 2):
        raise MeasureError("noise record: shape %s" % (t.shape,))
    return 1e6 * record_band_rms(t[1:, 1], NOISE_FS), echoed(out, "vout_dc_zero_in_mv")


# -------------------------------------------------------------------------------------------
# the model
# -------------------------------------------------------------------------------------------
def write_params(path, p, a, g_r, path_lines=""):
    """The model's parameters. g_r at every code; the filter's G only at the codes in a (deck a's
    codes; none before deck a has run): has_g(c) says which, and the other codes read 0.
    path_lines: the signal path's (path_params), once deck a has measured it."""
    def table(name, vals, what, fmt="%.10e"):
        s = "  // %s\n  function automatic real %s(input logic [5:0] c);\n    case (c)\n" % (what, name)
        for c in sorted(vals):
            s += ("      6'd%d: %s = " + fmt + ";\n") % (c, name, vals[c])
        s += "      default: %s = 0.0;\n    endcase\n  endfunction\n" % name
        return s
    s = "// Laoris model parameters, written by benches/model.py from one ngspice draw of the\n"
    s += "// whole circuit (%s). SI units.\n" % p["what"]
    s += "  localparam real VQ = %.10e;      // replica input v(vip) - v(vin), V\n" % p["vq"]
    s += "  localparam real VREF = %.10e;    // comparator threshold v(vrefp) - v(vrefn), V\n" % p["vref"]
    s += "  localparam real CP = %.10e;      // C_R plate side, differential, F\n" % p["cp"]
    s += "  localparam real CS = %.10e;      // replica cell side of the output chop, F\n" % p["cs"]
    s += "  localparam real C1 = %.10e;      // X, differential total, F\n" % p["c1"]
    s += "  localparam real C2 = %.10e;      // OUT, differential total, F\n" % p["c2"]
    s += "  localparam real VOS = %.10e;     // comparator offset, V\n" % p["offset"]
    s += "  localparam real LAG = %.10e;     // comparator lag on 0.2 mV/us, s\n" % p["lag"]
    s += "  localparam real RESID = %.10e;   // v(a,b) at capture with zero input, / VREF\n" % p["resid"]
    s += "  localparam real K_WIN = %.10e;  // the window's signal over G_R VQ T / C_R_eff\n" % p["k_win"]
    s += table("g_r", dict(enumerate(g_r)), "replica's chopped mean G at VQ, cal_en = 1, S")
    s += "  // the codes at which the filter was measured (deck a)\n"
    s += "  function automatic logic has_g(input logic [5:0] c);\n    case (c)\n"
    s += "".join("      6'd%d: has_g = 1'b1;\n" % c for c in sorted(a))
    s += "      default: has_g = 1'b0;\n    endcase\n  endfunction\n"
    s += table("g1", {c: a[c]["g1"] for c in a}, "G1, cal_en = 0 (half unit on), S")
    s += table("g2", {c: a[c]["g2"] for c in a}, "G2, S")
    s += table("g3", {c: a[c]["g3"] for c in a}, "G3 = G3a + G3b, S")
    s += table("g4", {c: a[c]["g4"] for c in a}, "G4 = G4a + G4b with OUT's own conductance, S")
    s += table("gx", {c: a[c]["gx"] for c in a}, "X's own conductance, S")
    s += path_lines
    with open(path, "w") as f:
        f.write(s)


def compile_model(d, top, vvp, sources, log, what):
    """iverilog on the parameters in d (found with -I d): top and sources (project-relative) into
    vvp. Any output at all is a failure, written to log."""
    cmd = ["iverilog", "-g2012", "-I", d, "-s", top, "-o", vvp] + [os.path.join(ROOT, f) for f in sources]
    r = subprocess.run(cmd, cwd=d, capture_output=True, text=True, timeout=TIMEOUT_S["model"])
    out = r.stdout + r.stderr
    if r.returncode != 0 or out.strip():
        with open(log, "w") as f:
            f.write(out)
        raise MeasureError("%s: exit %d: %s" % (what, r.returncode, out.strip()[:300]))


def run_model(d, tag, want_fc):
    """Icarus on the parameters in d; tag names its log. want_fc: the filter's G at the final
    code are in the parameters, and the model must print its cutoff."""
    vvp = os.path.join(d, "laoris_model.vvp")
    log = os.path.join(d, "model_icarus_%s.log" % tag)
    compile_model(d, "laoris_model_run", vvp, ["model/laoris_model.sv", "rtl/laoris_cal.sv"], log,
                  "iverilog")
    r = subprocess.run(["vvp", "-n", vvp], cwd=d, capture_output=True, text=True,
                       timeout=TIMEOUT_S["model"])
    out = r.stdout + r.stderr
    with open(log, "w") as f:
        f.write(out)
    if r.returncode != 0 or re.search(r"\berror\b|fatal", out, re.I):
        raise MeasureError("model run: exit %d (see %s)" % (r.returncode, log))
    code = echoed(out, "code")
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError("model code %r" % code)
    fc = echoed(out, "fc_hz") if want_fc else None
    return int(code), fc, out


def main():
    d = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    jobs = int(os.environ.get("LAORIS_MODEL_JOBS", "2"))
    write_spiceinit(d)
    header, cells = header_text()
    fp, vnb = probe_devices(cells)
    what = "%s, seed %s" % (os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_SEED") or "none")
    t_start = time.time()
    params = os.path.join(d, "laoris_model_params.svh")

    def deck_at(code, caps, path=False):
        """Deck a at one code (tag a<code>); with path, the signal path's sweep and .noise too."""
        return Deck(d, "a%d" % code, assemble("Laoris model, deck a: filter G and cutoff at code %d%s%s"
                                              % (code, ", C1 and C2" if caps else "",
                                                 ", signal path and noise" if path else ""),
                                              header, cells, deck_a(code, vdd, fp, vnb, caps, path), vdd))

    def deck_p(code):
        """The signal path alone at code (tag p<code>), where no deck a at that code carries it."""
        return Deck(d, "p%d" % code, assemble("Laoris model, deck p: the signal path's DC sweep and "
                                              "noise at code %d" % code, header, cells,
                                              deck_a(code, vdd, fp, vnb, False, True, False), vdd))

    decks = [Deck(d, "b", assemble("Laoris model, deck b: replica G against nbias",
                                   header, cells, deck_b(vdd, fp), vdd)),
             deck_at(CAP_CODE, True)]
    st = {}

    def calibrate():
        """Everything the calibration needs (b, e, s): the model's first run gives its code."""
        b, e, v1 = st["b"], st["e"], st["v1"]
        st["g_r"] = [interp3(b["v"], b["g_work"], v) for v in v1]
        st["g_r0"] = [interp3(b["v"], b["g_zero"], v) for v in v1]
        ce = st["c_est"]
        st["map_err"] = 100 * (st["g_r"][ce] / e["g_direct"] - 1)
        st["v1_err"] = v1[ce] - e["v1_direct"]
        if abs(st["v1_err"]) > V1_TOL:
            raise MeasureError("nbias at code %d: deck s's %.3f mV off deck e's operating point"
                               % (ce, 1e3 * st["v1_err"]))
        if abs(st["map_err"]) > 0.3:
            raise MeasureError("replica G through nbias %.3f %% off the direct measurement at code %d"
                               % (st["map_err"], ce))
        # first run: DC G and .ac capacitances alone (no window terms yet): the code c1 where
        # deck w measures the window; deck a runs at c1 and its neighbours meanwhile
        st["p"] = dict(what=what, vq=b["vq"], vref=b["vref"], cp=e["cp"], cs=e["cs"],
                       offset=e["offset"], lag=e["lag"], resid=0.0, k_win=1.0,
                       c1=0.0, c2=0.0)     # C1, C2 do not enter the calibration: not yet read
        write_params(params, st["p"], {}, st["g_r"])
        c1, _, _ = run_model(d, "calibration_dc", False)
        st["c_win"] = c1
        st["a_codes"] = sorted(set([max(c1 - 1, 0), c1, min(c1 + 1, 63)]) - {CAP_CODE})
        first = [c1] if c1 != CAP_CODE else []
        # the signal path rides on deck a at c1, the model's code as a rule (else deck p)
        st["path_code"] = c1 if first else None
        return [Deck(d, "w", assemble("Laoris model, deck w: the replica's window at code %d, at zero "
                                      "input and on the ladder's step" % c1, header, cells,
                                      deck_e(c1, vdd, fp, windows=True), vdd))] + \
            [deck_at(c, False, c == c1) for c in first + [c for c in st["a_codes"] if c != c1]]

    def windows():
        """Deck w read: the residual and the window's gain K_WIN at c1; the model's calibration
        with them gives its code (deck a is added there if c1's neighbours missed it)."""
        b, e, w, cw = st["b"], st["e"], st["w"], st["c_win"]
        k_win = (w["v_sig"] - w["v_cap"]) / (st["g_r"][cw] * b["vq"] * T_WIN / c_r_eff(e["cp"], e["cs"]))
        if not 0.9 < k_win < 1.1:
            raise MeasureError("window gain %.4g at code %d: outside 0.9..1.1" % (k_win, cw))
        st["p"].update(resid=w["v_cap"] / b["vref"], k_win=k_win)
        write_params(params, st["p"], {}, st["g_r"])
        code, _, _ = run_model(d, "calibration", False)
        st["code"] = code
        if code in st["a_codes"] or code == CAP_CODE:
            if st["path_code"] == code:
                return []
            st["path_code"] = code
            return [deck_p(code)]
        st["a_codes"] = sorted(set(st["a_codes"]) | {code})
        st["path_code"] = code
        return [deck_at(code, False, True)]

    def after(dk):
        if dk.tag == "b":
            st["b"] = read_b(d)
            st["c_est"] = estimate_code(st["b"])
            st["holds"] = s_holds(st["b"])
            # s first: it is the longer of the two, and a32 holds the other core meanwhile
            return [Deck(d, "s", assemble("Laoris model, deck s: the current into nbias at every code, "
                                          "nbias held", header, cells, deck_s(vdd, fp, st["holds"]), vdd)),
                    Deck(d, "e", assemble("Laoris model, deck e: replica, capacitances, comparator "
                                          "at code %d" % st["c_est"], header, cells,
                                          deck_e(st["c_est"], vdd, fp), vdd))]
        if dk.tag == "w":
            st["w"] = read_w(d, vdd)
            return windows()
        if dk.tag == "e":
            st["e"] = read_e(d, vdd)
        if dk.tag == "s":
            st["v1"], st["s_err"] = nbias_codes(st["b"], st["holds"], read_s(d, vdd, st["holds"]))
        if dk.tag in ("e", "s") and "e" in st and "v1" in st:
            return calibrate()
        return []

    done = run_decks(decks, jobs, after)
    cpu = sum(dk.seconds for dk in done.values())

    # the same devices in every deck
    fps = {t: {k: echoed(dk.out, k) for k in fp} for t, dk in done.items()}
    same_draw(fps)

    # deck a at each of its codes; the half unit there: nbias at cal_en = 0 against cal_en = 1
    a = {}
    g32, (c1, c2) = read_a(d, done["a%d" % CAP_CODE].out, CAP_CODE, True)
    a[CAP_CODE] = g32
    for c in st["a_codes"]:
        a[c], _ = read_a(d, done["a%d" % c].out, c, False)
    b, e, v1 = st["b"], st["e"], st["v1"]
    i_h = {c: injected(b["v"], b["i_inj"], a[c]["v0"]) - injected(b["v"], b["i_inj"], v1[c])
           for c in a}
    if not min(i_h.values()) > 0:
        raise MeasureError("half unit %.4g A: cal_en = 0 gives no more current than cal_en = 1"
                           % min(i_h.values()))
    lsb = (injected(b["v"], b["i_inj"], v1[63]) - injected(b["v"], b["i_inj"], v1[0])) / 63

    code = st["code"]
    st["p"].update(c1=c1, c2=c2)
    if st.get("path_code") != code:
        raise MeasureError("the signal path was measured at code %r, the model ended at %d"
                           % (st.get("path_code"), code))
    t_path = time.time()
    pa = read_path(d, code, a[code], c1, c2)
    write_params(params, st["p"], a, st["g_r"], path_params(pa))
    code2, fc_model, mlog = run_model(d, "filter", True)
    if code2 != code:
        raise MeasureError("the model ended at code %d, then at %d with the same calibration" % (code, code2))

    # the model's biquad against this file's own arithmetic, and against the transistors
    g_r, g_r0 = st["g_r"], st["g_r0"]
    g = a[code]
    fc_check = biquad_fc(g["g1"], g["g2"], g["g3"], g["g4"], g["gx"], c1, c2)
    if abs(fc_model / fc_check - 1) > 1e-4:
        raise MeasureError("model fc %.6g Hz, biquad here %.6g Hz" % (fc_model, fc_check))
    fc_tr = g["fc"]
    cr_eff = c_r_eff(e["cp"], e["cs"])
    print("fc_hz = %.6g" % fc_model)
    print("code = %d" % code)
    print("match_pct = %.4g" % (100 * (fc_model / fc_tr - 1)))
    print("fc_transistor_hz = %.6g" % fc_tr)
    print("g1_ns = %.6g" % (1e9 * g["g1"]))
    print("g2_ns = %.6g" % (1e9 * g["g2"]))
    print("g3_ns = %.6g" % (1e9 * g["g3"]))
    print("g4_ns = %.6g" % (1e9 * g["g4"]))
    print("gx_ns = %.6g" % (1e9 * g["gx"]))
    print("gr_ns = %.6g" % (1e9 * g_r[code]))
    print("gr_zero_ns = %.6g" % (1e9 * g_r0[code]))
    print("c1_pf = %.6g" % (1e12 * c1))
    print("c2_pf = %.6g" % (1e12 * c2))
    print("cr_eff_pf = %.6g" % (1e12 * cr_eff))
    print("cr_plate_pf = %.6g" % (1e12 * e["cp"]))
    print("cr_cell_side_pf = %.6g" % (1e12 * e["cs"]))
    print("cr_sum_check_pct = %.4g" % (100 * ((e["cp_direct"] + e["cs"]) / e["c_tot"] - 1)))
    print("cmp_offset_mv = %.5g" % (1e3 * e["offset"]))
    print("cmp_hyst_mv = %.5g" % (1e3 * e["hyst"]))
    print("cmp_lag_us = %.5g" % (1e6 * e["lag"]))
    print("residual_pct = %.5g" % (100 * st["p"]["resid"]))
    print("window_code = %d" % st["c_win"])
    print("window_gain_pct = %.4g" % (100 * (st["p"]["k_win"] - 1)))
    print("vref_mv = %.6g" % (1e3 * b["vref"]))
    print("vq_mv = %.6g" % (1e3 * b["vq"]))
    print("half_unit_na = %.5g" % (1e9 * i_h[code]))
    print("lsb_na = %.5g" % (1e9 * lsb))
    print("replica_map_err_pct = %.4g" % st["map_err"])
    print("nbias_s_vs_e_uv = %.4g" % (1e6 * st["v1_err"]))
    print("inj_s_vs_b_pa = %.4g" % (1e12 * st["s_err"]))
    for c in sorted(a):
        if c != code:
            print("fc_transistor_c%d_hz = %.6g" % (c, a[c]["fc"]))
    # the signal path at the model's code: offsets, linearity, noise (model against ngspice)
    noise_model, vout_dc = model_noise_uvrms(d)
    gain_10 = abs(biquad_h(g, c1, c2, 10.0))
    print("path_code = %d" % code)
    for k in ("i1", "i2", "i3", "i4"):
        print("%s_dc_vs_ac_pct = %.4g" % (k, 100 * (pa["ratio"][k] - 1)))
    print("gx_dc_over_ac = %.4g" % pa["ratio"]["ix"])
    print("x_offset_mv = %.5g" % (1e3 * pa["x_offset"]))
    print("out_offset_mv = %.5g" % (1e3 * pa["out_offset"]))
    print("vout_dc_offset_mv = %.5g" % vout_dc)
    for k, gk in (("i1", "g1"), ("i2", "g2"), ("i3", "g3"), ("i4", "g4")):
        print("%s_lin100_pct = %.4g" % (k, 100 * (table_secant(pa["grid"], pa["tabs"][k], 0.1) / g[gk] - 1)))
    print("path_dynamic_pct = %.3g" % (100 * pa["dyn"]))
    print("noise_sx_white_fa = %.5g" % (1e15 * math.sqrt(pa["noise"][0])))
    print("noise_sx_1f_fa = %.5g" % (1e15 * math.sqrt(pa["noise"][1])))
    print("noise_so_white_fa = %.5g" % (1e15 * math.sqrt(pa["noise"][2])))
    print("noise_so_1f_fa = %.5g" % (1e15 * math.sqrt(pa["noise"][3])))
    print("noise_fit_worst_db = %.3g" % pa["noise_fit_db"])
    print("noise_out_ngspice_uvrms = %.5g" % (1e6 * pa["out_rms"]))
    print("noise_out_model_uvrms = %.5g" % noise_model)
    print("noise_model_vs_ngspice_pct = %.4g" % (100 * (noise_model / (1e6 * pa["out_rms"]) - 1)))
    print("noise_out_referred_uvrms = %.5g" % (1e6 * pa["out_rms"] / gain_10))
    print("noise_in_ngspice_uvrms = %.5g" % (1e6 * pa["in_rms"]))
    print("path_model_s = %.0f" % (time.time() - t_path))
    print("ngspice_cpu_s = %.0f" % cpu)
    print("wall_s = %.0f" % (time.time() - t_start))
    with open(os.path.join(d, "model_tables.csv"), "w") as f:
        f.write("code,v1_mv,gr_ns,gr_zero_ns,v0_mv,g1_ns,g2_ns,g3_ns,g4_ns,gx_ns,fc_transistor_hz,"
                "fc_model_hz\n")
        for c in range(64):
            f.write("%d,%.5f,%.6g,%.6g" % (c, 1e3 * v1[c], 1e9 * g_r[c], 1e9 * g_r0[c]))
            if c in a:
                q = a[c]
                f.write(",%.5f,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g\n" % (
                    1e3 * q["v0"], 1e9 * q["g1"], 1e9 * q["g2"], 1e9 * q["g3"], 1e9 * q["g4"],
                    1e9 * q["gx"], q["fc"],
                    biquad_fc(q["g1"], q["g2"], q["g3"], q["g4"], q["gx"], c1, c2)))
            else:
                f.write(",,,,,,,,\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.TimeoutExpired, OSError) as e:
        print("model: %s" % e, file=sys.stderr)
        sys.exit(1)

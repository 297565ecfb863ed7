"""Laoris measurement helpers: the few figures that the benches compute outside ngspice.

- parse_fourier: reads the tables of ngspice's `fourier` command from a run log.
- gain_db: 20 log10 of the fundamental of one signal over another's.
- thd_pct: harmonics 2..9 over the fundamental, from the same tables.
- read_figure: a `name = value` line that a deck printed, exactly once.
- code_from_lines: the SAR's code from the six code-line voltages.
- check_passband: the sign check of design review R9 (1 Hz gain near 0 dB, phase near 0).
- inoise_uvrms: ngspice's inoise_total (the input-referred noise as .noise defines it) in uVrms.
- out_noise_referred_uvrms: integrated output noise referred to the input through the passband gain.

Every reader raises MeasureError on a missing, repeated or garbled input: a figure that cannot be
measured is never a zero.
"""
import math
import re

__all__ = ["MeasureError", "parse_fourier", "gain_db", "thd_pct", "read_figure",
           "code_from_lines", "check_passband", "inoise_uvrms", "out_noise_referred_uvrms"]


class MeasureError(Exception):
    """A figure could not be measured from what the simulation wrote."""


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_HEAD = re.compile(r"^Fourier analysis for (\S+):\s*$")
_META = re.compile(r"No\. Harmonics:\s*(\d+),\s*THD:\s*(" + _NUM + r")\s*%")
_ROW = re.compile(r"^\s*(\d+)\s+(" + _NUM + r")\s+(" + _NUM + r")\s+(" + _NUM + r")\s+("
                  + _NUM + r")\s+(" + _NUM + r")\s*$")


def parse_fourier(text):
    """Return {signal: {"harmonics": {k: (freq, mag, phase_deg)}, "thd_pct": x}} for each table.

    A signal that has two tables (two fourier runs in one log) keeps the last one.
    """
    lines = text.splitlines()
    tables = {}
    i = 0
    while i < len(lines):
        m = _HEAD.match(lines[i].strip())
        if not m:
            i += 1
            continue
        name = m.group(1)
        meta = _META.search(lines[i + 1]) if i + 1 < len(lines) else None
        if not meta:
            raise MeasureError("fourier table of %s: no harmonics/THD line" % name)
        nharm = int(meta.group(1))
        j = i + 2
        while j < len(lines) and not lines[j].strip().startswith("--------"):
            j += 1
        if j >= len(lines):
            raise MeasureError("fourier table of %s: no header rule" % name)
        harm = {}
        for k in range(nharm):
            row = lines[j + 1 + k] if j + 1 + k < len(lines) else ""
            r = _ROW.match(row)
            if not r or int(r.group(1)) != k:
                raise MeasureError("fourier table of %s: harmonic %d unreadable: %r"
                                   % (name, k, row))
            harm[k] = (float(r.group(2)), float(r.group(3)), float(r.group(4)))
        tables[name] = {"harmonics": harm, "thd_pct": float(meta.group(2))}
        i = j + 1 + nharm
    return tables


def _table(tables, name):
    if name not in tables:
        raise MeasureError("no fourier table for %s (have: %s)" % (name, ", ".join(tables) or "none"))
    return tables[name]


def gain_db(tables, out, inp):
    """20 log10(|out_1| / |in_1|): the fundamental's gain from inp to out."""
    mo = _table(tables, out)["harmonics"][1][1]
    mi = _table(tables, inp)["harmonics"][1][1]
    if not (mi > 0 and mo > 0) or not (math.isfinite(mi) and math.isfinite(mo)):
        raise MeasureError("fundamental not positive: out %r, in %r" % (mo, mi))
    return 20.0 * math.log10(mo / mi)


def thd_pct(tables, name, first=2, last=9):
    """sqrt(sum of |H_k|^2, k = first..last) / |H_1|, in percent."""
    h = _table(tables, name)["harmonics"]
    if last not in h:
        raise MeasureError("fourier table of %s stops before harmonic %d" % (name, last))
    fund = h[1][1]
    if not fund > 0:
        raise MeasureError("fundamental of %s is %r" % (name, fund))
    return 100.0 * math.sqrt(sum(h[k][1] ** 2 for k in range(first, last + 1))) / fund


def read_figure(text, name):
    """The value of the one line `name = number` in text; none or two is an error."""
    pat = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$")
    found = [m.group(1) for m in (pat.match(l) for l in text.splitlines()) if m]
    if len(found) != 1:
        raise MeasureError("%s printed %d times" % (name, len(found)))
    try:
        v = float(found[0])
    except ValueError:
        raise MeasureError("%s = %r is not a number" % (name, found[0]))
    if not math.isfinite(v):
        raise MeasureError("%s = %r" % (name, found[0]))
    return v


def code_from_lines(volts, vdd, band=0.2):
    """Code from the six code-line voltages, b5 first. A line within band*vdd of vdd/2 is undecided."""
    if len(volts) != 6:
        raise MeasureError("expected 6 code lines, got %d" % len(volts))
    code = 0
    for v in volts:
        if abs(v - vdd / 2) < band * vdd:
            raise MeasureError("code line at %.3f V is neither 0 nor 1 (vdd %.3f V)" % (v, vdd))
        code = code * 2 + (1 if v > vdd / 2 else 0)
    return code


def check_passband(gain_1hz_db, phase_1hz_deg, gain_tol_db=1.0, phase_tol_deg=10.0):
    """Design review R9: before fc means anything, the filter must pass DC with gain +1.

    A latched or inverted filter (G4 or G2 wired straight) shows a gain far from 0 dB or a phase
    near 180 deg at 1 Hz. The phase is taken modulo 360.
    """
    if not (math.isfinite(gain_1hz_db) and math.isfinite(phase_1hz_deg)):
        raise MeasureError("1 Hz gain %r dB, phase %r deg" % (gain_1hz_db, phase_1hz_deg))
    ph = (phase_1hz_deg + 180.0) % 360.0 - 180.0
    if abs(gain_1hz_db) > gain_tol_db:
        raise MeasureError("1 Hz gain %.2f dB is not near 0 dB" % gain_1hz_db)
    if abs(ph) > phase_tol_deg:
        raise MeasureError("1 Hz phase %.1f deg is not near 0 (inverted or unstable filter)" % ph)
    return True


def inoise_uvrms(inoise_total_v):
    """The specification's noise figure in uVrms: ngspice's inoise_total, in V.

    inoise_total is already the root of the integral of the input-referred density (the output
    density over |H(f)| at each frequency); this only checks it and scales it.
    """
    if not (inoise_total_v > 0 and math.isfinite(inoise_total_v)):
        raise MeasureError("inoise_total %r" % inoise_total_v)
    return 1e6 * inoise_total_v


def out_noise_referred_uvrms(onoise_total_v, gain_10hz):
    """Output noise referred to the input through the passband gain, in uVrms (datasheet only):
    sqrt(integral of onoise^2) over |H(10 Hz)|.

    onoise_total_v is ngspice's onoise_total (already the root of the integral, in V);
    gain_10hz is |v(out) / v(in)| at 10 Hz, a plain ratio (not dB).
    """
    if not (onoise_total_v > 0 and math.isfinite(onoise_total_v)):
        raise MeasureError("onoise_total %r" % onoise_total_v)
    if not (gain_10hz > 0 and math.isfinite(gain_10hz)):
        raise MeasureError("passband gain %r" % gain_10hz)
    return 1e6 * onoise_total_v / gain_10hz


def trial_margins(text, trials=6, period=1.0 / 128e3):
    """Each SAR trial's margin in mV, v(a,b) over the threshold at its capture edge, from the
    calibration deck's margin_mv_tK and tfall_tK lines. The ramps must start in order, one trial
    (4 + 64 + 2 periods) apart: a failed `meas` that kept an earlier value shows as a repeat."""
    margins, starts = [], []
    for k in range(1, trials + 1):
        margins.append(read_figure(text, "margin_mv_t%d" % k))
        starts.append(read_figure(text, "tfall_t%d" % k))
    for a, b in zip(starts, starts[1:]):
        if abs((b - a) / period - 70) > 0.5:
            raise MeasureError("trial ramps %.6g s apart, 70 periods expected" % (b - a))
    return margins

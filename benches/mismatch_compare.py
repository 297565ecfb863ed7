#!/usr/bin/env python3
"""mismatch_compare: the whole circuit's own calibration against the model bench, sample by sample
(outside CI; `make mismatch-transistor`).

Runs, from the project's root, `signoff sim signoff/laoris.toml calibration --corner tt --samples N`
(the whole circuit calibrating itself with the SAR in d_cosim, then .ac at its own code) and the
same for `model`, on the same fixed seeds (every deck of both benches starts with the same top
instance, so a sample is one draw: design review R18); or, with --reuse, reads runs already made.
Writes docs/mismatch-transistor.md (generated; do not edit by hand): each sample's codes and
cutoffs, both spreads against the mismatch row (+-8 %), and for each sample whose codes differ the
trial that decided it (the first whose decision differs) with its margin on both sides.

    python3 benches/mismatch_compare.py [--samples 20] [--jobs 8] [--out docs/mismatch-transistor.md]
    python3 benches/mismatch_compare.py --reuse [--transistor-dir D] [--model-dir D] [--ran-at TEXT]

A sample whose figures cannot be read is listed as such, and the script exits 1.
"""
import argparse
import datetime
import math
import os
import statistics
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import laoris_meas as lm  # noqa: E402

CONFIG = "signoff/laoris.toml"
RUNS = os.path.join(ROOT, "build", "mismatch")


def run_bench(bench, n, jobs):
    """signoff sim of bench on n samples at tt into build/mismatch/BENCH; its sample folders."""
    out = os.path.join(RUNS, bench)
    # the record needs the calibration command's code, trial margins and .ac alone
    env = dict(os.environ, LAORIS_CALIBRATION_DECKS="ac")
    r = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", str(n),
                        "-j", str(jobs), "--out", out], cwd=ROOT, capture_output=True, text=True,
                       env=env)
    sys.stdout.write(r.stdout[-2000:])
    return os.path.join(out, "spec", bench)


def read_samples(folder, n, names, optional=()):
    """Each sample's figures from its command.log: {k: {name: value}}, or {k: None} with the
    reason in {k: 'why'} when a figure is missing (the log's last line)."""
    out, why = {}, {}
    for k in range(1, n + 1):
        path = os.path.join(folder, "tt_sample_%d" % k, "command.log")
        try:
            with open(path) as f:
                text = f.read()
        except OSError:
            out[k], why[k] = None, "no log (%s)" % os.path.relpath(path, ROOT)
            continue
        try:
            figs = {name: lm.read_figure(text, name) for name in names}
            for name in optional:
                try:
                    figs[name] = lm.read_figure(text, name)
                except lm.MeasureError:
                    pass
            out[k] = figs
        except lm.MeasureError as e:
            last = [l for l in text.splitlines() if l.strip()][-1:]
            out[k], why[k] = None, "%s; last line: %s" % (e, last[0].strip() if last else "none")
    return out, why


def trial_codes(code):
    """The six codes that a SAR ending at code tested, bit 5 first."""
    return [(code >> (5 - k) << (5 - k)) | (1 << (5 - k)) for k in range(6)]


def deciding_trial(code_a, code_b):
    """The first trial (1..6) whose decision differs between two searches, and the code it tested
    (the same on both sides, since every earlier decision agreed); None when the codes agree."""
    if code_a == code_b:
        return None
    for k in range(6):
        bit = 5 - k
        if (code_a >> bit & 1) != (code_b >> bit & 1):
            return k + 1, trial_codes(code_a)[k]
    raise AssertionError("codes differ but no bit does")


def spread(name, v):
    if len(v) < 2:
        return "%s: fewer than two samples read." % name
    mean = statistics.mean(v)
    return ("%s: mean %.1f Hz, sigma %.2f %%, range %.1f..%.1f Hz (%+.1f..%+.1f %% of 150 Hz); "
            "%d of %d within 138-162 Hz." % (name, mean, 100 * statistics.stdev(v) / mean, min(v), max(v),
                                             100 * (min(v) / 150 - 1), 100 * (max(v) / 150 - 1),
                                             sum(138 <= x <= 162 for x in v), len(v)))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--samples", type=int, default=20)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "mismatch-transistor.md"))
    ap.add_argument("--reuse", action="store_true", help="read finished runs instead of running the benches")
    ap.add_argument("--transistor-dir", default=os.path.join(RUNS, "calibration", "spec", "calibration"),
                    help="with --reuse: the calibration command's sample folders (tt_sample_N)")
    ap.add_argument("--model-dir", default=os.path.join(RUNS, "model", "spec", "model"),
                    help="with --reuse: the model bench's sample folders (tt_sample_N)")
    ap.add_argument("--ran-at", default=None, help="where and when the runs were made, for the record")
    a = ap.parse_args()
    n = a.samples
    if a.reuse:
        tdir, mdir = a.transistor_dir, a.model_dir
    else:
        tdir, mdir = run_bench("calibration", n, a.jobs), run_bench("model", n, a.jobs)
    margins = ["trial%d_margin_mv" % k for k in range(1, 7)]
    tr, t_why = read_samples(tdir, n, ["code", "fc_hz"], margins)
    mo, m_why = read_samples(mdir, n, ["code", "fc_hz", "cmp_trip_mv", "g2_ns", "g3_ns", "g4_ns", "gr_ns",
                                       "c1_pf", "c2_pf", "cr_eff_pf", "window_gain_pct"], margins)
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                         text=True).stdout.strip() or "unknown"
    lines = ["# Mismatch: the transistor-level calibration against the model bench", "",
             "Generated by `benches/mismatch_compare.py` (`make mismatch-transistor`); do not edit by hand. "
             "Runs: %s; the kit's mismatch models at tt with signoff's fixed seeds 1..%d; extracted "
             "gm_cell, other blocks schematic." % (
                 a.ran_at or "%s at commit %s, `signoff sim %s calibration --corner tt --samples %d` and "
                 "the same for `model`, read from %s and %s" % (
                     datetime.date.today().isoformat(), rev, CONFIG, n, os.path.relpath(tdir, ROOT),
                     os.path.relpath(mdir, ROOT)), n), "",
             "Transistor: the whole circuit calibrates itself (SAR in d_cosim), then .ac at that code. Model: "
             "the model bench's calibrated cutoff (model.fc_hz) on parameters from short block benches of the "
             "same draw. Row: 150 Hz +-8 % (138-162 Hz) for every sample.", "",
             "| sample | transistor code | transistor fc Hz | model code | model fc Hz | model - transistor % |",
             "|---|---|---|---|---|---|"]
    tf, mf, differ = [], [], []
    for k in range(1, n + 1):
        t, m = tr.get(k), mo.get(k)
        cells = ["%d" % k] + (["%d" % t["code"], "%.1f" % t["fc_hz"]] if t else ["unread", ""])
        cells += ["%d" % m["code"], "%.1f" % m["fc_hz"]] if m else ["unread", ""]
        cells.append("%+.2f" % (100 * (m["fc_hz"] / t["fc_hz"] - 1)) if t and m else "")
        lines.append("| " + " | ".join(cells) + " |")
        tf += [t["fc_hz"]] if t else []
        mf += [m["fc_hz"]] if m else []
        if t and m and t["code"] != m["code"]:
            differ.append(k)
    lines += ["", spread("Transistor", tf), "", spread("Model", mf), ""]
    both = sum(1 for k in range(1, n + 1) if tr.get(k) and mo.get(k))
    lines += ["Codes agree in %d of the %d samples read on both sides." % (both - len(differ), both), ""]
    if differ:
        lines += ["Samples whose codes differ: the trial that decided it (the first whose decision differs; "
                  "both sides tested the same code there), v(a,b) over the threshold at its capture edge. "
                  "Transistor: over Vref. Model: over VREF, and over VREF + its comparator trip (the trip "
                  "on the window's own ramp, lag included).", "",
                  "| sample | trial | code tried | transistor margin mV | model over VREF mV | model over trip mV | model trip mV |",
                  "|---|---|---|---|---|---|---|"]
        for k in differ:
            t, m = tr[k], mo[k]
            j, code = deciding_trial(t["code"], m["code"])
            name = "trial%d_margin_mv" % j
            tm = "%+.3f" % t[name] if name in t else "not printed"
            if name in m:
                mm_ = "%+.3f | %+.3f" % (m[name] + m["cmp_trip_mv"], m[name])
            else:
                mm_ = "not printed | not printed"
            lines.append("| %d | %d | %d | %s | %s | %+.3f |" % (k, j, code, tm, mm_, m["cmp_trip_mv"]))
        lines.append("")
    got = [mo[k] for k in range(1, n + 1) if mo.get(k)]
    contrib = [("cell match G2 G3 / (G4 G_replica), sigma %", "1.6",
                [x["g2_ns"] * x["g3_ns"] / (x["g4_ns"] * x["gr_ns"]) for x in got], True),
               ("comparator trip on the window's ramp, sigma mV", "0.7", [x["cmp_trip_mv"] for x in got], False),
               ("C_R,eff / sqrt(C1 C2), sigma %", "0.1",
                [x["cr_eff_pf"] / math.sqrt(x["c1_pf"] * x["c2_pf"]) for x in got], True),
               ("the window's own gain K_WIN - 1 (residual included), sigma %", "none",
                [x["window_gain_pct"] for x in got], False)]
    lines += ["Contributors over the model bench's samples read (%d):" % len(got), "",
              "| contributor | budget | mean | sigma | samples |", "|---|---|---|---|---|"]
    for name, budget, v, rel in contrib:
        if len(v) < 2:
            lines.append("| %s | %s | | fewer than two samples | %d |" % (name, budget, len(v)))
            continue
        mean, sd = statistics.mean(v), statistics.stdev(v)
        lines.append("| %s | %s | %.4g | %.3g | %d |" % (name, budget, mean, 100 * sd / mean if rel else sd, len(v)))
    misses = ["- sample %d, %s: %s" % (k, side, why[k]) for k in range(1, n + 1)
              for side, why in (("transistor", t_why), ("model", m_why)) if k in why]
    if misses:
        lines += ["", "Samples whose figures could not be read:"] + misses
    lines += ["", "Samples unread: %d of the transistor runs, %d of the model runs." % (len(t_why), len(m_why)), ""]
    with open(a.out, "w") as f:
        f.write("\n".join(lines))
    return 1 if t_why or m_why else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""model_records: the model's long records (`make model-records`, outside CI: about an hour).

Inputs: runs of benches/model_path.py (`make model-records` runs it on the header and cells of a
CI model bench run, `signoff sim signoff/laoris.toml model --corner C --samples 0`), one
a corner, given as CORNER=DIR (DIR holds that run's laoris_model_params.svh, model_tables.csv,
command.log, header.spice and cells.spice). Writes docs/model-records.md and
docs/model-records.png, and its work files under --work.

(a) ECG-like record. tests/cases/ecg_mcsharry.py (the method of "A dynamical model for generating
    synthetic electrocardiogram signals") writes a 12 s record at 2 kHz, seed 2003, scaled to a
    100 mV peak-to-peak differential span (the specification's test input, 100 mVpp). The
    model's signal path (laoris_filter in model/laoris_model.sv, laoris_record_run) runs it at
    the --ecg corner's parameters, at that run's calibrated code, without and with its noise (seed
    1); an ideal 150 Hz second-order Butterworth runs it here, exactly discretised for the same
    piecewise-linear input (first-order hold). Error = model - ideal at the record's samples after
    the first 0.2 s: rms and peak, in % of the record's span, as it stands and with the model's DC
    output at zero input taken off.
(b) Code sweeps. At each corner, deck a of benches/model_path.py (one .ac after the code's operating
    point, X and OUT held at 0.1-0.16 Hz, the filter's response above 1 Hz) runs at SWEEP_CODES on
    that run's netlist and corner; with the model bench's own deck a codes (its calibrated code
    and neighbours, and 32) these are the codes where the filter's G1..G4 and gX are measured.
    Between them the model takes each G as a power of the DAC units (32.5 + code: the DAC's fixed
    32 units, the code's units and the half unit): log G against log units, a cubic through the two
    nearest measured codes on each side; laoris_sweep_run (the model's biquad) gives the cutoff at
    all 64 codes.
    Checks: at each measured code the model's cutoff from that code's G against the transistor
    .ac; and at the model bench's own codes that are not in SWEEP_CODES, the cutoff from G
    interpolated without them against their transistor .ac (the interpolation's own error).
Any failed simulation or check is written to the record as a failure (and the exit code is 1);
nothing is left out.
"""
import argparse
import datetime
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
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import model_path as mb  # noqa: E402
import ecg_mcsharry  # noqa: E402

MeasureError = mb.MeasureError
SWEEP_CODES = [0, 10, 44, 63]               # with the bench's own c-1, c, c+1 and 32
ECG_SECONDS, ECG_FS, ECG_SPAN, ECG_SEED = 12.0, 2000.0, 0.1, 2003
SKIP_S = 0.2                                  # the ideal filter's and the model's start
FC_IDEAL = 150.0
CORNER_VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


# -------------------------------------------------------------------------------------------
# the ideal filter
# -------------------------------------------------------------------------------------------
def expm(a):
    """Matrix exponential: scaling and squaring with a 20-term Taylor series."""
    a = np.asarray(a, dtype=float)
    nrm = np.max(np.sum(np.abs(a), axis=1))
    s = max(0, int(math.ceil(math.log2(nrm / 0.25))) if nrm > 0.25 else 0)
    b = a / 2 ** s
    e = np.eye(len(a))
    term = np.eye(len(a))
    for k in range(1, 21):
        term = term @ b / k
        e = e + term
    for _ in range(s):
        e = e @ e
    return e


def butterworth2(t, u, fc):
    """An ideal second-order Butterworth low-pass (unity DC gain, -3 dB at fc) on the piecewise-
    linear input through (t, u), equal steps, started at rest at u[0]: its output at t.
    x' = A x + B u with x = (y, y'), exactly discretised with u linear over each step."""
    t = np.asarray(t, dtype=float)
    u = np.asarray(u, dtype=float)
    h = t[1] - t[0]
    if np.max(np.abs(np.diff(t) - h)) > 1e-9 * h:
        raise MeasureError("ideal filter: unequal steps")
    w0 = 2 * math.pi * fc
    q = 1 / math.sqrt(2)
    m = np.zeros((4, 4))
    m[0, 1] = 1.0
    m[1, 0], m[1, 1], m[1, 2] = -w0 * w0, -w0 / q, w0 * w0
    m[2, 3] = 1.0
    e = expm(m * h)
    x = np.array([u[0], 0.0])
    y = np.empty(len(u))
    y[0] = x[0]
    for k in range(len(u) - 1):
        z = e @ np.array([x[0], x[1], u[k], (u[k + 1] - u[k]) / h])
        x = z[:2]
        y[k + 1] = x[0]
    return y


# -------------------------------------------------------------------------------------------
# model runs
# -------------------------------------------------------------------------------------------
def icarus(work, top, params_dir, args=(), tag=None):
    vvp = os.path.join(work, "%s.vvp" % (tag or top))
    cmd = ["iverilog", "-g2012", "-I", params_dir, "-s", top, "-o", vvp,
           os.path.join(ROOT, "model", "laoris_model.sv")]
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    if r.returncode != 0 or (r.stdout + r.stderr).strip():
        raise MeasureError("iverilog %s: %s" % (top, (r.stdout + r.stderr).strip()[:300]))
    r = subprocess.run(["vvp", "-n", vvp] + list(args), capture_output=True, text=True, timeout=1800)
    out = r.stdout + r.stderr
    with open(os.path.join(work, "%s.log" % (tag or top)), "w") as f:
        f.write(out)
    if r.returncode != 0 or re.search(r"\berror\b|fatal", out, re.I):
        raise MeasureError("vvp %s: %s" % (top, out.strip()[-300:]))
    return out


def read_run(d):
    """A model bench run: its printed figures, tables and parameter text."""
    run = {"dir": d}
    with open(os.path.join(d, "command.log")) as f:
        run["log"] = f.read()
    run["when"] = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(d, "command.log"))
                                                  ).strftime("%Y-%m-%d %H:%M")
    for k in ("fc_hz", "code", "fc_transistor_hz", "c1_pf", "c2_pf"):
        run[k] = mb.echoed(run["log"], k)
    with open(os.path.join(d, "laoris_model_params.svh")) as f:
        run["params"] = f.read()
    rows = {}
    with open(os.path.join(d, "model_tables.csv")) as f:
        head = f.readline().strip().split(",")
        for line in f:
            v = line.strip().split(",")
            if len(v) != len(head):
                raise MeasureError("%s: model_tables.csv row of %d values" % (d, len(v)))
            if v[head.index("g1_ns")]:
                c = int(v[0])
                rows[c] = {k: 1e-9 * float(v[head.index(k + "_ns")]) for k in ("g1", "g2", "g3", "g4", "gx")}
                rows[c]["fc"] = float(v[head.index("fc_transistor_hz")])
    if not rows:
        raise MeasureError("%s: no filter G in model_tables.csv" % d)
    run["a"] = rows
    return run


def params_with_g(params, a):
    """The run's parameter text with its filter G tables replaced by a (every code in a)."""
    def table(name, vals, what):
        s = "  // %s\n  function automatic real %s(input logic [5:0] c);\n    case (c)\n" % (what, name)
        for c in sorted(vals):
            s += "      6'd%d: %s = %.10e;\n" % (c, name, vals[c])
        s += "      default: %s = 0.0;\n    endcase\n  endfunction\n" % name
        return s
    head = "  // the codes at which the filter was measured (deck a)\n"
    k0 = params.find(head)
    m = re.search(r"  // X's own conductance, S\n.*?endfunction\n", params, re.S)
    if k0 < 0 or not m or m.start() < k0:
        raise MeasureError("parameter file: no filter G tables to replace")
    s = head + "  function automatic logic has_g(input logic [5:0] c);\n    case (c)\n"
    s += "".join("      6'd%d: has_g = 1'b1;\n" % c for c in sorted(a))
    s += "      default: has_g = 1'b0;\n    endcase\n  endfunction\n"
    for n, what in (("g1", "G1, S"), ("g2", "G2, S"), ("g3", "G3, S"), ("g4", "G4, S"),
                    ("gx", "X's own conductance, S")):
        s += table(n, {c: a[c][n] for c in a}, what)
    return params[:k0] + s + params[m.end():]


def lagrange(xs, ys, x):
    """The polynomial through (xs, ys) at x."""
    v = 0.0
    for i in range(len(xs)):
        li = 1.0
        for j in range(len(xs)):
            if j != i:
                li *= (x - xs[j]) / (xs[i] - xs[j])
        v += ys[i] * li
    return v


def g_between(meas, codes, leave_out=()):
    """G1..G4, gX at codes from the measured codes (less leave_out): log G against log of the DAC
    units (32.5 + code: the fixed 32, the code's and the half unit), a cubic through the two
    nearest measured codes on each side (the four nearest at the ends)."""
    have = sorted(c for c in meas if c not in leave_out)
    if len(have) < 4:
        raise MeasureError("fewer than four measured codes")
    out = {}
    for c in codes:
        lo, hi = [m for m in have if m <= c][-2:], [m for m in have if m > c][:2]
        near = lo + hi if len(lo) == 2 and len(hi) == 2 else \
            sorted(sorted(have, key=lambda m: (abs(m - c), m))[:4])
        x = [math.log(32.5 + m) for m in near]
        out[c] = {n: math.exp(lagrange(x, [math.log(meas[m][n]) for m in near], math.log(32.5 + c)))
                  for n in ("g1", "g2", "g3", "g4", "gx")}
    return out


def sweep_fc(work, run, gtab, tag):
    """The model's cutoff at every code of gtab (laoris_sweep_run)."""
    pdir = os.path.join(work, tag)
    os.makedirs(pdir, exist_ok=True)
    with open(os.path.join(pdir, "laoris_model_params.svh"), "w") as f:
        f.write(params_with_g(run["params"], gtab))
    out = icarus(pdir, "laoris_sweep_run", pdir)
    fc = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^sweep code=(\d+) fc_hz=(\S+)$", out, re.M)}
    if sorted(fc) != sorted(gtab):
        raise MeasureError("sweep %s: cutoffs at %d codes, %d expected" % (tag, len(fc), len(gtab)))
    return fc


def run_sweep_decks(work, corner, run, codes, jobs, keep=False):
    """Deck a (model.deck_a) at codes on the run's netlist and corner; returns {code: G, fc} and
    the decks' ngspice seconds. keep: a deck whose log and table are already in the work folder,
    for this same netlist, is read, not run again."""
    d = os.path.join(work, "decks_%s" % corner)
    os.makedirs(d, exist_ok=True)
    mb.write_spiceinit(d)
    with open(os.path.join(run["dir"], "header.spice")) as f:
        header = f.read()
    with open(os.path.join(run["dir"], "cells.spice")) as f:
        cells = f.read()
    m = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M)
    if not m:
        raise MeasureError("%s: no vdd in the header" % run["dir"])
    vdd = float(m.group(1))
    fp, vnb = mb.probe_devices(cells)
    out, seconds, decks, kept = {}, 0.0, [], 0
    for c in codes:
        text = mb.assemble("Laoris model records, deck a: filter G and cutoff at code %d" % c,
                           header, cells, mb.deck_a(c, vdd, fp, vnb, False), vdd)
        path, log = os.path.join(d, "model_a%d.spice" % c), os.path.join(d, "model_a%d.log" % c)
        if keep and os.path.exists(path) and os.path.exists(log) and \
                os.path.exists(os.path.join(d, "a_c%d.txt" % c)) and open(path).read() == text:
            with open(log) as f:
                lg = f.read()
            mb.check_log("a%d" % c, lg, log)
            out[c], _ = mb.read_a(d, lg, c, False)
            kept += 1
            continue
        decks.append(mb.Deck(d, "a%d" % c, text))
    done = mb.run_decks(decks, jobs)
    for dk in done.values():
        c = int(dk.tag[1:])
        out[c], _ = mb.read_a(d, dk.out, c, False)
        seconds += dk.seconds
    return out, seconds, kept


# -------------------------------------------------------------------------------------------
# the records
# -------------------------------------------------------------------------------------------
def ecg_record(work, run):
    rec = os.path.join(work, "ecg_in.txt")
    t, z = ecg_mcsharry.ecg(ECG_SECONDS, ECG_FS, ECG_SEED)
    v = ecg_mcsharry.scaled(z, ECG_SPAN)
    with open(rec, "w") as f:
        for tk, vk in zip(t, v):
            f.write("%.9e %.9e\n" % (tk, vk))
    ideal = butterworth2(t, v, FC_IDEAL)
    res = {"span_mv": 1e3 * float(np.ptp(v)), "code": sp_code(run["params"])}
    for noise in (0, 1):
        out = os.path.join(work, "ecg_out_noise%d.txt" % noise)
        log = icarus(work, "laoris_record_run", run["dir"],
                     ["+in=%s" % rec, "+out=%s" % out, "+noise=%d" % noise, "+seed=1"],
                     tag="ecg_noise%d" % noise)
        n = mb.echoed(log, "samples")
        y = np.loadtxt(out)
        if n != len(t) or y.shape != (len(t), 2) or np.max(np.abs(y[:, 0] - t)) > 1e-6:
            raise MeasureError("ECG record: %d samples back, %d sent" % (len(y), len(t)))
        dc = 1e-3 * mb.echoed(log, "vout_dc_zero_in_mv")
        keep = t >= SKIP_S
        span = float(np.ptp(v))
        for name, e in (("raw", y[:, 1] - ideal), ("dc_off", y[:, 1] - dc - ideal)):
            e = e[keep]
            res["noise%d_%s_rms_pct" % (noise, name)] = 100 * math.sqrt(float(np.mean(e * e))) / span
            res["noise%d_%s_peak_pct" % (noise, name)] = 100 * float(np.max(np.abs(e))) / span
        res["vout_dc_mv"] = 1e3 * dc
    return res


def sp_code(params):
    m = re.search(r"localparam integer SP_CODE = (\d+);", params)
    if not m:
        raise MeasureError("the parameters hold no signal path (SP_CODE): a model bench run with "
                           "the signal path is needed for the ECG record")
    return int(m.group(1))


def plot(path, sweeps, checks, when):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for corner, fc in sweeps.items():
        cs = sorted(fc)
        ax.plot(cs, [fc[c] for c in cs], "-", color=colours.get(corner, "k"), lw=1.2,
                label="%s, model" % corner)
        pts = checks.get(corner, {})
        if pts:
            ax.plot(sorted(pts), [pts[c] for c in sorted(pts)], "o", mfc="none",
                    color=colours.get(corner, "k"), ms=5, label="%s, transistor .ac" % corner)
    ax.axhline(150.0, color="0.5", lw=0.6, ls=":")
    ax.set_xlabel("DAC code")
    ax.set_ylabel("cutoff (Hz)")
    ax.set_title("Laoris cutoff against code: model (lines), extracted .ac (circles)\n"
                 "make model-records, %s (tt under ss_cold where they agree)" % when, fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser(description="the model's long records")
    ap.add_argument("runs", nargs="+", help="CORNER=DIR, one a model bench run")
    ap.add_argument("--ecg", default="tt", help="the corner whose parameters run the ECG record")
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "model-records"))
    ap.add_argument("--doc", default=os.path.join(ROOT, "docs", "model-records.md"))
    ap.add_argument("--png", default=os.path.join(ROOT, "docs", "model-records.png"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("LAORIS_MODEL_JOBS", "2")))
    ap.add_argument("--keep", action="store_true", help="read sweep decks already run in --work")
    ap.add_argument("--ran-at", default=None,
                    help="the commits the model bench runs were made at, as the record says it")
    a = ap.parse_args()
    os.makedirs(a.work, exist_ok=True)
    t_start = time.time()
    runs, failures, sweeps, checks, lines = {}, [], {}, {}, []
    for spec in a.runs:
        corner, _, d = spec.partition("=")
        try:
            runs[corner] = read_run(d)
        except (MeasureError, OSError) as e:
            failures.append("%s: run not readable: %s" % (corner, e))

    # (a) the ECG-like record
    ecg = None
    if a.ecg in runs:
        try:
            ecg = ecg_record(a.work, runs[a.ecg])
        except (MeasureError, OSError, subprocess.TimeoutExpired) as e:
            failures.append("ECG record at %s: %s" % (a.ecg, e))
    else:
        failures.append("ECG record: no run at %s" % a.ecg)

    # (b) code sweeps
    rows = {}
    cpu, kept = 0.0, 0
    for corner, run in runs.items():
        try:
            meas = dict(run["a"])
            new, s, k = run_sweep_decks(a.work, corner, run, [c for c in SWEEP_CODES if c not in meas],
                                        a.jobs, a.keep)
            cpu += s
            kept += k
            meas.update(new)
            fc_all = sweep_fc(a.work, run, g_between(meas, range(64)), "sweep_%s" % corner)
            fc_meas = sweep_fc(a.work, run, {c: meas[c] for c in meas}, "meas_%s" % corner)
            held = [c for c in run["a"] if c not in SWEEP_CODES and c != 32]
            fc_held = sweep_fc(a.work, run, g_between(meas, held, leave_out=held), "held_%s" % corner)
            sweeps[corner] = fc_all
            checks[corner] = {c: meas[c]["fc"] for c in meas}
            rows[corner] = dict(meas=meas, fc_meas=fc_meas, held=held, fc_held=fc_held)
            for c in sorted(meas):
                err = 100 * (fc_meas[c] / meas[c]["fc"] - 1)
                if abs(err) > 3:
                    failures.append("%s code %d: model %.2f Hz against transistor %.2f Hz (%.2f %%)"
                                    % (corner, c, fc_meas[c], meas[c]["fc"], err))
        except (MeasureError, OSError, subprocess.TimeoutExpired) as e:
            failures.append("code sweep at %s: %s" % (corner, e))

    # the record
    now = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    L = lines
    L.append("# Model records (generated)")
    L.append("")
    L.append("Generated by `make model-records` (benches/model_records.py) on %s; do not edit. "
             "Model figures (model/laoris_model.sv in Icarus) on parameters from the model bench's "
             "ngspice runs (benches/model_path.py on the netlists of `signoff sim signoff/laoris.toml model "
             "--corner C --samples 0`; gm_cell extracted, the other blocks schematic), with transistor checks "
             "by .ac on the same netlists (extracted)%s." % (now, "; " + a.ran_at if a.ran_at else ""))
    L.append("")
    L.append("Runs (model bench, one a corner): " + "; ".join(
        "%s, run of %s%s: model code %d, model.fc_hz %.2f Hz, transistor .ac there %.2f Hz"
        % (c, r["when"], (" (" + os.path.relpath(r["dir"], ROOT) + ")") if r["dir"].startswith(ROOT) else "",
           r["code"], r["fc_hz"], r["fc_transistor_hz"]) for c, r in runs.items()) + ".")
    L.append("")
    L.append("## Failures")
    L.append("")
    L.extend(["- " + f for f in failures] or ["- none"])
    L.append("")
    L.append("## ECG-like record through the model's signal path")
    L.append("")
    if ecg:
        L.append("Record: tests/cases/ecg_mcsharry.py (\"A dynamical model for generating synthetic "
                 "electrocardiogram signals\"), %.0f s at %.0f Hz, seed %d, scaled to %.1f mV peak to "
                 "peak (differential, the specification's 100 mVpp test input). Model: corner %s, "
                 "code %d (the large-signal tables and noise of that run's deck a). Reference: an "
                 "ideal %.0f Hz second-order Butterworth on the same piecewise-linear input. Error "
                 "after the first %.1f s, in %% of the record's span; 'DC off' takes the model's "
                 "output at zero input (%.4g mV: the nodes' offsets) off first."
                 % (ECG_SECONDS, ECG_FS, ECG_SEED, ecg["span_mv"], a.ecg, ecg["code"], FC_IDEAL,
                    SKIP_S, ecg["vout_dc_mv"]))
        L.append("")
        L.append("| model noise | error rms % | error peak % | DC off: rms % | DC off: peak % |")
        L.append("|---|---|---|---|---|")
        for n in (0, 1):
            L.append("| %s | %.4f | %.4f | %.4f | %.4f |" % (
                "off" if n == 0 else "on (seed 1)", ecg["noise%d_raw_rms_pct" % n],
                ecg["noise%d_raw_peak_pct" % n], ecg["noise%d_dc_off_rms_pct" % n],
                ecg["noise%d_dc_off_peak_pct" % n]))
    else:
        L.append("Not run (see failures).")
    L.append("")
    L.append("## Cutoff against code")
    L.append("")
    L.append("Deck a (.ac) at codes %s and the model bench's own codes; the model's biquad between "
             "them (log G against log DAC units, a cubic through two measured codes each side). Plot: "
             "docs/model-records.png." % ", ".join(str(c) for c in SWEEP_CODES))
    L.append("")
    if rows:
        L.append("Checks, model (biquad with that code's measured G) against transistor .ac:")
        L.append("")
        L.append("| corner | code | transistor .ac Hz | model Hz | model - .ac % | interpolated (code left out) Hz | its error % |")
        L.append("|---|---|---|---|---|---|---|")
        for corner, r in rows.items():
            for c in sorted(r["meas"]):
                tr = r["meas"][c]["fc"]
                hold = ("%.2f | %.3f" % (r["fc_held"][c], 100 * (r["fc_held"][c] / tr - 1))) if c in r["held"] else "- | -"
                L.append("| %s | %d | %.2f | %.2f | %.3f | %s |" % (corner, c, tr, r["fc_meas"][c],
                                                                  100 * (r["fc_meas"][c] / tr - 1), hold))
        L.append("")
        cs = sorted(sweeps)
        L.append("Model cutoff (Hz) at every code:")
        L.append("")
        L.append("| code | " + " | ".join(cs) + " |")
        L.append("|---|" + "---|" * len(cs))
        for c in range(64):
            L.append("| %d | " % c + " | ".join("%.2f" % sweeps[k][c] for k in cs) + " |")
        try:
            plot(a.png, sweeps, checks, now)
        except Exception as e:      # a plot that cannot be drawn is a failure, listed
            failures.append("plot: %s" % e)
    L.append("")
    L.append("Sweep decks: %.0f s of ngspice in this run%s; whole run %.0f s."
             % (cpu, (", and %d decks read back from an earlier run of the same decks in the work "
                      "folder (--keep)" % kept) if kept else "", time.time() - t_start))
    with open(a.doc, "w") as f:
        f.write("\n".join(L) + "\n")
    for f in failures:
        print("model-records: FAIL %s" % f, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

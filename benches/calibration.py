#!/usr/bin/env python3
"""calibration: the whole circuit calibrating itself, and the filter's figures at the code it found.

1. calibration/tone.spice: the whole circuit (SAR in d_cosim) from power-up, rst_n released at
   0.1 ms, with a 150 Hz tone of 100 mVpp differential from t = 0, for 20 ms. done must be high at
   19.99 ms; prints time_ms, code (the six code lines there), gain_fc_db (fourier fundamentals of
   v(outp,outn) over v(inp,inn) on the last whole period), power_uw, done_cm_step_mv and each
   trial's margin.
2. calibration/ac.spice at that code: fc_hz, after the sign check of design review R9; again at
   code 32 for fc_untrimmed_hz (printed for the datasheet, gates nothing).
3. calibration/thd.spice: thd_pct, harmonics 2-9 of a 20 Hz, 100 mVpp differential tone.
4. calibration/noise.spice: noise_uvrms = ngspice's inoise_total over 0.5 Hz-1 kHz (the
   specification's input-referred noise by .noise), and out_noise_referred_uvrms = onoise_total /
   |H(10 Hz)|, for the datasheet.
Decks 2-4 run side by side once step 1 has the code.

signoff runs this once a corner with SIGNOFF_DIR, SIGNOFF_HEADER (models, temperature, seed,
vdd) and SIGNOFF_NETLIST (the cells). Each deck is the header, the cells, iref_na and the code as
.params and the deck's body, run by ngspice in SIGNOFF_DIR with one thread. Any failed run or
unreadable figure ends the script with a non-zero exit: a figure is never guessed.
"""
import concurrent.futures
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import laoris_meas as lm  # noqa: E402

OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
# the tone deck and the longest deck after it fit the bench's 60 minutes in signoff/laoris.toml
TIMEOUT_S = {"tone": 2400, "ac": 600, "ac32": 600, "thd": 1200, "noise": 600}


def env(name):
    v = os.environ.get(name)
    if not v:
        raise lm.MeasureError("%s is not set: run this through signoff" % name)
    return v


def write_spiceinit(d):
    pdk = env("PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += ["osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/%s.osdi" % (pdk, o) for o in OSDI]
    lines.append("setcs sourcepath = ( $sourcepath '%s' )" % ROOT)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def code_params(code):
    bits = [(code >> k) & 1 for k in range(5, -1, -1)]
    return ".param " + " ".join("c%d=%d" % (5 - i, b) for i, b in enumerate(bits)) + "\n"


def iref_param():
    """The chip's reference current in nA: 100, or LAORIS_IREF_NA for the crossings run's +-20 %."""
    v = os.environ.get("LAORIS_IREF_NA", "100")
    try:
        x = float(v)
    except ValueError:
        raise lm.MeasureError("LAORIS_IREF_NA = %r is not a number" % v)
    if not 50 <= x <= 200:
        raise lm.MeasureError("LAORIS_IREF_NA = %g nA is outside 50..200" % x)
    return ".param iref_na=%g\n" % x


def run_deck(d, tag, body, params=""):
    """Header + cells + iref_na + params + body into d/tag.spice; ngspice -b; the log's text."""
    params = iref_param() + params
    with open(env("SIGNOFF_HEADER")) as f:
        header = f.read()
    with open(env("SIGNOFF_NETLIST")) as f:
        cells = f.read()
    with open(os.path.join(HERE, "calibration", body)) as f:
        text = f.read()
    # The logic harness names the compiled SAR by $ROOT, which only signoff's own decks expand:
    # inline it here with the project's root written out.
    inc = ".include benches/laoris_sar.inc"
    if inc in text:
        with open(os.path.join(HERE, "laoris_sar.inc")) as f:
            text = text.replace(inc, f.read())
    title, rest = text.split("\n", 1)
    deck = os.path.join(d, tag + ".spice")
    with open(deck, "w") as f:
        f.write(title + "\n" + header + "\n" + cells + "\n" + params + rest.replace("$ROOT", ROOT))
    log = os.path.join(d, tag + ".log")
    try:
        r = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True,
                           timeout=TIMEOUT_S[tag])
    except subprocess.TimeoutExpired:
        raise lm.MeasureError("%s: ngspice ran past %d s" % (tag, TIMEOUT_S[tag]))
    out = r.stdout + "\n" + r.stderr
    with open(log, "w") as f:
        f.write(out)
    if r.returncode != 0:
        raise lm.MeasureError("%s: ngspice exit %d (see %s)" % (tag, r.returncode, log))
    bad = [l for l in out.splitlines()
           if re.search(r"\berror\b", l, re.I) or "simulation(s) aborted" in l
           or "timestep too small" in l or "Unable to open" in l
           or "mismatched XSPICE/co-simulator" in l]
    if bad:
        raise lm.MeasureError("%s: %s (see %s)" % (tag, bad[0].strip(), log))
    # every operating point found: where gmin and source stepping fail, the deck's transient op
    # (optran) must have finished
    n_fail = out.count("source stepping failed")
    if n_fail > out.count("Transient op finished successfully"):
        raise lm.MeasureError("%s: no operating point (source stepping failed, no transient op; see %s)"
                              % (tag, log))
    return out


def tone_figures(text, vdd):
    """Step 1's figures from the tone deck's log, in print order: done high at 19.99 ms, then
    time_ms, code, gain_fc_db, power_uw, done_cm_step_mv and each trial's margin."""
    if lm.read_figure(text, "done_v") < 0.8 * vdd:
        raise lm.MeasureError("tone: done is not high at 19.99 ms")
    lines = [lm.read_figure(text, "b%d_v" % k) for k in range(5, -1, -1)]
    figs = [("time_ms", lm.read_figure(text, "time_ms")),
            ("code", lm.code_from_lines(lines, vdd)),
            ("gain_fc_db", lm.gain_db(lm.parse_fourier(text), "vo", "vi")),
            ("power_uw", lm.read_figure(text, "power_uw")),
            ("done_cm_step_mv", lm.read_figure(text, "done_cm_step_mv"))]
    figs += [("trial%d_margin_mv" % k, m) for k, m in enumerate(lm.trial_margins(text), 1)]
    return figs


def main():
    d = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    write_spiceinit(d)

    figs = tone_figures(run_deck(d, "tone", "tone.spice"), vdd)
    for name, v in figs:
        print("code = %d" % v if name == "code" else "%s = %.6g" % (name, v))
    code = dict(figs)["code"]

    jobs = {"ac": ("ac.spice", code), "ac32": ("ac.spice", 32), "thd": ("thd.spice", code),
            "noise": ("noise.spice", code)}
    # the mismatch record (mismatch_compare.py, outside CI) needs the code and its .ac alone
    only = os.environ.get("LAORIS_CALIBRATION_DECKS")
    if only is not None:
        names = only.split(",")
        if not names or any(n not in jobs for n in names):
            raise lm.MeasureError("LAORIS_CALIBRATION_DECKS = %r: decks are %s" % (only, ",".join(jobs)))
        jobs = {n: jobs[n] for n in names}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futs = {t: pool.submit(run_deck, d, t, b, code_params(c)) for t, (b, c) in jobs.items()}
        logs = {t: f.result() for t, f in futs.items()}

    for tag, name in (("ac", "fc_hz"), ("ac32", "fc_untrimmed_hz")):
        if tag not in logs:
            continue
        lm.check_passband(lm.read_figure(logs[tag], "g1hz_db"), lm.read_figure(logs[tag], "p1hz_deg"))
        print("%s = %.4g" % (name, lm.read_figure(logs[tag], "fc_hz")))

    if only is not None:
        print("note: decks run: tone,%s (LAORIS_CALIBRATION_DECKS)" % only)
        return 0
    tables = lm.parse_fourier(logs["thd"])
    print("thd_pct = %.4g" % lm.thd_pct(tables, "vo"))
    print("thd_in_pct = %.4g" % lm.thd_pct(tables, "vi"))

    h10 = lm.read_figure(logs["noise"], "h10")
    print("noise_uvrms = %.4g" % lm.inoise_uvrms(lm.read_figure(logs["noise"], "inoise_total_v")))
    print("out_noise_referred_uvrms = %.4g"
          % lm.out_noise_referred_uvrms(lm.read_figure(logs["noise"], "onoise_total_v"), h10))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lm.MeasureError as e:
        print("calibration: %s" % e, file=sys.stderr)
        sys.exit(1)

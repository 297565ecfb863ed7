#!/usr/bin/env python3
"""sar: the self-checking bench of the calibration SAR around the model, run in Icarus.

benches/sar_tb.sv is compiled with rtl/laoris_cal.sv and model/laoris_model.sv once for each set of
model parameters in tests/cases/sar/ (iverilog -I that folder), and each case below runs in its own
vvp. A run prints `note CASE: ...` lines and exactly one `case CASE pass|FAIL: what was seen`; this
script prints each case's line (with its parameter set) and then the figure

    failures = N        (cases that printed FAIL)

A case that fails stays in the list and is counted. Any other outcome is no result and exits
non-zero: iverilog or vvp failing, a run past its time-out, a line of a run that is neither form, a
run with no case line, two, or one naming another case.

    python3 benches/sar.py            (from the project's root; works in $SIGNOFF_DIR, else build/sar)
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["benches/sar_tb.sv", "model/laoris_model.sv", "rtl/laoris_cal.sv"]
TIMEOUT_S = 120

# (parameter set, case): what each case checks is in benches/sar_tb.sv
CASES = [
    ("mid21", "mid_code"),  # R2: G exactly between codes 21 and 22
    ("mid31", "mid_code"),  # R2: between 31 and 32 (every lower bit flips)
    ("mid42", "mid_code"),  # R2: between 42 and 43
    ("mid21", "schedule"),  # every output against the schedule, edge by edge
    ("mid21", "edge_63p5_64p5_a"),  # R1: a cmp edge 63.5 periods after int_rst falls is taken,
    ("mid21", "edge_63p5_64p5_b"),  # one at 64.5 is not
    ("mid21", "cmp_unknown"),  # R13: cmp = x throughout
    ("mid21", "cmp_unknown_at_capture"),  # R13: cmp = x around each capture edge
    ("mid21", "cmp_edge_on_capture"),  # R13: cmp changing on the capture edge
    ("mid21", "release_ph000"),  # R7, R19: rst_n released on a rising edge,
    ("mid21", "release_ph001"),  # 1 ps after it,
    ("mid21", "release_ph125"),  # at each eighth of the period,
    ("mid21", "release_ph250"),
    ("mid21", "release_ph375"),
    ("mid21", "release_ph500"),
    ("mid21", "release_ph625"),
    ("mid21", "release_ph750"),
    ("mid21", "release_ph875"),
    ("mid21", "release_ph999"),  # and 1 ps before the next edge
    ("mid21", "reset_pulse_short"),  # R7, R19: rst_n pulsed in the middle of the search,
    ("mid21", "reset_pulse_long"),  # across clock edges,
    ("mid21", "reset_pulse_after_done"),  # and after done
    ("mid21", "no_clock"),  # no clock at all: code 32, cal_en 0
    ("mid21", "cmp_stuck_high"),  # code 0, err
    ("mid21", "cmp_stuck_low"),  # code 63, err
    ("mid21", "recal"),  # recalibration request, held high; err raised and cleared
    ("mid21", "override"),  # ovr_en mid-search, then a search again
    ("mid21", "override_in_reset"),  # ovr_en held through a reset
]

CASE_LINE = re.compile(r"^case (\S+) (pass|FAIL): (.*)$")
NOTE_LINE = re.compile(r"^note (\S+): (.*)$")


class NoResult(Exception):
    """The bench gave no result: a tool failed or a run printed what cannot be read."""


def parse_run(text, case):
    """The verdict of one run's output: (passed, seen, notes). Every non-empty line must be a note
    or the case line of this case, and there must be exactly one case line."""
    verdicts, notes = [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        m = CASE_LINE.match(line)
        if m:
            if m.group(1) != case:
                raise NoResult("case %s: a run printed the verdict of case %r" % (case, m.group(1)))
            verdicts.append((m.group(2) == "pass", m.group(3)))
            continue
        m = NOTE_LINE.match(line)
        if m and m.group(1) == case:
            notes.append(m.group(2))
            continue
        raise NoResult("case %s: a line that is neither a note nor a verdict: %r" % (case, line[:200]))
    if len(verdicts) != 1:
        raise NoResult("case %s: %d verdict lines, wants 1" % (case, len(verdicts)))
    return verdicts[0][0], verdicts[0][1], notes


def run(cmd, cwd, what):
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise NoResult("%s: past %d s" % (what, TIMEOUT_S))
    except OSError as e:
        raise NoResult("%s: %s" % (what, e))
    if r.returncode != 0:
        raise NoResult("%s: exit %d: %s" % (what, r.returncode, (r.stdout + r.stderr).strip()[:400]))
    return r.stdout + r.stderr


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sar")
    os.makedirs(work, exist_ok=True)
    built = {}
    for pset in sorted({p for p, _ in CASES}):
        inc = os.path.join(ROOT, "tests", "cases", "sar", pset)
        if not os.path.isfile(os.path.join(inc, "laoris_model_params.svh")):
            raise NoResult("no parameter set %s (tests/cases/sar/%s/laoris_model_params.svh)" % (pset, pset))
        vvp = os.path.join(work, "sar_%s.vvp" % pset)
        out = run(["iverilog", "-g2012", "-I", inc, "-s", "sar_tb", "-o", vvp]
                  + [os.path.join(ROOT, s) for s in SOURCES], work, "iverilog (%s)" % pset)
        if out.strip():
            print("iverilog (%s) said: %s" % (pset, out.strip()[:400]))
        built[pset] = vvp
    failures = 0
    for pset, case in CASES:
        out = run(["vvp", "-n", built[pset], "+case=" + case], work, "vvp %s/%s" % (pset, case))
        passed, seen, notes = parse_run(out, case)
        for n in notes:
            print("  %s/%s: %s" % (pset, case, n))
        print("case %s/%s %s: %s" % (pset, case, "pass" if passed else "FAIL", seen))
        failures += 0 if passed else 1
    print("cases run: %d" % len(CASES))
    print("failures = %d" % failures)


if __name__ == "__main__":
    try:
        main()
    except NoResult as e:
        print("sar.py: no result: %s" % e, file=sys.stderr)
        sys.exit(1)

"""Laoris: the SAR's stock OpenROAD flow as a command bench.

Runs flow/run.sh (laoris_cal through ORFS on IHP SG13G2 into build/flow/, then the routed block's
timing at the slow and the fast Liberty corner with a 5 % derate) and prints

    violations      detailed-routing violations in the router's last report
    setup_slack_ns  worst setup slack over both corners (recovery included)
    hold_slack_ns   worst hold slack over both corners (removal included)

and beside them the per-corner slacks, the antenna violations after routing, the lines of
check_setup and the run time. Every figure is read from a report of this run; a missing report, a
line that does not parse, two counts that disagree or a failed flow end the bench non-zero.
"""
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CHECK = WORK / "check"
BASE = "ihp-sg13g2/laoris_cal/base"
CORNERS = ("slow", "fast")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing report {path.relative_to(ROOT)}")
    return path.read_text()


def run_flow():
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "flow.log"
    start = time.monotonic()
    with open(log, "w") as out:
        status = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    if status != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"flow/run.sh exited with {status} (whole log: {log.relative_to(ROOT)})")
    return seconds


def violations():
    """Markers in the detailed router's report, which must agree with the last count in its log."""
    report = read(CHECK / "drc.rpt")
    markers = sum(1 for line in report.splitlines() if re.match(r"\s*violation type:", line))
    log = read(WORK / "logs" / BASE / "5_2_route.log")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        fail("the detailed router's log gives no count of violations")
    if int(counts[-1]) != markers:
        fail(f"the router's log ends on {counts[-1]} violations, its report holds {markers}")
    return markers


def antenna_violations():
    """Nets and pins that break the antenna rule after routing: the last counts of check_antennas
    in the router's log (its report file lists the offenders, and is empty when there are none)."""
    read(WORK / "reports" / BASE / "drt_antennas.log")
    log = read(WORK / "logs" / BASE / "5_2_route.log")
    total = 0
    for kind in ("net", "pin"):
        counts = re.findall(rf"Found (\d+) {kind} violations", log)
        if not counts:
            fail(f"the router's log gives no count of antenna {kind} violations")
        total += int(counts[-1])
    return total


def slacks(corner):
    text = read(CHECK / f"slack_{corner}.txt")
    values = {}
    for line in text.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not m:
            fail(f"slack_{corner}.txt: unparsed line {line!r}")
        values[m.group(1)] = m.group(2)
    if values.pop("corner", None) != corner:
        fail(f"slack_{corner}.txt is not the {corner} corner's")
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in values:
            fail(f"slack_{corner}.txt has no {name}")
        try:
            value = float(values.pop(name))
        except ValueError:
            fail(f"slack_{corner}.txt: {name} is not a number")
        # OpenSTA gives a huge slack when no path is constrained: that is no reading.
        if not math.isfinite(value) or abs(value) > 1e6:
            fail(f"{corner}: {name} = {value}, no constrained path")
        found[name] = value
    if values:
        fail(f"slack_{corner}.txt: unexpected {sorted(values)}")
    return found


def check_setup_lines(corner):
    return sum(1 for line in read(CHECK / f"check_setup_{corner}.rpt").splitlines() if line.strip())


def main():
    seconds = run_flow()
    per = {corner: slacks(corner) for corner in CORNERS}
    print(f"violations = {violations()}")
    print(f"setup_slack_ns = {min(per[c]['setup_slack_ns'] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(per[c]['hold_slack_ns'] for c in CORNERS):.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {per[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {per[corner]['hold_slack_ns']:.4f}")
    print(f"antenna_violations = {antenna_violations()}")
    print(f"check_setup_lines = {sum(check_setup_lines(c) for c in CORNERS)}")
    print(f"run_s = {seconds:.0f}")


if __name__ == "__main__":
    main()

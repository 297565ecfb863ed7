"""Tests of benches/sar.py's reading of a bench run: a known verdict, and every garbled or
missing output refused."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import sar  # noqa: E402


def test_pass_and_fail_read():
    ok = sar.parse_run("note mid_code: a detail\ncase mid_code pass: search ended at 21\n", "mid_code")
    assert ok == (True, "search ended at 21", ["a detail"])
    bad = sar.parse_run("case recal FAIL: err stayed high\n", "recal")
    assert bad[0] is False and bad[1] == "err stayed high"


@pytest.mark.parametrize("text", [
    "",                                                   # no verdict at all
    "note recal: started\n",                              # notes, no verdict
    "case recal pass: a\ncase recal pass: b\n",           # two verdicts
    "case schedule pass: another case's verdict\n",       # the wrong case
    "case recal passed: a\n",                             # a verdict word it does not know
    "case recal pass: a\nVVP ERROR: something\n",         # any other line
    "note schedule: a note of another case\ncase recal pass: a\n",
])
def test_garbled_refused(text):
    with pytest.raises(sar.NoResult):
        sar.parse_run(text, "recal")

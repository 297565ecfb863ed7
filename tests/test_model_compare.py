"""Tests of the mismatch record's reading (benches/mismatch_compare.py): the SAR's trial codes, the
trial that decided a difference, and a sample log missing a figure."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import mismatch_compare as mc  # noqa: E402


def test_trial_codes_of_a_search():
    assert mc.trial_codes(21) == [32, 16, 24, 20, 22, 21]
    assert mc.trial_codes(0) == [32, 16, 8, 4, 2, 1]
    assert mc.trial_codes(63) == [32, 48, 56, 60, 62, 63]


def test_deciding_trial_both_orders():
    assert mc.deciding_trial(20, 21) == (6, 21)          # bit 0 decided differently at code 21
    assert mc.deciding_trial(21, 20) == (6, 21)
    assert mc.deciding_trial(22, 21) == (5, 22)          # bit 1 at code 22
    assert mc.deciding_trial(21, 22) == (5, 22)
    assert mc.deciding_trial(21, 21) is None


def test_read_samples_flags_a_missing_figure(tmp_path):
    for k, text in ((1, "code = 21\nfc_hz = 149.1\ntrial6_margin_mv = 0.2\n"), (2, "code = 21\nmodel: deck g failed\n")):
        d = tmp_path / ("tt_sample_%d" % k)
        d.mkdir()
        (d / "command.log").write_text(text)
    got, why = mc.read_samples(str(tmp_path), 3, ["code", "fc_hz"], ["trial6_margin_mv"])
    assert got[1] == {"code": 21, "fc_hz": 149.1, "trial6_margin_mv": 0.2}
    assert got[2] is None and "deck g failed" in why[2]
    assert got[3] is None and "no log" in why[3]

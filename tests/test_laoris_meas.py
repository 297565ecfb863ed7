"""Tests of the project's own measurement code (benches/laoris_meas.py).

Known answers come from a deck that ngspice runs here (tests/cases/fourier_known.spice): a 150 Hz
tone of 50 mV in, 35.355 mV out (-3.0103 dB) with 1 % second and 0.5 % third harmonic
(THD 1.1180 %). Each reader must also refuse a missing or garbled input.
"""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import laoris_meas as lm  # noqa: E402


@pytest.fixture(scope="module")
def fourier_log(tmp_path_factory):
    d = tmp_path_factory.mktemp("fourier")
    deck = os.path.join(ROOT, "tests", "cases", "fourier_known.spice")
    r = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0, r.stderr
    return r.stdout


def test_gain_known_answer(fourier_log):
    t = lm.parse_fourier(fourier_log)
    assert lm.gain_db(t, "vo", "vi") == pytest.approx(-3.0103, abs=0.005)


def test_gain_swapped_order_changes_sign(fourier_log):
    t = lm.parse_fourier(fourier_log)
    assert lm.gain_db(t, "vi", "vo") == pytest.approx(+3.0103, abs=0.005)


def test_gain_is_not_power_ratio(fourier_log):
    # 10 log10 would give -1.5 dB; 40 log10 -6 dB: both are caught by the tolerance above.
    t = lm.parse_fourier(fourier_log)
    g = lm.gain_db(t, "vo", "vi")
    assert abs(g - (-1.505)) > 1 and abs(g - (-6.02)) > 1


def test_thd_known_answer(fourier_log):
    t = lm.parse_fourier(fourier_log)
    assert lm.thd_pct(t, "vo") == pytest.approx(1.1180, rel=0.01)
    assert lm.thd_pct(t, "vi") < 1e-6


def test_thd_harmonic_range_matters(fourier_log):
    t = lm.parse_fourier(fourier_log)
    # third harmonic alone is 0.5 %: leaving out the second must change the answer.
    assert lm.thd_pct(t, "vo", first=3) == pytest.approx(0.5, rel=0.01)


def test_missing_table_fails(fourier_log):
    t = lm.parse_fourier(fourier_log)
    with pytest.raises(lm.MeasureError):
        lm.gain_db(t, "vout", "vi")
    with pytest.raises(lm.MeasureError):
        lm.gain_db(lm.parse_fourier("no tables at all\n"), "vo", "vi")


def test_garbled_row_fails(fourier_log):
    bad = fourier_log.replace(" 1       150         0.035355", " 1       150         0.0353x5")
    assert bad != fourier_log
    with pytest.raises(lm.MeasureError):
        lm.parse_fourier(bad)


def test_truncated_table_fails(fourier_log):
    cut = fourier_log[:fourier_log.index(" 5       750")]
    with pytest.raises(lm.MeasureError):
        lm.thd_pct(lm.parse_fourier(cut), "vo")


def test_zero_fundamental_fails(fourier_log):
    bad = fourier_log.replace(" 1       150         0.05 ", " 1       150         0    ")
    assert bad != fourier_log
    with pytest.raises(lm.MeasureError):
        lm.gain_db(lm.parse_fourier(bad), "vo", "vi")


def test_read_figure():
    assert lm.read_figure("x\ntime_ms = 3.63\ny = 1\n", "time_ms") == 3.63
    for text in ("nothing here\n", "time_ms = 1\ntime_ms = 2\n", "time_ms = abc\n",
                 "time_ms = nan\n"):
        with pytest.raises(lm.MeasureError):
            lm.read_figure(text, "time_ms")


def test_code_from_lines_known_answers():
    vdd = 1.2
    hi, lo = 1.19, 0.01
    assert lm.code_from_lines([lo, hi, lo, hi, hi, lo], vdd) == 22
    # the order is b5 first: reversing the lines must give another code
    assert lm.code_from_lines([lo, hi, hi, lo, hi, lo], vdd) == 26
    assert lm.code_from_lines([hi, lo, lo, lo, lo, lo], vdd) == 32
    assert lm.code_from_lines([lo, lo, lo, lo, lo, hi], vdd) == 1


def test_code_from_lines_refuses_mid_level_and_wrong_count():
    with pytest.raises(lm.MeasureError):
        lm.code_from_lines([0.0, 0.6, 0.0, 1.2, 1.2, 0.0], 1.2)
    with pytest.raises(lm.MeasureError):
        lm.code_from_lines([0.0] * 5, 1.2)


def test_check_passband():
    assert lm.check_passband(-0.05, 0.3)
    assert lm.check_passband(0.1, 359.5)          # -0.5 deg written modulo 360
    for g, ph in ((0.0, 180.0), (0.0, -179.0), (-6.0, 0.0), (3.0, 1.0), (float("nan"), 0.0)):
        with pytest.raises(lm.MeasureError):
            lm.check_passband(g, ph)


def test_out_noise_referred_known_answer_and_direction():
    # 400 uV at the output through a passband gain of 0.5 is 800 uV at the input, not 200.
    assert lm.out_noise_referred_uvrms(400e-6, 0.5) == pytest.approx(800.0)
    assert lm.out_noise_referred_uvrms(400e-6, 2.0) == pytest.approx(200.0)
    for on, g in ((0.0, 1.0), (-1e-4, 1.0), (1e-4, 0.0), (float("inf"), 1.0)):
        with pytest.raises(lm.MeasureError):
            lm.out_noise_referred_uvrms(on, g)


def test_inoise_known_answer_and_units():
    # ngspice prints inoise_total in V: 4.123e-4 V is 412.3 uVrms (not 0.41, not 4.1e5).
    assert lm.inoise_uvrms(4.123e-4) == pytest.approx(412.3)
    assert lm.inoise_uvrms(8.0e-4) == pytest.approx(2 * lm.inoise_uvrms(4.0e-4))
    for v in (0.0, -1e-4, float("nan"), float("inf")):
        with pytest.raises(lm.MeasureError):
            lm.inoise_uvrms(v)


def test_inoise_read_from_a_garbled_log_fails():
    with pytest.raises(lm.MeasureError):
        lm.inoise_uvrms(lm.read_figure("inoise_total_v = 4.1e-4x\n", "inoise_total_v"))
    with pytest.raises(lm.MeasureError):
        lm.read_figure("onoise_total_v = 1e-4\n", "inoise_total_v")


# -- the scripts that use the readers ---------------------------------------------------------------
import calibration as cal_cmd  # noqa: E402


def test_code_params_known_answer_and_bit_order():
    assert cal_cmd.code_params(22).split() == [".param", "c5=0", "c4=1", "c3=0", "c2=1", "c1=1",
                                               "c0=0"]
    assert cal_cmd.code_params(1).split()[-1] == "c0=1"
    assert cal_cmd.code_params(32).split()[1] == "c5=1"


def _tone_log(fourier_log, lines, done="1.2"):
    """The tone deck's log as ngspice prints it: meas lines, echoes, trial lines, fourier tables."""
    period = 1 / 128e3
    starts = [0.35e-3 + 70 * period * k for k in range(6)]
    meas = "".join("b%d_v               =  %s\n" % (k, v) for k, v in zip(range(5, -1, -1), lines))
    return ("time_ms = 3.55\ndone_cm_step_mv = 8.25\npower_uw = 0.93\n"
            + "done_v               =  %s\n" % done + meas
            + _trial_log(starts, [1.5, -0.25, 3, -4, 0.125, -0.5]) + "\n" + fourier_log)


def test_tone_figures_known_answer(fourier_log):
    figs = cal_cmd.tone_figures(_tone_log(fourier_log, ["1.0e-7", "1.2", "1e-7", "1.2", "1.2",
                                                        "2e-7"]), 1.2)
    names = [n for n, _ in figs]
    assert names[:5] == ["time_ms", "code", "gain_fc_db", "power_uw", "done_cm_step_mv"]
    got = dict(figs)
    assert got["code"] == 22
    assert got["gain_fc_db"] == pytest.approx(-3.0103, abs=0.005)
    assert (got["time_ms"], got["power_uw"], got["done_cm_step_mv"]) == (3.55, 0.93, 8.25)
    assert [got["trial%d_margin_mv" % k] for k in range(1, 7)] == [1.5, -0.25, 3, -4, 0.125, -0.5]


def test_tone_figures_refuse_done_low_missing_or_mid_level_line(fourier_log):
    good = ["1e-7", "1.2", "1e-7", "1.2", "1.2", "0"]
    with pytest.raises(lm.MeasureError):
        cal_cmd.tone_figures(_tone_log(fourier_log, good, done="0.3"), 1.2)
    with pytest.raises(lm.MeasureError):
        cal_cmd.tone_figures(_tone_log(fourier_log, ["1e-7", "1.2", "1e-7", "0.6", "1.2", "0"]), 1.2)
    with pytest.raises(lm.MeasureError):
        cal_cmd.tone_figures(_tone_log(fourier_log, good).replace("b3_v", "b3_x"), 1.2)
    with pytest.raises(lm.MeasureError):
        cal_cmd.tone_figures(_tone_log("", good), 1.2)
    with pytest.raises(lm.MeasureError):
        cal_cmd.tone_figures(_tone_log(fourier_log, good).replace("power_uw", "power_x"), 1.2)


def test_iref_param_default_override_and_garbled(monkeypatch):
    monkeypatch.delenv("LAORIS_IREF_NA", raising=False)
    assert cal_cmd.iref_param().split() == [".param", "iref_na=100"]
    monkeypatch.setenv("LAORIS_IREF_NA", "80")
    assert cal_cmd.iref_param().split() == [".param", "iref_na=80"]
    for bad in ("80nA", "", "1000", "-100"):
        monkeypatch.setenv("LAORIS_IREF_NA", bad)
        with pytest.raises(lm.MeasureError):
            cal_cmd.iref_param()


def _trial_log(starts, margins):
    return "\n".join("margin_mv_t%d = %g\ntfall_t%d = %.9g" % (k, m, k, t)
                     for k, (t, m) in enumerate(zip(starts, margins), 1))


def test_trial_margins_known_answer_and_order():
    period = 1 / 128e3
    starts = [0.35e-3 + 70 * period * k for k in range(6)]
    got = lm.trial_margins(_trial_log(starts, [1.5, -0.25, 3, -4, 0.125, -0.5]))
    assert got == [1.5, -0.25, 3, -4, 0.125, -0.5]
    # a later trial's margin is not swapped with an earlier one's
    got = lm.trial_margins(_trial_log(starts, [-0.5, 0.125, -4, 3, -0.25, 1.5]))
    assert got[0] == -0.5 and got[-1] == 1.5


def test_trial_margins_refuses_repeat_missing_and_garbled():
    period = 1 / 128e3
    starts = [0.35e-3 + 70 * period * k for k in range(6)]
    stuck = starts[:5] + [starts[4]]            # a failed meas kept the fifth ramp's time
    with pytest.raises(lm.MeasureError):
        lm.trial_margins(_trial_log(stuck, [1] * 6))
    with pytest.raises(lm.MeasureError):
        lm.trial_margins(_trial_log(starts[:5], [1] * 5))
    with pytest.raises(lm.MeasureError):
        lm.trial_margins(_trial_log(starts, [1] * 6).replace("margin_mv_t3 = 1", "margin_mv_t3 = x"))

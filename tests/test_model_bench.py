"""Tests of the model bench's sweep plans and readers (benches/model.py): steps no larger than
their limits, every measured point present once, and a table that is not the sweep asked for
refused."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model as mb  # noqa: E402


def test_steps_keep_to_their_limits():
    pts = []
    mb.steps(pts, [0.0, 0, "a"], {0: 0.01, 1: 0.2})
    mb.steps(pts, [0.05, 1, "b"], {0: 0.01, 1: 0.2})
    a = np.array([p[:2] for p in pts], dtype=float)
    assert len(pts) == 6 and pts[-1][-1] == "b" and all(p[-1] is None for p in pts[1:-1])
    assert np.max(np.abs(np.diff(a[:, 0]))) <= 0.01 + 1e-12 and np.max(np.abs(np.diff(a[:, 1]))) <= 0.2 + 1e-12


def test_deck_g_plan_holds_every_measured_point_once():
    pts = mb.g_points()
    tags = [p[-1] for p in pts if p[-1]]
    assert len(tags) == len(set(tags))
    n = len(mb.injections())
    assert {("r0", k) for k in range(n)} <= set(tags) and {("r1", k) for k in range(n)} <= set(tags)
    assert {("n", c) for c in mb.UNITS + mb.CHECKS} <= set(tags)
    inj = mb.injections()
    assert inj[0] == 0 and inj[-1] >= mb.INJ_TOP and np.all(np.diff(inj) > 0)


def test_tagged_refuses_another_sweep():
    pts = [[0.1, ("a",)], [0.2, None], [0.3, ("b",)]]
    t = {"v-sweep": np.array([0.0, 1.0, 2.0]), "x": np.array([0.1, 0.2, 0.3])}
    assert mb.tagged(t, pts, [("x", lambda p: p[0])]) == {("a",): 0, ("b",): 2}
    t["x"] = np.array([0.1, 0.3, 0.2])                       # two points swapped
    with pytest.raises(mb.MeasureError):
        mb.tagged(t, pts, [("x", lambda p: p[0])])
    with pytest.raises(mb.MeasureError):
        mb.tagged({"v-sweep": np.array([0.0, 1.0]), "x": np.array([0.1, 0.2])}, pts, [])


def test_timeline_order():
    tl = mb.timeline()
    order = [tl[k] for k in ("a", "s1", "s2", "c", "e", "done", "stop")]
    assert all(b > a for a, b in zip(order, order[1:]))
    assert tl["c"] - tl["s2"] == pytest.approx(4 * mb.T_CLK) and tl["s2"] - tl["s1"] == pytest.approx(70 * mb.T_CLK)

"""Oscillator bench tests."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import vco_post  # noqa: E402


def test_kvco_known_parabola():
    print("ln f = 0.3 v - 0.1 v^2: Kvco/f = 0.3 - 0.2 v at 0.5, 0.9, 1.3 V")
    f = [1e9 * math.exp(0.3 * v - 0.1 * v * v) for v in (0.5, 0.9, 1.3)]
    assert vco_post.kvco_over_f(f) == pytest.approx([0.2, 0.12, 0.04], abs=1e-9)


def test_kvco_sign_follows_the_order():
    print("a band falling with VCTRL reads a negative Kvco/f; twice the exponent reads twice")
    f = [1e9 * math.exp(0.25 * v) for v in (0.5, 0.9, 1.3)]
    assert vco_post.kvco_over_f(f) == pytest.approx([0.25] * 3, abs=1e-9)
    assert vco_post.kvco_over_f(f[::-1]) == pytest.approx([-0.25] * 3, abs=1e-9)
    g = [1e9 * math.exp(0.5 * v) for v in (0.5, 0.9, 1.3)]
    assert vco_post.kvco_over_f(g) == pytest.approx([0.5] * 3, abs=1e-9)

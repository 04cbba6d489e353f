"""Tests of the injection bench search"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("injection_bench", ROOT / "benches" / "injection.py")
injection = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(injection)


class Ring:
    """Stand-in for the bench: e is the aim plus an offset, A(e) = 6 ps + 0.6 e up to a pairing limit"""

    def __init__(self, offset_ps=15.0, limit_ps=93.0):
        self.offset = offset_ps
        self.limit = limit_ps
        self.aims = []

    def inject(self, aim_ps, stem):
        self.aims.append(aim_ps)
        error_ps = aim_ps + self.offset
        if error_ps > self.limit:
            return np.nan, np.nan, None
        return error_ps * 1e-12, (6.0 + 0.6 * error_ps) * 1e-12, {}


def test_search_finds_the_top_of_the_pairable_range():
    print("searching a rising advance curve that stops pairing at e = 93 ps")
    ring = Ring()
    best, valid = injection.largest_advance(ring, [])
    assert best[0] == pytest.approx(90e-12)
    assert best[1] == pytest.approx(60e-12)
    assert [error * 1e12 for error, _, _ in valid] == pytest.approx([75.0, 80.0, 90.0])

    # runs 100, 80 and 60, then 65 and 85, then 75 (85 again is the earlier run)
    assert ring.aims == pytest.approx([100.0, 80.0, 60.0, 65.0, 85.0, 75.0])


class SlippingRing(Ring):
    """Ring whose top aims pair with a large negative advance"""

    def inject(self, aim_ps, stem):
        error, advance, info = super().inject(aim_ps, stem)
        if np.isfinite(advance) and error * 1e12 > 93.0 - 15.0 + 10.0:
            return error, advance - 250e-12, info
        return error, advance, info


def test_search_goes_on_below_a_slipped_aim():
    print("searching a ring whose top aim pairs with a large negative advance")
    ring = SlippingRing(limit_ps=200.0)
    best, _ = injection.largest_advance(ring, [])
    assert ring.aims[:2] == pytest.approx([100.0, 80.0])
    assert best[1] > 0
    assert best[0] * 1e12 <= 88.0


def test_search_keeps_a_larger_point_given_to_it():
    print("checking that a given point larger than every scan point wins")
    given = (3.5e-12, 80e-12, {})
    best, _ = injection.largest_advance(Ring(), [given])
    assert best is given


def test_search_fails_when_nothing_pairs():
    print("checking that a ring that never pairs fails the search")
    with pytest.raises(ValueError):
        injection.largest_advance(Ring(offset_ps=200.0), [])

"""Tests of the TDC bench's sweep planning"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "tdc_bench", Path(__file__).resolve().parent.parent / "benches" / "tdc.py")
tdc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tdc)

LSB = 3.6
FIRST = -6.5


def ideal_codes(errors, lsb=LSB, first=FIRST):
    """Thermometer code of an ideal TDC whose boundary m-1|m lies at first + (m - 1) lsb"""
    return np.clip(np.floor((np.asarray(errors) - first) / lsb) + 1, 0, 8).astype(int)


# brackets

def test_brackets_hold_each_boundary_of_an_ideal_tdc():
    print("bracketing an ideal TDC on a 1 ps grid")
    errors = np.arange(-16.0, 26.01, 1.0)
    spans = tdc.brackets(errors, ideal_codes(errors))
    assert sorted(spans) == list(range(1, 9))
    for m, (low, high) in spans.items():
        edge = FIRST + (m - 1) * LSB
        assert low < edge <= high
        assert high - low == pytest.approx(1.0)


def test_boundaries_give_the_lsb_and_the_sign():
    print("fitting the LSB of an ideal TDC")
    errors = np.arange(-16.0, 26.01, 0.5)
    edges = {m: 0.5 * (low + high) for m, (low, high) in
             tdc.brackets(errors, ideal_codes(errors)).items()}
    steps = sorted(edges)
    slope = np.polyfit(steps, [edges[m] for m in steps], 1)[0]
    assert slope == pytest.approx(LSB, abs=0.1)
    assert edges[2] == pytest.approx(FIRST + LSB, abs=0.25)


def test_a_boundary_outside_the_range_is_left_out():
    errors = np.arange(-16.0, 10.01, 1.0)
    assert sorted(tdc.brackets(errors, ideal_codes(errors))) == [1, 2, 3, 4, 5]


def test_brackets_refuse_garbled_input():
    print("feeding garbled sweeps")
    with pytest.raises(ValueError):
        tdc.brackets([0.0, 1.0, 2.0], [0, 1])
    with pytest.raises(ValueError):
        tdc.brackets([0.0, np.nan], [0, 1])
    with pytest.raises(ValueError):
        tdc.brackets([0.0, 1.0], [0, 9])


# refinement plans

def test_staircase_splits_only_the_wide_brackets_in_rising_order():
    print("planning a refinement run")
    spans = {3: (0.2, 2.6), 1: (-8.0, -6.0), 2: (-4.0, -3.5)}
    trials, steps = tdc.staircase(spans, {1: 1.0, 2: 1.0, 3: 1.0})
    assert np.allclose(trials, [-7.0, 1.0, 1.8])
    assert steps == [[1], [3], [3]]


def test_staircase_shares_trials_between_boundaries_in_one_gap():
    trials, steps = tdc.staircase({4: (2.0, 6.0), 5: (2.0, 6.0)}, {4: 1.0, 5: 1.0})
    assert np.allclose(trials, [3.0, 4.0, 5.0])
    assert steps == [[4, 5], [4, 5], [4, 5]]


def test_staircase_converges_on_an_ideal_tdc():
    print("bisecting an ideal TDC from a 2 ps grid")
    errors = np.arange(-16.0, 26.01, 2.0)
    codes = ideal_codes(errors)
    for _ in range(3):
        trials, _ = tdc.staircase(tdc.brackets(errors, codes), dict.fromkeys(range(1, 9), 1.0))
        if not trials.size:
            break
        errors = np.concatenate([errors, trials])
        codes = np.concatenate([codes, ideal_codes(trials)])
    spans = tdc.brackets(errors, codes)
    assert all(high - low <= 1.0 for low, high in spans.values())
    for m, (low, high) in spans.items():
        assert low < FIRST + (m - 1) * LSB <= high


def test_ladder_covers_the_bracket_in_steps():
    print("laying the fine ladder")
    steps = tdc.ladder(-4.0, -3.0, 0.1)
    assert steps.size == 10
    assert steps[0] == pytest.approx(-3.9)
    assert steps[-1] == pytest.approx(-3.0)
    assert np.allclose(np.diff(steps), 0.1)
    assert np.allclose(tdc.ladder(-3.0, -4.0, 0.1), steps)


def test_ladder_refuses_a_bad_step():
    with pytest.raises(ValueError):
        tdc.ladder(-4.0, -3.0, 0.0)
    with pytest.raises(ValueError):
        tdc.ladder(-4.0, np.inf, 0.1)


def test_staircase_leaves_boundaries_without_a_width():
    trials, steps = tdc.staircase({1: (-8.0, -6.0), 4: (2.0, 4.0)}, {4: 0.5})
    assert np.allclose(trials, [2.5, 3.0, 3.5])
    assert steps == [[4], [4], [4]]


def test_staircase_accepts_a_bracket_a_little_over_its_width():
    trials, _ = tdc.staircase({1: (-8.0, -6.95), 2: (-4.0, -3.45)}, {1: 1.0, 2: 0.5})
    assert trials.size == 0


def test_refined_widths_pick_the_outer_boundaries_and_the_set_point():
    spans = {m: (m - 1.0, float(m)) for m in range(1, 9)}
    assert tdc.refined_widths(spans) == {1: 1.0, 2: 0.5, 7: 1.0, 8: 1.0}
    del spans[8]
    assert tdc.refined_widths(spans) == {1: 1.0, 2: 0.5, 6: 1.0, 7: 1.0}


# edge prediction

def test_predicted_edges_follow_the_run_then_the_period():
    print("predicting natural edges")
    period = 250e-12
    falls = 0.1e-9 + period * np.arange(12)
    edges = tdc.predict_edges(falls, period, 6)
    first = falls[np.searchsorted(falls, tdc.LEAD_IN)]
    expected = first + tdc.PERIODS_PER_CYCLE * period * np.arange(6)
    assert np.allclose(edges, expected, rtol=0, atol=1e-15)


def test_monotonic_sees_a_falling_code():
    assert tdc.monotonic(np.array([0.0, 1.0, 2.0]), np.array([0, 1, 1]))
    assert not tdc.monotonic(np.array([0.0, 1.0, 2.0]), np.array([0, 2, 1]))

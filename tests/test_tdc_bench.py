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


# start-delay DACs

def arrivals_of(start_ps, lsb=LSB):
    return start_ps + lsb * np.arange(8)


def dac_results(trim_step=0.5, dither_step=LSB / 8, lsb=LSB):
    """Arrivals of an ideal TDC whose start moves later with both codes"""
    results = {}
    for ndiv, d, u in tdc.dac_cases("tt"):
        results[ndiv, d, u] = arrivals_of(40.0 + trim_step * d + dither_step * u, lsb)
    return results


def test_dac_figures_read_the_steps_of_an_ideal_tdc():
    print("reducing the DAC run of an ideal TDC")
    figures = tdc.dac_figures(dac_results())
    assert figures["trim_step_ps"] == pytest.approx(0.5)
    assert figures["trim_range_ps"] == pytest.approx(31.5)
    for name in ("dither_span_lsb", "dither_span_lsb_n13", "dither_span_lsb_n19"):
        assert figures[name] == pytest.approx(7 / 8)


def test_dac_figures_turn_negative_when_a_code_moves_the_start_earlier():
    print("swapping the sense of the trim and the dither")
    figures = tdc.dac_figures(dac_results(trim_step=-0.5, dither_step=-LSB / 8))
    assert figures["trim_step_ps"] == pytest.approx(-0.5)
    assert figures["dither_span_lsb"] == pytest.approx(-7 / 8)


def test_dac_figures_scale_the_dither_by_its_own_lsb():
    results = dac_results()
    results[13, tdc.TRIM_MID, 0] = arrivals_of(48.0, 2 * LSB)
    results[13, tdc.TRIM_MID, tdc.DITHER_TOP] = arrivals_of(48.0 + 7 * LSB / 8, 2 * LSB)
    figures = tdc.dac_figures(results)
    assert figures["dither_span_lsb_n13"] == pytest.approx(7 / 16)
    assert figures["dither_span_lsb"] == pytest.approx(7 / 8)


def test_dac_figures_refuse_a_missing_or_garbled_case():
    print("feeding a DAC run with a case missing and one garbled")
    results = dac_results()
    del results[16, 0, 0]
    with pytest.raises(ValueError):
        tdc.dac_figures(results)
    results = dac_results()
    results[16, tdc.TRIM_MID, 0] = results[16, tdc.TRIM_MID, 0][::-1]
    with pytest.raises(ValueError):
        tdc.dac_figures(results)
    results = dac_results()
    results[16, tdc.TRIM_TOP, 0] = np.full(8, np.nan)
    with pytest.raises(ValueError):
        tdc.dac_figures(results)


def test_dac_cases_sweep_n_at_tt_only():
    assert {case[0] for case in tdc.dac_cases("tt")} == {13, 16, 19}
    assert {case[0] for case in tdc.dac_cases("ss")} == {16}
    assert {case[0] for case in tdc.dac_cases("ff")} == {16}


def test_arrivals_time_each_stage_from_the_start_edge():
    print("timing flop input stages against a start ramp")
    time = np.linspace(0.0, 100e-12, 10001)
    start = np.clip((time - 20e-12) / 2e-12, 0.0, 1.0)
    stages = [np.clip((time - (30e-12 + k * 3e-12)) / 2e-12, 0.0, 1.0) for k in range(8)]
    found = tdc.arrivals(time, start, stages, 0.5, 10e-12)
    assert np.allclose(found, 10.0 + 3.0 * np.arange(8), atol=0.01)
    assert tdc.arrival_lsb(found) == pytest.approx(3.0, abs=0.01)


def test_arrivals_refuse_a_stage_that_never_rises():
    time = np.linspace(0.0, 100e-12, 1001)
    start = np.clip((time - 20e-12) / 2e-12, 0.0, 1.0)
    stages = [np.zeros_like(time)] * 8
    with pytest.raises(ValueError):
        tdc.arrivals(time, start, stages, 0.5, 10e-12)
    with pytest.raises(ValueError):
        tdc.arrivals(time, np.zeros_like(time), stages, 0.5, 10e-12)


# set-point read from above

def test_descending_bracket_finds_the_boundary_from_above():
    print("coming down through a boundary with 1 ps of hysteresis")
    errors = -3.25 - 0.25 * np.arange(9)
    codes = np.where(errors > -4.6, 2, 1)
    low, high = tdc.descending_bracket(errors, codes, 2)
    assert (low, high) == (pytest.approx(-4.75), pytest.approx(-4.5))


def test_descending_bracket_takes_the_first_lower_code():
    errors = np.array([-3.0, -3.5, -4.0, -4.5])
    assert tdc.descending_bracket(errors, np.array([2, 1, 2, 1]), 2) == (-3.5, -3.0)


def test_descending_bracket_refuses_a_ladder_it_cannot_read():
    print("feeding falling ladders that cannot bracket the boundary")
    with pytest.raises(ValueError):
        tdc.descending_bracket([-3.0, -3.5, -4.0], [2, 2, 2], 2)
    with pytest.raises(ValueError):
        tdc.descending_bracket([-3.0, -3.5, -4.0], [1, 1, 1], 2)
    with pytest.raises(ValueError):
        tdc.descending_bracket([-4.0, -3.5, -3.0], [2, 2, 1], 2)
    with pytest.raises(ValueError):
        tdc.descending_bracket([-3.0, np.nan], [2, 1], 2)
    with pytest.raises(ValueError):
        tdc.descending_bracket([-3.0, -3.5], [2], 2)


# trim code and the boundary at it

def test_trim_code_moves_a_low_boundary_up_and_a_high_one_down():
    print("choosing the trim code for boundaries on both sides of e*")
    assert tdc.trim_code(-5.006, 0.415) == 36
    assert tdc.trim_code(-2.0, 0.45) == 29
    assert tdc.trim_code(-3.5, 0.45) == tdc.TRIM_MID


def test_trim_code_scales_with_the_step():
    assert tdc.trim_code(-5.3, 0.9) == 34
    assert tdc.trim_code(-5.3, 0.45) == 36


def test_trim_code_counts_from_the_code_it_was_read_at():
    print("settling the trim again from a code other than mid-scale")
    assert tdc.trim_code(-2.0, 0.45, base=15) == 12
    assert tdc.trim_code(-4.7, 0.45, base=15) == 18


def test_trim_code_saturates_at_the_ends_of_the_dac():
    assert tdc.trim_code(-12.0, 0.45) == 51
    assert tdc.trim_code(-30.0, 0.45) == tdc.TRIM_TOP == 63
    assert tdc.trim_code(20.0, 0.45) == 0


def test_trim_code_refuses_a_garbled_step_or_set_point():
    print("feeding a trim code garbled figures")
    for setpoint, step in ((np.nan, 0.45), (-3.0, np.inf), (-3.0, 0.0), (-3.0, -0.45)):
        with pytest.raises(ValueError):
            tdc.trim_code(setpoint, step)


# dither memory

def test_memory_codes_follow_ctrl_order_each_held_twice():
    print("building the memory run's code sequence")
    assert tdc.DITHER_ORDER == (0, 4, 2, 6, 1, 5, 3, 7)
    codes = tdc.memory_codes()
    assert codes[0] == 7
    assert codes[1:] == [0, 0, 4, 4, 2, 2, 6, 6, 1, 1, 5, 5, 3, 3, 7, 7]


def test_memory_deviation_takes_the_first_pulse_less_the_held_one():
    print("reading a late start after one change")
    codes = [7, 0, 0, 4, 4, 2, 2]
    delays = [60.0, 40.0, 40.0, 50.0, 50.0, 46.2, 45.0]
    worst, each = tdc.memory_deviation(codes, delays)
    assert worst == pytest.approx(1.2)
    assert each == pytest.approx({1: 0.0, 3: 0.0, 5: 1.2})


def test_memory_deviation_keeps_the_sign_of_the_largest_in_either_order():
    print("picking the largest deviation wherever it lies")
    codes = [7, 0, 0, 4, 4]
    first = tdc.memory_deviation(codes, [60.0, 40.5, 40.0, 49.0, 50.0])[0]
    second = tdc.memory_deviation(codes, [60.0, 39.0, 40.0, 50.5, 50.0])[0]
    assert first == pytest.approx(-1.0)
    assert second == pytest.approx(-1.0)


def test_memory_deviation_refuses_missing_or_garbled_input():
    print("refusing runs that the memory figure cannot be read from")
    with pytest.raises(ValueError):
        tdc.memory_deviation([7, 0, 0], [60.0, 40.0])
    with pytest.raises(ValueError):
        tdc.memory_deviation([7, 0, 0], [60.0, np.nan, 40.0])
    with pytest.raises(ValueError):
        tdc.memory_deviation([7, 0, 4], [60.0, 40.0, 50.0])
    with pytest.raises(ValueError):
        tdc.memory_deviation([7, 8, 8], [60.0, 40.0, 40.0])
    with pytest.raises(ValueError):
        tdc.memory_deviation([3, 3, 3], [40.0, 40.0, 40.0])


def test_pulse_delays_time_every_pulse_from_its_own_start_edge():
    print("timing flop input stages over three start pulses")
    time = np.linspace(0.0, 3e-9, 300001)
    edges = np.array([0.2e-9, 1.2e-9, 2.2e-9])

    def pulses(delay):
        wave = np.zeros_like(time)
        for edge in edges:
            wave += np.clip((time - edge - delay) / 2e-12, 0.0, 1.0) \
                - np.clip((time - edge - delay - 0.4e-9) / 2e-12, 0.0, 1.0)
        return wave

    start = pulses(0.0)
    stages = [pulses((30 + 3 * k) * 1e-12) for k in range(8)]
    delays = tdc.pulse_delays(time, start, stages, 0.5, 3)
    assert np.allclose(delays, 30 + 3 * 3.5, atol=0.01)
    with pytest.raises(ValueError):
        tdc.pulse_delays(time, start, stages, 0.5, 4)
    with pytest.raises(ValueError):
        tdc.pulse_delays(time, start, [np.zeros_like(time)] * 8, 0.5, 3)

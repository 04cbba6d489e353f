"""Tests of the waveform measurements"""

import numpy as np
import pytest

from ringinject import measure

F0 = 4.0e9
FREF = 250e6
T = 1 / F0
N = 16


def triangle(corners):
    """Piecewise-linear waveform through (time, value) corners, sampled unevenly"""
    corners = np.asarray(corners, dtype=float)
    rng = np.random.default_rng(7)
    inner = []
    for (t1, _), (t2, _) in zip(corners[:-1], corners[1:]):
        inner.append(np.sort(rng.uniform(t1, t2, 5)))
    time = np.unique(np.concatenate([corners[:, 0], *inner]))
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def trapezoid(period, high_time, edge_rise, edge_fall, cycles, vdd=0.7, delay=0.0):
    """Clock with linear edges; high_time is measured at vdd/2"""
    corners = [(0.0, 0.0)]
    for k in range(cycles):
        start = delay + k * period
        corners += [(start, 0.0), (start + edge_rise, vdd),
                    (start + edge_rise / 2 + high_time - edge_fall / 2, vdd),
                    (start + edge_rise / 2 + high_time + edge_fall / 2, 0.0)]
    corners.append((delay + cycles * period, 0.0))
    corners = sorted(dict(corners).items())
    return triangle(corners)


def clock_edges(cycles, error, period=T, start=1e-9):
    """Rising edges of an ideal clock plus an error function of the edge index"""
    index = np.arange(cycles)
    return start + index * period + error(index)


# crossings

def test_crossings_of_a_ramp():
    time, value = triangle([(0, 0), (100e-12, 1.0), (300e-12, 0.0), (400e-12, 0.5)])
    rise = measure.crossings(time, value, 0.3, "rise")
    fall = measure.crossings(time, value, 0.3, "fall")
    both = measure.crossings(time, value, 0.3, "both")
    assert rise == pytest.approx([30e-12, 360e-12], abs=1e-18)
    assert fall == pytest.approx([240e-12], abs=1e-18)
    assert both == pytest.approx([30e-12, 240e-12, 360e-12], abs=1e-18)


def test_crossings_of_a_sine():
    time = np.linspace(0, 10 * T, 8001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * F0 * time)
    rise = measure.crossings(time, value, 0.525, "rise")
    fall = measure.crossings(time, value, 0.525, "fall")
    assert rise.size == fall.size == 10
    assert rise == pytest.approx(T / 12 + T * np.arange(10), abs=1e-15)
    assert fall == pytest.approx(5 * T / 12 + T * np.arange(10), abs=1e-15)


def test_crossing_on_a_sample_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.5, 1.0, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])


def test_touching_the_level():
    time = [0.0, 1.0, 2.0]
    assert measure.crossings(time, [0.0, 0.5, 0.0], 0.5, "both") == pytest.approx([1.0, 1.0])
    assert measure.crossings(time, [1.0, 0.5, 1.0], 0.5, "both").size == 0


def test_no_crossing_gives_nothing():
    assert measure.crossings([0, 1, 2], [0.1, 0.2, 0.3], 0.5, "both").size == 0


@pytest.mark.parametrize("time, value, level, edge", [
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0, 1, 1, 2], [0, 1, 0, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
    ([0, np.inf, 2], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], np.nan, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, "rise"),
], ids=["lengths", "one point", "empty", "repeated time", "time backwards", "nan value",
        "inf time", "nan level", "bad edge", "two-dimensional"])
def test_crossings_refuse_garbled_input(time, value, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, level, edge)


# frequency and periods

def test_frequency_and_periods_of_a_clock():
    time = np.linspace(0, 20 * T, 8001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * F0 * time)
    edges = measure.crossings(time, value, 0.35, "rise")
    assert measure.frequency(edges) == pytest.approx(F0, rel=1e-9)
    assert measure.periods(edges) == pytest.approx(np.full(edges.size - 1, T), rel=1e-6)


def test_frequency_is_the_mean_over_the_span():
    edges = [0.0, 1.0, 3.0, 4.0]
    assert measure.frequency(edges) == pytest.approx(0.75)
    assert measure.periods(edges) == pytest.approx([1.0, 2.0, 1.0])


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [1e-9, np.nan]],
                         ids=["none", "one", "backwards", "nan"])
def test_frequency_and_periods_refuse_too_few_edges(edges):
    with pytest.raises(ValueError):
        measure.frequency(edges)
    with pytest.raises(ValueError):
        measure.periods(edges)


# duty cycle

@pytest.mark.parametrize("duty", [0.3, 0.62])
def test_duty_cycle_of_a_clock(duty):
    time, value = trapezoid(T, duty * T, 20e-12, 35e-12, 12, delay=0.4 * T)
    assert measure.duty_cycle(time, value, 0.35) == pytest.approx(duty, abs=1e-9)
    assert measure.duty_cycle(time, 0.7 - value, 0.35) == pytest.approx(1 - duty, abs=1e-9)


def test_duty_cycle_uses_whole_periods_only():
    time, value = trapezoid(T, 0.4 * T, 10e-12, 10e-12, 6)
    late = time > 0.7 * T
    time = np.concatenate([[0.0, 0.69 * T], time[late]])
    value = np.concatenate([[0.7, 0.7], value[late]])
    assert measure.duty_cycle(time, value, 0.35) == pytest.approx(0.4, abs=1e-9)


def test_duty_cycle_refuses_a_single_edge():
    with pytest.raises(ValueError):
        measure.duty_cycle([0, 1, 2, 3], [0, 0, 1, 1], 0.5)
    with pytest.raises(ValueError):
        measure.duty_cycle([0, 1, 2], [0.7, 0.7, 0.7], 0.35)


# transition times

def test_transition_times_of_unequal_edges():
    time, value = trapezoid(T, 0.5 * T, 20e-12, 40e-12, 5)
    rise = measure.transition_times(time, value, 0.14, 0.56, "rise")
    fall = measure.transition_times(time, value, 0.14, 0.56, "fall")
    assert rise == pytest.approx(np.full(5, 12e-12), abs=1e-18)
    assert fall == pytest.approx(np.full(5, 24e-12), abs=1e-18)


def test_transition_times_skip_a_runt():
    time, value = triangle([(0, 0), (10, 0.7), (20, 0.7), (30, 0.0), (35, 0.4), (40, 0.0),
                            (50, 0.7), (55, 0.3), (60, 0.7)])
    rise = measure.transition_times(time, value, 0.14, 0.56, "rise")
    fall = measure.transition_times(time, value, 0.14, 0.56, "fall")
    assert rise == pytest.approx([6.0, 6.0])
    assert fall == pytest.approx([6.0])


@pytest.mark.parametrize("low, high, edge", [(0.56, 0.14, "rise"), (0.3, 0.3, "fall"),
                                             (0.14, 0.56, "both")],
                         ids=["levels swapped", "levels equal", "both edges"])
def test_transition_times_refuse_bad_levels(low, high, edge):
    time, value = trapezoid(T, 0.5 * T, 20e-12, 40e-12, 2)
    with pytest.raises(ValueError):
        measure.transition_times(time, value, low, high, edge)


# edge-time error

def test_edge_time_error_removes_a_line():
    index = np.arange(41)
    bow = 1e-12 * ((index - 20) ** 2 - np.mean((index - 20) ** 2))
    edges = clock_edges(41, lambda k: bow[k], period=T * 1.001, start=3.7e-6)
    assert measure.edge_time_error(edges) == pytest.approx(bow, abs=1e-19)


def test_edge_time_error_against_a_period():
    error = 2e-12 * np.sin(2 * np.pi * np.arange(64) / 16)
    late = error.copy()
    late[5] += 3e-12
    edges = clock_edges(64, lambda k: late[k])
    result = measure.edge_time_error(edges, T)
    assert result == pytest.approx(late - late.mean(), abs=1e-19)
    assert result[5] > 0


@pytest.mark.parametrize("edges, period", [([0, 1e-9], None), ([0], T), ([0, T, 2 * T], 0),
                                           ([0, T, 2 * T], -T), ([0, 2 * T, T], None)],
                         ids=["two with fit", "one with period", "zero period",
                              "negative period", "backwards"])
def test_edge_time_error_refuses_bad_input(edges, period):
    with pytest.raises(ValueError):
        measure.edge_time_error(edges, period)


# reference spur

def test_spur_of_a_sine_phase_modulation():
    amplitude = 1e-12
    edges = clock_edges(N * 20 + 7, lambda k: amplitude * np.sin(2 * np.pi * k / N + 0.8))
    expected = 20 * np.log10(np.pi * F0 * amplitude)
    assert expected == pytest.approx(-38.02, abs=0.01)
    assert measure.spur_dbc(edges, FREF) == pytest.approx(expected, abs=0.01)


def test_spur_of_a_sawtooth_follows_the_rule():
    e = 7.9e-12
    edges = clock_edges(N * 12 + 1, lambda k: e * (k % N) / N)
    exact = 20 * np.log10(np.pi * F0 * e / (N * np.sin(np.pi / N)))
    spur = measure.spur_dbc(edges, FREF)
    assert spur == pytest.approx(exact, abs=0.01)
    assert spur == pytest.approx(20 * np.log10(F0 * e), abs=0.1)
    assert spur == pytest.approx(-30.0, abs=0.1)


def test_spur_of_a_free_running_ring():
    e = 4e-12
    reference = np.arange(10) / FREF
    edges = (reference[:, None] + np.arange(N) * (T + e / N)).ravel()
    assert measure.spur_dbc(edges, FREF) == pytest.approx(20 * np.log10(F0 * e), abs=0.1)


def test_spur_ignores_other_harmonics():
    edges = clock_edges(N * 10 + 1, lambda k: 5e-12 * np.sin(4 * np.pi * k / N))
    assert measure.spur_dbc(edges, FREF) < -100


def test_spur_takes_the_given_carrier():
    edges = clock_edges(N * 10 + 1, lambda k: 1e-12 * np.sin(2 * np.pi * k / N))
    own = measure.spur_dbc(edges, FREF)
    assert measure.spur_dbc(edges, FREF, 2 * F0) - own == pytest.approx(20 * np.log10(2))


@pytest.mark.parametrize("cycles, fref", [(N + N // 2, FREF), (N * 4, 0), (N * 4, -FREF)],
                         ids=["one and a half cycles", "zero fref", "negative fref"])
def test_spur_refuses_short_or_bad_input(cycles, fref):
    edges = clock_edges(cycles, lambda k: 1e-12 * np.sin(2 * np.pi * k / N))
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, fref)


def test_spur_refuses_garbled_edges():
    edges = clock_edges(N * 4, lambda k: 0 * k)
    edges[10] = np.nan
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, FREF)


# supply power

def test_power_of_a_steady_supply_is_positive():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -2e-3)
    assert measure.mean_power(time, current, 0.7, 0, 1e-9) == pytest.approx(1.4e-3)
    assert measure.mean_power(time, -current, 0.7, 0, 1e-9) == pytest.approx(-1.4e-3)


def test_power_is_weighted_by_time():
    time = np.concatenate([np.linspace(0, 1e-9, 200, endpoint=False),
                           np.linspace(1e-9, 3e-9, 5)])
    current = -1e-3 * (1 + time / 1e-9)
    power = measure.mean_power(time, current, 0.7, 0.55e-9, 2.45e-9)
    assert power == pytest.approx(0.7 * 2.5e-3, rel=1e-12)


@pytest.mark.parametrize("start, stop, vdd", [(0.5e-9, 0.5e-9, 0.7), (0.6e-9, 0.4e-9, 0.7),
                                              (-1e-12, 0.5e-9, 0.7), (0, 1.1e-9, 0.7),
                                              (0, 1e-9, 0), (0, 1e-9, np.nan)],
                         ids=["empty", "reversed", "before the run", "after the run",
                              "zero vdd", "nan vdd"])
def test_power_refuses_a_bad_window(start, stop, vdd):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.mean_power(time, np.full(11, -1e-3), vdd, start, stop)


def test_power_refuses_garbled_current():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.mean_power(time, np.full(10, -1e-3), 0.7, 0, 1e-9)
    with pytest.raises(ValueError):
        measure.mean_power(time, np.r_[np.full(10, -1e-3), np.nan], 0.7, 0, 1e-9)


# lock detection

def settling(fine_tail, lead=(9, 0, 8, 1, 7, 2, 6)):
    """TDC codes that wander for a while, then sit at 3 and 4"""
    codes = list(lead) + [3, 4] * (len(fine_tail) // 2) + [3] * (len(fine_tail) % 2)
    fine = [64 - 5 * k for k in range(len(lead))] + list(fine_tail)
    return codes, fine


def test_lock_tail_finds_the_settled_run():
    codes, fine = settling([40, 41] * 15)
    assert measure.lock_tail(codes, fine, 3, 4) == (True, 30, 7)
    assert measure.lock_tail(codes, fine, 3, 4, min_cycles=30) == (True, 30, 7)
    assert measure.lock_tail(codes, fine, 3, 4, min_cycles=31) == (False, 30, 7)


def test_lock_tail_centres_on_the_median():
    codes, fine = settling([38] + [42, 40] * 8 + [40])
    assert measure.lock_tail(codes, fine, 3, 4) == (True, 18, 7)


def test_lock_tail_cuts_at_a_fine_jump():
    codes, fine = settling([50] * 6 + [40, 42, 41, 39, 40] * 4)
    assert measure.lock_tail(codes, fine, 3, 4) == (True, 20, 13)
    assert measure.lock_tail(codes, fine, 3, 4, fine_tolerance=10) == (True, 26, 7)


def test_lock_tail_unlocked_at_the_end():
    codes, fine = settling([40] * 30)
    codes[-1] = 7
    assert measure.lock_tail(codes, fine, 3, 4) == (False, 0, len(codes))


@pytest.mark.parametrize("codes, fine", [([], []), ([3, 4], [40]), ([3, np.nan], [40, 40])],
                         ids=["empty", "unequal", "nan"])
def test_lock_tail_refuses_bad_input(codes, fine):
    with pytest.raises(ValueError):
        measure.lock_tail(codes, fine, 3, 4)


def test_lock_tail_refuses_swapped_bounds():
    with pytest.raises(ValueError):
        measure.lock_tail([3, 4], [40, 40], 4, 3)


# injection timing error

def ring_run(errors, delays, period=T, ratio=N, advance=15e-12):
    """Edge times of a ring injected once a reference cycle

    Injection m comes at t0 = (m + 1) Tref and meets a ring whose natural p1 fall
    is t0 + errors[m]. delays[m] is the p5-rise to p1-fall delay of the free cycles
    before it. The injected fall and the next one are disturbed on purpose, so a
    measurement that uses them is caught.
    """
    tref = ratio * period
    p5, p1, pulses = [], [], []
    for m, (error, delay) in enumerate(zip(errors, delays)):
        start = (m + 1) * tref
        pulses.append(start)
        injected = start + error - delay
        for j in range(-ratio + 1, 1):
            rise = injected + j * period
            p5.append(rise)
            p1.append(start + advance if j == 0 else rise + delay)
        p1[-ratio] += 3e-12
    return np.array(p5), np.array(pulses), np.array(p1)


def test_injection_errors_of_known_size_and_sign():
    errors = [3.5e-12, -6e-12, 11e-12, 0.5e-12, 40e-12]
    p5, pulses, p1 = ring_run(errors, [25e-12] * 5)
    assert measure.injection_errors(p5, pulses, p1, T) == pytest.approx(errors, abs=1e-18)
    assert measure.injection_errors(p5, pulses, p1) == pytest.approx(errors, abs=1e-18)


def test_injection_errors_ignore_a_p5_rise_moved_by_the_pulse():
    errors = [40e-12, 60e-12, 3e-12]
    p5, pulses, p1 = ring_run(errors, [25e-12] * 3)
    for t0 in pulses:
        moved = (p5 > t0) & (p5 < t0 + T / 2)
        p5[moved] += 18e-12
    assert measure.injection_errors(p5, pulses, p1, T) == pytest.approx(errors, abs=1e-18)


def test_injection_errors_refuse_a_pulse_before_the_ring():
    p5 = 1e-9 + np.arange(20) * T
    with pytest.raises(ValueError):
        measure.injection_errors(p5, [0.5e-9], p5 + 0.1 * T, T)


def test_injection_errors_skip_the_disturbed_cycles():
    errors = [2e-12, 5e-12, 8e-12, 1e-12]
    p5, pulses, p1 = ring_run(errors, [25e-12] * 4, ratio=4)
    assert measure.injection_errors(p5, pulses, p1, T) == pytest.approx(errors, abs=1e-18)


def test_injection_errors_follow_a_delay_change():
    errors = [3e-12, 4e-12, 5e-12]
    p5, pulses, p1 = ring_run(errors, [25e-12, 25e-12, 31e-12])
    assert measure.injection_errors(p5, pulses, p1, T) == pytest.approx(errors, abs=1e-18)


def test_injection_errors_refuse_a_pulse_outside_the_run():
    p5, pulses, p1 = ring_run([3e-12, 4e-12], [25e-12] * 2)
    with pytest.raises(ValueError):
        measure.injection_errors(p5, np.append(pulses, pulses[-1] + 10 * N * T), p1, T)


def test_injection_errors_refuse_a_pulse_past_the_ring():
    p5 = np.arange(20) * T
    with pytest.raises(ValueError):
        measure.injection_errors(p5, [30 * T], p5 + 0.1 * T, T)


def test_injection_errors_refuse_a_ring_without_free_cycles():
    p5 = np.arange(4) * T
    with pytest.raises(ValueError):
        measure.injection_errors(p5, p5 + 0.5 * T, p5 + 0.1 * T, T)


@pytest.mark.parametrize("which", ["p5", "pulse", "p1", "period"])
def test_injection_errors_refuse_garbled_input(which):
    p5, pulses, p1 = ring_run([3e-12, 4e-12], [25e-12] * 2)
    period = T
    if which == "p5":
        p5 = p5[::-1]
    elif which == "pulse":
        pulses = np.array([])
    elif which == "p1":
        p1 = np.append(p1, np.nan)
    else:
        period = -T
    with pytest.raises(ValueError):
        measure.injection_errors(p5, pulses, p1, period)


# worst of

@pytest.mark.parametrize("values", [[-31.9, -30.5], [-30.5, -31.9]], ids=["rising", "falling"])
def test_worst_high_and_low_in_both_orders(values):
    assert measure.worst(values, "max") == -30.5
    assert measure.worst(values, "min") == -31.9


@pytest.mark.parametrize("values", [[6.4e-12, -7e-12], [-7e-12, 6.4e-12]],
                         ids=["negative last", "negative first"])
def test_worst_magnitude_keeps_the_sign(values):
    assert measure.worst(values, "abs") == -7e-12


@pytest.mark.parametrize("values, sense", [([], "max"), ([1.0, np.nan], "max"), ([1.0], "mean")],
                         ids=["empty", "nan", "bad sense"])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(ValueError):
        measure.worst(values, sense)


# reference sidebands

def edge_train(rises, falls, edge=10e-12, vdd=0.7):
    """Clock through vdd/2 at the given rising and falling edges, with linear edges"""
    corners = [(rises[0] - T / 4, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                    (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return triangle(corners)


def modulated_sine(beta, am, cycles=12):
    """Sine carrier at F0 with phase modulation beta and amplitude modulation am at FREF"""
    time = np.sort(np.random.default_rng(3).uniform(0, cycles / FREF, cycles * 5000))
    time = np.concatenate([[0.0], time, [cycles / FREF]])
    envelope = 1 + am * np.cos(2 * np.pi * FREF * time)
    phase = 2 * np.pi * F0 * time + beta * np.sin(2 * np.pi * FREF * time)
    return time, 0.35 + 0.35 * envelope * np.sin(phase)


def test_sidebands_of_a_phase_modulated_edge_train():
    amplitude = 1e-12
    rises = 50e-12 + T * np.arange(N * 12)
    shift = amplitude * np.sin(2 * np.pi * FREF * rises + 0.3)
    time, value = edge_train(rises + shift, rises + T / 2 + shift)
    lower, upper = measure.sidebands_dbc(time, value, FREF, N, 0.5e-9, 10)
    expected = 20 * np.log10(np.pi * F0 * amplitude)
    assert expected == pytest.approx(-38.02, abs=0.01)
    assert lower == pytest.approx(expected, abs=0.05)
    assert upper == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("am", [0.01, -0.01], ids=["upper larger", "lower larger"])
def test_sidebands_apart_in_both_orders(am):
    from scipy.special import jv

    beta = 0.02
    time, value = modulated_sine(beta, am)
    lower, upper = measure.sidebands_dbc(time, value, FREF, N, 0.0, 12)
    side = am / 2 * (jv(0, beta) + jv(2, beta))
    assert upper == pytest.approx(20 * np.log10(abs(jv(1, beta) + side) / jv(0, beta)), abs=0.02)
    assert lower == pytest.approx(20 * np.log10(abs(side - jv(1, beta)) / jv(0, beta)), abs=0.02)
    assert (upper > lower + 9) if am > 0 else (lower > upper + 9)


def test_sidebands_ignore_a_modulation_at_twice_the_reference():
    rises = 50e-12 + T * np.arange(N * 12)
    shift = 3e-12 * np.sin(4 * np.pi * FREF * rises)
    time, value = edge_train(rises + shift, rises + T / 2 + shift)
    assert max(measure.sidebands_dbc(time, value, FREF, N, 0.5e-9, 10)) < -90


@pytest.mark.parametrize("change, args", [
    (None, (FREF, N, -1e-9, 4)), (None, (FREF, N, 0.0, 20)), (None, (FREF, 16.5, 0.0, 4)),
    (None, (FREF, N, 0.0, 1)), (None, (0.0, N, 0.0, 4)), ("nan", (FREF, N, 0.0, 4)),
    ("backwards", (FREF, N, 0.0, 4)), ("flat", (FREF, N, 0.0, 4))],
    ids=["before the run", "past the run", "fractional ratio", "one cycle", "zero fref",
         "nan", "backwards", "no carrier"])
def test_sidebands_refuse_bad_input(change, args):
    time, value = modulated_sine(0.02, 0.0)
    if change == "nan":
        value[100] = np.nan
    elif change == "backwards":
        time[[100, 101]] = time[[101, 100]]
    elif change == "flat":
        value = np.zeros_like(value)
    with pytest.raises(ValueError):
        measure.sidebands_dbc(time, value, *args)


# step-response error

def test_step_error_of_a_known_pair():
    measured = [6.0, 3.3, 1.8, 1.0]
    model = [6.0, 3.0, 1.5, 1.1]
    assert measure.step_error_pct(measured, model, 6.0) == pytest.approx(5.0)
    assert measure.step_error_pct(model, measured, -6.0) == pytest.approx(5.0)


def test_step_error_catches_a_swapped_sign():
    assert measure.step_error_pct([6.0, 3.0], [-6.0, -3.0], 6.0) == pytest.approx(200.0)


@pytest.mark.parametrize("measured, model, step", [
    ([1.0, 2.0], [1.0], 6.0), ([1.0], [1.0], 0.0), ([1.0, np.nan], [1.0, 2.0], 6.0),
    ([], [], 6.0), ([1.0], [1.0], np.inf)],
    ids=["lengths differ", "zero step", "nan", "empty", "infinite step"])
def test_step_error_refuses_bad_input(measured, model, step):
    with pytest.raises(ValueError):
        measure.step_error_pct(measured, model, step)


# dither periods

def test_dither_means_of_whole_periods():
    codes = [1, 2] * 4 + [2, 2, 1, 2, 2, 3, 2, 2] + [7]
    assert measure.dither_means(codes) == pytest.approx([1.5, 2.0])
    assert measure.dither_means(codes[:16], 4) == pytest.approx([1.5, 1.5, 1.75, 2.25])


@pytest.mark.parametrize("codes, period", [([1, 2, 1], 8), ([1, 2], 0), ([1, np.nan], 1)],
                         ids=["no whole period", "zero period", "nan"])
def test_dither_means_refuse_bad_input(codes, period):
    with pytest.raises(ValueError):
        measure.dither_means(codes, period)


# settling of the mean reading

def test_settled_index_after_a_slow_start():
    codes = [8, 8, 7, 5, 4, 3, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1]
    index = measure.settled_index(codes, 1, 2, 4)
    assert index == 5
    assert measure.settled_index(codes[::-1][:8], 1, 2, 4) == 0


def test_settled_index_of_a_run_that_leaves():
    codes = [1, 2] * 8 + [3, 4, 4, 4]
    assert measure.settled_index(codes, 1, 2, 4) == len(codes)


def test_settled_index_takes_the_last_excursion():
    codes = [1, 2] * 4 + [4, 4] + [1, 2] * 4
    assert measure.settled_index(codes, 1, 2, 4) == 9


@pytest.mark.parametrize("codes, low, high, period", [
    ([1, 2], 1, 2, 4), ([1, 2, 1, 2], 2, 1, 2), ([1, np.nan, 1, 2], 1, 2, 2), ([1, 2], 1, 2, 0)],
    ids=["too short", "swapped bounds", "nan", "zero period"])
def test_settled_index_refuses_bad_input(codes, low, high, period):
    with pytest.raises(ValueError):
        measure.settled_index(codes, low, high, period)

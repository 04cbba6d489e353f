"""Tests of the DCO bench measurements"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("dco_bench", ROOT / "benches" / "dco.py")
dco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dco)

VDD = 0.7


def ring(period, cycles, current, step=1e-12):
    """Sine at the ring period with a constant supply current, as ngspice writes it"""
    time = np.arange(0, cycles * period, step)
    node = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * time / period - 1.0)
    return time, node, np.full(time.size, -current)


def model_bands(top_ps=200.0, band_ps=9.5, span_ps=14.0):
    """Band frequencies of a ring whose period is linear in both codes"""
    fast = {band: 1e3 / (top_ps + band_ps * band) for band in range(dco.BANDS)}
    slow = {band: 1e3 / (top_ps + band_ps * band + span_ps) for band in range(dco.BANDS)}
    return fast, slow


# carry classes

def test_trailing_ones():
    print("checking trailing ones")
    assert [dco.trailing_ones(code) for code in (0, 1, 2, 3, 6, 7, 15, 31, 47, 62)] == [0, 1, 0, 2, 0, 3, 4, 5, 4, 0]


def test_carry_bands_hold_both_ends_of_every_class():
    print("checking the swept bands")
    bands = dco.carry_bands()
    assert bands == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 55, 56, 59, 60, 61, 62, 63]
    lower = [band for band in bands if band + 1 in bands]
    assert {dco.trailing_ones(band) for band in lower} == set(range(6))


# period and power

def test_period_and_power_of_a_known_ring():
    print("checking period and power on a 4 GHz sine")
    time, node, current = ring(250e-12, 6, 0.3e-3)
    period, power = dco.period_and_power(time, node, current, VDD, 3)
    assert period == pytest.approx(250e-12, rel=1e-4)
    assert power == pytest.approx(VDD * 0.3e-3, rel=1e-3)


def test_period_and_power_needs_enough_edges():
    print("checking a run that is too short")
    time, node, current = ring(250e-12, 4, 0.3e-3)
    assert dco.period_and_power(time, node, current, VDD, 3) is None


def test_period_and_power_rejects_garbage():
    print("checking a garbled waveform")
    time, node, current = ring(250e-12, 6, 0.3e-3)
    node[100] = np.nan
    with pytest.raises(ValueError):
        dco.period_and_power(time, node, current, VDD, 3)


# overlap

def test_overlap_of_two_bands():
    print("checking overlap and a gap")
    shares = dco.overlaps({0: 5.0, 1: 4.8}, {0: 4.7, 1: 4.5})
    assert shares == {0: pytest.approx(1 / 3)}
    shares = dco.overlaps({4: 5.0, 5: 4.6}, {4: 4.7, 5: 4.4})
    assert shares == {4: pytest.approx(-0.5)}


def test_overlap_rejects_an_empty_span():
    print("checking a band without fine span")
    with pytest.raises(dco.spice.SimulationError):
        dco.overlaps({0: 5.0, 1: 4.6}, {0: 4.7, 1: 4.6})
    with pytest.raises(dco.spice.SimulationError):
        dco.overlaps({0: 5.0, 2: 4.6}, {0: 4.7, 2: 4.4})


# counts and band search

def test_window_count_is_the_floor_of_whole_cycles():
    print("checking the gated count")
    assert dco.window_count(4.0, dco.BAND_CYCLES) == 256
    assert dco.window_count(4.0, dco.GAIN_CYCLES) == 1536
    assert dco.window_count(3.9999, dco.GAIN_CYCLES) == 1535
    assert dco.window_count(2.0, dco.BAND_CYCLES) == 128


@pytest.mark.parametrize("freq", [0.0, -4.0, np.nan, np.inf])
def test_window_count_rejects_garbage(freq):
    print(f"checking a count at {freq} GHz")
    with pytest.raises(ValueError):
        dco.window_count(freq, dco.BAND_CYCLES)


def test_count_target_aims_slow():
    print("checking the count target")
    assert dco.FLL_SLOW == 74
    assert dco.count_target(16, dco.BAND_CYCLES) == 16 * 256 - 4
    assert dco.count_target(13, 128) == 16 * 1664 - 30
    assert dco.fll_target_ghz(16) == pytest.approx(4.0 / (1 + 4.5e-12 * 250e6), rel=1e-12)


def search(counts, ndiv):
    """Run the band search on a full table, returning the band and the bands it counted"""
    counted = []
    known = {}
    for _ in range(16):
        band, wanted = dco.band_search(known, ndiv)
        if band is not None:
            return band, counted
        counted.append(wanted)
        known[wanted] = counts[wanted]
    raise AssertionError("the band search did not end")


def band_table(counts_near):
    """16-cycle counts falling by 5 a band, with the bands given in counts_near replaced"""
    counts = {band: 400 - 5 * band for band in range(dco.BANDS)}
    counts.update(counts_near)
    return counts


def test_band_search_keeps_the_nearer_neighbour():
    print("checking a neighbour nearer the target than the searched band")
    # the target at N = 16 is 4092 sixteenths, 255.75 counts
    band, counted = search(band_table({28: 258, 29: 255}), 16)
    assert counted == [32, 16, 24, 28, 30, 29]
    assert band == 29


def test_band_search_keeps_the_searched_band():
    print("checking a searched band nearer the target than its neighbour")
    band, counted = search(band_table({28: 256, 29: 250}), 16)
    assert counted == [32, 16, 24, 28, 30, 29]
    assert band == 28


def test_band_search_end_bands():
    print("checking targets beyond both end bands")
    band, counted = search({band: 900 - band for band in range(dco.BANDS)}, 16)
    assert band == dco.BANDS - 1
    assert counted == [32, 48, 56, 60, 62, 63]
    band, counted = search({band: 100 - band for band in range(dco.BANDS)}, 16)
    assert band == 0
    assert counted == [32, 16, 8, 4, 2, 1, 0]


def test_band_search_against_every_band():
    print("checking the search against the nearest band of a smooth table")
    counts = {band: int(600 - 5.3 * band) for band in range(dco.BANDS)}
    for ndiv in dco.NDIVS:
        band, _ = search(counts, ndiv)
        target = dco.count_target(ndiv, dco.BAND_CYCLES)
        assert abs(16 * counts[band] - target) == min(abs(16 * value - target) for value in counts.values())


# gain arithmetic

def test_gain_trim_of_known_counts(monkeypatch):
    print("checking mantissa and shift at GAIN_TARGET 1260")
    monkeypatch.setattr(dco, "GAIN_TARGET", 1260)
    # quotient (1260 16 << 4) // 55 = 5864, and round(5864 / 256) = 23
    assert dco.gain_trim(1551, 1496, 16) == (55, 23, 8)
    assert dco.gain_trim(1600, 1490, 16) == (110, 23, 9)
    # 9774 / 256 rounds to 38, over 31, so the shift drops to 7
    assert dco.gain_trim(1270, 1237, 16) == (33, 19, 7)
    assert dco.gain_trim(1100, 1000, 16) == (100, 25, 9)
    # KI goes as N: (1260 13 << 4) // 55 = 4765 gives 19, (1260 19 << 4) // 55 = 6964 gives 27
    assert dco.gain_trim(1551, 1496, 13) == (55, 19, 8)
    assert dco.gain_trim(1551, 1496, 19) == (55, 27, 8)


def test_gain_trim_rejects_a_fine_code_without_gain():
    print("checking counts that do not fall with the code")
    with pytest.raises(dco.spice.SimulationError):
        dco.gain_trim(1500, 1500, 16)
    with pytest.raises(dco.spice.SimulationError):
        dco.gain_trim(1490, 1500, 16)


def test_normalised_gain_of_a_known_gain(monkeypatch):
    print("checking kfine_norm at GAIN_TARGET 1260")
    monkeypatch.setattr(dco, "GAIN_TARGET", 1260)
    # D_local = Kfine Tref 9216 = 55 counts at 1.4919 MHz a code
    local_hz = 55 / (4e-9 * 9216)
    assert dco.normalised_gain(local_hz, 22, 8, 16) == pytest.approx(55 * 22 / 256 / (1260 / 256), rel=1e-9)
    assert dco.normalised_gain(local_hz, 22, 8, 16) == pytest.approx(0.960317, abs=1e-5)
    # at N = 13 the nominal KI D is 13/16 of that at 16, so the same KI reads 16/13 higher
    assert dco.normalised_gain(local_hz, 22, 8, 13) == pytest.approx(0.960317 * 16 / 13, abs=1e-5)


def test_normalised_gain_of_a_linear_ring_is_near_one():
    print("checking the whole arithmetic on a ring whose period is linear in the code")
    for slope_ps, ndiv in ((0.05, 13), (0.09, 16), (0.14, 19)):
        freq = {code: 1e3 / (240.0 + slope_ps * code) for code in range(dco.CODES)}
        difference, mantissa, shift = dco.gain_trim(dco.window_count(freq[16], dco.GAIN_CYCLES),
                                                     dco.window_count(freq[112], dco.GAIN_CYCLES),
                                                     ndiv)
        local_hz = (freq[60] - freq[68]) * 1e9 / 8
        gain = dco.normalised_gain(local_hz, mantissa, shift, ndiv)
        assert 0.93 < gain < 1.07


def test_calibrated_code_and_local_codes():
    print("checking the calibrated code")
    low, high = 1e3 / 250.0, 1e3 / 262.0
    assert dco.calibrated_code(low, high, 1e3 / 256.0) == 64
    assert dco.calibrated_code(low, high, 1e3 / 250.5) == 20
    with pytest.raises(dco.spice.SimulationError):
        dco.calibrated_code(low, high, 1e3 / 240.0)
    assert dco.local_codes(60) == (56, 64)
    assert dco.local_codes(2) == (0, 8)
    assert dco.local_codes(126) == (119, 127)


@pytest.mark.parametrize("values, worst", [([0.9, 1.05], 0.9), ([1.05, 0.9], 0.9),
                                           ([1.15, 0.9], 1.15), ([0.9, 1.15], 1.15)])
def test_worst_gain_in_both_orders(values, worst):
    print(f"checking the worst of {values}")
    assert dco.worst_gain(values) == (worst, min(values), max(values))


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 1.1]]])
def test_worst_gain_rejects_garbage(values):
    print(f"checking the worst of {values}")
    with pytest.raises(ValueError):
        dco.worst_gain(values)


# lock range

PERIOD = 250e-12
NDIV = 16


def pulse_train(errors, lags):
    """Pulse and p1 fall times of a ring of PERIOD whose error moves as given"""
    pulses = [1e-9]
    for lag in lags:
        pulses.append(pulses[-1] + NDIV * PERIOD - lag)
    falls = []
    for pulse, error in zip(pulses, errors):
        falls += [pulse + error + PERIOD * cycle for cycle in range(NDIV)]
    return np.array(pulses), np.array(sorted(falls))


def sweep(lags_ps, advances_ps, first_ps=40.0):
    """Errors and pulses of a ring whose pulses give the advances against the lags"""
    lags = np.array(lags_ps) * 1e-12
    errors = [first_ps * 1e-12]
    for lag, advance in zip(lags, np.array(advances_ps) * 1e-12):
        errors.append(errors[-1] - advance + lag)
    pulses, _ = pulse_train(errors, lags)
    return errors, pulses


def test_held_cycles_recover_the_advance():
    print("checking lag and advance of a known sweep")
    errors, pulses = sweep([30.0, 32.0, 34.0, 36.0], [29.0, 31.5, 15.0, 5.0])
    lag, advance, held = dco.held_cycles(errors, pulses, PERIOD, NDIV)
    assert lag == pytest.approx(np.array([30.0, 32.0, 34.0, 36.0]) * 1e-12, abs=1e-16)
    assert advance == pytest.approx(np.array([29.0, 31.5, 15.0, 5.0]) * 1e-12, abs=1e-16)
    assert list(held) == [True, True, False, False]
    assert dco.sweep_edge(lag, advance, held, "slow") == pytest.approx(31.5e-12)


def test_held_cycles_on_the_fast_side():
    print("checking a sweep through zero lag")
    errors, pulses = sweep([6.0, 4.0, 2.0, -1.0, -3.0], [8.0, 6.0, 4.0, 3.0, 2.0], first_ps=5.0)
    lag, advance, held = dco.held_cycles(errors, pulses, PERIOD, NDIV)
    assert list(held) == [True, True, True, False, False]
    assert dco.sweep_edge(lag, advance, held, "fast") == pytest.approx(2e-12)


def test_held_cycles_take_a_retarding_pulse():
    print("checking a pulse that holds a fast ring back")
    errors, pulses = sweep([-4.0, -4.0, -4.0], [-3.0, -1.0, 3.0], first_ps=-100.0)
    _, _, held = dco.held_cycles(errors, pulses, PERIOD, NDIV)
    assert list(held) == [True, False, False]


def test_held_cycles_see_a_slip():
    print("checking an error that wraps by a period")
    errors, pulses = sweep([60.0, 60.0], [50.0, 60.0], first_ps=100.0)
    errors[2] -= PERIOD
    _, advance, held = dco.held_cycles(errors, pulses, PERIOD, NDIV)
    assert advance[1] > 60e-12
    assert list(held) == [True, False]


def test_held_cycles_see_an_edge_moved_by_more_than_half_a_period():
    print("checking a pulse on the rising edge that wraps the error")
    # seen at ss 105 C: the error went from 87.1 to -2.0 ps against a lag of 78.6 ps
    errors, pulses = sweep([70.0, 78.63], [65.0, 167.72], first_ps=82.09)
    _, advance, held = dco.held_cycles(errors, pulses, PERIOD, NDIV)
    assert abs(errors[2] - errors[1]) < PERIOD / 2
    assert advance[1] == pytest.approx(167.72e-12)
    assert list(held) == [True, False]


def test_held_cycles_reject_garbage():
    print("checking errors that do not match the pulses")
    errors, pulses = sweep([10.0, 10.0], [10.0, 10.0])
    with pytest.raises(ValueError):
        dco.held_cycles(errors[:2], pulses, PERIOD, NDIV)


def test_sweep_edge_needs_both_ends():
    print("checking sweeps that did not cross the edge")
    lag = [1e-12, 2e-12, 3e-12]
    with pytest.raises(dco.spice.SimulationError):
        dco.sweep_edge(lag, lag, [False, True, False], "slow")
    with pytest.raises(dco.spice.SimulationError):
        dco.sweep_edge(lag, lag, [True, True, True], "fast")
    with pytest.raises(ValueError):
        dco.sweep_edge(lag, lag, [True, True, False], "up")
    with pytest.raises(ValueError):
        dco.sweep_edge(lag, [1e-12, np.nan, 1e-12], [True, True, False], "slow")
    with pytest.raises(ValueError):
        dco.sweep_edge(lag[:2], lag, [True, True, False], "slow")


def test_free_period_of_a_known_ring():
    print("checking the free-running period between pulses")
    pulses, falls = pulse_train([3e-12, 6e-12, 2e-12], [5e-12, 5e-12])
    assert dco.free_period(falls, pulses, NDIV) == pytest.approx(PERIOD, rel=1e-9)
    with pytest.raises(ValueError):
        dco.free_period(falls[:3], pulses, NDIV)


def test_free_running_span():
    print("checking the span of free-running frequency")
    span = dco.free_running_span(0.0, 42e-12, NDIV)
    assert span == pytest.approx(16 / 4e-9 - 16 / 4.042e-9, rel=1e-9)
    assert span == pytest.approx(41.56e6, rel=1e-3)
    with pytest.raises(ValueError):
        dco.free_running_span(42e-12, 0.0, NDIV)


def test_aim_for_lag_on_the_rising_side():
    print("checking the aim of a sweep")
    valid = [(e * 1e-12, a * 1e-12, None) for e, a in [(80, -17), (5, 9), (25, 22), (65, 42), (50, 36)]]
    assert dco.aim_for_lag(valid, 22e-12) == pytest.approx(25e-12)
    assert dco.aim_for_lag(valid, 39e-12) == pytest.approx(57.5e-12)
    with pytest.raises(dco.spice.SimulationError):
        dco.aim_for_lag([(e * 1e-12, a * 1e-12, None) for e, a in [(5, 9), (25, 8), (65, 42)]], 20e-12)


@pytest.mark.parametrize("corner, temp, runs", [("tt", 0, True), ("tt", 105, False), ("tt", 25, True),
                                                ("ss", 105, True), ("ss", 0, False), ("ff", 0, True),
                                                ("ff", 105, False)])
def test_lock_range_runs_once_a_corner(corner, temp, runs):
    print(f"checking whether the lock range runs at {corner} {temp} C")

    class Run:
        pass

    ctx = Run()
    ctx.corner, ctx.temp = corner, temp
    assert dco.runs_lock_range(ctx) == runs


# drift after a band change

def drifting_edges(slope, change=3e-9, period=200e-12, stop=26e-9):
    """Ring edges whose period moves by slope seconds a second from the band change on"""
    edges = [0.0]
    while edges[-1] < stop:
        edges.append(edges[-1] + period + slope * max(edges[-1] - change, 0.0))
    return np.array(edges)


def test_period_drift_recovers_a_known_drift():
    print("checking the drift of a ring whose period rises 0.5 ps a reference cycle over 15 ns")
    slope = 0.5e-12 / (16 * 15e-9)
    drift = dco.period_drift(drifting_edges(slope), 3e-9)
    assert drift == pytest.approx(0.5e-12, rel=0.01)


def test_period_drift_keeps_the_sign():
    print("checking a falling period")
    slope = -0.25e-12 / (16 * 15e-9)
    assert dco.period_drift(drifting_edges(slope), 3e-9) == pytest.approx(-0.25e-12, rel=0.01)


def test_period_drift_of_a_steady_ring():
    print("checking a steady ring")
    assert abs(dco.period_drift(drifting_edges(0.0), 3e-9)) < 1e-18


def test_period_drift_counts_a_reference_cycle_at_n16():
    print("checking the scale of N = 16 periods")
    slope = 0.5e-12 / (16 * 15e-9)
    assert dco.period_drift(drifting_edges(slope), 3e-9, ndiv=8) == pytest.approx(0.25e-12, rel=0.01)


def test_period_drift_needs_the_late_window():
    print("checking a run that stops before the late window closes")
    with pytest.raises(ValueError):
        dco.period_drift(drifting_edges(0.0, stop=23.5e-9), 3e-9)


@pytest.mark.parametrize("edges", [np.array([]), np.linspace(0, 30e-9, 5), np.linspace(30e-9, 0, 150),
                                   np.where(np.arange(150) == 70, np.nan, np.linspace(0, 30e-9, 150))])
def test_window_period_rejects_garbage(edges):
    print("checking garbled or sparse edges")
    with pytest.raises(ValueError):
        dco.window_period(edges, 7e-9, 9e-9)


@pytest.mark.parametrize("drifts, worst", [({(6, 5): 0.05e-12, (31, 32): -0.2e-12}, ((31, 32), -0.2e-12)),
                                           ({(31, 32): -0.2e-12, (6, 5): 0.05e-12}, ((31, 32), -0.2e-12)),
                                           ({(6, 5): 0.3e-12, (31, 32): -0.2e-12}, ((6, 5), 0.3e-12)),
                                           ({(31, 32): -0.2e-12, (6, 5): 0.3e-12}, ((6, 5), 0.3e-12))])
def test_worst_drift_in_both_orders(drifts, worst):
    print(f"checking the worst of {drifts}")
    assert dco.worst_drift(drifts) == worst


@pytest.mark.parametrize("drifts", [{}, {(6, 5): np.nan}, {(6, 5): 0.1e-12, (58, 5): np.inf}])
def test_worst_drift_rejects_garbage(drifts):
    print(f"checking the worst of {drifts}")
    with pytest.raises(ValueError):
        dco.worst_drift(drifts)


# hold time constant

def plate(tau, period=200e-12, change=3e-9, stop=24e-9, step=2e-12):
    """Plate released from 0 V at change, rising to 0.7 V with tau under a swing of 0.3 V"""
    time = np.arange(0, stop, step)
    rise = np.where(time > change, 1 - np.exp(-(time - change) / tau), 0.0)
    return time, 0.7 * rise + 0.3 * np.sin(2 * np.pi * time / period)


@pytest.mark.parametrize("tau", [3e-9, 1.5e-9])
def test_hold_time_constant_of_a_known_plate(tau):
    print(f"checking a plate that settles with {tau * 1e9:g} ns")
    time, voltage = plate(tau)
    assert dco.hold_time_constant(time, voltage, 3e-9, 200e-12) == pytest.approx(tau, rel=0.03)


def test_hold_time_constant_rejects_garbage():
    print("checking a still, a short and a garbled plate")
    time, voltage = plate(3e-9)
    with pytest.raises(ValueError):
        dco.hold_time_constant(time, np.full(time.size, 0.7), 3e-9, 200e-12)
    with pytest.raises(ValueError):
        dco.hold_time_constant(time[:1000], voltage[:1000], 3e-9, 200e-12)
    voltage[5000] = np.nan
    with pytest.raises(ValueError):
        dco.hold_time_constant(time, voltage, 3e-9, 200e-12)



# settling before the lock range

def test_settle_time_is_five_hold_time_constants():
    print("checking the settling time of a 4.2 ns hold")
    assert dco.settle_time(4.2e-9) == pytest.approx(21e-9, rel=1e-9)
    assert dco.settle_time(2e-9) < dco.settle_time(4e-9)


@pytest.mark.parametrize("tau", [0.0, -3e-9, float("nan"), float("inf")])
def test_settle_time_rejects_garbage(tau):
    print(f"checking a hold time constant of {tau}")
    with pytest.raises(ValueError):
        dco.settle_time(tau)


# start drift

def drifting_ring(early, settled, change=3e-9, stop=6e-9, step=0.5e-12):
    """Sine whose period is early until change and settled after it"""
    time = np.arange(0, stop, step)
    phase = np.where(time < change, time / early, change / early + (time - change) / settled)
    return time, VDD / 2 + VDD / 2 * np.sin(2 * np.pi * phase - 1.0)


@pytest.mark.parametrize("early, settled", [(201e-12, 200e-12), (200e-12, 201e-12)])
def test_start_drift_of_a_known_start(early, settled):
    print(f"checking a ring that starts at {early * 1e12:g} ps and settles at {settled * 1e12:g} ps")
    time, node = drifting_ring(early, settled)
    drift = dco.start_drift(time, node, VDD, settled, settled)
    assert drift == pytest.approx(16 * (early - settled), abs=0.02e-12)


def test_start_drift_of_a_settled_ring():
    print("checking a ring that starts settled")
    time, node = drifting_ring(200e-12, 200e-12)
    assert abs(dco.start_drift(time, node, VDD, 200e-12, 200e-12)) < 0.02e-12


def test_start_drift_rejects_garbage():
    print("checking a short run, a garbled wave and a missing period")
    time, node = drifting_ring(200e-12, 200e-12)
    with pytest.raises(ValueError):
        dco.start_drift(time, node, VDD, 200e-12, 50e-12)
    with pytest.raises(ValueError):
        dco.start_drift(time, node[:-1], VDD, 200e-12, 200e-12)
    node[100] = np.nan
    with pytest.raises(ValueError):
        dco.start_drift(time, node, VDD, 200e-12, 200e-12)
    time, node = drifting_ring(200e-12, 200e-12)
    with pytest.raises(ValueError):
        dco.start_drift(time, node, VDD, float("nan"), 200e-12)

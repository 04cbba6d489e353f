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


# band for the target

@pytest.mark.parametrize("target", [2.4, 3.2, 4.0, 4.3, 4.9])
def test_bracketing_finds_the_band_of_the_full_sweep(target):
    print(f"checking the band search at {target} GHz")
    fast, slow = model_bands()
    expected = dco.band_for_target(fast, slow, target)
    found_fast = {band: fast[band] for band in dco.carry_bands()}
    found_slow = {band: slow[band] for band in dco.carry_bands()}
    for _ in range(dco.BANDS):
        more = dco.bands_to_bracket(found_fast, found_slow, target)
        if not more:
            break
        for band in more:
            found_fast[band], found_slow[band] = fast[band], slow[band]
    assert dco.bands_to_bracket(found_fast, found_slow, target) == []
    assert dco.band_for_target(found_fast, found_slow, target) == expected
    assert len(found_fast) < 26


def test_band_for_target_position():
    print("checking the fine code for the target")
    fast, slow = model_bands()
    band, code = dco.band_for_target(fast, slow, 1e3 / (200.0 + 9.5 * 20 + 7.0))
    assert (band, code) == (20, 64)


def test_target_out_of_range_fails():
    print("checking a target that no band reaches")
    fast, slow = model_bands()
    with pytest.raises(dco.spice.SimulationError):
        dco.band_for_target(fast, slow, 9.0)
    with pytest.raises(dco.spice.SimulationError):
        dco.bands_to_bracket({}, {}, 4.0)

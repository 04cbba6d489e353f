"""Tests of the divider bench measurements"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
divider = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(divider)

VDD = 0.7
PERIOD = 250e-12
FIRST_FALL = 139e-12


def ring_waves(release, stop=1.5e-9, step=0.5e-12):
    """p1 falling at FIRST_FALL + k PERIOD, and pulse_copy rising at 0.07 ns and at release"""
    time = np.arange(0.0, stop, step)
    p1 = VDD / 2 * (1 + np.sin(2 * np.pi * (time - FIRST_FALL) / PERIOD + np.pi))
    pulse = np.zeros_like(time)
    for rise, fall in ((0.07e-9, 0.2e-9), (release, stop + 1e-9)):
        pulse = np.maximum(pulse, np.clip((time - rise) / 15e-12 + 0.5, 0, 1)
                           * np.clip((fall - time) / 15e-12 + 0.5, 0, 1) * VDD)
    return time, {"v(p1)": p1, "v(pulse_copy)": pulse}


def test_edge_line_finds_start_and_period():
    print("fitting six evenly spaced edges")
    edges = FIRST_FALL + PERIOD * np.arange(6) + np.array([0, 0.1, -0.1, 0.05, 0, -0.05]) * 1e-12
    start, period = divider.edge_line(edges)
    assert start == pytest.approx(FIRST_FALL, abs=0.1e-12)
    assert period == pytest.approx(PERIOD, abs=0.05e-12)


def test_edge_line_refuses_bad_edges():
    print("feeding a missed edge, a single edge, edges out of order and a NaN")
    edges = FIRST_FALL + PERIOD * np.arange(6)
    with pytest.raises(ValueError):
        divider.edge_line(np.delete(edges, 3))
    with pytest.raises(ValueError):
        divider.edge_line(edges[:1])
    with pytest.raises(ValueError):
        divider.edge_line(edges[::-1])
    with pytest.raises(ValueError):
        divider.edge_line(np.append(edges, np.nan))


def test_first_fall_after():
    print("stepping the fitted ring to the release")
    ring = dict(start=FIRST_FALL, period=PERIOD)
    assert divider.first_fall_after(ring, 0.5e-9) == pytest.approx(FIRST_FALL + 2 * PERIOD)
    assert divider.first_fall_after(ring, 0.0) == pytest.approx(FIRST_FALL)


@pytest.mark.parametrize("offset", [3e-12, -2e-12])
def test_release_offset(offset):
    print(f"releasing {offset * 1e12:+g} ps from a p1 fall")
    release = FIRST_FALL + 2 * PERIOD + offset
    time, data = ring_waves(release)
    assert divider.release_offset(time, data, VDD) == pytest.approx(offset, abs=0.05e-12)


def test_release_offset_needs_the_release_pulse():
    print("dropping the release pulse")
    time, data = ring_waves(2e-9)
    with pytest.raises(ValueError):
        divider.release_offset(time, data, VDD)

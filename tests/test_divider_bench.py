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


# fmax clock line

def test_plate_shares_come_from_the_dco_deck():
    print("reading stage 1's plate starts from spice/dco.sp")
    text = (ROOT / "spice" / "dco.sp").read_text()
    shares = divider.plate_shares(text)
    assert len(shares) == 6
    assert all(0.3 < share < 0.5 for share in shares)
    assert shares == sorted(shares)


@pytest.mark.parametrize("change", ["drop", "twice", "garble"])
def test_plate_shares_refuse_a_broken_start(change):
    print(f"plate m3 of stage 1: {change}")
    line = (".ic v(xstage1.m0)={vdd*(1+0.39)} v(xstage1.m1)={vdd*(1+0.42)} "
            "v(xstage1.m2)={vdd*(1+0.44)} v(xstage1.m3)={vdd*(1+0.46)} "
            "v(xstage1.m4)={vdd*(1+0.47)} v(xstage1.m5)={vdd*(1+0.47)}")
    assert divider.plate_shares(line)[3] == pytest.approx(0.46)
    broken = {"drop": line.replace(" v(xstage1.m3)={vdd*(1+0.46)}", ""),
              "twice": line + " v(xstage1.m3)={vdd*(1+0.46)}",
              "garble": line.replace("m3)={vdd*(1+0.46)}", "m3)={vdd*(1-0.46)}")}[change]
    with pytest.raises(divider.spice.SimulationError):
        divider.plate_shares(broken)


def test_clock_line_drives_p4_from_stage_three_on_one_header():
    print("five stages on vring from p1 to p1_end, p4 made by stage 3, plates started by level")
    text = divider.clock_line([0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    stages = [line.split() for line in text.splitlines() if line.startswith("Xstage")]
    assert len(stages) == 5
    assert all(words[3] == "vring" and words[-1] == "dco_stage" for words in stages)
    assert stages[2][-3:-1] == ["p3", "p4"]
    assert [words[-2] for words in stages] == ["p2", "p3", "p4", "p5", "p1_end"]
    assert sum(line.startswith("Xheader ") and " vring " in line for line in text.splitlines()) == 1
    assert "v(p1)={vdd*0}" in text and "v(p4)={vdd*1}" in text and "v(p5)={vdd*0}" in text
    assert "v(xstage3.m1)={vdd*(1+0.2000)}" in text
    assert "v(xstage4.m5)={vdd*(1-0.6000)}" in text
    assert "asej=" in text


def test_clock_top_reads_the_high_level():
    print("a 100 ps clock clipped at 630 mV and one at 700 mV")
    time = np.arange(0.0, 1e-9, 0.5e-12)
    wave = np.clip(0.4 + 0.4 * np.sin(2 * np.pi * time / 100e-12), 0.0, 0.63)
    assert divider.clock_top(time, wave, 0.1e-9, 0.9e-9, 100e-12) == pytest.approx(0.63)
    full = np.clip(0.4 + 0.4 * np.sin(2 * np.pi * time / 100e-12), 0.0, 0.70)
    assert divider.clock_top(time, full, 0.1e-9, 0.9e-9, 100e-12) == pytest.approx(0.70)


def test_clock_top_refuses_short_or_broken_waves():
    print("one period, a gap in the samples and a NaN")
    time = np.arange(0.0, 1e-9, 0.5e-12)
    wave = 0.35 + 0.3 * np.sin(2 * np.pi * time / 100e-12)
    with pytest.raises(ValueError):
        divider.clock_top(time, wave, 0.1e-9, 0.15e-9, 100e-12)
    gap = (time < 0.3e-9) | (time > 0.45e-9)
    with pytest.raises(ValueError):
        divider.clock_top(time[gap], wave[gap], 0.1e-9, 0.9e-9, 100e-12)
    with pytest.raises(ValueError):
        divider.clock_top(time, np.where(time > 0.5e-9, np.nan, wave), 0.1e-9, 0.9e-9, 100e-12)

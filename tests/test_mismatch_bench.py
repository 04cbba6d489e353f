"""Tests of the mismatch bench's seeding and statistics"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("mismatch_bench", ROOT / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)

NETLIST = """* two levels
.subckt inv vdd vss a y
N1 y a vdd vdd pmos_lvt l=20n nfin=2
N2 y a vss vss nmos_lvt l=20n nfin=2
Cw1 y vss {cwire*cap_scale}
.ends
.subckt pair vdd vss a
+ y
X1 vdd vss a m inv
X2 vdd vss m y
+ inv
Nload vss y vss vss nmos_lvt l=20n nfin=4
.ends
"""


# netlist hierarchy

def test_finfets_walk_the_hierarchy():
    print("listing the FinFETs below a two-level cell")
    cells = mismatch.subcircuits(NETLIST)
    assert mismatch.finfets(cells, "pair") == ["x1.n1", "x1.n2", "x2.n1", "x2.n2", "nload"]
    assert mismatch.finfets(cells, "inv", "xtop.") == ["xtop.n1", "xtop.n2"]


def test_a_missing_cell_fails():
    print("asking for a cell that is not in the netlist")
    cells = mismatch.subcircuits(NETLIST.replace(".subckt inv", ".subckt other"))
    with pytest.raises(ValueError):
        mismatch.finfets(cells, "pair")


# seeding

DEVICES = [f"tdc/xflop{k}.n{j}" for k in range(8) for j in range(1, 16)]


def test_a_seed_gives_the_same_offsets_in_any_order():
    print("drawing one seed twice, the second time from the reversed list")
    first = mismatch.draw_offsets(DEVICES, 7)
    second = mismatch.draw_offsets(DEVICES[::-1], 7)
    assert first == second
    other = mismatch.draw_offsets(DEVICES, 8)
    assert all(first[name] != other[name] for name in DEVICES)


def test_offsets_have_the_stated_sigma():
    print("checking the spread of 20000 offsets against 15 mV")
    devices = [f"group/n{k}" for k in range(20000)]
    values = np.array(list(mismatch.draw_offsets(devices, 3).values()))
    assert np.std(values) == pytest.approx(0.015, rel=0.03)
    assert abs(np.mean(values)) < 0.0005


def test_garbled_seeding_fails():
    print("drawing with an empty list, a repeated device, a bad sigma and a bad seed")
    for devices, seed, sigma in (([], 1, 0.015), (["a/n1", "a/n1"], 1, 0.015),
                                 (["a/n1"], 1, 0.0), (["a/n1"], 1, float("nan")),
                                 (["a/n1"], 1.5, 0.015), (["a/n1"], -1, 0.015)):
        with pytest.raises(ValueError):
            mismatch.draw_offsets(devices, seed, sigma)


def test_alter_lines_name_the_deck_instances():
    print("writing alter commands for two groups, one of them left out")
    lines = mismatch.alter_lines({"tdc/xflop1.n3": -0.0125, "ring_stage/n1": 0.004},
                                 {"tdc": "xtdc"})
    assert lines == ["alter @n.xtdc.xflop1.n3[delvtrand]=-1.250000e-02"]


# statistics

def test_three_sigma_known_answer_in_both_orders():
    print("three sigma of 1 to 5")
    values = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert mismatch.three_sigma(values) == pytest.approx(3 * np.sqrt(2.5))
    assert mismatch.three_sigma(values[::-1]) == pytest.approx(3 * np.sqrt(2.5))


def test_three_sigma_refuses_garbled_input():
    print("three sigma of too few values and of a NaN")
    for values in ([1.0, 2.0], [1.0, float("nan"), 3.0], [[1.0, 2.0, 3.0]]):
        with pytest.raises(ValueError):
            mismatch.three_sigma(values)


def test_trim_moves_the_boundary_towards_e_star():
    print("trimming boundaries below and above e*")
    # a low boundary needs a later start, so a higher code
    code, in_range = mismatch.trim_code(-6.88, 0.414)
    assert (code, in_range) == (40, True)
    assert mismatch.trimmed_error(-6.88, 0.414, code) == pytest.approx(-0.068)
    code, in_range = mismatch.trim_code(-1.0, 0.5)
    assert (code, in_range) == (27, True)
    assert mismatch.trimmed_error(-1.0, 0.5, code) == pytest.approx(0.0)


def test_trim_out_of_range_is_flagged_on_both_sides():
    print("trimming boundaries beyond the DAC's reach")
    assert mismatch.trim_code(-15.1, 0.45) == (58, True)
    assert mismatch.trim_code(-22.0, 0.45) == (63, False)
    assert mismatch.trim_code(12.0, 0.45) == (0, False)
    for boundary, step in ((float("nan"), 0.45), (-3.0, 0.0), (-3.0, -0.4)):
        with pytest.raises(ValueError):
            mismatch.trim_code(boundary, step)


def test_spur_from_advance_known_answer():
    print("spur of a 5.2 ps and a 4.5 ps sawtooth at 4.0 GHz")
    assert mismatch.spur_from_advance(5.2e-12) == pytest.approx(20 * np.log10(4e9 * 5.2e-12),
                                                                abs=0.1)
    assert mismatch.spur_from_advance(4.5e-12) == pytest.approx(-34.9, abs=0.1)
    step = mismatch.spur_from_advance(9e-12) - mismatch.spur_from_advance(4.5e-12)
    assert step == pytest.approx(6.02, abs=0.05)
    for advance in (0.0, -4.5e-12, float("nan")):
        with pytest.raises(ValueError):
            mismatch.spur_from_advance(advance)


# boundary search

def test_rising_bracket_of_an_ideal_tdc():
    print("bracketing a boundary at -3.6 ps from two ladders, in both orders")
    first = (np.array([-6.5, -4.5, -2.5, -0.5]), np.array([1, 1, 2, 3]))
    second = (np.array([-4.1, -3.7, -3.3, -2.9]), np.array([1, 1, 2, 2]))
    for ladders in ((first, second), (second, first)):
        low, high = mismatch.rising_bracket([ladder[0] for ladder in ladders],
                                            [ladder[1] for ladder in ladders])
        assert (low, high) == pytest.approx((-3.7, -3.3))


def test_points_after_the_first_flip_do_not_count():
    print("ignoring a code that falls back after the boundary was passed")
    low, high = mismatch.rising_bracket([[-6.0, -4.0, -3.0]], [[1, 2, 1]])
    assert (low, high) == (-6.0, -4.0)
    low, high = mismatch.rising_bracket([[-6.0, -5.0]], [[1, 1]])
    assert low == -5.0 and np.isinf(high)


def test_garbled_ladders_fail():
    print("bracketing a falling ladder, unequal lists and disagreeing ladders")
    with pytest.raises(ValueError):
        mismatch.rising_bracket([[-3.0, -4.0]], [[1, 2]])
    with pytest.raises(ValueError):
        mismatch.rising_bracket([[-3.0, -2.0]], [[1]])
    with pytest.raises(ValueError):
        mismatch.rising_bracket([[-5.0, -4.0], [-3.0, -2.0]], [[2, 2], [1, 1]])
    with pytest.raises(ValueError):
        mismatch.rising_bracket([], [])


def test_next_ladder_splits_or_extends_the_bracket():
    print("planning ladders for open and closed brackets")
    assert mismatch.next_ladder(-np.inf, np.inf, -3.0) == pytest.approx([-6.0, -4.0, -2.0, 0.0])
    assert mismatch.next_ladder(-np.inf, -6.0, 0.0) == pytest.approx([-14.0, -12.0, -10.0, -8.0])
    assert mismatch.next_ladder(-2.0, np.inf, 0.0) == pytest.approx([0.0, 2.0, 4.0, 6.0])
    assert mismatch.next_ladder(-4.5, -2.5, 0.0) == pytest.approx([-4.0, -3.5, -3.0])


# advance

PERIOD = 248e-12


def ring_falls(advances, pulse_cycles, count=14, first=130e-12):
    """p1 falls of a ring that each pulse moves earlier by its advance"""
    falls = first + PERIOD * np.arange(count)
    pulses = []
    for cycle, advance in zip(pulse_cycles, advances):
        pulses.append(falls[cycle] + 3.5e-12)
        falls[cycle + 1:] -= advance
    return falls, np.array(pulses)


def test_phase_steps_recover_unequal_advances_in_order():
    print("fitting two pulses of 3.5 and 5.0 ps, then the same pulses swapped")
    for advances in ((3.5e-12, 5.0e-12), (5.0e-12, 3.5e-12)):
        falls, pulses = ring_falls(advances, (4, 8))
        found, period = mismatch.phase_steps(falls, pulses, 250e-12)
        assert found == pytest.approx(advances, abs=1e-16)
        assert period == pytest.approx(PERIOD, rel=1e-9)


def test_phase_steps_refuse_a_stretch_without_free_falls():
    print("fitting pulses too close together for a free fall between them")
    falls, pulses = ring_falls((3.5e-12, 5.0e-12), (4, 5))
    with pytest.raises(ValueError):
        mismatch.phase_steps(falls, pulses, PERIOD)
    falls[3] = np.nan
    with pytest.raises(ValueError):
        mismatch.phase_steps(falls, pulses, PERIOD)


def test_advance_at_interpolates_the_line():
    print("reading A(e*) between two points, in both orders")
    for errors, advances in (([-5.0, -2.0], [3.6, 5.0]), ([-2.0, -5.0], [5.0, 3.6])):
        value, slope = mismatch.advance_at(errors, advances, -3.5)
        assert value == pytest.approx(4.3)
        assert slope == pytest.approx(1.4 / 3)
    with pytest.raises(ValueError):
        mismatch.advance_at([-5.0, -2.0], [3.6, 5.0], 3.0)
    with pytest.raises(ValueError):
        mismatch.advance_at([-3.0, -3.0], [3.6, 5.0], -3.0)
    with pytest.raises(ValueError):
        mismatch.advance_at([-5.0], [3.6], -3.5)


def test_usable_pulses_reach_the_centre():
    print("judging pulse pairs about e*")
    assert mismatch.usable([-4.7, -2.3], -3.5)
    assert mismatch.usable([-2.3, -4.7], -3.5)
    assert not mismatch.usable([-6.32, -4.66], -3.5)
    assert not mismatch.usable([-3.6, -3.4], -3.5)
    assert not mismatch.usable([-7.0, -2.0], -3.5)
    assert not mismatch.usable([-4.7, float("nan")], -3.5)
    assert mismatch.usable([-4.7, -2.3], -3.5, 0.3)
    assert not mismatch.usable([-5.9, -4.2], -3.5, 0.3)

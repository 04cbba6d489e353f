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


def test_search_from_given_aims_with_one_refinement():
    print("searching from aims of 75, 65 and 55 ps with one refinement")
    ring = Ring(offset_ps=0.0, limit_ps=72.0)
    best, _ = injection.largest_advance(ring, [], aims=[75.0, 65.0, 55.0], refine=1)
    assert ring.aims == pytest.approx([75.0, 65.0, 60.0, 70.0])
    assert best[0] == pytest.approx(70e-12)
    assert best[1] == pytest.approx(48e-12)


def test_search_fails_when_nothing_pairs():
    print("checking that a ring that never pairs fails the search")
    with pytest.raises(ValueError):
        injection.largest_advance(Ring(offset_ps=200.0), [])


# least-squares slope about the set-point

def kinked(errors_ps):
    """A(e) in ps with slope 0.34 below e = -5 ps and 0.50 above, 3.72 ps at the kink"""
    errors_ps = np.asarray(errors_ps, dtype=float)
    return 3.72 + np.where(errors_ps < -5.0, 0.34, 0.50) * (errors_ps + 5.0)


def test_window_slope_of_a_known_line():
    print("fitting A = 4.5 ps + 0.45 (e - e*) about e* = -3.5 ps")
    errors = np.array([-6.1, -4.8, -3.5, -2.2, -0.9]) * 1e-12
    advances = 4.5e-12 + 0.45 * (errors + 3.5e-12)
    slope, level, count = injection.window_slope(errors, advances, -3.5e-12, 2.9e-12)
    assert slope == pytest.approx(0.45, rel=1e-9)
    assert level == pytest.approx(4.5e-12, rel=1e-9)
    assert count == 5


def test_window_slope_keeps_only_the_window():
    print("checking that points outside e* +- 2.9 ps do not move the fit")
    errors = np.array([-9.0, -6.3, -3.5, -0.7, 0.6, 6.4]) * 1e-12
    advances = 4.5e-12 + 0.45 * (errors + 3.5e-12)
    advances[0] = 40e-12
    advances[-2:] = [-20e-12, 30e-12]
    slope, level, count = injection.window_slope(errors, advances, -3.5e-12, 2.9e-12)
    assert count == 3
    assert slope == pytest.approx(0.45, rel=1e-9)
    assert level == pytest.approx(4.5e-12, rel=1e-9)


def test_window_slope_follows_the_window():
    print("fitting a kinked A(e) over two unequal windows, points in both orders")
    errors_ps = np.linspace(-8.0, 8.0, 33)
    errors, advances = errors_ps * 1e-12, kinked(errors_ps) * 1e-12

    # above the kink the line is exact
    high, _, high_count = injection.window_slope(errors, advances, 3.5e-12, 2.9e-12)
    assert high == pytest.approx(0.50, rel=1e-9)
    assert high_count == 11

    # across the kink the slope lies between its sides, as the least-squares sum gives it
    inside = np.abs(errors_ps + 3.5) <= 2.9
    expected = np.polyfit(errors_ps[inside], kinked(errors_ps[inside]), 1)[0]
    wide, _, wide_count = injection.window_slope(errors, advances, -3.5e-12, 2.9e-12)
    narrow, _, narrow_count = injection.window_slope(errors, advances, -3.5e-12, 1.1e-12)
    assert wide == pytest.approx(expected, rel=1e-9)
    assert 0.34 < wide < 0.50
    assert narrow == pytest.approx(0.50, rel=1e-9)
    assert (wide_count, narrow_count) == (11, 5)

    # the order of the points does not matter
    again, _, _ = injection.window_slope(errors[::-1], advances[::-1], -3.5e-12, 2.9e-12)
    assert again == pytest.approx(wide, rel=1e-12)


def test_window_slope_fails_with_too_few_points():
    print("checking that two points in the window fail")
    errors = np.array([-9.0, -5.0, -2.0, 3.0]) * 1e-12
    with pytest.raises(ValueError, match="at least 3"):
        injection.window_slope(errors, kinked(errors * 1e12) * 1e-12, -3.5e-12, 2.9e-12)


def test_window_slope_fails_on_bunched_points():
    print("checking that points bunched at the centre fail")
    errors = np.array([-3.7, -3.5, -3.3, -3.2]) * 1e-12
    with pytest.raises(ValueError, match="span"):
        injection.window_slope(errors, kinked(errors * 1e12) * 1e-12, -3.5e-12, 2.9e-12)


@pytest.mark.parametrize("errors, advances, half_width", [
    ([-6.0e-12, -3.5e-12, np.nan, -1.0e-12], [3e-12, 4e-12, 5e-12, 6e-12], 2.9e-12),
    ([-6.0e-12, -3.5e-12, -1.0e-12], [3e-12, 4e-12], 2.9e-12),
    ([-6.0e-12, -3.5e-12, -1.0e-12], [3e-12, 4e-12, 6e-12], 0.0),
    ([], [], 2.9e-12),
])
def test_window_slope_fails_on_garbled_input(errors, advances, half_width):
    print("checking that a garbled scan fails")
    with pytest.raises(ValueError):
        injection.window_slope(errors, advances, -3.5e-12, half_width)


class AimedRing:
    """Stand-in whose e misses the aim by the latency error, with the kinked A(e)"""

    def __init__(self, miss_ps=0.8, broken_aims=()):
        self.latency = 10e-12 + miss_ps * 1e-12
        self.broken = broken_aims
        self.tag = ""
        self.aims = []

    def inject(self, aim_ps, stem):
        self.aims.append(aim_ps)
        error_ps = aim_ps + (self.latency - 10e-12) * 1e12
        if any(abs(aim_ps - broken) < 1e-9 for broken in self.broken):
            return np.nan, np.nan, None
        return error_ps * 1e-12, kinked(error_ps) * 1e-12, {}


def test_setpoint_scan_corrects_its_aim_and_fits_the_window():
    print("running the set-point scan on a stand-in that first misses by 0.8 ps")
    ring = AimedRing()
    slope, level, runs = injection.setpoint_strength(ring)
    assert ring.aims == pytest.approx([-4.37, -4.37, -6.1, -2.63, -0.9])
    errors_ps = np.array([run[0] for run in runs]) * 1e12
    assert errors_ps == pytest.approx([-3.57, -4.37, -6.1, -2.63, -0.9])
    expected = np.polyfit(errors_ps, kinked(errors_ps), 1)[0]
    assert slope == pytest.approx(expected, rel=1e-9)
    assert level * 1e12 == pytest.approx(kinked(-3.5), abs=0.2)


def test_setpoint_scan_fails_when_the_window_empties():
    print("checking that a scan left with two usable runs fails")
    ring = AimedRing(miss_ps=0.0, broken_aims=(-6.1, -2.63))
    with pytest.raises(ValueError, match="at least 3"):
        injection.setpoint_strength(ring)


class ScheduleBench(injection.Bench):
    """Bench without decks whose schedule runs store the falls under a given cap"""

    def __init__(self, stored_cap):
        self.tag = ""
        self.stored_cap = stored_cap
        self.schedules = {2000: ("falls at 2 ps", 250.0e-12)}
        self.steps = []

    def schedule_run(self, step=injection.MAX_STEP):
        self.steps.append(step)
        self.schedules[self.stored_cap] = ("falls at 1 ps", 249.9e-12)


def test_schedule_matches_the_cap_of_a_halved_run():
    print("checking that a run halved to 1 ps is compared with a schedule at 1 ps")
    bench = ScheduleBench(stored_cap=1000)
    assert bench.schedule_at(2000) == ("falls at 2 ps", 250.0e-12)
    assert bench.steps == []
    assert bench.schedule_at(1000) == ("falls at 1 ps", 249.9e-12)
    assert bench.schedule_at(1000) == ("falls at 1 ps", 249.9e-12)
    assert bench.steps == ["1p"]


def test_schedule_fails_when_it_cannot_run_at_the_cap():
    print("checking that a schedule halved again fails")
    bench = ScheduleBench(stored_cap=500)
    with pytest.raises(injection.spice.SimulationError):
        bench.schedule_at(1000)


# timing of the later pulses in multiphase mode

PERIOD = 250e-12
ORDER = {"p1": 0, "p3": 1, "p5": 2, "p2": 3, "p4": 4}


def natural_falls():
    """Free ring of 250 ps: p1 falls at 100 ps, then p3, p5, p2 and p4 50 ps apart"""
    return {node: 100e-12 + step * PERIOD / 5 + PERIOD * np.arange(4) for node, step in ORDER.items()}


def test_tap_offsets_of_known_pulses():
    print("timing four later pulses against a ring with its falls 50 ps apart")

    # first pulse 3 ps after p1's fall at 350 ps, e = -3 ps
    first, error = 353e-12, -3e-12
    early = {"p3": 2e-12, "p5": 0.5e-12, "p2": -1e-12, "p4": -4e-12}
    rises = {node: first + ORDER[node] * PERIOD / 5 - early[node] for node in early}
    offsets = injection.tap_offsets(first, error, rises, natural_falls())
    for node in early:
        assert offsets[node] == pytest.approx(early[node], abs=1e-16)
    assert injection.worst_offset(offsets) == pytest.approx(-4e-12)


def test_tap_offsets_pair_the_first_pulse_far_ahead_of_its_fall():
    print("timing pulses that come 60 ps ahead of their falls")
    first, error = 290e-12, 60e-12
    rises = {node: first + ORDER[node] * PERIOD / 5 for node in ("p3", "p4")}
    offsets = injection.tap_offsets(first, error, rises, natural_falls())
    assert offsets["p3"] == pytest.approx(0.0, abs=1e-16)
    assert offsets["p4"] == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize("offsets, worst", [({"p3": 1e-12, "p4": -3e-12}, -3e-12),
                                            ({"p3": -3e-12, "p4": 1e-12}, -3e-12),
                                            ({"p3": 3e-12, "p4": -1e-12}, 3e-12),
                                            ({"p3": -1e-12, "p4": 3e-12}, 3e-12)])
def test_worst_offset_in_both_orders(offsets, worst):
    print(f"picking the offset furthest from zero of {offsets}")
    assert injection.worst_offset(offsets) == pytest.approx(worst)


@pytest.mark.parametrize("first, error, rises, natural", [
    (np.nan, 0.0, {"p3": 1e-10}, natural_falls()),
    (353e-12, -3e-12, {"p3": 1e-10}, None),
    (353e-12, -3e-12, {"p3": 1e-10}, {"p3": natural_falls()["p3"]}),
    (353e-12, -3e-12, {"p3": np.nan}, natural_falls()),
    (353e-12, -3e-12, {"p6": 4e-10}, natural_falls()),
])
def test_tap_offsets_fail_on_missing_input(first, error, rises, natural):
    print("checking that a missing first pulse, node or fall fails")
    with pytest.raises(ValueError):
        injection.tap_offsets(first, error, rises, natural)


@pytest.mark.parametrize("offsets", [{}, {"p3": np.nan}])
def test_worst_offset_fails_on_garbage(offsets):
    print(f"checking that {offsets} has no worst offset")
    with pytest.raises(ValueError):
        injection.worst_offset(offsets)


class DeckBench(injection.Bench):
    """Bench without a kit, for the lines of its decks"""

    def __init__(self, coarse, fine, mode=0):
        self.vdd = 0.7
        self.coarse, self.fine, self.mode = coarse, fine, mode
        self.line_state = {}


def code_levels(lines, prefix):
    """Level of every code source named V<prefix><bit>, by bit"""
    levels = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith(f"V{prefix}") and words[0][len(prefix) + 1:].isdigit():
            levels[int(words[0][len(prefix) + 1:])] = float(words[3])
    return levels


@pytest.mark.parametrize("mode", [0, 1])
def test_idle_deck_gives_the_pulse_replica_the_coarse_code(mode):
    lines = DeckBench(coarse=0b010011, fine=71, mode=mode).injection("0", "0.7", node="idle")
    pulse = [line for line in lines if line.startswith("Xpulse ")]
    assert pulse == ["Xpulse vdd_pulse vss ref inj_en c5 c4 c3 c2 c1 c0 pulse pulse_copy pulse_gen"]

    # c0, c1 and c4 high for code 19, bit order not swapped
    assert code_levels(lines, "c") == {0: 0.7, 1: 0.7, 2: 0.0, 3: 0.0, 4: 0.7, 5: 0.0}
    assert not any(line.split()[0] == "Ven" for line in lines)


def test_ring_deck_leaves_the_code_to_the_ring():
    lines = DeckBench(coarse=12, fine=54).injection("0", "0.7")
    assert code_levels(lines, "c") == {}
    assert any(line.endswith(" c5 c4 c3 c2 c1 c0 pulse pulse_copy pulse_gen") for line in lines)

"""Tests of the loop bench's own arithmetic"""

import importlib.util
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

VDD = 0.7


def source_value(text, time):
    """Evaluate the reference B source of a deck at the given times"""
    line = next(line for line in text.splitlines() if line.startswith("Bref "))
    expression = line.split("V=", 1)[1].replace("{vdd/2}", str(VDD / 2))
    return eval(expression, {"sin": np.sin, "tanh": np.tanh, "time": time})


def rising_crossings(text, stop):
    time = np.linspace(0, stop, int(stop / 0.5e-12) + 1)
    value = source_value(text, time)
    return loop.measure.crossings(time, value, VDD / 2, "rise")


# reference source

def test_reference_rises_where_asked():
    print("checking the reference's rising crossings without steps")
    rises = rising_crossings(loop.reference(4.15e-9), 20e-9)
    assert rises == pytest.approx(0.15e-9 + np.arange(5) * 4e-9, abs=0.01e-12)


def test_reference_phase_step_moves_later_edges_earlier():
    print("checking a 6 ps phase step between the second and third rise")
    rises = rising_crossings(loop.reference(1e-9, phase_step=(6e-9, 6e-12)), 20e-9)
    shift = rises - (1e-9 + np.arange(5) * 4e-9)
    assert shift == pytest.approx([0, 0, -6e-12, -6e-12, -6e-12], abs=0.01e-12)


def test_reference_frequency_step_shortens_later_periods():
    print("checking a frequency step of 1e-3 from the second rise")
    rises = rising_crossings(loop.reference(1e-9, frequency_step=(5e-9, 1e-3)), 22e-9)
    periods = np.diff(rises)
    assert periods[0] == pytest.approx(4e-9, abs=0.01e-12)
    assert periods[1:] == pytest.approx(4e-9 / 1.001, abs=0.02e-12)
    assert rises[1] == pytest.approx(5e-9, abs=0.01e-12)


# harness and core ports

VVP = """#! /usr/bin/vvp
S_0x1 .scope module, "loop_harness" "loop_harness" 2 4;
    .port_info 0 /INPUT 1 "ref";
    .port_info 1 /INPUT 1 "clk_cnt";
    .port_info 2 /INPUT 8 "t";
    .port_info 3 /INPUT 4 "q";
    .port_info 4 /OUTPUT 6 "c";
    .port_info 5 /OUTPUT 7 "f";
    .port_info 6 /OUTPUT 5 "n";
    .port_info 7 /OUTPUT 1 "cal16";
    .port_info 8 /OUTPUT 1 "ce";
    .port_info 9 /OUTPUT 1 "inj_en";
    .port_info 10 /OUTPUT 1 "div_rst";
    .port_info 11 /OUTPUT 1 "locked";
{extra}S_0x2 .scope module, "ctrl" "dut" 3 40;
    .port_info 0 /INPUT 1 "clk";
"""
DITHER_PORTS = ('    .port_info 12 /OUTPUT 6 "d";\n'
                '    .port_info 13 /OUTPUT 3 "u";\n')


def core_file(tmp_path, dither):
    ports = "+ cal16l cel injl drstl" + (" dl5 dl4 dl3 dl2 dl1 dl0 ul2 ul1 ul0" if dither else "")
    text = (".subckt ringinject vdd vss ref\n"
            "+ cl5 cl4 cl3 cl2 cl1 cl0 fl6 fl5 fl4 fl3 fl2 fl1 fl0 nl4 nl3 nl2 nl1 nl0\n"
            f"{ports}\n+ tl7 tl6 tl5 tl4 tl3 tl2 tl1 tl0 ql3 ql2 ql1 ql0 cntl clk_out\n"
            "Xdco vdd vss en c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 p1 p2 p3 p4 p5 dco\n.ends\n")
    (tmp_path / "ringinject.sp").write_text(text)


@pytest.mark.parametrize("dither", [False, True], ids=["today's ports", "with d and u"])
def test_logic_outputs_follow_the_harness(tmp_path, monkeypatch, dither):
    print(f"mapping the harness outputs onto the core, dither ports {dither}")
    core_file(tmp_path, dither)
    monkeypatch.setattr(loop, "SPICE_DIR", tmp_path)
    vvp = tmp_path / "harness.vvp"
    vvp.write_text(VVP.format(extra=DITHER_PORTS if dither else ""))
    nodes = loop.logic_outputs(vvp)
    assert nodes[:6] == ["cl5", "cl4", "cl3", "cl2", "cl1", "cl0"]
    assert nodes[18:23] == ["cal16l", "cel", "injl", "drstl", "locked"]
    codes = ["dl5", "dl4", "dl3", "dl2", "dl1", "dl0", "ul2", "ul1", "ul0"]
    assert nodes[23:] == (codes if dither else [])
    assert loop.core_ports()[-1] == "clk_out"


@pytest.mark.parametrize("harness_dither, core_dither", [(True, False), (False, True)],
                         ids=["harness ahead", "core ahead"])
def test_logic_outputs_refuse_a_mismatch(tmp_path, monkeypatch, harness_dither, core_dither):
    print("refusing a harness and a core with different code ports")
    core_file(tmp_path, core_dither)
    monkeypatch.setattr(loop, "SPICE_DIR", tmp_path)
    vvp = tmp_path / "harness.vvp"
    vvp.write_text(VVP.format(extra=DITHER_PORTS if harness_dither else ""))
    with pytest.raises(loop.spice.SimulationError):
        loop.logic_outputs(vvp)


def test_harness_ports_refuse_a_garbled_image(tmp_path):
    vvp = tmp_path / "harness.vvp"
    vvp.write_text(re.sub(r"\.port_info.*\n", "", VVP.format(extra="")))
    with pytest.raises(loop.spice.SimulationError):
        loop.harness_ports(vvp)


# logic log

HEADER = "time_ps state t k r2 f c locked count"


def test_read_log_in_both_layouts(tmp_path):
    print("reading a log with and without the u and d columns")
    path = tmp_path / "ctrl_log.txt"
    path.write_text(f"{HEADER}\n5164 INJ 00000011 2 1 50 18 0 0\n")
    assert loop.read_log(path)[0]["k"] == 2
    path.write_text(f"{HEADER} u d\n5164 TRACK 00000001 1 -1 51 18 0 1 5 16\n")
    row = loop.read_log(path)[0]
    assert (row["state"], row["f"], row["u"], row["d"]) == ("TRACK", 51, 5, 16)


@pytest.mark.parametrize("text", [
    "", "time_ps state t k\n", f"{HEADER}\n5164 INJ 0000001 2 1 50 18 0 0\n",
    f"{HEADER}\n5164 INJ 00000011 2 1 50 18 0\n", f"{HEADER}\n5164 INJ 00000011 two 1 50 18 0 0\n",
    f"{HEADER} u d\n5164 TRACK 00000001 1 -1 51 18 0 1 5\n"],
    ids=["empty", "short header", "short word", "short row", "word in a number", "no d"])
def test_read_log_refuses_garbled_lines(tmp_path, text):
    path = tmp_path / "ctrl_log.txt"
    path.write_text(text)
    with pytest.raises(loop.spice.SimulationError):
        loop.read_log(path)


def test_read_log_refuses_a_missing_file(tmp_path):
    with pytest.raises(loop.spice.SimulationError):
        loop.read_log(tmp_path / "ctrl_log.txt")


def test_pulse_rows_pair_each_pulse_with_its_rise():
    rows = [{"time": 4.31e-9 + index * 4e-9, "k": index} for index in range(5)]
    pulses = 4.32e-9 + np.arange(1, 4) * 4e-9
    assert [row["k"] for row in loop.pulse_rows(rows, pulses)] == [1, 2, 3]
    with pytest.raises(loop.spice.SimulationError):
        loop.pulse_rows(rows, pulses + 0.5e-9)


# settings and schedule

def test_ki_setting_holds_the_loop_gain():
    print("KI of the full run for g = 0.036 at 1.39 ps a code and g = 0.09")
    mantissa, shift = loop.ki_setting(0.036, 1.39)
    assert mantissa / 2 ** shift == pytest.approx(0.036 * 4.0 / 1.39, rel=0.02)
    assert loop.ki_setting(0.09, 1.39) == (17, 6)
    with pytest.raises(loop.spice.SimulationError):
        loop.ki_setting(100.0, 1.39)


def test_lock_schedule_keeps_the_quiet_period_whole():
    plan = loop.lock_schedule(0)
    assert plan["quiet"] == 3
    assert plan["phase"] - plan["quiet"] == loop.DITHER_PERIOD
    assert plan["frequency"] - plan["phase"] == loop.PHASE_CYCLES == 5
    assert plan["last"] - plan["frequency"] + 1 == loop.FREQUENCY_CYCLES == 12


def test_model_starts_a_whole_number_of_dither_periods_short():
    print("the model's pulses before the step keep the dither's phase and let the FTL act")
    assert loop.state_lead(loop.lock_schedule(0)) == 3
    for phase in range(8, 30):
        lead = loop.state_lead({"phase": phase})
        assert (phase - lead) % loop.DITHER_PERIOD == 0 and 3 <= lead < 11


def test_model_scenario_places_the_state_and_the_steps():
    plan = loop.lock_schedule(0)
    fits = {"boundary_mid_ps": -2.5}
    codes = {"coarse": 17, "trim": 30, "ki_mantissa": 22, "ki_shift": 8}
    state = {"fine": 88, "integrator": 88 * 65536 + 1234, "e_lead_ps": -3.2}
    scenario = loop.model_scenario(fits, codes, state, plan, 3, 12.0, 8.4)
    assert scenario["ftl_state"] == {"rise": 6, "integrator": 88 * 65536 + 1234}
    phase, frequency = scenario["stimulus"]
    assert (phase["cycle"], phase["size_ps"]) == (6, -12.0)
    assert (frequency["cycle"], frequency["size_ps"]) == (6 + 5 - 1, -8.4)
    assert scenario["cycles"] == 6 + 16 + 2
    assert scenario["codes"]["trim"] == 30 and scenario["tdc_boundary_ps"] == -2.5


def test_handover_counts_every_write(tmp_path):
    class Context:
        run_dir = tmp_path
        corner = "ss"

    print("seven preset lines and two more writes")
    loop.write_preset(Context, 18, 50, 0, 13, 7, 26)
    assert "trim 26" in (tmp_path / "preset.txt").read_text()
    assert loop.handover_time(Context) == pytest.approx(0.1e-9 * (4 + 2 * 9))


def test_multiphase_preset_sets_the_mode(tmp_path):
    class Context:
        run_dir = tmp_path
        corner = "tt"
        extra = {"injection_mode": 1}

    print("a multiphase preset: eight lines, the trim and the mode")
    loop.write_preset(Context, 17, 89, 0, 22, 8, 10)
    lines = (tmp_path / "preset.txt").read_text().splitlines()
    assert lines[-2:] == ["trim 10", "mode 1"]
    assert loop.handover_time(Context) == pytest.approx(0.1e-9 * (4 + 2 * 10))

    # the default mode writes no mode line
    Context.extra = {}
    loop.write_preset(Context, 17, 89, 0, 22, 8, 31)
    assert "mode" not in (tmp_path / "preset.txt").read_text()


FITS = {"boundary_mid_ps": -2.9, "trim_step_ps": 0.44, "setpoint_ps": -3.4}


def test_trim_code_comes_from_the_fitted_boundary():
    print("a boundary 0.5 ps above e* at mid code takes one step down")
    code, boundary = loop.trim_from_fits(FITS)
    assert code == 31
    assert boundary == pytest.approx(-2.9 - 0.44)
    print("a boundary 2 ps below takes five steps up")
    code, boundary = loop.trim_from_fits(dict(FITS, boundary_mid_ps=-5.4))
    assert code == 37
    assert boundary == pytest.approx(-5.4 + 5 * 0.44)


def test_multiphase_trim_follows_its_own_set_point():
    print("the multiphase e* of -12.4 ps lies 21 steps below the single-node code")
    single, _ = loop.trim_from_fits(dict(FITS, boundary_mid_ps=-3.4))
    multi, boundary = loop.trim_from_fits(dict(FITS, boundary_mid_ps=-3.4, setpoint_ps=-12.4))
    assert (single, multi) == (32, 32 - 20)
    assert abs(boundary + 12.4) <= 0.22


def test_trim_code_refuses_a_missing_fit():
    with pytest.raises(KeyError):
        loop.trim_from_fits({"trim_step_ps": 0.44, "setpoint_ps": -3.4})
    with pytest.raises(ValueError):
        loop.trim_from_fits(dict(FITS, trim_step_ps=0.0))


def linear_fits(base_ps=250.0, slope_ps=0.088, coarse=17):
    """A DCO fit whose period is base + slope (f - 64) at every band"""
    return {"coarse": coarse, "period_coefficients": [base_ps - 64 * slope_ps, 0.0, 0.0, slope_ps,
                                                      0.0, 0.0]}


def test_gain_codes_count_as_the_logic(monkeypatch):
    print("counts over 96 reference cycles at fine codes 16 and 112, GAIN_TARGET 1050")
    monkeypatch.setattr(loop.gain, "reset_gain_target", lambda: 1050)
    fits = linear_fits()
    codes = loop.gain_codes(fits)
    counts = [int(96 * 4000 / (250 + 0.088 * (code - 64))) for code in (16, 112)]
    assert codes["gain_difference"] == counts[0] - counts[1]
    assert (codes["ki_mantissa"], codes["ki_shift"]) == loop.gain.ki_setting(1050, 16,
                                                                             counts[0] - counts[1])
    print("twice the fine gain halves KI")
    double = loop.gain_codes(linear_fits(slope_ps=0.176))
    assert double["ki_mantissa"] / 2 ** double["ki_shift"] == pytest.approx(
        codes["ki_mantissa"] / 2 ** codes["ki_shift"] / 2, rel=0.07)


def test_gain_codes_refuse_a_fine_code_without_gain(monkeypatch):
    monkeypatch.setattr(loop.gain, "reset_gain_target", lambda: 1050)
    with pytest.raises(loop.spice.SimulationError):
        loop.gain_codes(linear_fits(slope_ps=-0.088))


def test_quiet_core_keeps_the_idle_line_as_loads():
    print("the quiet core has no multiphase line, only its first stage and injector drains")
    text = loop.quiet_core_text(loop.static_levels(17, 32))
    lines = text.splitlines()
    assert lines[0].startswith(".subckt ringinject_quiet vdd vss ref")
    assert not any(line.startswith("Xmulti ") for line in lines)
    assert sum(line.startswith("Xmulti_inj") and line.endswith("multi_nmos") for line in lines) == 4
    assert any(line.startswith("Xmulti_start ") and " ref " in line for line in lines)
    assert lines[-1] == ".ends"
    full = loop.core_lines()
    assert len([line for line in lines if line.startswith("X")]) == len(
        [line for line in full if line.startswith("X")]) - 1 + 5 - 20


def test_quiet_core_holds_the_static_codes():
    print("coarse 17, N = 16 and trim 32 held by sources; the fine code keeps its drivers")
    lines = loop.quiet_core_text(loop.static_levels(17, 32)).splitlines()
    held = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Vhold_")}
    assert len(held) == 20
    assert [held[f"c{bit}"] for bit in reversed(range(6))] == [
        "{0*vdd}", "{1*vdd}", "{0*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}"]
    assert [held[f"n{bit}"] for bit in reversed(range(5))] == ["{1*vdd}"] + ["{0*vdd}"] * 4
    assert held["d5"] == "{1*vdd}" and held["ce"] == "{1*vdd}" and held["cal16"] == "{0*vdd}"
    assert sum(line.startswith("Xbuf_f") for line in lines) == 7
    assert any(line.startswith("Xbuf_inj ") for line in lines)
    with pytest.raises(loop.spice.SimulationError):
        loop.quiet_core_text(dict(loop.static_levels(17, 32), nothere=1))


def deck_context(tmp_path, multiphase):
    return SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                           run_dir=tmp_path, extra={"injection_mode": "multi"} if multiphase else {})


@pytest.mark.parametrize("multiphase", [False, True])
def test_natural_deck_drives_injml(tmp_path, multiphase):
    print(f"natural-period deck, multiphase {multiphase}: injml at the mode's level")
    ctx = deck_context(tmp_path, multiphase)
    quiet = loop.quiet_mode(ctx, 17, 32)
    deck, prefix = loop.free_running_deck(ctx, (), 17, 88, 6e-9, "3.2p", 32, divider=True,
                                          quiet=quiet)
    sources = {line.split()[1]: line.split()[3] for line in deck.splitlines()
               if line.startswith("V") and len(line.split()) == 4}
    assert sources["injml"] == ("{1*vdd}" if multiphase else "{0*vdd}")
    assert sources["injl"] == "{0*vdd}" and sources["drstl"] == "{0*vdd}"
    assert set(sources) >= loop.ctrl_inputs()
    assert prefix == "xcore."
    if multiphase:
        assert quiet is None and deck.count(" ringinject\n") == 1
    else:
        core = (tmp_path / "ringinject_quiet.sp").read_text()
        assert "Vhold_inj_mode inj_mode vss {0*vdd}" in core


def test_natural_deck_fails_on_a_port_it_does_not_drive(tmp_path, monkeypatch):
    print("a ctrl port that the deck does not know, then a core without injml")
    ctx = deck_context(tmp_path, False)
    inputs = loop.ctrl_inputs()
    monkeypatch.setattr(loop, "ctrl_inputs", lambda: inputs | {"newl"})
    with pytest.raises(loop.spice.SimulationError, match="undriven \\['newl'\\]"):
        loop.free_running_deck(ctx, (), 17, 88, 6e-9, "3.2p", 32, divider=True)
    monkeypatch.undo()
    ports = [port for port in loop.core_ports() if port != "injml"]
    monkeypatch.setattr(loop, "core_ports", lambda: ports)
    with pytest.raises(loop.spice.SimulationError, match="driven \\['injml'\\]"):
        loop.free_running_deck(ctx, (), 17, 88, 6e-9, "3.2p", 32, divider=True)

# measurements of the run in lock

def test_edge_slip_of_a_known_period():
    print("a 250.3 ps ring is 4.8 ps slow a reference cycle at N = 16, a 249.7 ps one 4.8 fast")
    falls = 1e-9 + np.arange(40) * 250.3e-12
    assert loop.edge_slip_ps(falls, 2e-9, 10e-9) == pytest.approx(4.8, abs=1e-6)
    fast = 1e-9 + np.arange(40) * 249.7e-12
    assert loop.edge_slip_ps(fast, 2e-9, 10e-9) == pytest.approx(-4.8, abs=1e-6)
    print("half the divide ratio against half the reference period")
    assert loop.edge_slip_ps(falls, 2e-9, 10e-9, ndiv=8, reference=2e-9) == pytest.approx(2.4,
                                                                                         abs=1e-6)


def test_edge_slip_takes_only_the_window():
    print("edges outside the window, here a pulse's shift, do not move the slip")
    falls = 1e-9 + np.arange(40) * 250.3e-12
    falls[falls > 6e-9] += 3e-12
    assert loop.edge_slip_ps(falls, 1.5e-9, 5.9e-9) == pytest.approx(4.8, abs=1e-6)
    assert loop.edge_slip_ps(falls, 6.1e-9, 10e-9) == pytest.approx(4.8, abs=1e-6)


@pytest.mark.parametrize("falls", [np.array([1e-9, 1.25e-9, np.nan, 1.75e-9, 2e-9]),
                                   np.array([1e-9, 1.5e-9, 1.25e-9, 1.75e-9, 2e-9]),
                                   np.array([1e-9, 1.25e-9, 1.5e-9])],
                         ids=["NaN", "out of order", "too few"])
def test_edge_slip_refuses_garbled_edges(falls):
    with pytest.raises(ValueError):
        loop.edge_slip_ps(falls, 0.0, 3e-9)


def test_quiet_slips_a_cycle_each():
    print("two cycles of 250.3 ps, then one of 249.9 ps, between pulses 4 ns apart")
    periods = [250.3e-12] * 32 + [249.9e-12] * 16
    falls = 0.1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    pulses = 0.05e-9 + np.arange(4) * 4e-9
    slips = loop.quiet_slips(falls, pulses, 0, 3)
    assert slips == pytest.approx([4.8, 4.8, -1.6], abs=0.02)


def dithered_readings(boundary_ps, errors, step=0.47, taps=None):
    """Readings that the model's TDC gives: k taps below e less the dither's delay"""
    taps = np.arange(-1, 7) * 3.3 if taps is None else taps
    dither = np.array([0, 4, 2, 6, 1, 5, 3, 7])[:len(errors)]
    held = np.asarray(errors) - dither * step
    base = boundary_ps - 3.5 * step
    readings = np.array([np.sum(value - base > taps) for value in held])
    return readings, dither


TAPS = np.arange(-1, 7) * 3.3


# e over one dither period of the quiet run, about a boundary at -3 ps
QUIET_ERRORS = -3.0 + np.array([0.3, -0.2, 0.1, 0.4, -0.3, 0.2, 0.0, -0.1])


def test_boundary_read_back_from_dithered_readings():
    print("a boundary at -3.0 ps read from eight readings with e near it")
    errors = QUIET_ERRORS.copy()
    readings, dither = dithered_readings(-3.0, errors)
    assert set(readings) == {1, 2}
    found = loop.boundary_from_readings(errors, readings, dither, 0.47, TAPS)
    assert found == pytest.approx(-3.0, abs=0.3)
    print("a boundary 1 ps lower reads 1 ps lower")
    readings, dither = dithered_readings(-4.0, errors)
    assert loop.boundary_from_readings(errors, readings, dither, 0.47, TAPS) == pytest.approx(
        -4.0, abs=0.3)


def test_boundary_reads_from_upper_codes_too():
    print("e held 4 ps above the boundary reads codes 2 and 3, and still finds it")
    errors = 1.0 + np.array([0.3, -0.2, 0.1, 0.4, -0.3, 0.2, 0.0, -0.1])
    readings, dither = dithered_readings(-3.0, errors)
    assert set(readings) <= {2, 3} and 3 in readings
    assert loop.boundary_from_readings(errors, readings, dither, 0.47, TAPS) == pytest.approx(
        -3.0, abs=0.4)


def test_boundary_does_not_depend_on_the_order():
    errors = QUIET_ERRORS.copy()
    readings, dither = dithered_readings(-3.0, errors)
    forward = loop.boundary_from_readings(errors, readings, dither, 0.47, TAPS)
    backward = loop.boundary_from_readings(errors[::-1], readings[::-1], dither[::-1], 0.47, TAPS)
    assert forward == pytest.approx(backward)


def test_boundary_catches_a_wrong_dither_step_and_sign():
    print("e 1 ps above the boundary: twice the dither step, or the dither taken the wrong way, "
          "moves the answer")
    errors = -2.0 + np.array([0.1, -0.1, 0.05, 0.1, -0.05, 0.0, 0.05, -0.1])
    readings, dither = dithered_readings(-3.0, errors)
    right = loop.boundary_from_readings(errors, readings, dither, 0.47, TAPS)
    assert right == pytest.approx(-3.0, abs=0.3)
    for step, codes in ((0.94, dither), (0.47, 7 - dither)):
        try:
            wrong = loop.boundary_from_readings(errors, readings, codes, step, TAPS)
        except ValueError:
            continue
        assert abs(wrong - right) > 0.6


@pytest.mark.parametrize("change", ["short", "nan", "reading 9", "dither 8", "all zero",
                                    "taps falling", "no step"])
def test_boundary_refuses_garbled_input(change):
    errors = QUIET_ERRORS.copy()
    readings, dither = dithered_readings(-3.0, errors)
    taps, step = TAPS, 0.47
    if change == "short":
        readings = readings[:-1]
    elif change == "nan":
        errors = errors.copy()
        errors[2] = np.nan
    elif change == "reading 9":
        readings = readings.copy()
        readings[0] = 9
    elif change == "dither 8":
        dither = dither.copy()
        dither[0] = 8
    elif change == "all zero":
        readings = np.zeros(8, dtype=int)
    elif change == "taps falling":
        taps = TAPS[::-1]
    elif change == "no step":
        step = 0.0
    with pytest.raises(ValueError):
        loop.boundary_from_readings(errors, readings, dither, step, taps)


def test_boundary_with_linear_start_delays_matches_the_dither_steps():
    print("start delays on the fitted line, 30 ps apart from the codes, give the same boundary")
    errors = QUIET_ERRORS.copy()
    readings, dither = dithered_readings(-3.0, errors)
    plain = loop.boundary_from_readings(errors, readings, dither, 0.47, TAPS)
    delays = 30.0 + dither * 0.47
    assert loop.boundary_from_readings(errors, readings, dither, 0.47, TAPS,
                                       delays=delays) == pytest.approx(plain)


def test_boundary_follows_the_measured_start_delays():
    print("code 1 starts 1 ps late: the readings made with it read the boundary back only "
          "from the measured delays")
    dither = np.array([0, 4, 2, 6, 1, 5, 3, 7])
    delays = 30.0 + dither * 0.47 + np.where(dither == 1, 1.0, 0.0)
    errors = QUIET_ERRORS.copy()
    base = -3.0 - 3.5 * 0.47
    held = errors - (delays - delays.mean() + 3.5 * 0.47)
    readings = np.array([np.sum(value - base > TAPS) for value in held])
    found = loop.boundary_from_readings(errors, readings, dither, 0.47, TAPS, delays=delays)
    assert found == pytest.approx(-3.0, abs=0.3)
    print("a 1 ps later start on every code moves nothing, because only the spread counts")
    assert loop.boundary_from_readings(errors, readings, dither, 0.47, TAPS,
                                       delays=delays + 1.0) == pytest.approx(found)


@pytest.mark.parametrize("change", ["short", "nan"])
def test_boundary_refuses_garbled_start_delays(change):
    errors = QUIET_ERRORS.copy()
    readings, dither = dithered_readings(-3.0, errors)
    delays = 30.0 + dither * 0.47
    delays = delays[:-1] if change == "short" else np.where(dither == 2, np.nan, delays)
    with pytest.raises(ValueError):
        loop.boundary_from_readings(errors, readings, dither, 0.47, TAPS, delays=delays)


def start_edges(delays, period=4e-9):
    """Pulses, their pulse_copy rises 0.05 ps later, and start_t rises and falls"""
    pulses = 1e-9 + period * np.arange(len(delays))
    copies = pulses + 0.05e-12
    rises = copies + np.asarray(delays) * 1e-12
    return pulses, copies, np.sort(np.concatenate([rises, rises + period / 2]))


def test_start_delays_read_each_pulse():
    print("start delays of 31.7, 33.8 and 32.8 ps, with the return edges 2 ns later")
    pulses, copies, starts = start_edges([31.7, 33.8, 32.8])
    assert loop.start_delays(pulses, copies, starts) == pytest.approx([31.7, 33.8, 32.8])


def test_start_delays_refuse_swapped_or_missing_edges():
    pulses, copies, starts = start_edges([31.7, 33.8, 32.8])
    print("start_t taken for pulse_copy")
    with pytest.raises(ValueError):
        loop.start_delays(pulses, starts, copies)
    print("a pulse without its pulse_copy rise")
    with pytest.raises(ValueError):
        loop.start_delays(pulses, copies[:-1], starts)
    print("a pulse without its start_t rise")
    with pytest.raises(ValueError):
        loop.start_delays(pulses, copies, starts[starts < pulses[-1]])


def test_dither_deviation_finds_a_late_code_with_its_sign():
    print("code 1 starts 1 ps late and code 6 0.5 ps early on a 0.5 ps line")
    dither = np.array([0, 4, 2, 6, 1, 5, 3, 7])
    excess = np.where(dither == 1, 1.0, 0.0) - np.where(dither == 6, 0.5, 0.0)
    delays = 31.0 + 0.5 * dither + excess
    assert loop.dither_deviation(delays, dither, 0.5) == pytest.approx(1.0 - 0.0625)
    assert loop.dither_deviation(delays[::-1], dither[::-1], 0.5) == pytest.approx(1.0 - 0.0625)
    print("code 1 early instead gives the sign")
    delays = 31.0 + 0.5 * dither - 2 * np.where(dither == 1, 1.0, 0.0)
    assert loop.dither_deviation(delays, dither, 0.5) == pytest.approx(-2.0 + 0.25)
    print("a line of twice the fitted step departs by 3.5 steps at the ends")
    assert abs(loop.dither_deviation(31.0 + 1.0 * dither, dither, 0.5)) == pytest.approx(1.75)


@pytest.mark.parametrize("change", ["short", "nan", "one code", "no step"])
def test_dither_deviation_refuses_garbled_input(change):
    dither = np.array([0, 4, 2, 6, 1, 5, 3, 7])
    delays, step = 31.0 + 0.5 * dither, 0.5
    if change == "short":
        delays = delays[:-1]
    elif change == "nan":
        delays = np.where(dither == 3, np.nan, delays)
    elif change == "one code":
        dither = np.zeros(8, dtype=int)
    elif change == "no step":
        step = 0.0
    with pytest.raises(ValueError):
        loop.dither_deviation(delays, dither, step)


# signs of the corrections

@pytest.mark.parametrize("step", [12.0, -12.0], ids=["towards slow", "towards fast"])
def test_phase_correction_follows_the_step(step):
    decay = np.array([1.0, 0.55, 0.3, 0.17, 0.09])
    assert loop.phase_corrected(step * decay, step)
    assert not loop.phase_corrected(-step * decay, step)
    assert not loop.phase_corrected(step * np.ones(5), step)


RESPONSE = np.array([8.4, 11.0, 12.2, 11.8, 10.5, 8.9, 7.2, 5.8, 4.5, 3.6, 2.9, 2.4])


def test_frequency_correction_needs_the_integrator_to_move():
    print("the integrator must move half a code towards a faster ring")
    assert loop.frequency_corrected(RESPONSE, 1.0, 88.2, 87.7)
    assert loop.frequency_corrected(RESPONSE, 1.0, 88.2, 84.0)
    assert not loop.frequency_corrected(RESPONSE, 1.0, 88.2, 87.8)
    assert not loop.frequency_corrected(RESPONSE, 1.0, 88.2, 88.2)
    assert not loop.frequency_corrected(RESPONSE, 1.0, 88.2, 89.0)
    print("the other sign: a fast step needs a higher code")
    assert loop.frequency_corrected(-RESPONSE, -1.0, 88.2, 88.7)
    assert not loop.frequency_corrected(-RESPONSE, -1.0, 88.2, 87.7)


def test_frequency_correction_needs_e_to_turn_back():
    print("e must end half a picosecond below its peak, whichever cycle holds the peak")
    assert not loop.frequency_corrected(np.sort(RESPONSE), 1.0, 88.2, 87.0)
    flat = np.concatenate([RESPONSE[:3], [12.0] * 9])
    assert not loop.frequency_corrected(flat, 1.0, 88.2, 87.0)
    assert loop.frequency_corrected(np.concatenate([[12.2], RESPONSE[1:]]), 1.0, 88.2, 87.0)
    assert loop.frequency_corrected(np.concatenate([RESPONSE[:-1], [11.7]]), 1.0, 88.2, 87.0)
    assert not loop.frequency_corrected(np.concatenate([RESPONSE[:-1], [11.8]]), 1.0, 88.2, 87.0)
    assert not loop.frequency_corrected(-RESPONSE, 1.0, 88.2, 87.0)


def test_frequency_correction_refuses_garbled_input():
    with pytest.raises(ValueError):
        loop.frequency_corrected(np.array([4.0]), 1.0, 88.2, 87.0)
    with pytest.raises(ValueError):
        loop.frequency_corrected(np.array([4.0, np.nan, 3.0]), 1.0, 88.2, 87.0)
    with pytest.raises(ValueError):
        loop.frequency_corrected(RESPONSE, 1.0, float("nan"), 87.0)


def test_fit_slip_at_the_codes():
    print("the fit's slip a cycle at one code and at a run of codes, N = 16")
    fits = linear_fits()
    assert loop.fit_slip_ps(fits, 17, 64) == pytest.approx(0.0, abs=1e-9)
    assert loop.fit_slip_ps(fits, 17, [64, 65, 63]) == pytest.approx([0.0, 1.408, -1.408])


def test_fit_code_on_the_band():
    print("the code for 4.5 ps of slip lies 4.5 / 1.408 codes above the code for none")
    fits = linear_fits()
    assert loop.fit_code(fits, 17, 0.0) == pytest.approx(64.0)
    assert loop.fit_code(fits, 17, 4.5) == pytest.approx(64 + 4.5 / 1.408)
    with pytest.raises(loop.spice.SimulationError):
        loop.fit_code(linear_fits(slope_ps=-0.088), 17, 4.5)


def test_refit_band_puts_the_line_through_the_free_runs():
    print("a band refit to -2.2 ps at code 84 and 1.413 ps a code")
    fits = {"period_coefficients": [242.9, 5.62, -0.01, 0.0878, 0.0001, 0.0]}
    refit = dict(fits, period_coefficients=loop.refit_band(fits["period_coefficients"], 17, 84,
                                                           -2.2, 1.413))
    assert loop.fit_slip_ps(refit, 17, [84, 89, 100]) == pytest.approx([-2.2, -2.2 + 5 * 1.413,
                                                                        -2.2 + 16 * 1.413])
    assert refit["period_coefficients"][1:3] == fits["period_coefficients"][1:3]

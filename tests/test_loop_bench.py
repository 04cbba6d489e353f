"""Tests of the loop bench's own arithmetic"""

import importlib.util
import re
from pathlib import Path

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
    print("KI for g = 0.036 at 1.39 ps a code and g = 0.09")
    mantissa, shift = loop.ki_setting(0.036, 1.39)
    assert mantissa / 2 ** shift == pytest.approx(0.036 * 4.0 / 1.39, rel=0.02)
    assert loop.ki_setting(0.09, 1.39) == (17, 6)
    with pytest.raises(loop.spice.SimulationError):
        loop.ki_setting(100.0, 1.39)


def test_lock_schedule_keeps_the_quiet_period_whole():
    plan = loop.lock_schedule(0)
    assert plan["quiet"] == 4
    assert plan["phase"] - plan["quiet"] == loop.DITHER_PERIOD
    assert plan["frequency"] - plan["phase"] == loop.PHASE_CYCLES
    assert plan["last"] - plan["frequency"] + 1 == loop.FREQUENCY_CYCLES


def test_handover_counts_every_write(tmp_path):
    class Context:
        run_dir = tmp_path
        corner = "ss"

    print("seven preset lines and two more writes")
    loop.write_preset(Context, 18, 50, 0, 13, 7)
    assert "trim 26" in (tmp_path / "preset.txt").read_text()
    assert loop.handover_time(Context) == pytest.approx(0.2e-9 * (4 + 2 * 9))


def test_multiphase_preset_sets_the_mode_and_its_trim(tmp_path):
    class Context:
        run_dir = tmp_path
        corner = "tt"
        extra = {"injection_mode": 1}

    print("a multiphase preset: eight lines, the mode and the lower trim code")
    loop.write_preset(Context, 17, 89, 0, 22, 8)
    lines = (tmp_path / "preset.txt").read_text().splitlines()
    assert lines[-2:] == [f"trim {loop.TRIM_CODES_MULTI['tt']}", "mode 1"]
    assert loop.TRIM_CODES_MULTI["tt"] < loop.TRIM_CODES["tt"]
    assert loop.handover_time(Context) == pytest.approx(0.2e-9 * (4 + 2 * 10))

    # the default mode writes no mode line
    Context.extra = {}
    loop.write_preset(Context, 17, 89, 0, 22, 8)
    assert "mode" not in (tmp_path / "preset.txt").read_text()


def test_multiphase_trim_code_exists_at_tt_only():
    class Context:
        corner = "ss"
        extra = {"injection_mode": 1}

    print("multiphase runs at tt only, so ss has no trim code")
    with pytest.raises(loop.spice.SimulationError):
        loop.trim_code(Context)


def test_trim_code_of_an_unknown_corner_fails():
    class Context:
        corner = "slow_cold"

    print("a corner without a trim code must fail")
    with pytest.raises(loop.spice.SimulationError):
        loop.trim_code(Context)


# signs of the corrections

@pytest.mark.parametrize("step", [6.0, -6.0], ids=["towards slow", "towards fast"])
def test_phase_correction_follows_the_step(step):
    decay = np.array([1.0, 0.55, 0.3, 0.17, 0.09])
    assert loop.phase_corrected(step * decay, step)
    assert not loop.phase_corrected(-step * decay, step)
    assert not loop.phase_corrected(step * np.ones(5), step)


def test_frequency_correction_needs_the_fine_code_to_move():
    response = np.array([4.2, 7.0, 8.5, 9.0, 8.8, 8.2, 7.5, 6.6, 5.8, 5.1])
    assert loop.frequency_corrected(response, 1.0, 50.0, 48.0)
    assert not loop.frequency_corrected(response, 1.0, 50.0, 50.0)
    assert not loop.frequency_corrected(response, 1.0, 50.0, 52.0)
    assert not loop.frequency_corrected(-response, 1.0, 50.0, 48.0)
    assert not loop.frequency_corrected(np.sort(response), 1.0, 50.0, 48.0)
    assert loop.frequency_corrected(-response, -1.0, 50.0, 52.0)

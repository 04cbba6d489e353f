"""Tests of the loop control RTL in Icarus Verilog."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
HARNESS = ROOT / "benches" / "loop_harness.sv"
BENCHES = ROOT / "tests" / "rtl"
LOGIC = ROOT / "benches" / "logic"

sys.path.insert(0, str(ROOT / "benches"))
import logic as logic_bench  # noqa: E402

HARNESS_PORTS = [
    ("INPUT", 1, "ref"),
    ("INPUT", 1, "clk_cnt"),
    ("INPUT", 8, "t"),
    ("INPUT", 4, "q"),
    ("OUTPUT", 6, "c"),
    ("OUTPUT", 7, "f"),
    ("OUTPUT", 5, "n"),
    ("OUTPUT", 1, "cal16"),
    ("OUTPUT", 1, "ce"),
    ("OUTPUT", 1, "inj_en"),
    ("OUTPUT", 1, "div_rst"),
    ("OUTPUT", 1, "locked"),
    ("OUTPUT", 6, "d"),
    ("OUTPUT", 3, "u"),
    ("OUTPUT", 1, "inj_mode"),
]

GOOD_PRESET = """\
coarse 20
fine 70
ndiv 17
pullin 5

# loop gains
ki_mantissa 21
ki_shift 6
kp 0
setpoint 4
trim 45
mode 1
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the RTL cannot be checked")
    return path


def compile_bench(top, sources, output):
    command = [tool("iverilog"), "-g2012", "-Wall", "-I", str(LOGIC),
               "-o", str(output), "-s", top] + [str(s) for s in sources]
    print(f"compiling {top}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    messages = result.stdout + result.stderr
    assert result.returncode == 0, f"iverilog failed for {top}:\n{messages}"
    assert not re.search(r"warning|sorry", messages, re.IGNORECASE), \
        f"iverilog warnings for {top}:\n{messages}"
    return output


def run_bench(image, folder, *arguments):
    print(f"running {image.name} in {folder}", flush=True)
    result = subprocess.run([tool("vvp"), "-n", str(image), *arguments], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    for line in output.splitlines():
        if line.startswith(("PASS", "FAIL", "INFO", "loop_harness")):
            print(f"  {line}", flush=True)
    return result.returncode, output


def check_bench(top, tmp_path):
    image = compile_bench(top, RTL + [BENCHES / f"{top}.sv"], tmp_path / f"{top}.vvp")
    code, output = run_bench(image, tmp_path)
    assert code == 0, f"{top} exited with {code}:\n{output}"
    assert not any(line.startswith("FAIL") for line in output.splitlines()), output
    assert f"PASS {top}" in output, output


def test_decode_sign(tmp_path):
    check_bench("tb_decode_sign", tmp_path)


def test_sequencer(tmp_path):
    check_bench("tb_sequencer", tmp_path)


def test_setpoint_trim(tmp_path):
    check_bench("tb_trim", tmp_path)


def test_injection_mode_register(tmp_path):
    check_bench("tb_inj_mode", tmp_path)


def reset_test(tmp_path, design):
    image = compile_bench("tb_reset", design + [LOGIC / "tb_reset.sv"], tmp_path / "tb_reset.vvp")
    code, output = run_bench(image, tmp_path)
    assert code == 0, output
    return logic_bench.parse_reset(output)


def test_reset_unknowns(tmp_path):
    assert reset_test(tmp_path, RTL) == 0


def test_reset_test_counts_unknown_bits(tmp_path):
    # the stub leaves c[1:0] unknown and u[2:0] floating
    assert reset_test(tmp_path, [BENCHES / "ctrl_unknown_stub.sv"]) == 5


def test_count_crossing(tmp_path):
    check_bench("tb_count", tmp_path)


def test_harness_ports(tmp_path):
    image = compile_bench("loop_harness", RTL + [HARNESS], tmp_path / "loop_harness.vvp")
    text = image.read_text()
    roots = re.findall(r'^\S+ \.scope module, "(\w+)" "\w+" [\d ]+;$', text, re.MULTILINE)
    assert roots == ["loop_harness"], f"root modules: {roots}"
    block = text[text.index('.scope module, "loop_harness"'):]
    block = block[:block.index(".scope", 10)]
    ports = [(direction, int(width), name) for _, direction, width, name in
             re.findall(r'\.port_info (\d+) /(\w+) (\d+) "(\w+)"', block)]
    assert ports == HARNESS_PORTS


@pytest.mark.parametrize("preset, message", [
    (None, "cannot open preset.txt"),
    ("coarse 20\nfine\n", "line 2"),
    ("coarse 20\nfine 0x10\n", "line 2"),
    ("kp abc\n", "line 1"),
    ("pullin -3\n", "outside"),
    ("coarse 64\n", "outside"),
    ("trim 64\n", "outside"),
    ("divider 16\n", "unknown key"),
    ("fine 12 13\n", "line 1"),
    ("mode 2\n", "outside"),
])
def test_harness_rejects_bad_preset(tmp_path, preset, message):
    image = compile_bench("loop_harness", RTL + [HARNESS], tmp_path / "loop_harness.vvp")
    if preset is not None:
        (tmp_path / "preset.txt").write_text(preset)
    code, output = run_bench(image, tmp_path)
    assert code != 0, f"harness accepted {preset!r}:\n{output}"
    assert "error" in output and message in output, output


def test_harness_log(tmp_path):
    cycles = 200
    (tmp_path / "preset.txt").write_text(GOOD_PRESET)
    image = compile_bench("tb_harness", RTL + [HARNESS, BENCHES / "tb_harness.sv"],
                          tmp_path / "tb_harness.vvp")
    code, output = run_bench(image, tmp_path, f"+cycles={cycles}")
    assert code == 0 and "PASS tb_harness" in output, output
    for key in ("coarse 20", "fine 70", "ndiv 17", "pullin 5", "kp 0", "setpoint 4", "trim 45", "mode 1"):
        assert f"loop_harness: preset {key}" in output

    lines = (tmp_path / "ctrl_log.txt").read_text().splitlines()
    assert lines[0].split() == ["time_ps", "state", "t", "k", "r2", "f", "c", "locked", "count",
                                "u", "d"]
    rows = [line.split() for line in lines[1:]]
    assert len(rows) == cycles
    print(f"  {len(rows)} log lines, last: {lines[-1]}", flush=True)

    times = [int(row[0]) for row in rows]
    assert all(later - earlier == 4000 for earlier, later in zip(times, times[1:]))
    for row in rows:
        word, k, r2 = row[2], int(row[3]), int(row[4])
        # the preset set-point 4 applies once written; reset leaves 2
        setpoint = 2 if row[1] == "RESET" and r2 == 2 * k - 3 else 4
        assert re.fullmatch(r"[01]{8}", word) and word.count("1") == k
        assert r2 == 2 * k - 2 * setpoint + 1

    states = [row[1] for row in rows]
    order = [state for i, state in enumerate(states) if i == 0 or states[i - 1] != state]
    assert order == ["RESET", "INJ", "TRACK", "LOCKED"], order
    assert all(int(row[6]) == 20 for row in rows if row[1] != "RESET")
    assert all(int(row[5]) == 70 for row in rows if row[1] == "INJ")
    locked_rows = [row for row in rows if row[1] == "LOCKED"]
    assert all(row[7] == "1" and row[8] == "1" for row in locked_rows)
    assert all(49 <= int(row[5]) <= 52 for row in locked_rows)

    # dither steps through all eight codes in every period, the trim code stays at its preset
    dither = [int(row[9]) for row in rows if row[1] == "LOCKED"]
    assert len(dither) >= 16
    assert all(sorted(dither[i:i + 8]) == list(range(8)) for i in range(len(dither) - 8))
    assert all(int(row[9]) == 0 for row in rows if row[1] in ("RESET", "INJ"))
    assert all(int(row[10]) == 45 for row in rows if row[1] != "RESET")


def test_harness_cold_start(tmp_path):
    # a preset file without codes calibrates from BAND, started on the reference
    (tmp_path / "preset.txt").write_text("ndiv 17\n")
    image = compile_bench("tb_harness", RTL + [HARNESS, BENCHES / "tb_harness.sv"],
                          tmp_path / "tb_harness.vvp")
    code, output = run_bench(image, tmp_path, "+cycles=60", "+allow_unlocked")
    assert code == 0, output
    assert "loop_harness: calibration started" in output
    states = [line.split()[1] for line in (tmp_path / "ctrl_log.txt").read_text().splitlines()[1:]]
    assert "BAND" in states and "INJ" not in states
    assert states[states.index("BAND"):] == ["BAND"] * len(states[states.index("BAND"):])


@pytest.mark.parametrize("defines", [[], ["-DBEHAV_TDC"], ["-DBEHAV_TDC", "-DBEHAV_DIVIDER"]])
def test_bring_up_harness_builds(tmp_path, defines):
    stand_ins = ROOT / "benches" / "behavioural"
    sources = RTL + [HARNESS, stand_ins / "behav_blocks.sv", stand_ins / "loop_behav.sv"]
    command = [tool("iverilog"), "-g2012", "-Wall", *defines, "-o", str(tmp_path / "behav.vvp"),
               "-s", "loop_behav"] + [str(source) for source in sources]
    print(f"compiling loop_behav with {' '.join(defines) or 'no stand-ins in the logic'}",
          flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    messages = result.stdout + result.stderr
    assert result.returncode == 0, f"iverilog failed for loop_behav:\n{messages}"
    assert not re.search(r"warning|sorry", messages, re.IGNORECASE), messages


CASE_TEXT = """\
INFO corner tt: T0 154.18 ps
CASES 2
INFO one_case FLL exit at 2.191 us
CASE one_case tt 2.571 PASS
CHECK two_case tt FAIL cold start: no lock
CASE two_case tt -1.000 FAIL
RESULT tt failures 1 cal_fail_cases 1 cal_fail_flagged 0
tb_logic.sv:528: $finish called at 3094005000 (1fs)
"""


def test_case_parse_known_answer():
    result = logic_bench.parse_cases(CASE_TEXT, "tt")
    assert [case["name"] for case in result["cases"]] == ["one_case", "two_case"]
    assert result["cases"][0]["lock_us"] == pytest.approx(2.571)
    assert [case["passed"] for case in result["cases"]] == [True, False]
    assert (result["failures"], result["fail_cases"], result["flagged"]) == (1, 1, 0)


@pytest.mark.parametrize("text, message", [
    (CASE_TEXT.replace("RESULT tt failures 1 cal_fail_cases 1 cal_fail_flagged 0\n", ""),
     "no result line"),
    (CASE_TEXT.replace("CASE one_case tt 2.571 PASS\n", ""), "case lines"),
    (CASE_TEXT.replace("CASE one_case tt 2.571 PASS", "CASE one_case tt 2.5x71 PASS"), "garbled"),
    (CASE_TEXT.replace("CHECK two_case tt FAIL cold start: no lock\n", ""), "failures against"),
    (CASE_TEXT.replace("CASE one_case tt", "CASE one_case ss"), "another corner"),
    ("", "no result line"),
])
def test_case_parse_rejects(text, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.parse_cases(text, "tt")


def test_reset_parse():
    assert logic_bench.parse_reset("INFO a\nRESET_UNKNOWNS 3\n") == 3
    for text in ("", "RESET_UNKNOWNS 3\nRESET_UNKNOWNS 3\n", "RESET_UNKNOWNS three\n",
                 f"RESET_UNKNOWNS {logic_bench.OUTPUT_BITS + 1}\n"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.parse_reset(text)


def test_summary_takes_worst_of_both_orders():
    tt = {"corner": "tt", "failures": 0, "fail_cases": 2, "flagged": 2}
    ss = {"corner": "ss", "failures": 3, "fail_cases": 2, "flagged": 1}
    ff = {"corner": "ff", "failures": 0, "fail_cases": 2, "flagged": 2}
    for order in ([tt, ss, ff], [ff, ss, tt]):
        assert logic_bench.summarise(order, 0) == {"failures": 3, "cal_fail_flagged": 0,
                                                   "reset_unknowns": 0}
    ss["flagged"] = 2
    assert logic_bench.summarise([tt, ss, ff], 2)["cal_fail_flagged"] == 1
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summarise([tt, ss], 0)


def test_logic_bench_case(tmp_path):
    # one cold start closed around the tt model, through the bench's own compile and parse
    image = logic_bench.compile_bench("tb_logic", tmp_path)
    text = logic_bench.run_image(image, tmp_path, f"+params={logic_bench.CASES}/logic_params_tt.txt",
                                 "+only=cold_n16_phase7")
    lines = [line for line in text.splitlines() if line.startswith(("CASE ", "CHECK", "RESULT"))]
    print("\n".join(lines), flush=True)
    assert re.fullmatch(r"CASE cold_n16_phase7 tt \d\.\d+ PASS", lines[0])
    assert lines[-1] == "RESULT tt failures 0 cal_fail_cases 0 cal_fail_flagged 0"


@pytest.mark.parametrize("text, message", [
    ("corner tt\nfmax_ghz 6.4\n", "lacks a parameter"),
    ("corner tt\nfmax_gz 6.4\n", "unknown key"),
    ("corner tt\nfmax_ghz 6.4 7\n", "garbled"),
])
def test_logic_bench_rejects_parameters(tmp_path, text, message):
    params = tmp_path / "params.txt"
    params.write_text(text)
    image = logic_bench.compile_bench("tb_logic", tmp_path)
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.run_image(image, tmp_path, f"+params={params}")

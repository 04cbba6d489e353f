"""Tests of the crossings' tables and the corner overrides"""

import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SPEC = importlib.util.spec_from_file_location("crossings", BENCHES / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)
spice = crossings.spice

COLD = crossings.Crossing("cold", "ss", 0.665, 0, 1.2, 1.2, "ss cold")
HOT = crossings.Crossing("hot", "ff", 0.665, 105, 0.8, 0.8, "ff hot")

WINDOW = dict(name="window", bench="tdc", figure="error_ps", min=-1.5, max=1.5, unit="ps",
              corners=None, at=None, stretch=False, out_of_reach=False)
FLOOR = dict(name="floor", bench="injection", figure="dtau1_ps", min=12, max=None, unit="ps",
             corners=None, at=None, stretch=False, out_of_reach=False)
TYPICAL = dict(name="typical", bench="injection", figure="b_n13", min=0.4, max=0.5, unit="",
               corners=["tt"], at=None, stretch=False, out_of_reach=False)
SWEPT = dict(name="swept", bench="dco", figure="fmin_ghz", min=None, max=3.2, unit="GHz",
             corners=None, at={"temp": [0, 105]}, stretch=False, out_of_reach=False)


# crossings

def test_crossings_come_from_the_corners():
    print("planning the crossings from the locked corners")
    plan = {crossing.name: crossing for crossing in crossings.plan_crossings(spice.corners())}
    assert plan["ss_cold"].corner == "ss"
    assert plan["ss_cold"].values == dict(vdd=0.665, temp=0, res_scale=1.2, cap_scale=1.2)
    assert plan["ff_hot_low"].corner == "ff"
    assert plan["ff_hot_low"].values == dict(vdd=0.665, temp=105, res_scale=0.8, cap_scale=0.8)
    assert plan["ss_fast_rc"].values == dict(vdd=0.665, temp=105, res_scale=0.8, cap_scale=0.8)
    assert plan["ff_slow_rc"].values == dict(vdd=0.735, temp=0, res_scale=1.2, cap_scale=1.2)


def test_a_table_without_a_corner_fails():
    print("planning from a table with no ff corner")
    table = spice.corners()
    del table["ff"]
    with pytest.raises(crossings.CrossingError, match="ff"):
        crossings.plan_crossings(table)


def test_the_command_carries_every_override(tmp_path):
    print("building the bench command at ff hot and low")
    words = crossings.command(crossings.Run("outbuf", HOT, tmp_path))
    options = dict(zip(words[1::2], words[2::2]))
    assert options == {"--corner": "ff", "--run-dir": str(tmp_path), "--temp": "105",
                       "--vdd": "0.665", "--res-scale": "0.8", "--cap-scale": "0.8"}


# rows

def test_margin_of_a_window_takes_the_nearer_limit_in_both_orders():
    print("margin of a +-1.5 ps window near each limit")
    assert crossings.margin(WINDOW, 1.28) == pytest.approx(0.22)
    assert crossings.margin(WINDOW, -1.28) == pytest.approx(0.22)
    assert crossings.margin(WINDOW, -1.6) == pytest.approx(-0.1)
    assert crossings.margin(WINDOW, 1.6) == pytest.approx(-0.1)
    assert crossings.margin(FLOOR, 10.0) == pytest.approx(-2.0)
    assert crossings.margin(SWEPT, 3.0) == pytest.approx(0.2)


def test_which_rows_hold_at_a_crossing():
    print("rows kept to tt or swept over temperature")
    assert crossings.applies(WINDOW, COLD) == "required"
    assert crossings.applies(TYPICAL, COLD) == "if printed"
    assert crossings.applies(SWEPT, COLD) == "required"
    assert crossings.applies(dict(SWEPT, at={"temp": [25]}), COLD) == "if printed"
    assert crossings.applies(dict(SWEPT, at={"ndiv": [13, 16]}), COLD) == "if printed"


def results(error=-1.6, dtau=20.0):
    return {
        ("tdc", "cold"): {"error_ps": 0.4, "cpu_s": 300.0},
        ("tdc", "hot"): {"error_ps": error, "cpu_s": 250.0},
        ("injection", "cold"): {"dtau1_ps": dtau, "b_n13": 0.45},
        ("injection", "hot"): {"dtau1_ps": 30.0},
    }


def test_rows_give_values_margins_and_misses():
    print("judging three rows at two crossings")
    lines = crossings.judge_rows([WINDOW, FLOOR, TYPICAL], results(), [COLD, HOT])
    found = {(line["row"]["name"], line["crossing"].name): line for line in lines}
    assert found["window", "cold"]["margin"] == pytest.approx(1.1)
    assert found["window", "cold"]["verdict"] == "holds"
    assert found["window", "hot"]["margin"] == pytest.approx(-0.1)
    assert found["window", "hot"]["verdict"] == "misses"
    assert found["floor", "hot"]["margin"] == pytest.approx(18.0)

    # the tt-only row is judged where it was printed and left out where it was not
    assert found["typical", "cold"]["margin"] == pytest.approx(0.05)
    assert ("typical", "hot") not in found
    assert crossings.problems([], lines) == ["row window at hot misses its limit by 0.1 ps"]


def test_a_missing_figure_is_not_measured():
    print("a row whose figure the bench did not print")
    data = results()
    del data["injection", "cold"]["dtau1_ps"]
    lines = crossings.judge_rows([FLOOR], data, [COLD, HOT])
    assert lines[0]["verdict"] == "not measured" and lines[0]["value"] is None
    assert crossings.problems([], lines) == ["row floor at cold not measured"]


def test_a_missing_run_fails():
    print("a row at a crossing that has no run")
    data = results()
    del data["tdc", "hot"]
    with pytest.raises(crossings.CrossingError, match="no run of tdc at hot"):
        crossings.judge_rows([WINDOW], data, [COLD, HOT])


def test_an_out_of_reach_row_is_still_listed():
    print("a listed out-of-reach row that misses")
    row = dict(FLOOR, out_of_reach=True)
    lines = crossings.judge_rows([row], results(dtau=10.0), [COLD])
    assert lines[0]["verdict"] == "misses (out of reach)"
    assert crossings.problems([], lines) == [
        "row floor at cold misses its limit by 2 ps (listed as out of reach)"]
    assert crossings.problems([], lines, out_of_reach=False) == []


def test_rows_of_the_project_are_read():
    print("reading the project's rows for the five benches")
    rows = {row["name"]: row for row in crossings.load_rows()}
    assert (rows["tdc_setpoint"]["min"], rows["tdc_setpoint"]["max"]) == (-1.5, 1.5)
    assert rows["range_low"]["at"] == {"temp": [0, 105]}
    assert rows["injection_strength"]["out_of_reach"]
    assert rows["b_setpoint_n13"]["corners"] == ["tt"]
    assert {row["bench"] for row in rows.values()} == set(crossings.BENCHES)


def test_a_row_without_a_limit_fails(tmp_path):
    print("rejecting a row with no limit")
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "bare"\nfigure = "tdc.lsb_ps"\n')
    with pytest.raises(crossings.CrossingError, match="no limit"):
        crossings.load_rows(tmp_path / "config.toml")


# run folders

def finished_run(tmp_path, crossing=HOT, header=None, figures="edge_ps = 8.1\ncpu_s = 30.2\n"):
    header = header or (f"* ff temp=105\n.temp 105\n.param vdd=0.665\n.param res_scale=0.8\n"
                        f".param cap_scale=0.8\n.param cwire=1.5e-16\n")
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "figures.txt").write_text(figures)
    (tmp_path / "commit.txt").write_text("commit abc1234\n")
    (tmp_path / "finished").write_text("30.2\n")
    return crossings.Run("outbuf", crossing, tmp_path)


def test_a_finished_run_is_read_at_its_crossing(tmp_path):
    print("reading a finished run at ff hot and low")
    run = finished_run(tmp_path)
    assert crossings.read_run(run) == {"edge_ps": 8.1, "cpu_s": 30.2}
    assert run.cpu == "30" and run.commit == "commit abc1234" and run.failure is None


@pytest.mark.parametrize("change", [(".param vdd=0.665", ".param vdd=0.735"),
                                    (".temp 105", ".temp 0"),
                                    (".param res_scale=0.8", ".param res_scale=1.2"),
                                    (".param cap_scale=0.8", ""),
                                    (".param vdd=0.665", ".param vdd=0.665\n.param vdd=0.665"),
                                    (".param vdd=0.665", ".param vdd=low")])
def test_a_run_at_another_corner_or_a_garbled_header_fails(tmp_path, change):
    print(f"rejecting a header with {change[1]!r}")
    run = finished_run(tmp_path)
    text = (tmp_path / "header.spice").read_text().replace(*change)
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(run)


def test_a_garbled_figure_fails(tmp_path):
    print("rejecting figures with a stray line")
    run = finished_run(tmp_path, figures="edge_ps = 8.1\n[outbuf] far end\n")
    with pytest.raises(crossings.wireload.WireloadError):
        crossings.read_run(run)


def test_an_unfinished_run_keeps_its_reason(tmp_path):
    print("reading a run that stopped after its first figure")
    run = finished_run(tmp_path, figures="edge_ps = 8.1\n")
    (tmp_path / "finished").unlink()
    (tmp_path / "bench.log").write_text("[outbuf] far end\n"
                                        "ringinject.spice.SimulationError: too few full swings\n")
    assert crossings.read_run(run) == {"edge_ps": 8.1}
    assert run.failure == "ringinject.spice.SimulationError: too few full swings"
    assert crossings.problems([run], []) == [
        "outbuf at hot failed: ringinject.spice.SimulationError: too few full swings"]


def test_the_page_names_runs_rows_and_misses(tmp_path):
    print("writing the page for one miss")
    data = results()
    runs = [crossings.Run("tdc", COLD, crossings.ROOT / "build" / "runs" / "cross_tdc_cold", "300",
                          None, "commit abc1234")]
    lines = crossings.judge_rows([WINDOW], data, [COLD, HOT])
    figures = crossings.figure_lines(data, ["tdc"], [COLD, HOT])
    text = crossings.page(runs, [COLD, HOT], lines, figures, "benches/crossings.py")
    assert "| cold | ss | 0.665 | 0 | 1.2 | 1.2 | ss cold |" in text
    assert "| tdc | cold | `build/runs/cross_tdc_cold` | 300 | finished |" in text
    assert "| window | tdc.error_ps | -1.5 to 1.5 ps | hot | -1.6 | -0.1 | misses |" in text
    assert "- row window at hot misses its limit by 0.1 ps" in text
    assert "| tdc | error_ps | 0.4 | -1.6 |" in text
    assert "made from commit abc1234." in text

    # runs from two trees are listed
    runs.append(crossings.Run("tdc", HOT, runs[0].folder, "250", None, "commit abc1234 with "
                              "uncommitted changes to Makefile"))
    figures = crossings.figure_lines(data, ["tdc"], [COLD, HOT])
    text = crossings.page(runs, [COLD, HOT], lines, figures, "benches/crossings.py")
    assert ("made from these trees:\n\n- commit abc1234\n- commit abc1234 with uncommitted "
            "changes to Makefile\n") in text


# corner overrides of the standalone context

def test_overrides_reach_the_header_and_the_context(tmp_path, monkeypatch):
    print("writing an ss header at 0 C with ff passives")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    ctx = spice.context(["--corner", "ss", "--temp", "0", "--vdd", "0.7", "--res-scale", "0.8",
                         "--cap-scale", "0.9", "--run-dir", str(tmp_path)])
    assert ctx.vdd == 0.7 and ctx.temp == 0
    assert ctx.params == {"res_scale": 0.8, "cap_scale": 0.9, "cwire": 1.5e-16}
    assert crossings.header_values(tmp_path) == dict(vdd=0.7, temp=0, res_scale=0.8,
                                                     cap_scale=0.9)


def test_no_override_keeps_the_corner_header(tmp_path, monkeypatch):
    print("writing an ff header with no options")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    ctx = spice.context(["--corner", "ff", "--run-dir", str(tmp_path)])
    model = spice.pdk_root() / "asap7/models/ngspice/7nm_FF.pm"
    assert ctx.header.read_text() == (
        f"* ff temp=0\n.include {model}\n.option seed=1\n.temp 0\n.param vdd=0.735\n"
        ".param res_scale=0.8\n.param cap_scale=0.8\n.param cwire=1.5e-16\n")
    assert ctx.vdd == 0.735


@pytest.mark.parametrize("option, value", [("--vdd", "0"), ("--vdd", "-0.7"), ("--vdd", "nan"),
                                           ("--res-scale", "0"), ("--res-scale", "-1.2"),
                                           ("--cap-scale", "inf"), ("--cap-scale", "nan")])
def test_an_invalid_vdd_or_scale_fails(tmp_path, monkeypatch, option, value):
    print(f"rejecting {option} {value}")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.context(["--corner", "tt", f"{option}={value}", "--run-dir", str(tmp_path)])


def test_a_garbled_vdd_fails(tmp_path, monkeypatch):
    print("rejecting --vdd 0.7V")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        spice.context(["--corner", "tt", "--vdd", "0.7V", "--run-dir", str(tmp_path)])


def test_tables_without_runs_fail():
    print("writing the page with no run folders")
    with pytest.raises(crossings.CrossingError, match="header.spice is missing"):
        crossings.main(["--tables-only", "--prefix", "no_such_run", "--benches", "outbuf"])

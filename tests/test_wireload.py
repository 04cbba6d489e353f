"""Tests of the wire-load study's tables"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "wireload", Path(__file__).resolve().parent.parent / "benches" / "wireload.py")
wireload = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wireload)

WINDOW = dict(name="window", bench="tdc", figure="error_ps", min=-1.5, max=1.5, unit="ps",
              corners=None, stretch=False)
FLOOR = dict(name="floor", bench="injection", figure="dtau1_ps", min=12, max=None, unit="ps",
             corners=None, stretch=False)
CEILING = dict(name="ceiling", bench="injection", figure="width_ps", min=None, max=55, unit="ps",
               corners=["tt"], stretch=False)


# figures

def test_figures_are_read_by_name():
    print("reading three printed figures")
    figures = wireload.parse_figures("lsb_ps = 3.712\nsetpoint_error_ps = -0.18\n\ncpu_s = 301.5\n")
    assert figures == {"lsb_ps": 3.712, "setpoint_error_ps": -0.18, "cpu_s": 301.5}


@pytest.mark.parametrize("text", [
    "",
    "lsb_ps = 3.7\n[tdc] coarse sweep of 25 cycles\n",
    "lsb_ps = 3.7ps\n",
    "lsb_ps = nan\n",
    "lsb_ps = 3.7\nlsb_ps = 3.8\n",
    "lsb_ps 3.7\n",
])
def test_garbled_or_empty_output_fails(text):
    print(f"rejecting {text!r}")
    with pytest.raises(wireload.WireloadError):
        wireload.parse_figures(text)


# margins

def test_margin_of_a_window_takes_the_nearer_limit_in_both_orders():
    print("margin of a +-1.5 ps window near each limit")
    assert wireload.margin(WINDOW, 1.28) == pytest.approx(0.22)
    assert wireload.margin(WINDOW, -1.28) == pytest.approx(0.22)
    assert wireload.margin(WINDOW, -1.506) == pytest.approx(-0.006)
    assert wireload.margin(WINDOW, 1.506) == pytest.approx(-0.006)


def test_margin_sign_follows_the_side_of_the_limit():
    print("margin against a floor and a ceiling")
    assert wireload.margin(FLOOR, 20.0) == pytest.approx(8.0)
    assert wireload.margin(FLOOR, 10.0) == pytest.approx(-2.0)
    assert wireload.margin(CEILING, 42.0) == pytest.approx(13.0)
    assert wireload.margin(CEILING, 60.0) == pytest.approx(-5.0)


def test_verdicts_in_both_orders():
    print("verdicts for each way a margin can move")
    assert wireload.verdict(0.5, 0.2) == "loses margin"
    assert wireload.verdict(0.2, 0.5) == "holds"
    assert wireload.verdict(0.2, -0.1) == "fails"
    assert wireload.verdict(-0.1, 0.2) == "met after only"
    assert wireload.verdict(-0.1, -0.3) == "missed before and after"


# comparisons

def results(after_error=1.4, after_dtau=11.0):
    return {
        ("tdc", "tt", "before"): {"error_ps": -0.18, "cpu_s": 300.0},
        ("tdc", "tt", "after"): {"error_ps": after_error, "cpu_s": 310.0},
        ("injection", "tt", "before"): {"dtau1_ps": 16.0, "width_ps": 42.0},
        ("injection", "tt", "after"): {"dtau1_ps": after_dtau, "width_ps": 43.0},
        ("injection", "ss", "before"): {"dtau1_ps": 15.0, "width_ps": 47.0},
        ("injection", "ss", "after"): {"dtau1_ps": 14.0, "width_ps": 48.0},
    }


def test_rows_report_margins_and_the_row_lost():
    print("comparing three rows at tt and ss")
    lines = wireload.compare_rows([WINDOW, FLOOR, CEILING], results(), ["tt"])
    found = {(line["row"]["name"], line["corner"]): line for line in lines}
    assert found["window", "tt"]["margins"] == pytest.approx([1.32, 0.1])
    assert found["window", "tt"]["verdict"] == "loses margin"
    assert found["floor", "tt"]["margins"] == pytest.approx([4.0, -1.0])
    assert found["floor", "tt"]["verdict"] == "fails"
    assert found["ceiling", "tt"]["margins"] == pytest.approx([13.0, 12.0])

    # a row limited to tt is left out at ss
    lines = wireload.compare_rows([FLOOR, CEILING], results(), ["ss"])
    assert [(line["row"]["name"], line["corner"]) for line in lines] == [("floor", "ss")]


def test_a_row_whose_figure_is_missing_fails():
    print("a row whose figure the bench did not print")
    data = results()
    del data["injection", "tt", "after"]["dtau1_ps"]
    lines = wireload.compare_rows([FLOOR], data, ["tt"])
    assert lines[0]["margins"] == [pytest.approx(4.0), None]
    assert lines[0]["verdict"] == "not measured"
    assert wireload.problems([], [], lines) == ["row floor at tt not measured"]


def test_a_run_that_is_missing_fails():
    print("a row at a corner that has no run")
    with pytest.raises(wireload.WireloadError, match="no before run"):
        wireload.compare_rows([WINDOW], results(), ["ss"])


def test_figures_on_one_side_only_fail():
    print("a figure printed before but not after")
    data = results()
    lines = wireload.compare_figures(data, ["tdc"], ["tt"])
    assert lines == [("tdc", "tt", "error_ps", -0.18, 1.4), ("tdc", "tt", "cpu_s", 300.0, 310.0)]
    assert wireload.problems([], lines, []) == []
    del data["tdc", "tt", "before"]["cpu_s"]
    lines = wireload.compare_figures(data, ["tdc"], ["tt"])
    assert lines[1] == ("tdc", "tt", "cpu_s", None, 310.0)
    assert wireload.problems([], lines, []) == ["tdc at tt printed cpu_s on one side only"]


# limits

def test_rows_of_the_project_are_read_with_their_limits():
    print("reading the project's rows for the injection and TDC benches")
    rows = {row["name"]: row for row in wireload.load_rows()}
    assert rows["tdc_setpoint"]["figure"] == "setpoint_error_ps"
    assert (rows["tdc_setpoint"]["min"], rows["tdc_setpoint"]["max"]) == (-1.5, 1.5)
    assert rows["dtau1"]["min"] == 12 and rows["dtau1"]["max"] is None
    assert rows["b_setpoint_n13"]["corners"] == ["tt"]
    assert all(row["bench"] in ("injection", "tdc") for row in rows.values())


def write_config(tmp_path, own, limits):
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n' + own)
    return tmp_path / "config.toml"


def test_rows_come_from_the_config_and_its_include(tmp_path):
    print("reading rows from a configuration and its included limits")
    config = write_config(
        tmp_path,
        '[[spec]]\nname = "own"\nfigure = "tdc.lsb_ps"\nmax = 5\n',
        '[[spec]]\nname = "locked"\nfigure = "injection.dtau1_ps"\nmin = 12\n'
        '[[spec]]\nname = "other"\nfigure = "dco.fmin_ghz"\nmax = 3.2\n')
    rows = wireload.load_rows(config)
    assert sorted(row["name"] for row in rows) == ["locked", "own"]


@pytest.mark.parametrize("own", [
    '[[spec]]\nname = "swept"\nfigure = "tdc.lsb_ps"\nmax = 5\nat = { temp = [0, 105] }\n',
    '[[spec]]\nname = "bare"\nfigure = "tdc.lsb_ps"\n',
    '[[spec]]\nname = "elsewhere"\nfigure = "dco.fmin_ghz"\nmax = 3.2\n',
    '[[spec]\nname = "broken"\n',
])
def test_rows_that_cannot_be_judged_fail(tmp_path, own):
    print(f"rejecting {own.splitlines()[1]}")
    config = write_config(tmp_path, own, "")
    with pytest.raises(wireload.WireloadError):
        wireload.load_rows(config)


# run folders

def finished_run(tmp_path, cwire_line=".param cwire=3e-16", figures="lsb_ps = 3.7\n"):
    (tmp_path / "header.spice").write_text(f"* tt temp=25\n.param cap_scale=1.0\n{cwire_line}\n")
    (tmp_path / "figures.txt").write_text(figures)
    (tmp_path / "commit.txt").write_text("commit abc1234\n")
    (tmp_path / "finished").write_text("300.0\n")
    return wireload.Run("tdc", "tt", 0.3e-15, tmp_path)


def test_a_finished_run_is_read_at_its_cwire(tmp_path):
    print("reading a finished run at 0.3 fF")
    assert wireload.read_run(finished_run(tmp_path)) == {"lsb_ps": 3.7}


@pytest.mark.parametrize("cwire_line", [".param cwire=1.5e-16", "", ".param cwire=3e-16\n.param cwire=3e-16"])
def test_a_run_at_another_cwire_fails(tmp_path, cwire_line):
    print(f"rejecting a header with {cwire_line!r}")
    with pytest.raises(wireload.WireloadError):
        wireload.read_run(finished_run(tmp_path, cwire_line))


def test_an_unfinished_run_fails_with_its_reason(tmp_path):
    print("reading a run that stopped after its first figure")
    run = finished_run(tmp_path)
    (tmp_path / "finished").unlink()
    (tmp_path / "bench.log").write_text("[tdc] coarse sweep\nTraceback (most recent call last):\n"
                                        "ringinject.spice.SimulationError: no set-point boundary\n")
    assert wireload.read_run(run) == {"lsb_ps": 3.7}
    assert run.failure == "ringinject.spice.SimulationError: no set-point boundary"
    assert wireload.problems([run], [], []) == [
        "tdc tt 0.3 fF failed: ringinject.spice.SimulationError: no set-point boundary"]


def test_a_run_without_its_commit_fails(tmp_path):
    print("rejecting a run folder without the commit it ran from")
    run = finished_run(tmp_path)
    (tmp_path / "commit.txt").unlink()
    with pytest.raises(wireload.WireloadError, match="commit"):
        wireload.read_run(run)


def test_the_page_names_the_row_lost(tmp_path):
    print("writing the page for one lost row")
    data = results()
    run = wireload.Run("tdc", "tt", 0.15e-15, wireload.ROOT / "build" / "runs" / "x", "before",
                       "300", None, "commit abc1234")
    rows = wireload.compare_rows([WINDOW, FLOOR], data, ["tt"])
    text = wireload.page([run], wireload.compare_figures(data, ["tdc"], ["tt"]), rows, 2.0,
                         "benches/wireload.py --out x.md")
    assert "last written by `benches/wireload.py --out x.md`" in text
    assert "made from commit abc1234." in text
    assert "- floor at tt: fails, margin 4 ps before and -1 ps after" in text
    assert "- window at tt: loses margin, margin 1.32 ps before and 0.1 ps after" in text
    assert "| tdc | tt | error_ps | -0.18 | 1.4 | +1.58 |" in text


def test_the_page_names_a_row_not_measured():
    print("writing the page for a row whose after run printed nothing")
    data = results()
    data["tdc", "tt", "after"] = {}
    run = wireload.Run("tdc", "tt", 0.3e-15, wireload.ROOT / "build" / "runs" / "x", "after", "",
                       "no set-point boundary", "commit abc1234")
    rows = wireload.compare_rows([WINDOW], data, ["tt"])
    text = wireload.page([run], wireload.compare_figures(data, ["tdc"], ["tt"]), rows, 2.0,
                         "benches/wireload.py")
    assert "- window at tt: not measured with the larger wire load (margin 1.32 ps before)" in text
    assert "| tdc | tt | error_ps | -0.18 | not measured |  |" in text
    assert "failed: no set-point boundary" in text


EARLIER = """# Wire-load study

This page is generated by `make wireload`. The runs were made from commit abc1234.

## Rows

| row | figure | limit | corner | margin before | margin after | change | verdict |
|---|---|---|---|---|---|---|---|
| window | tdc.error_ps | -1.5 to 1.5 ps | tt | 1.25 | 0.5 | -0.75 | loses margin |
| floor | injection.dtau1_ps | at least 12 ps | tt | 7 | not measured |  | not measured |

## Figures
"""


def test_earlier_margins_are_read_by_row_and_corner():
    print("reading an earlier page's rows table")
    provenance, margins = wireload.earlier_study(EARLIER)
    assert provenance == "commit abc1234"
    assert margins == {("window", "tt"): (1.25, 0.5), ("floor", "tt"): (7.0, None)}


@pytest.mark.parametrize("change", [("| 1.25 |", "| 1,25 |"), ("| 1.25 |", "| nan |"),
                                    ("## Rows", "## Margins"), ("| tt | 1.25 | 0.5 |", "| tt | 1.25 |"),
                                    ("| floor | injection.dtau1_ps | at least 12 ps | tt |",
                                     "| window | tdc.error_ps | -1.5 to 1.5 ps | tt |"),
                                    ("The runs were made from commit abc1234.", "")])
def test_a_garbled_earlier_page_fails(change):
    print(f"earlier page with '{change[0]}' made '{change[1]}'")
    with pytest.raises(wireload.WireloadError):
        wireload.earlier_study(EARLIER.replace(*change))


def test_the_page_sets_earlier_margins_beside_these():
    print("earlier 1.25 and 0.5 against 1.32 and 0.1 for the window row, floor not in the earlier page")
    data = results()
    run = wireload.Run("tdc", "tt", 0.15e-15, wireload.ROOT / "build" / "runs" / "x", "before",
                       "300", None, "commit def5678")
    rows = wireload.compare_rows([WINDOW, CEILING], data, ["tt"])
    text = wireload.page([run], wireload.compare_figures(data, ["tdc"], ["tt"]), rows, 2.0,
                         "benches/wireload.py", wireload.earlier_study(EARLIER),
                         "the circuits without junctions")
    assert "## Against the earlier study" in text
    assert "on the circuits without junctions. Its runs were made from commit abc1234." in text
    assert "| window | tt | 1.25 | 1.32 | 0.5 | 0.1 |" in text
    assert text.index("## Against the earlier study") < text.index("## Figures")


# standalone context

def test_cwire_option_reaches_the_header_alone(tmp_path, monkeypatch):
    print("writing ss headers with and without --cwire")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    doubled = wireload.spice.context(["--corner", "ss", "--cwire", "3e-16", "--run-dir",
                                      str(tmp_path / "doubled")])
    plain = wireload.spice.context(["--corner", "ss", "--run-dir", str(tmp_path / "plain")])
    assert wireload.header_cwire(doubled.run_dir) == pytest.approx(3e-16)
    assert wireload.header_cwire(plain.run_dir) == pytest.approx(1.5e-16)
    assert doubled.params == {"res_scale": 1.2, "cap_scale": 1.2, "cwire": 3e-16}
    assert ".param cap_scale=1.2" in (doubled.run_dir / "header.spice").read_text()


@pytest.mark.parametrize("value", ["-1e-16", "nan"])
def test_a_negative_or_nan_cwire_fails(tmp_path, monkeypatch, value):
    print(f"rejecting --cwire {value}")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(wireload.spice.SimulationError):
        wireload.spice.context(["--corner", "tt", f"--cwire={value}", "--run-dir", str(tmp_path)])

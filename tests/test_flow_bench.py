"""Tests of the flow bench's report parsing"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CASES = ROOT / "tests" / "cases" / "flow"


def copy_corners(tmp_path, swap=False):
    """Both corners' reports in a scratch folder, optionally with slow and fast swapped"""
    for corner in flow.CORNERS:
        source = {"slow": "fast", "fast": "slow"}[corner] if swap else corner
        shutil.copytree(CASES / source, tmp_path / corner)
    return tmp_path


def read_corners(folder):
    return {corner: flow.read_corner(folder / corner) for corner in flow.CORNERS}


# Known answers
def test_corner_known_answer():
    slow = flow.read_corner(CASES / "slow")
    assert slow["period_ns"] == pytest.approx(4.0)
    assert slow["setup_ns"] == pytest.approx(-0.160506)
    assert slow["hold_ns"] == pytest.approx(0.051785)
    assert slow["power_mw"] == pytest.approx(0.65)
    assert slow["cells"] == 18
    assert slow["area_um2"] == pytest.approx(10 * 0.08748 + 4 * 0.37908 + 4 * 0.04374)


def test_units():
    assert flow.parse_units(" time 1ps\n capacitance 1fF") == pytest.approx(1e-3)
    assert flow.parse_units(" time 1ns\n capacitance 1pF") == pytest.approx(1.0)


def test_period_picks_the_reference_clock():
    text = (CASES / "slow" / "clocks.rpt").read_text()
    assert flow.parse_period(text) == pytest.approx(4000.0)
    assert flow.parse_period(text, "clk_cnt") == pytest.approx(2040.0)


def test_slack_keeps_its_sign():
    assert flow.parse_slack("worst slack max -160.506\n", "max") == pytest.approx(-160.506)
    assert flow.parse_slack("worst slack min 21.491", "min") == pytest.approx(21.491)


def test_route_final_count():
    log = (CASES / "route.log").read_text()
    assert flow.parse_route(log, (CASES / "route_drc.rpt").read_text()) == 2
    clean = log.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.parse_route(clean, "") == 0


def test_power_total_in_mw():
    assert flow.parse_power((CASES / "fast" / "power.rpt").read_text()) == pytest.approx(1.08)


# Worst of slow and fast, in both orders
def test_worst_in_both_orders():
    assert flow.worst({"slow": -0.2, "fast": 0.1}) == ("slow", -0.2)
    assert flow.worst({"slow": 0.1, "fast": -0.2}) == ("fast", -0.2)
    assert flow.worst({"fast": -0.2, "slow": 0.1}) == ("fast", -0.2)


def test_summary_takes_each_worst(tmp_path):
    figures = flow.summarise(read_corners(copy_corners(tmp_path)), 0)
    assert figures["setup_slack_ns"] == pytest.approx(-0.1605)
    assert figures["hold_slack_ns"] == pytest.approx(0.0215)
    assert figures["period_ns"] == pytest.approx(4.0)
    assert figures["power_mw"] == pytest.approx(1.08)
    assert figures["route_violations"] == 0


def test_summary_with_corners_swapped(tmp_path):
    figures = flow.summarise(read_corners(copy_corners(tmp_path, swap=True)), 0)
    assert figures["setup_slack_ns"] == pytest.approx(-0.1605)
    assert figures["hold_slack_ns"] == pytest.approx(0.0215)
    assert figures["power_mw"] == pytest.approx(0.65)


# Missing or garbled input
def test_missing_report(tmp_path):
    folder = copy_corners(tmp_path)
    (folder / "slow" / "hold.rpt").unlink()
    with pytest.raises(flow.BenchError, match="missing"):
        flow.read_corner(folder / "slow")


def test_missing_corner(tmp_path):
    corners = read_corners(copy_corners(tmp_path))
    del corners["fast"]
    with pytest.raises(flow.BenchError):
        flow.summarise(corners, 0)


def test_corners_disagree_on_period(tmp_path):
    corners = read_corners(copy_corners(tmp_path))
    corners["fast"]["period_ns"] = 0.004
    with pytest.raises(flow.BenchError, match="period"):
        flow.summarise(corners, 0)


@pytest.mark.parametrize("text", ["", " capacitance 1fF", " time 1us", " time 1ps\n time 1ns"])
def test_garbled_units(text):
    with pytest.raises(flow.BenchError):
        flow.parse_units(text)


@pytest.mark.parametrize("text", [
    "",
    "Clock Period Waveform\n------\nclk_cnt 2040.00 0.00 1020.00\n",
    "Clock Period Waveform\n------\nclk 4000.00 0.00\n",
    "Clock Period Waveform\n------\nclk 0.00 0.00 0.00\n",
    "clk 4000.00 0.00 2000.00\n",
])
def test_garbled_clocks(text):
    with pytest.raises(flow.BenchError):
        flow.parse_period(text)


@pytest.mark.parametrize("text, side", [
    ("", "max"),
    ("worst slack max INF", "max"),
    ("worst slack min 21.491", "max"),
    ("worst slack max 1.0\nworst slack max 2.0", "max"),
    ("worst slack max 12", "max"),
])
def test_garbled_slack(text, side):
    with pytest.raises(flow.BenchError):
        flow.parse_slack(text, side)


def test_route_without_completion():
    log = (CASES / "route.log").read_text().replace("Complete detail routing.", "")
    with pytest.raises(flow.BenchError, match="complete"):
        flow.parse_route(log, (CASES / "route_drc.rpt").read_text())


def test_route_report_disagrees_with_log():
    with pytest.raises(flow.BenchError, match="against"):
        flow.parse_route((CASES / "route.log").read_text(), "")


def test_route_report_garbled_line():
    drc = (CASES / "route_drc.rpt").read_text() + "something else\n"
    with pytest.raises(flow.BenchError, match="garbled"):
        flow.parse_route((CASES / "route.log").read_text(), drc)


def test_route_log_without_count():
    with pytest.raises(flow.BenchError, match="count"):
        flow.parse_route("[INFO DRT-0198] Complete detail routing.\n", "")


@pytest.mark.parametrize("text", ["", "{}", '{"cell_usage_info": [{"name": "X"}]}',
                                  '{"cell_usage_info": [{"name": "FILLER_ASAP7_75t_R", '
                                  '"count": 3, "area": 0.03}]}'])
def test_garbled_cells(text):
    with pytest.raises(flow.BenchError):
        flow.parse_cells(text)


@pytest.mark.parametrize("text", ["", "Total 1.0e-03", "Group Internal\nTotal 1.08e-03 100.0%\n"])
def test_garbled_power(text):
    with pytest.raises(flow.BenchError):
        flow.parse_power(text)


SDC = """\
set clk_period   4000
set count_period 2040
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name clk_cnt -period $count_period [get_ports clk_cnt]
"""


def test_clock_periods_known_answer():
    assert flow.clock_periods_ps(SDC) == [4000.0, 2040.0]
    flow.check_units(SDC)


def test_period_in_ns_is_refused_in_either_clock():
    with pytest.raises(flow.BenchError, match="2.04"):
        flow.check_units(SDC.replace("2040", "2.04"))
    with pytest.raises(flow.BenchError, match="outside"):
        flow.check_units(SDC.replace("4000", "4.0"))


def test_sdc_without_clock_or_with_unknown_period_fails():
    with pytest.raises(flow.BenchError, match="no clock"):
        flow.clock_periods_ps("set clk_period 4000\n")
    with pytest.raises(flow.BenchError, match="plain number"):
        flow.clock_periods_ps(SDC.replace("$count_period", "$other"))


def test_run_lowers_the_priority_of_the_flow_alone(tmp_path):
    print("running nice under the bench's runner, niced and not")
    flow.run(["nice"], tmp_path / "niced.log", 30, niceness=flow.NICENESS)
    flow.run(["nice"], tmp_path / "plain.log", 30)
    niced = int((tmp_path / "niced.log").read_text())
    plain = int((tmp_path / "plain.log").read_text())
    assert niced - plain == min(flow.NICENESS, 19 - plain)
    assert plain < niced


def test_run_fails_on_a_command_that_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="exited with 1"):
        flow.run(["false"], tmp_path / "false.log", 30, niceness=flow.NICENESS)

"""Tests of the step-cap reading and the rerun of a stopped ngspice run"""

import types
from pathlib import Path

import pytest

from ringinject import spice

ROOT = Path(__file__).resolve().parents[1]

FAKE_NGSPICE = """#!/bin/sh
# stops on a too-small time step unless the cap is 1 ps or less
echo "deck $2" >> calls.txt
if grep -q "tran 1e-12 3e-09 0 1e-12" "$2"; then echo "No. of Data Rows : 10"; exit 0; fi
echo "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08"
exit 1
"""


@pytest.mark.parametrize("text, value", [("4p", 4e-12), ("0.5p", 5e-13), ("2.6e-09", 2.6e-9),
                                         ("1.2N", 1.2e-9), ("3000ps", 3e-9), ("7", 7.0)])
def test_spice_numbers(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "4x", "p4", "1..2p", "4pp"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(spice.SimulationError):
        spice.spice_number(text)


def test_step_cap_is_tmax_else_tstep():
    deck = "tran 1p 3000p 0 4p uic\nwrite a.raw\n  tran 2p 1200p uic\n.tran 0.1p 2n 1n 0.5p\n"
    assert spice.step_cap(deck) == pytest.approx([4e-12, 2e-12, 0.5e-12])


def test_halving_keeps_every_other_word():
    deck = "* title\ntran 1p 3000p 0 4p uic\nwrite a.raw v(p1)\n.tran 0.1p 2n 1n 0.5p\n.end\n"
    halved = spice.scale_step(deck, 0.5)
    assert spice.step_cap(halved) == pytest.approx([2e-12, 0.25e-12])
    lines = halved.splitlines()
    assert lines[0] == "* title" and lines[2] == "write a.raw v(p1)" and lines[-1] == ".end"
    assert lines[1].split()[2] == "3e-09" and lines[1].endswith(" uic")
    assert lines[3].split()[1] == "1e-13" and lines[3].split()[3] == "1e-09"


def test_a_tran_line_without_stop_time_fails():
    with pytest.raises(spice.SimulationError):
        spice.step_cap("tran 1p\n")
    with pytest.raises(spice.SimulationError):
        spice.scale_step("* no analysis\n.end\n", 0.5)


def fake_run(monkeypatch, tmp_path, deck, reruns=spice.RERUN_CAPS):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(FAKE_NGSPICE)
    (bin_dir / "ngspice").chmod(0o755)
    (tmp_path / "pdk" / "asap7").mkdir(parents=True)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    ctx = types.SimpleNamespace(run_dir=tmp_path / "run")
    return ctx, spice.run(ctx, deck, "loop", reruns=reruns)


def test_a_stopped_run_is_run_again_with_smaller_caps(monkeypatch, tmp_path):
    ctx, text = fake_run(monkeypatch, tmp_path, "tran 4p 3000p 0 4p uic\n")
    assert "Data Rows" in text
    calls = (ctx.run_dir / "calls.txt").read_text().splitlines()
    assert len(calls) == 5
    assert spice.step_cap((ctx.run_dir / "loop.sp").read_text()) == pytest.approx([1e-12])
    for number in range(1, 5):
        assert "Timestep too small" in (ctx.run_dir / f"loop_stopped{number}.log").read_text()


def test_rerun_caps_scale_the_original_cap(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        fake_run(monkeypatch, tmp_path, "tran 4p 3000p 0 4p uic\n", reruns=(0.8, 0.5))
    caps = [spice.step_cap((tmp_path / "run" / "loop.sp").read_text())[0]]
    assert caps == pytest.approx([2e-12])


def test_a_run_still_stopped_after_the_last_halving_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        fake_run(monkeypatch, tmp_path, "tran 4p 3000p 0 4p uic\n", reruns=(0.5,))

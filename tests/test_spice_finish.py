"""Run marker and CPU figure"""

import re

import pytest

from ringinject import spice


def test_finish_prints_cpu_and_marks_the_run(tmp_path, capsys):
    ctx = spice.standalone_context("tt", run_dir=tmp_path / "run", name="finish")
    sum(range(200000))
    spice.finish(ctx)
    printed = capsys.readouterr().out.strip().splitlines()
    assert len(printed) == 1
    match = re.fullmatch(r"cpu_s = (\S+)", printed[0])
    assert match
    seconds = float(match.group(1))
    assert 0 < seconds < 600
    assert float((ctx.run_dir / "finished").read_text()) == pytest.approx(seconds, abs=0.1)


def test_finish_fails_without_a_run_folder(tmp_path):
    ctx = spice.standalone_context("tt", run_dir=tmp_path / "run", name="finish")
    ctx.run_dir = tmp_path / "missing"
    with pytest.raises(OSError):
        spice.finish(ctx)

"""Tests of the kit-cell include"""

from types import SimpleNamespace

import pytest

from ringinject import spice


def context(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return SimpleNamespace(netlist=netlist, run_dir=tmp_path)


def test_a_netlist_with_the_cell_needs_no_include(tmp_path):
    print("a netlist that holds the buffer gets no include")
    ctx = context(tmp_path, ".SUBCKT HB1xp67_ASAP7_75t_R A VDD VSS Y\n.ENDS\n")
    assert spice.kit_include(ctx, ["HB1xp67_ASAP7_75t_R"]) == ""
    assert not (tmp_path / "kit_cells.spice").exists()


def test_only_the_missing_cell_is_included(tmp_path):
    print("a netlist with one of two kit cells gets the other one")
    ctx = context(tmp_path, ".subckt HB1xp67_ASAP7_75t_R A VDD VSS Y\n.ends\n")
    line = spice.kit_include(ctx, ["HB1xp67_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"])
    assert line == f".include {tmp_path / 'kit_cells.spice'}\n"
    written = (tmp_path / "kit_cells.spice").read_text().lower()
    assert ".subckt bufx4_asap7_75t_r " in written
    assert ".subckt hb1xp67_asap7_75t_r " not in written


def test_a_cell_the_kit_lacks_fails(tmp_path):
    print("a made-up cell name must fail")
    ctx = context(tmp_path, "* empty\n")
    with pytest.raises(spice.SimulationError):
        spice.kit_include(ctx, ["NOKIT_CELL"])

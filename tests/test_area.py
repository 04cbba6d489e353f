"""Area estimate of the analog core"""

import pytest

from ringinject import area

NETLIST = """\
* two levels
.subckt leaf vdd vss a y
N1 y a vss vss nmos_lvt l=20n nfin=4
N2 y a vdd vdd pmos_lvt l=20n
+ nfin=2
C1 y vss {2f*cap_scale}
R1 a y {1k*res_scale}
Cw_y y vss {cwire*cap_scale}
.ends
.subckt top vdd vss a y
Xone vdd vss a m leaf
Xtwo vdd vss m y leaf
Xbuf vss vdd y z HB1xp67_ASAP7_75t_R
Xinv vss vdd z w INVx1_ASAP7_75t_R
.ends
"""

LEF = """\
MACRO INVx1_ASAP7_75t_R
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;
END INVx1_ASAP7_75t_R
MACRO HB1xp67_ASAP7_75t_R
  SIZE 0.216 BY 0.27 ;
END HB1xp67_ASAP7_75t_R
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_leaf_known_answer(tmp_path):
    subcircuits = area.read_subcircuits([write(tmp_path, "a.sp", NETLIST)])
    totals = area.count("leaf", subcircuits, {})
    assert (totals.devices, totals.fins) == (2, 6)
    assert totals.farads == pytest.approx(2e-15)
    assert totals.ohms == pytest.approx(1e3)

    # (6 + 2 * 2) fins of 27 nm over two 54 nm gate pitches, 1 um2 of capacitor, two squares of
    # poly on a two-pitch track, all over a fill of 0.5
    devices = 10 * 0.027 * 0.108
    resistor = 2 * 0.054 * 0.108
    assert totals.drawn_um2() == pytest.approx((devices + 1.0 + resistor) / 0.5, rel=1e-9)


def test_blocks_with_kit_cells(tmp_path):
    subcircuits = area.read_subcircuits([write(tmp_path, "a.sp", NETLIST)])
    sizes = area.read_kit_sizes([write(tmp_path, "cells.lef", LEF)])
    assert sizes["INVx1_ASAP7_75t_R"] == pytest.approx(0.04374)
    text = NETLIST.replace("Xtwo vdd vss m y leaf", "Xtwo vdd vss m n leaf\nXthree vdd vss n y leaf")
    subcircuits = area.read_subcircuits([write(tmp_path, "b.sp", text)])
    result = area.blocks("top", subcircuits, sizes, skip=("HB1xp67_ASAP7_75t_R",))
    assert set(result) == {"leaf", "INVx1_ASAP7_75t_R"}
    assert result["leaf"].fins == 18
    assert result["INVx1_ASAP7_75t_R"].total_um2() == pytest.approx(0.04374)
    lines, total = area.table(result)
    single = area.count("leaf", subcircuits, {})
    assert total.total_um2() == pytest.approx(3 * single.drawn_um2() + 0.04374)
    assert lines[-1].startswith("| total | 6 | 18 |")


def test_device_without_fins_fails(tmp_path):
    text = ".subckt leaf a b\nN1 a b 0 0 nmos_lvt l=20n\n.ends\n"
    subcircuits = area.read_subcircuits([write(tmp_path, "a.sp", text)])
    with pytest.raises(area.AreaError, match="nfin"):
        area.count("leaf", subcircuits, {})


def test_unknown_element_fails(tmp_path):
    text = ".subckt leaf a b\nL1 a b 1n\n.ends\n"
    subcircuits = area.read_subcircuits([write(tmp_path, "a.sp", text)])
    with pytest.raises(area.AreaError, match="not counted"):
        area.count("leaf", subcircuits, {})


def test_missing_subcircuit_fails(tmp_path):
    text = ".subckt top a b\nXa a b nowhere\n.ends\n"
    subcircuits = area.read_subcircuits([write(tmp_path, "a.sp", text)])
    with pytest.raises(area.AreaError, match="no subcircuit nowhere"):
        area.blocks("top", subcircuits, {})


def test_garbled_value_fails(tmp_path):
    text = ".subckt leaf a b\nC1 a b {cwire_big}\n.ends\n"
    subcircuits = area.read_subcircuits([write(tmp_path, "a.sp", text)])
    with pytest.raises(area.AreaError, match="no value"):
        area.count("leaf", subcircuits, {})


def test_no_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(area.AreaError, match="FLOW_HOME"):
        area.kit_lefs()

"""Tests of the FinFET junctions"""

import re
import shutil
import subprocess

import pytest

from ringinject import spice

SYMBOLS = [spice.ROOT / "cells" / "asap7" / f"{name}.sym" for name in ("nfet", "pfet")]


def test_a_hand_written_finfet_gets_its_junctions():
    print("a 24-fin device gets 24 fins of area and perimeter on both sides")
    line = spice.junctions("Ninj p1 0 0 0 nmos_lvt l=20n nfin=24")
    assert line == ("Ninj p1 0 0 0 nmos_lvt l=20n nfin=24 asej={fin_junction_area*24} "
                    "adej={fin_junction_area*24} psej={fin_junction_perimeter*24} "
                    "pdej={fin_junction_perimeter*24}")


def test_an_expression_for_the_fins_is_kept_whole():
    print("nfin={2*k} multiplies as a whole")
    line = spice.junctions("Nx a b c d pmos_slvt l=20n nfin={2*k}")
    assert "psej={fin_junction_perimeter*(2*k)}" in line


def test_other_lines_are_left_alone():
    print("comments, capacitors and subcircuits keep their text")
    text = "* Nfoo a b c d nmos_lvt nfin=2\nCw a 0 {1f*cap_scale}\nX1 a b c d nmos_lvt\n"
    assert spice.junctions(text) == text


def test_every_finfet_of_a_block_is_changed():
    print("two devices of a block both get junctions, in order")
    text = "Na y a 0 0 nmos_lvt l=20n nfin=2\nNb y a vdd vdd pmos_lvt l=20n nfin=3\n"
    lines = spice.junctions(text).splitlines()
    assert "asej={fin_junction_area*2}" in lines[0]
    assert "asej={fin_junction_area*3}" in lines[1]


def test_a_finfet_without_fins_fails():
    print("a FinFET without nfin must fail")
    with pytest.raises(spice.SimulationError, match="without nfin"):
        spice.junctions("Na y a 0 0 nmos_lvt l=20n")


def test_junctions_given_twice_fail():
    print("junctions written twice must fail")
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.junctions(spice.junctions("Na y a 0 0 nmos_lvt l=20n nfin=2"))


@pytest.mark.parametrize("path", SYMBOLS, ids=lambda path: path.stem)
def test_the_symbols_write_all_four(path):
    print(f"{path.name} writes area and perimeter of source and drain times nfin")
    text = path.read_text()
    for name in ("asej", "adej"):
        assert re.search(rf"{name}=\\{{fin_junction_area \* @nfin \\}}", text)
    for name in ("psej", "pdej"):
        assert re.search(rf"{name}=\\{{fin_junction_perimeter \* @nfin \\}}", text)


def test_the_capacitance_a_fin_at_zero_bias(tmp_path):
    print("a 10-fin drain with junctions carries about 34 aF a fin more than one without")
    if shutil.which("ngspice") is None:
        raise spice.SimulationError("ngspice is not on PATH")
    root = spice.pdk_root()
    (tmp_path / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {root / 'asap7/models/osdi/bsimcmg.osdi'}\n")
    deck = (f"* junction capacitance\n.include {root / 'asap7/models/ngspice/7nm_TT.pm'}\n"
            f".include {spice.JUNCTIONS}\n"
            "Vwith d1 0 dc 0 ac 1\nVwithout d2 0 dc 0 ac 1\n"
            + spice.junctions("N1 d1 0 0 0 nmos_lvt l=20n nfin=10\n")
            + "N2 d2 0 0 0 nmos_lvt l=20n nfin=10\n"
            ".control\nac lin 1 1e9 1e9\n"
            "let c = (imag(i(vwithout)) - imag(i(vwith))) / (2 * pi * 1e9) / 10\n"
            "echo per_fin = $&c\n.endc\n.end\n")
    (tmp_path / "cap.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    match = re.search(r"per_fin = (\S+)", result.stdout)
    assert match, result.stdout + result.stderr
    farads = float(match.group(1))
    print(f"  {farads * 1e18:.2f} aF a fin")
    assert farads == pytest.approx(34.1e-18, rel=0.03)

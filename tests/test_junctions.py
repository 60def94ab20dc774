"""Tests of layout/junctions.py, which puts the pocket junctions at the kit's value."""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "junctions", Path(__file__).resolve().parent.parent / "layout" / "junctions.py")
junctions = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(junctions)

NETLIST = """.subckt cell y x d vdd vss
X0 d x x d sky130_fd_pr__nfet_01v8 w=4 l=1.5
C0 d vdd 120f
C1 vdd x 30f
C2 x vss 2.5f
.ends
"""


def test_known_junction():
    # an ngspice AC run of the kit's pw2dn model at tt, 747.978 um2, 149 um, 1.66 V reverse: 219.9 fF
    assert junctions.junction("d", 747.978, 149.0) == pytest.approx(219.9e-15, rel=0.005)


def test_corners_order():
    # more capacitance at ss (higher multiplier, lower supply), less at ff
    tt = junctions.junction("m", 91.5, 42.6, "tt")
    assert junctions.junction("m", 91.5, 42.6, "ss") > 1.1 * tt
    assert junctions.junction("m", 91.5, 42.6, "ff") < 0.9 * tt


def test_unknown_pocket_fails():
    with pytest.raises(SystemExit):
        junctions.junction("q", 10.0, 10.0)


def test_rewrite(tmp_path):
    extracted = tmp_path / "cell.spice"
    extracted.write_text(NETLIST)
    pockets = tmp_path / "cell.pockets"
    pockets.write_text("# net area perimeter\nd 500 100\nx 100 40\n")
    out = tmp_path / "out.spice"
    junctions.main("cell", str(extracted), str(pockets), str(out))
    lines = out.read_text().splitlines()
    # Magic's 120 aF/um2 taken off: 120 fF - 60 fF on d, 30 fF - 12 fF on x, x to vss untouched
    assert "C0 d vdd 6e-14" in lines
    assert "C1 vdd x 1.8e-14" in lines
    assert "C2 x vss 2.5f" in lines
    added = [line for line in lines if line.startswith("Cpocket_")]
    assert [line.split()[:3] for line in added] == [["Cpocket_d", "d", "vdd"], ["Cpocket_x", "x", "vdd"]]
    assert float(added[0].split()[3]) == pytest.approx(junctions.junction("d", 500, 100), rel=1e-3)
    assert lines[-1].lower().startswith(".ends")


@pytest.mark.parametrize("pocket", [
    "m 50 30\n",       # no capacitor from m to vdd in the netlist
    "d 2000 200\n",    # d to vdd holds less than the pocket's 240 fF
])
def test_pocket_that_does_not_fit_fails(tmp_path, pocket):
    extracted = tmp_path / "cell.spice"
    extracted.write_text(NETLIST)
    pockets = tmp_path / "cell.pockets"
    pockets.write_text(pocket)
    with pytest.raises(SystemExit):
        junctions.main("cell", str(extracted), str(pockets), str(tmp_path / "out.spice"))


def test_garbled_capacitor_fails(tmp_path):
    extracted = tmp_path / "cell.spice"
    extracted.write_text(NETLIST.replace("C0 d vdd 120f", "C0 d vdd 120fF"))
    pockets = tmp_path / "cell.pockets"
    pockets.write_text("d 500 100\n")
    with pytest.raises(SystemExit):
        junctions.main("cell", str(extracted), str(pockets), str(tmp_path / "out.spice"))


@pytest.mark.parametrize("text, number", [
    ("1.5e-14", 1.5e-14), ("120f", 1.2e-13), ("300a", 3e-16), ("2Meg", 2e6), (".5p", 5e-13)])
def test_spice_numbers(text, number):
    assert junctions.value(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["120fF", "1.5x", "f", "1e", ""])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        junctions.value(text)


@pytest.mark.parametrize("text", ["d 500\n", "d -5 100\n", "d 5o0 100\n", "", "# only a comment\n"])
def test_garbled_pockets_fail(tmp_path, text):
    pockets = tmp_path / "cell.pockets"
    pockets.write_text(text)
    with pytest.raises(SystemExit):
        junctions.read_pockets(str(pockets))

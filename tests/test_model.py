"""Tests of the model package: parameter fits, the model twin of the top cell and the model cards."""
import cmath
import math
import subprocess

import pytest

from model import ModelError, blocks, filter as model_filter


def test_lag_fit():
    # a gain of 0.97 behind a pole at 240 kHz, seen at 9 kHz
    value = 0.97 / (1 + 1j * 9e3 / 240e3)
    gain, ratio = blocks._lag("case", "gain", value)
    assert gain == pytest.approx(0.97)
    assert 9e3 / ratio == pytest.approx(240e3)


def test_lead_refused():
    with pytest.raises(ModelError):
        blocks._lag("case", "gain", cmath.rect(0.97, math.radians(2)))


def test_deck_holds_every_run():
    tag, text = blocks.deck("x2", 15, 2, "header.spice", "cells.spice")
    assert tag == "x2_n15_q2"
    for run in ("_op.dat", "_x.dat", "_y.dat", "_z1.dat", "_z2.dat", "_vqx.dat"):
        assert f"wrdata {tag}{run}" in text
    assert "ac lin 1 9000 9000" in text
    assert "xdut y x z1 z2t z2b bp cp vdd 0 cccii\nxo z2t z2b z2 vdd 0 outcopy" in text
    assert "xdut y x z1 z2 z2 bp cp vdd 0 cccii" in blocks.deck("x1", 15, 2, "header.spice", "cells.spice")[1]


def test_inverting_lag():
    gain, ratio = blocks._lag("case", "gain", cmath.rect(0.97, math.radians(180 - 20)), inverting=True)
    assert gain == pytest.approx(-0.97 / math.cos(math.radians(20)))
    assert ratio == pytest.approx(math.tan(math.radians(20)))
    with pytest.raises(ModelError):
        blocks._lag("case", "gain", cmath.rect(0.97, math.radians(-20)), inverting=True)


def test_model_twin_of_the_top_cell():
    levels = {"vq": 0.5, "vqx": 0.505, "viref": 0.73, "rqx": 2e4, "lqx": 2.7}
    twin = model_filter.model_top(model_filter.top_block(), levels)
    lines = [line.split() for line in twin.splitlines() if line.strip() and not line.startswith("*")]
    names = [words[0].lower() for words in lines]

    # the conveyors become Verilog-A devices, and the bias cells give way to their levels
    assert ["nx1", "inner", "in", "vdd", "vdd", "vss", "conveyor_x1"] == [w.lower() for w in lines[names.index("nx1")]]
    assert ["nxq", "in", "vqx", "in", "vss", "conveyor_xq"] == [w.lower() for w in lines[names.index("nxq")]]

    # conveyor 2's second Z terminal drives out directly, in place of the output copy
    assert ["nx2", "vq", "in", "inner", "out", "vss", "conveyor_x2"] == [w.lower() for w in lines[names.index("nx2")]]
    assert not {"xdac", "xbias", "xref", "x1", "x2", "xq", "xo"} & set(names)
    assert {"xc1", "xc2", "vlevel_q", "vlevel_qx", "rlevel_qx", "llevel_qx", "vlevel_ref"} <= set(names)


def test_top_cell_with_a_missing_conveyor(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt calmbandpass vdd vss iref in out n0 n1 n2 n3 q0 q1\n"
                   "X1 inner in vdd vdd bp cp vdd vss cccii\n"
                   "XQ in vqx in q0 q1 bp cp vdd vss cccii_q\n"
                   "XO z2t z2b out vdd vss outcopy\n.ends\n")
    levels = {"vq": 0.5, "vqx": 0.505, "viref": 0.73, "rqx": 2e4, "lqx": 2.7}
    with pytest.raises(ModelError):
        model_filter.model_top(model_filter.top_block(top), levels)


def test_cards_place_the_code_between_the_ends():
    ends = {}
    for position, place in blocks.POSITIONS.items():
        for n_code in blocks.N_ENDS:
            for q_code in (0, 1, 2, 3):
                ends[position, n_code, q_code] = {"vy0": 0.4 if n_code == 1 else 0.5, "gx": 1e-7 * n_code}
    cards = model_filter.model_cards(ends, 8, 3)
    assert cards.count(".model conveyor_") == 3
    assert "n=8" in cards and "vy0=0.45" in cards and "gx_1=1e-07 gx_15=1.5e-06" in cards


@pytest.mark.parametrize("source", ["model/cccii.va", "model/cccii_q.va"])
def test_models_compile(tmp_path, source):
    target = tmp_path / "model.osdi"
    result = subprocess.run(["openvaf", source, "-o", str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert target.stat().st_size > 0

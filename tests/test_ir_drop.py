# ============================================================================
# test_ir_drop.py : sheet resistances and resistor networks of the IR model
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import ir_drop  # noqa: E402

TECH = """\
tech
 format 35
end

extract
 style ngspice variants (),(hrhc)
 variants (),(hrhc)
 resist (allli)/locali 99999
variants ()
 resist (allli)/locali		 12800
 resist (allm1)/metal1		   125
 resist (allm2)/metal2		   125
 resist (allm3)/metal3	            47
 resist (allm4)/metal4  	    47
 resist blocktypes	 	 None
 contact mcon			  9300
 contact m2c			  4500
 contact m3c,mim2cc		  3410
 contact via3			  3410
variants (hrhc)
 resist (allli)/locali		 17000
 resist (allm1)/metal1		   145
 resist (allm2)/metal2		   145
 resist (allm3)/metal3	            56
 resist (allm4)/metal4  	    56
 contact mcon			 23000
 contact m2c			 15000
 contact m3c			  8000
 contact via3			  8000
end
"""


@pytest.fixture
def tech(tmp_path):
    path = tmp_path / "kit.tech"
    path.write_text(TECH)
    return path


def sheets():
    return ir_drop.Sheets({"m1": 0.1, "m2": 0.1, "m3": 0.05}, {"via2": 4.0})


# ----------------------------------------------------------------------------
# Tech file
# ----------------------------------------------------------------------------
def test_typical_and_high_variants_are_read(tech):
    typical = ir_drop.read_sheets(tech)
    high = ir_drop.read_sheets(tech, "hrhc")
    assert typical.layers["m1"] == pytest.approx(0.125)
    assert typical.layers["m3"] == pytest.approx(0.047)
    assert typical.layers["li"] == pytest.approx(12.8)
    assert typical.cuts["via2"] == pytest.approx(3.41)
    assert high.layers["m4"] == pytest.approx(0.056)
    assert high.cuts["via1"] == pytest.approx(15.0)


def test_missing_layer_fails(tech, tmp_path):
    broken = tmp_path / "broken.tech"
    broken.write_text(TECH.replace(" resist (allm3)/metal3	            47\n", ""))
    with pytest.raises(ValueError, match="allm3"):
        ir_drop.read_sheets(broken)


def test_unknown_variant_and_missing_file_fail(tech, tmp_path):
    with pytest.raises(ValueError, match="lrlc"):
        ir_drop.read_sheets(tech, "lrlc")
    with pytest.raises(OSError):
        ir_drop.read_sheets(tmp_path / "none.tech")


# ----------------------------------------------------------------------------
# Lines and cuts
# ----------------------------------------------------------------------------
def test_parallel_layers_and_cuts():
    # 10 um of m1 1 um wide is 1 ohm, of m3 2 um wide 0.25 ohm; together 0.2 ohm
    assert sheets().line(10.0, {"m1": 1.0}) == pytest.approx(1.0)
    assert sheets().line(10.0, {"m1": 1.0, "m3": 2.0}) == pytest.approx(0.2)
    assert sheets().via("via2", 4) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        sheets().via("via2", 0)


# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------
def test_lumped_load_at_the_far_end():
    grid = ir_drop.Grid()
    grid.wire("n", "a", "b", 2.0)
    grid.wire("n", "b", "c", 3.0)
    grid.load("n", "c", 1e-3)
    assert grid.drop("n", ground="a") == pytest.approx(5e-3)
    volts = grid.voltages("n", ground="a")
    assert volts["b"] == pytest.approx(-2e-3)


def test_load_spread_along_a_line_fed_at_one_end_or_the_middle():
    # 1 mA spread evenly along 1 ohm: I R / 2 fed at one end, I R / 8 in the middle
    pieces = 200
    for fed, expected in ((0, 0.5e-3), (pieces // 2, 0.125e-3)):
        grid = ir_drop.Grid()
        for k in range(pieces):
            grid.wire("n", k, k + 1, 1.0 / pieces)
            grid.load("n", k, 0.5e-3 / pieces)
            grid.load("n", k + 1, 0.5e-3 / pieces)
        assert grid.drop("n", ground=fed) == pytest.approx(expected, rel=1e-3)


def test_loads_follow_the_case_and_sources_balance_sinks():
    grid = ir_drop.Grid()
    grid.wire("n", "source", "sink", 10.0)
    grid.load("n", "source", lambda code: -code * 1e-6)
    grid.load("n", "sink", lambda code: code * 1e-6)
    assert grid.drop("n", 3) == pytest.approx(30e-6)
    assert grid.drop("n", 1) == pytest.approx(10e-6)


def test_cut_off_node_and_stray_load_fail():
    grid = ir_drop.Grid()
    grid.wire("n", "a", "b", 1.0)
    grid.wire("n", "c", "d", 1.0)
    with pytest.raises(ValueError, match="not in one piece"):
        grid.drop("n", ground="a")
    grid = ir_drop.Grid()
    grid.wire("n", "a", "b", 1.0)
    grid.load("n", "z", 1e-3)
    with pytest.raises(ValueError, match="on no wire"):
        grid.drop("n", ground="a")
    with pytest.raises(ValueError, match="no wires"):
        grid.drop("m")
    with pytest.raises(ValueError):
        grid.wire("n", "a", "b", 0.0)

# ============================================================================
# test_sndr.py : capacitor lines of the sndr bench
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import sndr
from isasigma.tables import MeasurementError


def test_noise_bench_loads_the_tia_with_the_drawn_cs1():
    drawn = sndr.dsm_capacitors()
    bench = sndr.mim_lines(ROOT / "benches" / "noise.sp", ["xcs1pa", "xcs1pb", "xcs1na", "xcs1nb"])
    units = [drawn[device] for device in sndr.DSM_CAPACITORS["cs1p"] + sndr.DSM_CAPACITORS["cs1n"]]
    assert sorted(bench.values()) == sorted(units)


def test_cs1_load_takes_every_unit_of_both_sides():
    lines = sndr.cs1_load_lines()
    assert len(lines) == len(sndr.DSM_CAPACITORS["cs1p"]) + len(sndr.DSM_CAPACITORS["cs1n"])
    assert sum(" outp vcm " in line for line in lines) == len(sndr.DSM_CAPACITORS["cs1p"])
    assert all(sndr.MIM in line for line in lines)


def test_capacitor_lines_put_the_units_of_one_capacitor_on_one_node():
    lines = sndr.capacitor_lines()
    on_cs1p = [line for line in lines if line.split()[1] == "node_cs1p"]
    assert len(on_cs1p) == 1 + len(sndr.DSM_CAPACITORS["cs1p"])


def test_mim_lines_missing_or_garbled(tmp_path):
    netlist = tmp_path / "net.spice"
    netlist.write_text("xca a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nxcb a b resistor w=1\n")
    assert sndr.mim_lines(netlist, ["xca"]) == {"xca": "w=10 l=10"}
    with pytest.raises(MeasurementError, match="no capacitor xcc"):
        sndr.mim_lines(netlist, ["xca", "xcc"])
    with pytest.raises(MeasurementError, match="is not a"):
        sndr.mim_lines(netlist, ["xcb"])

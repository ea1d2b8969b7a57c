# ------------------------------------------------------------------------------
# test_netlist.py   subcircuit bodies and instance counts
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import netlist  # noqa: E402

CELLS = """* two cells
.subckt leaf a b vdd vss
Nn1 b a vss vss nmos_rvt l=20n nfin=2 m=8 $ one line for eight devices
C1 b vss 0.15f
.ends leaf
.SUBCKT top a b vdd vss
X1 a m vdd vss leaf
X2 m b vdd vss
+ LEAF
R1 a b 1k
.ENDS
"""


def test_count_expands_instances_and_counts_m_once(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    assert netlist.instance_count(str(path), "top") == 5
    assert netlist.instance_count([str(path)], "leaf") == 2


def test_count_over_two_files(tmp_path):
    leaf, top = CELLS.split(".SUBCKT")
    (tmp_path / "leaf.sp").write_text(leaf)
    (tmp_path / "top.sp").write_text(".SUBCKT" + top)
    paths = [str(tmp_path / "leaf.sp"), str(tmp_path / "top.sp")]
    assert netlist.instance_count(paths, "top") == 5
    assert netlist.instance_count(paths[::-1], "top") == 5


@pytest.mark.parametrize("change", [("+ LEAF", "+ nowhere"),
                                    (".ends leaf", ""),
                                    (".subckt leaf", "Rstray a b 1k\n.subckt leaf"),
                                    ("C1 b vss", "V1 b vss"),
                                    ("X1 a m vdd vss leaf", "X1 a m vdd vss top")])
def test_garbled_netlist_fails(tmp_path, change):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS.replace(*change))
    with pytest.raises(netlist.NetlistError):
        netlist.instance_count(str(path), "top")


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.instance_count(str(tmp_path / "none.sp"), "top")

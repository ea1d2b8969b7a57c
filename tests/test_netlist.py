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


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------
LEAVES = ["tx_ckbuf", "tx_ser84", "tx_mux41", "tx_predrv", "tx_sst", "tx_lbbuf", "tx_lbsamp",
          "tx_lbdes", "tx_zrep", "tx_sacmp"]

# ports of tx_top driven by a leaf that loads them itself, and its supplies
LOADED_IN_LEAF = {"padp", "padn", "ck2g", "zq"} | {f"lb{j}" for j in range(8)}
SUPPLIES = {"vdd", "vss", "vdd_cal"}


def slice_paths():
    return [str(ROOT / "circuits" / f"{cell}.sp") for cell in LEAVES + ["tx_top"]]


def test_slice_places_every_leaf():
    bodies = netlist.subcircuit_bodies(slice_paths())
    placed = {words[-1].lower() for words in bodies["tx_top"] if words[0][0].lower() == "x"}
    assert placed == set(LEAVES)


def test_slice_inputs_carry_wire_load():
    with open(ROOT / "circuits" / "tx_top.sp") as handle:
        joined = handle.read().replace("\n+", " ")
    header = [line.split() for line in joined.splitlines() if line.lower().startswith(".subckt tx_top")]
    assert len(header) == 1
    ports = set(header[0][2:])
    loaded = {words[1] for words in netlist.subcircuit_bodies([str(ROOT / "circuits" / "tx_top.sp")])
              ["tx_top"] if words[0].startswith("Cw_") and words[3] == "{0.15f*wl*cscale}"}
    assert ports - LOADED_IN_LEAF - SUPPLIES == loaded
    assert {"zsel0", "zsel1", "cmp_clk", "cmp"} | {f"trim{bit}" for bit in range(6)} <= loaded


# ------------------------------------------------------------------------------
# Derived decks
# ------------------------------------------------------------------------------

def test_device_count_takes_transistors_only(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    assert netlist.device_count(str(path), "top") == 2
    assert netlist.device_count([str(path)], "leaf") == 1


def test_derived_leaves_out_the_named_instance(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    text = netlist.derived(str(path), "top", {"x2": "stands still"}, "test deck")
    (tmp_path / "derived.sp").write_text(CELLS.split(".SUBCKT")[0] + text)
    assert netlist.instance_count(str(tmp_path / "derived.sp"), "top") == 3
    assert "+ LEAF" not in text
    assert "X1 a m vdd vss leaf" in text
    assert "* left out x2: stands still" in text
    assert text.count(".SUBCKT top a b vdd vss") == 1


def test_derived_misspelt_name_fails(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    with pytest.raises(netlist.NetlistError, match="X3"):
        netlist.derived(str(path), "top", {"X3": "misspelt"}, "test deck")
    with pytest.raises(netlist.NetlistError):
        netlist.derived(str(path), "nowhere", {"X1": "no cell"}, "test deck")


def test_derived_slice_keeps_its_ports_and_wire_load():
    text = netlist.derived(str(ROOT / "circuits" / "tx_top.sp"), "tx_top",
                           {"Xsst": "idle driver"}, "test deck")
    original = (ROOT / "circuits" / "tx_top.sp").read_text()
    head = original[original.index(".subckt tx_top"):original.index("* ---", original.index(".subckt"))]
    assert head.strip() in text
    assert text.count("Cw_") == original.count("\nCw_")
    assert "tx_sst" not in text.split("left out Xsst")[1]


def test_placed_lines_as_the_parent_places_them():
    lines = netlist.placed(str(ROOT / "circuits" / "tx_top.sp"), "tx_top", ["Xsamp1", "Xlbdes"])
    assert lines[0].split()[:2] == ["Xsamp1", "lb_route"]
    assert lines[-1].split()[-1] == "tx_lbdes"
    assert lines[-1].startswith("+")
    with pytest.raises(netlist.NetlistError, match="Xsamp4"):
        netlist.placed(str(ROOT / "circuits" / "tx_top.sp"), "tx_top", ["Xsamp4"])


# ------------------------------------------------------------------------------
# Ports and copies
# ------------------------------------------------------------------------------

def subcircuit_ports(paths):
    ports = {}
    for path in paths:
        with open(path) as handle:
            joined = handle.read().replace("\n+", " ")
        for line in joined.splitlines():
            words = line.split()
            if words[:1] and words[0].lower() == ".subckt":
                ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def test_every_instance_connects_every_port():
    paths = slice_paths()
    ports = subcircuit_ports(paths)
    for cell, body in netlist.subcircuit_bodies(paths).items():
        for words in body:
            if words[0][0].lower() != "x":
                continue
            words = [word for word in words if "=" not in word]
            nodes, child = words[1:-1], words[-1].lower()
            assert child in ports, f"{cell}: {words[0]} places unknown {child}"
            assert len(nodes) == len(ports[child]), f"{cell}: {words[0]} to {child}"


def devices(cell, path):
    """(name, nodes, model, nfin) of each device of cell, m left out."""
    body = netlist.subcircuit_bodies([str(ROOT / "circuits" / path)])[cell]
    found = {}
    for words in body:
        if words[0][0] == "N":
            fins = [word for word in words if word.startswith("nfin=")]
            found[words[0]] = (tuple(words[1:5]), words[5], fins[0])
    return found


def test_cks_dummy_window_copies_the_mux_window():
    mux = devices("tx_mux41_window", "tx_mux41.sp")
    dummy = devices("tx_ckbuf_window", "tx_ckbuf.sp")
    for name, device in mux.items():
        assert dummy[name] == device, name
    body = netlist.subcircuit_bodies([str(ROOT / "circuits" / "tx_ckbuf.sp")])["tx_ckbuf_window"]
    multipliers = {words[0]: [word for word in words if word.startswith("m=")] for words in body}
    assert all(multipliers[name] == ["m=3"] for name in mux)


def test_ck_dummy_sampler_gate_copies_the_replica_gate():
    replica = devices("tx_lbsamp", "tx_lbsamp.sp")
    dummy = devices("tx_ckbuf_sampin", "tx_ckbuf.sp")
    for name in ("Nnw1", "Nnw2", "Npw1", "Npw2"):
        assert dummy[name][1:] == replica[name][1:], name
    # en of the replica stands in for ckc(k+1) of the mux window NAND2
    mux = devices("tx_mux41_window", "tx_mux41.sp")
    assert [replica[name][2] for name in ("Nnw1", "Nnw2", "Npw1", "Npw2")] == \
        [mux[name][2] for name in ("Nn3", "Nn4", "Np3", "Np4")]

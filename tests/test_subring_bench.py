# =============================================================================
# test_subring_bench.py   Reader of the extracted sub-ring's node loads
# =============================================================================

import pytest

from benches.subring import COMMON_NODES, RING_NODES, wiring
from caudal.measure import MeasureError


def netlist(tmp_path, extra=(), ring=None, common=None):
    ring = ring or {}
    common = common or {}
    lines = ["* subring, extracted by Magic",
             ".subckt subring " + " ".join(COMMON_NODES) + " ibias VDD VSS",
             "X0 VDD ring0 ring1 VDD sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15"]
    for index, node in enumerate(RING_NODES):
        lines.append(f"Cw{index} VSS {node} {ring.get(node, 2e-15):g}")
    for index, node in enumerate(COMMON_NODES):
        lines.append(f"Cv{index} {node} VDD {common.get(node, 3e-15):g}")
    lines += list(extra) + [".ends"]
    path = tmp_path / "subring.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sums_ground_and_coupling(tmp_path):
    path = netlist(tmp_path, ["Cx1 ring0 ring8 1.5f", "Cx2 vc0 ring0", "+ 0.25e-15"])
    ring = wiring(path, RING_NODES)
    assert ring["ring0"] == pytest.approx(2 + 1.5 + 0.25)
    assert ring["ring8"] == pytest.approx(3.5)
    assert ring["ring1"] == pytest.approx(2)
    assert wiring(path, COMMON_NODES)["vc0"] == pytest.approx(3.25)


@pytest.mark.parametrize("first, second", [("ring3", "ring12"), ("ring12", "ring3")])
def test_largest_in_either_order(tmp_path, first, second):
    path = netlist(tmp_path, ring={first: 7e-15, second: 5e-15})
    ring = wiring(path, RING_NODES)
    assert max(ring.values()) == pytest.approx(7)
    assert max(ring, key=ring.get) == first


def test_other_subcircuits_ignored(tmp_path):
    path = netlist(tmp_path, [".ends", ".subckt other ring0 VSS", "C9 ring0 VSS 1e-12"])
    assert wiring(path, RING_NODES)["ring0"] == pytest.approx(2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        wiring(tmp_path / "absent.spice", RING_NODES)


def test_schematic_without_wiring_fails(tmp_path):
    path = tmp_path / "subring.spice"
    path.write_text(".subckt subring vc0 VDD VSS\nX0 vc0 VDD VSS inverter\n.ends\n")
    with pytest.raises(MeasureError):
        wiring(path, RING_NODES)


def test_garbled_value_fails(tmp_path):
    path = netlist(tmp_path, ["Cx1 ring0 ring8 lots"])
    with pytest.raises(MeasureError):
        wiring(path, RING_NODES)


def test_value_missing_fails(tmp_path):
    path = netlist(tmp_path, ["Cx1 ring0 ring8"])
    with pytest.raises(MeasureError):
        wiring(path, RING_NODES)

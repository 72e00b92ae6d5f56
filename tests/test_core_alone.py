import pytest

from addro import core_alone
from addro import spice

NETLIST = """.subckt core EN B0 B1 B2 B3 B4 P3 VDD VREP VSS
X0 p1 P3 VDD VDD sg13_lv_pmos w=5.5u l=0.13u
X1 p2 p1 VSS VSS sg13_lv_nmos w=3.2u l=0.13u
C0 p2 VSS 1f
.ends
"""


def test_ring_nodes_found(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    core_alone.check_nodes(path)


@pytest.mark.parametrize("old, new", [("p2", "xstage2_out"), ("p1", "xp1")])
def test_missing_ring_node_fails(tmp_path, old, new):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST.replace(f" {old} ", f" {new} "))
    with pytest.raises(spice.SimulationError):
        core_alone.check_nodes(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        core_alone.check_nodes(tmp_path / "absent.spice")


def test_deck_feeds_vrep_through_follower_impedance():
    env = {"vdd": "1.2", "header": "h.spice", "netlist": "n.spice", "dir": "."}
    deck = core_alone.deck(env, code=16, vrep=0.9)
    assert "Rrep vrep_src vrep 181" in deck
    assert "Lrep vrep_src vrep 1.21u" in deck
    assert "Crep vrep 0 5.21p" in deck
    assert "Ren en_src en 50" in deck
    assert deck.count(" 1k\n") == 5
    assert "Vb4 b4_src 0 dc 1.2" in deck and "Vb3 b3_src 0 dc 0" in deck
    assert ".ic v(xcore.p1)=0" in deck

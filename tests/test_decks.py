import numpy as np
import pytest

from addro import decks, spice

DRAWN = "* flat\n.SUBCKT core EN B0 B1 B2 B3 B4 P3 VDD VREP VSS\nX1 p1 P3 VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n"


def test_mean_weights_uneven_steps():
    # 1 V for 1 ns on a coarse grid, then 0 V for 3 ns on a fine one: 0.25 V, where a plain mean of the
    # samples would give far less.
    time = np.concatenate([[0.0, 1e-9], np.linspace(1e-9 + 1e-12, 4e-9, 301)])
    value = np.concatenate([[1.0, 1.0], np.zeros(301)])
    assert decks._mean(time, value) == pytest.approx(0.25, rel=0.01)
    assert np.mean(value) < 0.01


def test_mean_of_ramp():
    time = np.linspace(0, 1, 11)
    assert decks._mean(time, 2 * time) == pytest.approx(1.0)


def test_deck_sets_code_bits_and_pins(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param vddh=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DRAWN)
    text = decks.deck(1.14, 3.0, -40, header, netlist, code=0b10110, vctrl=0.6, test_force=False)
    assert ".temp -40" in text and ".temp 27" not in text
    assert ".param vdd=1.14" in text and ".param vdd=1.2" not in text and ".param vddh=3.3" in text
    bits = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines() if line.startswith("Vb")}
    assert bits == {"Vb0": 0.0, "Vb1": 1.14, "Vb2": 1.14, "Vb3": 0.0, "Vb4": 1.14}
    assert "Vtf tf_src 0 dc 0" in text and "Vctrl vctrl_src 0 dc 0.6" in text


def test_deck_charge_holds_every_inner_node(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DRAWN)
    with pytest.raises(spice.SimulationError):
        decks.deck(1.2, 3.3, 27, header, netlist, charge=1.2)
    nets = " ".join(node.split(".")[-1] for node in decks.inner_nodes(True))
    netlist.write_text(DRAWN.replace(".ends", f"Xbank {nets} bank\n.ends"))
    text = decks.deck(1.2, 3.3, 27, header, netlist, charge=1.2)
    held = [line for line in text.splitlines() if line.startswith(".ic v(xdut.xcore.xbank")][0]
    assert held.count("=1.2") == 30


def test_inner_nodes_follow_the_extraction(tmp_path):
    assert decks.inner_nodes(False)[0] == "xdut.xcore.xbank1.na0"
    assert decks.inner_nodes(True)[0] == "xdut.xcore.xbank1_na0"
    assert len(set(decks.inner_nodes(True))) == 30


def test_drawn_core_is_told_from_its_schematic(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    schematic = tmp_path / "cells.spice"
    schematic.write_text(".subckt core EN B0 B1 B2 B3 B4 P3 VDD VREP VSS\n.ends\n"
                         ".subckt trim_bank TOP B0 B1 B2 B3 B4 S0 S1 S2 S3 S4 VSS\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(DRAWN)
    assert "v(xdut.xcore.xbank3.nb4)=0" in decks.deck(1.2, 3.3, 27, header, schematic, charge=0.0)
    nets = " ".join(node.split(".")[-1] for node in decks.inner_nodes(True))
    extracted.write_text(DRAWN.replace(".ends", f"Xbank {nets} bank\n.ends"))
    text = decks.deck(1.2, 3.3, 27, header, extracted, charge=0.0)
    assert "cells/core.spice" not in text and "cells/vbuf.spice" in text
    assert "v(xdut.xcore.xbank3_nb4)=0" in text


def test_netlist_without_core_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt miller_cell IN OUT EN VDD VREP VSS\n.ends\n")
    with pytest.raises(spice.SimulationError):
        decks.deck(1.2, 3.3, 27, header, netlist)


def test_missing_netlist_defines_nothing(tmp_path):
    assert decks.defined_cells(tmp_path / "none.spice") == set()


def test_settled_needs_every_figure_still():
    last = {"f": 2.0e9, "vrep": 0.9, "duty": 0.50, "skew": 1.00}
    near = {"f": 2.0002e9, "vrep": 0.9001, "duty": 0.5005, "skew": 1.001}
    assert decks.settled(near, last, 2e-4, 5e-4, 1e-3, {"skew": 2e-3})
    slewing = dict(near, skew=0.95)
    assert decks.settled(slewing, last, 2e-4, 5e-4, 1e-3)
    assert not decks.settled(slewing, last, 2e-4, 5e-4, 1e-3, {"skew": 2e-3})
    assert not decks.settled(last, slewing, 2e-4, 5e-4, 1e-3, {"skew": 2e-3})
    assert not decks.settled(dict(near, f=2.002e9), last, 2e-4, 5e-4)
    assert not decks.settled(dict(near, duty=0.52), last, 2e-4, 5e-4, 1e-3)


def test_settled_fails_on_a_missing_figure():
    last = {"f": 2.0e9, "vrep": 0.9, "duty": 0.5}
    with pytest.raises(KeyError):
        decks.settled(last, last, 2e-4, 5e-4, 1e-3, {"skew": 2e-3})


def test_deck_start_levels_hold_their_nodes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DRAWN)
    text = decks.deck(1.2, 3.3, 27, header, netlist, start={"xdut.xclock.vc": 0.64, "xdut.xclock.fb": 0.9})
    assert ".ic v(xdut.xclock.vc)=0.64 v(xdut.xclock.fb)=0.9" in text
    assert ".ic v(xdut.xclock" not in decks.deck(1.2, 3.3, 27, header, netlist)


def test_drawn_core_without_its_ring_node_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* flat\n.SUBCKT core EN B0 B1 B2 B3 B4 P3 VDD VREP VSS\nX1 p2 P3 VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(spice.SimulationError):
        decks.deck(1.2, 3.3, 27, header, netlist)

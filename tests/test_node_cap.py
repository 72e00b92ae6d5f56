import numpy as np
import pytest

from addro import measure, node_cap, spice

NETLIST = """* core
.subckt core EN B0 B1 B2 B3 B4 P3 VDD VREP VSS
X1 VDD P3 p1 VDD sg13_lv_pmos w=5.6u l=0.13u m=2
X2 xstage2_aux p1 VREP VREP sg13_lv_pmos w=4.4u l=0.13u m=8
X3 VSS p1 xstage2_aux VSS sg13_lv_nmos w=3.52u l=0.13u
X4 xstage2_foot p1 p2 VSS sg13_lv_nmos w=3.2u l=0.13u m=2
X5 VSS p1 d1a VSS sg13_lv_nmos w=0.6u l=0.13u
X6 p1 xbank1_na0 cap_cmim l=1.88u w=1.88u
X7 p1 xstage1_aux cap_cmim l=8.85u w=8.85u
X8 p1 p1 cap_cmim l=1.88u w=1.88u
X9 p2 p1 VDD VDD sg13_lv_pmos w=5.6u l=0.13u m=2
X10 P3 p2 VSS VSS sg13_lv_nmos w=3.2u l=0.13u
Cw1 VSS p1 1e-14
Cw2 p1 xbank1_nb0 2e-15
Cw3 p1 p2 1e-15
Cw4 p2 VSS 3e-15
Cw5 P3 VSS 4e-15
Cw6 B0 B1 5e-15
.ends core
"""


def test_split_ring_puts_each_load_behind_its_source():
    text, branches = node_cap.split_ring(NETLIST)
    assert branches["p1"] == ["aux_nmos", "aux_pmos", "bank", "cc", "load_gate", "main_gate", "wire_inner",
                              "wire_moving", "wire_static"]
    assert "X1 VDD p3_main_gate p1 VDD" in text     # the driver's drain stays on the node
    assert "X4 xstage2_foot p1_main_gate p2 VSS" in text
    assert "X5 VSS p1_load_gate d1a VSS" in text
    assert "X8 p1 p1 cap_cmim" in text
    assert "Cw3 p1_wire_moving p2_wire_moving 1e-15" in text
    assert "vp1_bank p1 p1_bank 0" in text
    assert text.rstrip().endswith(".ends core")


def test_split_ring_fails_without_a_ring_node():
    with pytest.raises(spice.SimulationError):
        node_cap.split_ring(NETLIST.replace(" p2", " q2"))


def test_split_ring_fails_on_an_unknown_load():
    with pytest.raises(spice.SimulationError):
        node_cap.split_ring(NETLIST.replace(".ends core", "R1 p1 VSS 1k\n.ends core"))


def test_split_ring_fails_without_a_core():
    with pytest.raises(spice.SimulationError):
        node_cap.split_ring(NETLIST.replace("subckt core", "subckt ring"))


def test_scale_wiring_only_on_ring_nodes():
    text = node_cap.scale_wiring(NETLIST, 0.5)
    assert "Cw1 VSS p1 5e-15" in text and "Cw5 P3 VSS 2e-15" in text
    assert "Cw6 B0 B1 5e-15" in text


def test_scale_wiring_fails_without_ring_wiring():
    with pytest.raises(spice.SimulationError):
        node_cap.scale_wiring(NETLIST.replace("Cw", "*Cw"), 0.5)


def test_test_caps_on_every_ring_node():
    text = node_cap.add_test_caps(NETLIST, -1e-14)
    for node in node_cap.RING:
        assert f"ctest_{node} {node} VSS -1e-14" in text


def test_test_caps_fail_on_a_missing_node():
    with pytest.raises(spice.SimulationError):
        node_cap.add_test_caps(NETLIST, 1e-14, nodes=["p1", "xstage1.aux"])


def test_total_from_test_on_inverse_law():
    k, total, delta = 3e-4, 150e-15, 10e-15
    found = node_cap.total_from_test(k / (total - delta), k / (total + delta), delta)
    assert found == pytest.approx(total, rel=1e-9)


def test_total_from_test_fails_on_swapped_frequencies():
    with pytest.raises(measure.MeasureError):
        node_cap.total_from_test(2.0e9, 2.1e9, 10e-15)


def test_share_from_scaling_on_inverse_law():
    k, total, part = 3e-4, 150e-15, 40e-15
    f_scaled = k / (total - part / 2)
    assert node_cap.share_from_scaling(total, k / total, f_scaled, -0.5) == pytest.approx(part, rel=1e-9)


def _ring_wave(frequency=2e9, periods=6, points=4000):
    time = np.linspace(0, periods / frequency, points)
    phase = 2 * np.pi * frequency * time
    return time, 0.6 + 0.6 * np.sin(phase), 0.6 * 2 * np.pi * frequency * np.cos(phase)


def test_edge_capacitance_of_known_loads():
    time, voltage, slope = _ring_wave()
    found = node_cap.edge_capacitance(time, voltage, {"ground": 20e-15 * slope, "feed": -5e-15 * slope}, 0, time[-1])
    assert found["ground"] == pytest.approx(20e-15, rel=0.01)
    assert found["feed"] == pytest.approx(-5e-15, rel=0.01)


def test_edge_capacitance_fails_on_a_short_current():
    time, voltage, slope = _ring_wave()
    with pytest.raises(measure.MeasureError):
        node_cap.edge_capacitance(time, voltage, {"ground": slope[:-5]}, 0, time[-1])


def test_edge_capacitance_fails_without_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        node_cap.edge_capacitance(time, np.full(100, 0.6), {"ground": np.zeros(100)}, 0, time[-1])


@pytest.mark.parametrize("gain", [0.75, -0.75])
def test_edge_gain_keeps_sign(gain):
    time, voltage, _ = _ring_wave()
    assert node_cap.edge_gain(time, voltage, gain * voltage, 0, time[-1]) == pytest.approx(gain, rel=1e-6)

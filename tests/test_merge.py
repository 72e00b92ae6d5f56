import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge  # noqa: E402

CASES = Path(__file__).parent / "cases" / "merge"
SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge.py"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line[:1] in "xX":
            name, nodes, model, params = merge.parse(line)
            found[name] = (nodes, model, {key: merge.value(v) for key, v in params.items() if key != "pre_layout"})
    return found


@pytest.fixture(scope="module")
def merged():
    text, before, after = merge.merge((CASES / "parallel.spice").read_text())
    return devices(text), before, after


def test_counts(merged):
    found, before, after = merged
    assert (before, after) == (9, 6)
    assert "Cw1 A VSS 1f" in merge.merge((CASES / "parallel.spice").read_text())[0]


def test_mos_areas_summed_per_node_with_source_and_drain_swapped(merged):
    nodes, model, params = merged[0]["X0"]
    assert nodes == ["A", "G", "B", "VSS"] and params["m"] == 2
    # node A: 2e-13 from X0's drain and 4e-13 from X1's source, shared by two copies
    assert params["ad"] == pytest.approx(3e-13)
    assert params["pd"] == pytest.approx(3e-6)
    assert params["as"] == pytest.approx(2e-13)
    assert params["ps"] == pytest.approx(2e-6)


def test_other_width_and_m_copies_kept_apart(merged):
    assert merged[0]["X2"][2]["w"] == pytest.approx(2e-6)
    assert merged[0]["X3"][2]["m"] == 2
    assert merged[0]["X3"][2]["ad"] == pytest.approx(1e-13)


def test_resistors_in_either_direction(merged):
    assert merged[0]["X4"][2]["m"] == 4
    assert "X5" not in merged[0]


def test_mim_keeps_area_and_perimeter_and_plate_order(merged):
    params = merged[0]["X6"][2]
    assert params["w"] * params["l"] == pytest.approx(8e-12, rel=1e-5)
    assert params["w"] + params["l"] == pytest.approx(9e-6, rel=1e-5)
    assert params["w"] > params["l"]
    assert "m" not in params
    # the plates are not interchangeable
    assert merged[0]["X8"][0] == ["VSS", "A"]
    assert math.isclose(merged[0]["X8"][2]["w"], 2e-6)


def test_garbled_and_continued_lines_fail():
    with pytest.raises(merge.NetlistError):
        merge.merge((CASES / "garbled.spice").read_text())
    with pytest.raises(merge.NetlistError):
        merge.merge((CASES / "continued.spice").read_text())


def test_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_cli_writes_header(tmp_path):
    target = tmp_path / "core.spice"
    subprocess.run([sys.executable, str(SCRIPT), str(CASES / "parallel.spice"), str(target)], check=True,
                   capture_output=True)
    assert target.read_text().startswith("* Parallel devices and series chains merged by layout/merge.py from "
                                          "parallel.spice")


# SERIES RESISTORS
@pytest.fixture(scope="module")
def series():
    text, joined = merge.join_chains((CASES / "series.spice").read_text())
    return text, devices(text), joined


def test_equal_chains_share_their_inner_nodes_in_either_direction(series):
    text, found, joined = series
    assert joined == 1
    assert sorted(found["X3"][0][:2]) == ["A", "n1"] and sorted(found["X2"][0][:2]) == ["B", "n1"]
    assert "C1 n1 VSS 2f" in text


def test_chains_stop_at_other_lengths_devices_and_ports(series):
    found = series[1]
    assert found["X4"][0][1] == "n3" and found["X6"][0][1] == "n4"
    assert found["X9"][0][1] == "P" and found["X10"][0][0] == "P"


def test_joined_chains_merge_in_parallel():
    text, before, after = merge.merge((CASES / "series.spice").read_text())
    found = devices(text)
    assert found["X0"][2]["m"] == 2 and found["X1"][2]["m"] == 2
    assert "X2" not in found and "X3" not in found


def test_series_needs_a_subcircuit():
    with pytest.raises(merge.NetlistError):
        merge.join_chains("X0 A n1 VSS rhigh l=10u w=0.5u\nX1 n1 B VSS rhigh l=10u w=0.5u\n")


def test_parallel_capacitors_summed_in_either_order():
    text = merge.merge_capacitors(".subckt top A B\nC1 A B 1f\nC2 B A 2f\nC3 A VSS 4f\nC4 A A 8f\n.ends top\n")
    caps = [line.split() for line in text.splitlines() if line[:1] == "C"]
    assert caps == [["C1", "A", "B", "3e-15"], ["C3", "A", "VSS", "4f"]]


def test_capacitor_with_garbled_value_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge_capacitors("C1 A B 1q\nC2 A B 2f\n")


# FLOATING CONDUCTORS
def derived(text):
    return {frozenset(words[1:3]): merge.value(words[3]) for words in
            (line.split() for line in text.splitlines() if line[:1] == "C")}


def test_floating_net_becomes_series_couplings():
    text, count = merge.drop_floating(".subckt top A B VSS\nRfloat0 F 0 1e15\nC1 F A 1f\nC2 B F 3f\n"
                                      "C3 A VSS 5f\n.ends top\n")
    caps = derived(text)
    assert count == 1 and "F" not in text
    assert caps[frozenset(("A", "B"))] == pytest.approx(0.75e-15)
    assert caps[frozenset(("A", "VSS"))] == pytest.approx(5e-15)


def test_touching_floating_nets_reduce_in_turn():
    # 1 fF, 2 fF and 2 fF in series from A to B is 0.5 fF
    text, count = merge.drop_floating(".subckt top A B\nRfloat0 F1 0 1e15\nRfloat1 F2 0 1e15\nC1 A F1 1f\n"
                                      "C2 F1 F2 2f\nC3 F2 B 2f\n.ends top\n")
    assert count == 2
    assert derived(text) == {frozenset(("A", "B")): pytest.approx(0.5e-15)}


def test_net_with_a_device_is_not_floating():
    source = ".subckt top A B\nRfloat0 F 0 1e15\nX1 F A B sg13_lv_nmos w=1u l=0.13u\nC1 F A 1f\n.ends top\n"
    assert merge.drop_floating(source) == (source, 0)

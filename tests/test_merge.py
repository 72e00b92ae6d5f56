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
    assert target.read_text().startswith("* Parallel devices merged by layout/merge.py from parallel.spice")

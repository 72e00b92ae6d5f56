import importlib.util
import os
import re
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "layout_rules.py"
CASE_FOLDER = ROOT / "tests" / "cases" / "layout_rules"
CASES = sorted(CASE_FOLDER.glob("*.toml"))

spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)

STRIP = {"Activ": [[-2, 0, 42, 2]], "pSD": [[-2.5, -0.5, 0, 2.5], [40, -0.5, 42.5, 2.5]]}
LINE = [[0, 0, 10, 0.5]]


# HELPERS

def read_case(name):
    case = tomllib.loads((CASE_FOLDER / f"{name}.toml").read_text())
    expect = case.pop("expect")
    return case, expect


def draw(cell, shapes):
    layout = cell.layout()
    for name, boxes in shapes.items():
        index = layout.layer(*layout_rules.LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.Box(*[round(value / layout.dbu) for value in box]))


def write_gds(shapes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout.create_cell("core"), shapes)
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("layout_rules: "):
            continue
        match = re.fullmatch(r"(\w+) = (-?[0-9]+(\.[0-9]+)?)", line)
        assert match, f"unparsed line: {line!r}"
        figures[match[1]] = float(match[2])
    return result.returncode, figures


# KNOWN ANSWERS

@pytest.mark.parametrize("name", [case.stem for case in CASES])
def test_case_gives_its_known_answer(name, tmp_path):
    shapes, expect = read_case(name)
    code, figures = run(write_gds(shapes, tmp_path / f"{name}.gds"), "--cell", "core")

    assert code == expect.pop("exit")
    for figure, value in expect.items():
        assert figures[figure] == pytest.approx(value, abs=0.0015), figure


def test_every_rule_has_a_passing_and_a_failing_case():
    outcomes = {f"{name}_errors": set() for name, *_ in layout_rules.SPACE_RULES}
    outcomes["lu_b_errors"] = set()
    for case in CASES:
        expect = tomllib.loads(case.read_text())["expect"]
        for figure, seen in outcomes.items():
            if figure in expect:
                seen.add(expect[figure] > 0)
    assert all(seen == {False, True} for seen in outcomes.values()), outcomes


def test_a_miss_is_named_and_a_pass_names_none(tmp_path):
    shapes, _ = read_case("lu_one_end")
    failing = subprocess.run([sys.executable, str(SCRIPT), str(write_gds(shapes, tmp_path / "a.gds"))],
                             capture_output=True, text=True, timeout=120)
    assert failing.returncode == 1
    assert "layout_rules: LU.b missed: 40.000 um2 of N+" in failing.stdout
    assert "space missed" not in failing.stdout

    shapes["pSD"].append([18, -0.5, 22, 2.5])
    passing = subprocess.run([sys.executable, str(SCRIPT), str(write_gds(shapes, tmp_path / "b.gds"))],
                             capture_output=True, text=True, timeout=120)
    assert passing.returncode == 0
    assert "missed" not in passing.stdout


def test_top_cell_is_flattened(tmp_path):
    shapes, _ = read_case("lu_one_end")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    strip = layout.create_cell("strip")
    draw(strip, shapes)
    for offset in (0, 100000):
        top.insert(db.CellInstArray(strip.cell_index(), db.Trans(db.Vector(0, offset))))
    path = tmp_path / "nested.gds"
    layout.write(str(path))

    code, figures = run(path)
    assert code == 1
    assert figures["lu_b_uncovered_um2"] == pytest.approx(80.0, abs=0.0015)
    assert figures["lu_b_errors"] == 2


def test_layer_numbers_match_the_pdk():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    sources = {}
    for entry in ElementTree.parse(properties).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = tuple(int(part) for part in source.split("/"))
    for name, layer in layout_rules.LAYERS.items():
        full = name if "." in name else f"{name}.drawing"
        assert sources[full] == layer, name


# BAD INPUT

def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.gds") == (2, {})


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 40)
    assert run(path) == (2, {})


def test_truncated_file_fails(tmp_path):
    whole = write_gds({**STRIP, "Metal1": LINE}, tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert run(path) == (2, {})


def test_unknown_cell_fails(tmp_path):
    path = write_gds({**STRIP, "Metal1": LINE}, tmp_path / "core.gds")
    assert run(path, "--cell", "core")[0] == 0
    assert run(path, "--cell", "nocell") == (2, {})


@pytest.mark.parametrize("shapes", [
    {"Metal1": LINE, "Metal2": LINE},
    {**STRIP, "Metal2": LINE},
    {**STRIP, "NWell": [[-5, -5, 45, 5]], "Metal1": LINE},
], ids=["no_activ", "no_metal1", "all_nplus_in_nwell"])
def test_layout_without_needed_layers_fails(shapes, tmp_path):
    assert run(write_gds(shapes, tmp_path / "sparse.gds"), "--cell", "core") == (2, {})

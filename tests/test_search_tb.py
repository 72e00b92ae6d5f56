import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import search_tb  # noqa: E402
from addro import search  # noqa: E402

COUNT_HZ = 12.5e6   # one count of the 32-period window
CASES = Path(__file__).resolve().parent / "cases" / "search"

RUN = """trim time = 5017.9 ns in force then enable
found code = 17
trim time = 4272.7 ns in enable pulse
failed checks = 3
"""


def write_table(path, rows, header="corner,code,f_ghz"):
    path.write_text(header + "\n" + "".join(f"{row}\n" for row in rows))
    return path


def whole(counts):
    return [count * COUNT_HZ + 1.0 for count in counts]


# TABLES
def test_tables_by_corner(tmp_path):
    rows = [f"fast,{code},{2.3 - 0.01 * code}" for code in range(32)]
    rows += [f"slow,{code},{1.7 - 0.01 * code}" for code in reversed(range(32))]
    tables = search_tb.read_tables(write_table(tmp_path / "t.csv", rows))
    assert sorted(tables) == ["fast", "slow"]
    assert tables["fast"][0] == pytest.approx(2.3)
    assert tables["slow"][31] == pytest.approx(1.39)


@pytest.mark.parametrize("rows, header", [
    ([f"a,{code},2.0" for code in range(31)], "corner,code,f_ghz"),
    ([f"a,{code},2.0" for code in range(32)] + ["a,5,2.0"], "corner,code,f_ghz"),
    ([f"a,{code},{'nan' if code == 3 else 2.0}" for code in range(32)], "corner,code,f_ghz"),
    ([f"a,{code},{'x' if code == 3 else 2.0}" for code in range(32)], "corner,code,f_ghz"),
    ([f"a,{code},2.0" for code in range(1, 33)], "corner,code,f_ghz"),
    ([f"a,{code},2.0" for code in range(32)], "corner,code,f_hz"),
    ([], "corner,code,f_ghz"),
])
def test_bad_table_fails(tmp_path, rows, header):
    with pytest.raises(ValueError):
        search_tb.read_tables(write_table(tmp_path / "t.csv", rows, header))


def test_missing_records_is_a_problem(monkeypatch, tmp_path):
    monkeypatch.setattr(search_tb, "RECORDS", tmp_path / "f_code.csv")
    monkeypatch.setattr(search_tb, "ROOT", tmp_path)
    found, problems = search_tb.tables()
    assert problems == ["f_code.csv is missing"]
    assert "whole_counts:upper_nearer" in found


# COUNTS THAT THE RTL CAN READ
def test_count_options():
    assert search_tb.count_options(160 * COUNT_HZ + 1.0) == [160]
    assert search_tb.count_options(80.5 * COUNT_HZ) == [80, 81]
    assert search_tb.count_options(159.99 * COUNT_HZ) == [159, 160]


def test_whole_counts_decide_one_code():
    freq = whole([227 - 4 * code for code in range(32)])
    assert search_tb.reachable_codes(freq) == {17}
    assert search.search_frequencies(freq) == 17


def test_fraction_near_target_opens_two_codes():
    freq = [(2.3 - 0.55 * code / 31) * 1e9 for code in range(32)]
    assert search.search_frequencies(freq) == 16
    assert search_tb.reachable_codes(freq) == {16, 17}


# PARSING
def test_parse_run():
    assert search_tb.parse_run(RUN) == {"found": 17, "failures": 3,
                                        "trim_times_ns": {"force then enable": 5017.9, "enable pulse": 4272.7}}


def test_run_without_trim_time_needs_a_failure():
    text = "found code = 17\nfailed checks = 2\n"
    assert search_tb.parse_run(text)["trim_times_ns"] == {}
    with pytest.raises(ValueError):
        search_tb.parse_run(text.replace("= 2", "= 0"))


@pytest.mark.parametrize("text", [
    "",
    RUN.replace("failed checks = 3\n", ""),
    RUN.replace("failed checks = 3", "failed checks = x"),
    RUN.replace("found code = 17", "found code ="),
    RUN + "failed checks = 0\n",
])
def test_garbled_run_fails(text):
    with pytest.raises(ValueError):
        search_tb.parse_run(text)


def test_trim_time_in_other_units_is_not_read():
    text = RUN.replace("failed checks = 3", "failed checks = 0").replace(" ns in ", " us in ")
    with pytest.raises(ValueError):
        search_tb.parse_run(text)


def test_parse_reset():
    assert search_tb.parse_reset("checked edges = 819\nunknown output bits = 4\n") == 4
    for text in ("checked edges = 0\nunknown output bits = 0\n", "unknown output bits = 0\n",
                 "checked edges = 819\n"):
        with pytest.raises(ValueError):
            search_tb.parse_reset(text)


def test_longest_trim_time():
    assert search_tb.longest([4272.7, 5017.9]) == 5017.9
    assert search_tb.longest({"a": 5017.9, "b": 4272.7}.values()) == 5017.9
    with pytest.raises(ValueError):
        search_tb.longest([])


# SYNCHRONISERS
def test_synchronisers_of_the_rtl():
    names, leaks = search_tb.first_flop_reads(search_tb.DESIGN.read_text())
    assert names == ["force_sync", "gate_sync", "reset_sync", "returned_sync"]
    assert leaks == []


@pytest.mark.parametrize("line", [
    "assign early = gate_sync[0];",
    "assign early = |gate_sync;",
    "assign early = gate_sync[1:0] == 2'b01;",
])
def test_first_flop_read_is_a_leak(line):
    text = search_tb.DESIGN.read_text().replace("endmodule", line + "\nendmodule")
    assert search_tb.first_flop_reads(text)[1] == ["gate_sync"]


def test_no_synchroniser_cannot_pass():
    with pytest.raises(ValueError):
        search_tb.first_flop_reads("module empty;\nendmodule\n")


def test_main_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        search_tb.main()
    assert stop.value.code


# ONE TABLE IN ICARUS
def run_upper_nearer(folder, design=None):
    freq = search_tb.read_tables(CASES / "whole_counts.csv")["upper_nearer"]
    image, _ = search_tb.compile_benches(folder, design)
    expected, accepted, output = search_tb.run_table(image, folder, "upper_nearer", freq)
    assert (expected, accepted) == (17, [17])
    return search_tb.parse_run(output), output


def patched_copy(folder, name):
    """The RTL with a deliberate bug from tests/cases/search, applied as signoff applies a planted fault."""
    copy = folder / "rtl" / "addro_search.sv"
    copy.parent.mkdir()
    shutil.copy(search_tb.DESIGN, copy)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(CASES / f"{name}.patch")], cwd=folder,
                   check=True, capture_output=True)
    return copy


def test_icarus_upper_nearer(tmp_path):
    result, _ = run_upper_nearer(tmp_path)
    assert result["found"] == 17
    assert result["failures"] == 0
    assert len(result["trim_times_ns"]) == 8
    assert 4000 < max(result["trim_times_ns"].values()) < 6000


@pytest.mark.parametrize("name, message", [
    ("window_31", "FAIL setup: WINDOW is 31, the model's is 32"),
    ("target_150", "FAIL setup: TARGET is 150, the model's is 160"),
    ("wait_2", "FAIL setup: WAIT is 2, the model's is 24"),
    ("return_timeout", "FAIL dead ring: TRIM_DONE rose on a dead ring"),
    ("gap_wait", "past the tester's 6 us"),
    ("and_gate", "FAIL enable then force: REFCLK gate edge without a REFCLK edge"),
    ("awake_after_done", "FAIL hold after done: 200 gated clock edges while idle after TRIM_DONE"),
])
def test_deliberate_bug_fails(tmp_path, name, message):
    result, output = run_upper_nearer(tmp_path, patched_copy(tmp_path, name))
    assert result["failures"] > 0
    assert message in output


def test_first_flop_clear_fails_the_bench(tmp_path, monkeypatch, capsys):
    copy = patched_copy(tmp_path, "first_flop_clear")
    assert search_tb.first_flop_reads(copy.read_text())[1] == ["gate_sync"]
    monkeypatch.setattr(search_tb, "DESIGN", copy)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    search_tb.main()
    printed = capsys.readouterr().out
    assert "crossing failed: the first flop of gate_sync is read outside the synchroniser" in printed
    assert "failures = 1\n" in printed


@pytest.mark.parametrize("root", [None, "missing"])
def test_missing_cell_models_fail(tmp_path, monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    with pytest.raises(ValueError):
        search_tb.compile_benches(tmp_path)


def test_cases_say_they_are_deliberate():
    for patch in CASES.glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug:"), patch.name

"""Search testbench: the RTL search in Icarus around each table of f per code, then the reset test."""

import csv
import math
import os
import re
import subprocess
import sys
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from addro import search  # noqa: E402

RECORDS = ROOT / "doc" / "records" / "f_code.csv"
CASES = ROOT / "tests" / "cases" / "search"
DESIGN = ROOT / "rtl" / "addro_search.sv"
SEARCH_TB = ROOT / "rtl" / "tb" / "addro_search_tb.sv"
RESET_TB = ROOT / "rtl" / "tb" / "addro_search_reset_tb.sv"
CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")   # the kit's clock gate and its primitives
CODES = 1 << search.BITS

# A count of the RTL opens on a REFCLK edge, not on a DIV8 edge as in the model, so it can read one
# above the model's floor. That is taken as possible once the fraction passes this value.
FRACTION = 1e-4

# Each run ends on its own limit of REFCLK periods. This guard only catches a simulator that hangs.
GUARD_S = 300


class Branch(Exception):
    def __init__(self, code):
        super().__init__(code)
        self.code = code


def read_tables(path):
    """Frequencies in GHz for each corner of a CSV file with columns corner, code and f_ghz."""
    tables = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        missing = {"corner", "code", "f_ghz"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, row in enumerate(reader, start=2):
            try:
                code = int(row["code"])
                freq = float(row["f_ghz"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: unreadable row {row}") from None
            if not 0 <= code < CODES or not math.isfinite(freq) or freq <= 0:
                raise ValueError(f"{path}:{line}: code {code} or f {freq} out of range")
            table = tables.setdefault(row["corner"], {})
            if code in table:
                raise ValueError(f"{path}:{line}: code {code} twice for {row['corner']}")
            table[code] = freq
    if not tables:
        raise ValueError(f"{path}: no rows")
    for corner, table in tables.items():
        if len(table) != CODES:
            raise ValueError(f"{path}: {corner} has {len(table)} codes, not {CODES}")
    return {corner: [table[code] for code in range(CODES)] for corner, table in tables.items()}


def count_options(freq_hz):
    """Counts that the RTL can read at f: the model's floor, and one more unless f sits on a whole count."""
    low = search.count(freq_hz)
    exact = freq_hz / search.DIVIDE * search.WINDOW / search.REFCLK_HZ
    return [low, low + 1] if exact - low > FRACTION else [low]


def reachable_codes(freq_hz):
    """Every code that the search can end on when each count it takes may read one above the model."""
    options = [count_options(freq) for freq in freq_hz]
    codes = set()

    def explore(chosen):
        def count_of(code):
            if code in chosen:
                return chosen[code]
            if len(options[code]) == 1:
                return options[code][0]
            raise Branch(code)

        try:
            codes.add(search.search(count_of))
        except Branch as branch:
            for value in options[branch.code]:
                explore({**chosen, branch.code: value})

    explore({})
    return codes


def parse_run(text):
    """Found code, failed checks and the trim time in ns of each sequence, from the output of the search testbench."""
    patterns = {
        "found": r"found code = (\d+)",
        "failures": r"failed checks = (\d+)",
    }
    values = {}
    for key, pattern in patterns.items():
        found = re.findall(rf"^{pattern}\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines match '{pattern}'")
        values[key] = int(found[0])
    values["trim_times_ns"] = {name: float(time) for time, name in
                               re.findall(r"^trim time = (\d+(?:\.\d+)?) ns in (\S.*?)\s*$", text, re.MULTILINE)}
    if not values["trim_times_ns"] and values["failures"] == 0:
        raise ValueError("no trim time from a run without failures")
    return values


def first_flop_reads(text):
    """Two-flop synchronisers (vectors named *_sync, shifted as {name[0], input}), and those whose first flop
    is read anywhere but in that shift."""
    text = re.sub(r"//.*", "", text)
    body = re.sub(r"^\s*logic\b[^;]*;", "", text, flags=re.MULTILINE)
    names = sorted(set(re.findall(r"\b(\w+_sync)\s*<=\s*\{\s*\1\s*\[\s*0\s*\]", body)))
    if not names:
        raise ValueError("no synchroniser found")
    leaks = []
    for name in names:
        shifts = len(re.findall(rf"\b{name}\s*<=\s*\{{\s*{name}\s*\[\s*0\s*\]", body))
        indices = [index.replace(" ", "") for index in re.findall(rf"\b{name}\s*\[([^\]]*)\]", body)]
        bare = re.findall(rf"\b{name}\b(?!\s*(?:\[|<=))", body)
        if indices.count("0") != shifts or set(indices) - {"0", "1"} or bare:
            leaks.append(name)
    return names, leaks


def parse_reset(text):
    """Unknown output bits from the output of the reset test, which must have checked some edges."""
    values = {}
    for key in ("checked edges", "unknown output bits"):
        found = re.findall(rf"^{key} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines give '{key}'")
        values[key] = int(found[0])
    if values["checked edges"] == 0:
        raise ValueError("the reset test checked no edge")
    return values["unknown output bits"]


def longest(times):
    times = list(times)
    if not times:
        raise ValueError("no trim time")
    return max(times)


def cell_models():
    """The kit's Verilog models of its standard cells, which hold the clock gate that the RTL instantiates."""
    if not os.environ.get("PDK_ROOT"):
        raise ValueError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise ValueError(f"no cell model {path}")
    return paths


def compile_benches(folder, design=None):
    """Compile both testbenches into folder, and give the search testbench's and the reset test's images."""
    design = design or DESIGN
    images = []
    for bench in (SEARCH_TB, RESET_TB):
        image = Path(folder) / f"{bench.stem}.vvp"
        # Icarus warns about every conditional timing path of the cell models, so its output is shown only on
        # a failure.
        done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(design), str(bench),
                               *map(str, cell_models())], capture_output=True, text=True, cwd=folder)
        if done.returncode != 0 or not image.is_file():
            raise ValueError(f"iverilog failed on {bench.name}:\n{done.stdout}{done.stderr}")
        images.append(image)
    return images


def run_table(image, folder, name, freq_ghz):
    """One run of the search testbench on a table, returning the expected and accepted codes and its output."""
    freq_hz = [freq * 1e9 for freq in freq_ghz]
    expected = search.search_frequencies(freq_hz)
    accepted = reachable_codes(freq_hz) | {expected}
    table_file = Path(folder) / (re.sub(r"\W+", "_", name) + ".txt")
    table_file.write_text("".join(f"{freq!r}\n" for freq in freq_ghz))
    mask = sum(1 << code for code in accepted)
    seed = zlib.crc32(name.encode()) & 0x7FFFFFFF
    command = ["vvp", "-n", str(image), f"+table={table_file}", f"+expected={expected}",
               f"+accept={mask:08x}", f"+seed={seed}", f"+wait={search.WAIT}", f"+window={search.WINDOW}",
               f"+target={search.TARGET}", f"+refclk_hz={round(search.REFCLK_HZ)}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=GUARD_S, cwd=folder)
        output = done.stdout + done.stderr
    except subprocess.TimeoutExpired:
        output = f"vvp stopped after {GUARD_S} s"
    return expected, sorted(accepted), output


def tables():
    """Every table to run, by name, and the problems met while reading them."""
    found, problems = {}, []
    sources = [RECORDS] + sorted(CASES.glob("*.csv"))
    for path in sources:
        if not path.exists():
            problems.append(f"{path.relative_to(ROOT)} is missing")
            continue
        try:
            for corner, freq in read_tables(path).items():
                found[f"{path.stem}:{corner}"] = freq
        except ValueError as error:
            problems.append(str(error))
    return found, problems


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")

    try:
        search_image, reset_image = compile_benches(folder)
    except ValueError as error:
        sys.exit(f"search_tb could not run: {error}")
    table_set, problems = tables()
    failures = len(problems)
    for problem in problems:
        print(f"table failed: {problem}")

    # SYNCHRONISERS
    try:
        names, leaks = first_flop_reads(DESIGN.read_text())
        print(f"synchronisers: {' '.join(names)}")
        for name in leaks:
            print(f"crossing failed: the first flop of {name} is read outside the synchroniser")
        failures += len(leaks)
    except ValueError as error:
        problems.append("synchroniser check")
        print(f"synchroniser check could not run: {error}")

    # TABLES
    times = {}
    for name, freq in table_set.items():
        expected, accepted, output = run_table(search_image, folder, name, freq)
        (Path(folder) / (re.sub(r"\W+", "_", name) + ".log")).write_text(output)
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(f"{name}: {line}")
        try:
            result = parse_run(output)
        except ValueError as error:
            failures += 1
            problems.append(name)
            print(f"table {name}: expected {expected}, no result ({error})")
            continue
        failures += result["failures"]
        for sequence, time in result["trim_times_ns"].items():
            times[f"{name}, {sequence}"] = time
        also = "" if accepted == [expected] else f", accepted {' '.join(map(str, accepted))}"
        print(f"table {name}: expected {expected}, found {result['found']}{also}")

    reset = subprocess.run(["vvp", "-n", str(reset_image)], capture_output=True, text=True, timeout=GUARD_S,
                           cwd=folder)
    (Path(folder) / "reset.log").write_text(reset.stdout + reset.stderr)

    print(f"failures = {failures}")
    try:
        print(f"unknown_outputs = {parse_reset(reset.stdout)}")
    except ValueError as error:
        problems.append("reset test")
        print(f"reset test gave no result: {error}")
    if times:
        slowest = max(times, key=times.get)
        print(f"longest trim time in {slowest}")
        print(f"trim_time_us = {longest(times.values()) / 1000:.3f}")
    if problems:
        sys.exit(f"search_tb could not run: {'; '.join(problems)}")


if __name__ == "__main__":
    main()

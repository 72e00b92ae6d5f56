import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import compare_f  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "compare_f.py"


def log(freqs):
    return "".join(f"code {code:2d}: f {f:.4f} GHz\n" for code, f in enumerate(freqs)) + "span_pct = 20\n"


BASE = [2.3 - 0.025 * code for code in range(32)]


def test_known_difference_and_its_code():
    other = list(BASE)
    other[7] *= 1.0004
    error, code = compare_f.largest_difference(BASE, other)
    assert code == 7
    assert error == pytest.approx(0.04, abs=0.003)


def test_worst_found_in_either_order():
    low, high = list(BASE), list(BASE)
    low[3] *= 0.999
    high[20] *= 1.002
    mixed = [high[code] if code == 20 else low[code] for code in range(32)]
    assert compare_f.largest_difference(BASE, mixed)[1] == 20
    mixed = [low[code] if code == 3 else BASE[code] for code in range(32)]
    mixed[25] *= 1.0005
    assert compare_f.largest_difference(BASE, mixed)[1] == 3


def test_missing_code_fails():
    text = log(BASE).replace("code 13: f", "code 13 f")
    with pytest.raises(compare_f.CompareError):
        compare_f.frequencies(text)


def test_exit_status(tmp_path):
    (tmp_path / "a.log").write_text(log(BASE))
    (tmp_path / "b.log").write_text(log([f * 1.0002 for f in BASE]))
    (tmp_path / "c.log").write_text(log([f * 1.001 for f in BASE]))
    run = lambda *files: subprocess.run([sys.executable, str(SCRIPT), *map(str, files)], capture_output=True)
    assert run(tmp_path / "a.log", tmp_path / "b.log").returncode == 0
    assert run(tmp_path / "a.log", tmp_path / "c.log").returncode == 1
    assert run(tmp_path / "a.log", tmp_path / "none.log").returncode not in (0, 1)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import charge  # noqa: E402
from addro import measure  # noqa: E402

NAMES = ["xdut.xcore.xbank1_na0", "xdut.xcore.xbank1_nb0"]


def test_nodes_at_their_level_pass():
    charge.check_held(NAMES, [1.19, 1.2], 1.2)
    charge.check_held(NAMES, [0.0, 0.02], 0.0)


def test_node_left_at_the_other_level_fails():
    with pytest.raises(measure.MeasureError, match="bank1_nb0"):
        charge.check_held(NAMES, [1.2, 0.6], 1.2)
    with pytest.raises(measure.MeasureError, match="bank1_na0"):
        charge.check_held(NAMES, [0.6, 1.2], 1.2)


def test_missing_values_fail():
    with pytest.raises(measure.MeasureError):
        charge.check_held(NAMES, [1.2], 1.2)
    with pytest.raises(measure.MeasureError):
        charge.check_held([], [], 1.2)
    with pytest.raises(measure.MeasureError):
        charge.check_held(NAMES, [1.2, float("nan")], 1.2)

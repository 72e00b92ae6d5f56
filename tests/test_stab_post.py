import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stab_post  # noqa: E402
from addro import measure  # noqa: E402

VDD = 1.2
PERIOD = 0.5e-9
STEP_AT = 40e-9


def run(moved, overshoot=0.0, tau=3e-9, stop=80e-9):
    """A clock and a VREP that steps by moved at STEP_AT, with a decaying overshoot of the given share."""
    time = np.arange(0, stop, PERIOD / 40)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    after = time >= STEP_AT
    elapsed = np.where(after, time - STEP_AT, 0.0)
    response = 1 - np.exp(-elapsed / tau) + overshoot * np.sin(np.pi * elapsed / (4 * tau)) \
        * np.exp(-elapsed / (4 * tau)) * (elapsed < 8 * tau)
    vrep = 0.9 + moved * np.where(after, response, 0.0)
    return time, clock, vrep


def test_overshoot_lowers_step_margin():
    calm = stab_post.margins(*run(0.05), VDD, STEP_AT, pm_loop=90.0)
    ringing = stab_post.margins(*run(0.05, overshoot=0.4), VDD, STEP_AT, pm_loop=90.0)
    assert ringing["overshoot_pct"] > 10
    assert ringing["pm_step_deg"] < calm["pm_step_deg"] - 10


def test_followed_step_takes_lower_margin():
    figures = stab_post.margins(*run(0.05), VDD, STEP_AT, pm_loop=80.0)
    assert figures["step_follow"] == pytest.approx(1.0, abs=0.02)
    assert figures["pm_deg"] == pytest.approx(figures["pm_step_deg"])
    assert figures["pm_step_deg"] > 70


def test_loop_margin_taken_when_lower():
    figures = stab_post.margins(*run(0.05), VDD, STEP_AT, pm_loop=45.0)
    assert figures["pm_deg"] == 45.0


def test_falling_step_follows():
    figures = stab_post.margins(*run(-0.05), VDD, STEP_AT, pm_loop=80.0)
    assert figures["step_follow"] == pytest.approx(1.0, abs=0.02)


def test_half_followed_step_fails_follow_and_keeps_loop_margin():
    figures = stab_post.margins(*run(0.025), VDD, STEP_AT, pm_loop=30.0)
    assert figures["step_follow"] == pytest.approx(0.5, abs=0.02)
    assert figures["pm_deg"] == 30.0
    assert "pm_step_deg" not in figures


def test_still_vrep_reads_zero_follow():
    figures = stab_post.margins(*run(0.0), VDD, STEP_AT, pm_loop=30.0)
    assert figures["step_follow"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pm_deg"] == 30.0


def test_garbled_waveform_fails():
    time, clock, vrep = run(0.05)
    vrep[100] = np.nan
    with pytest.raises(measure.MeasureError):
        stab_post.margins(time, clock, vrep, VDD, STEP_AT, pm_loop=80.0)


def test_short_record_fails():
    with pytest.raises(measure.MeasureError):
        stab_post.margins(*run(0.05, stop=45e-9), VDD, STEP_AT, pm_loop=80.0)

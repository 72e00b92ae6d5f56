import importlib.util
from pathlib import Path

import numpy as np
import pytest

from addro import measure, spice

POST = Path(__file__).resolve().parent.parent / "benches" / "duty_loop_post.py"
VDD = 1.2
PERIOD = 0.5e-9
STEP_AT = 50e-9
STOP = 120e-9
PEAK_AFTER = 15e-9
FIGURES = {
    "clk_mean": 0.6, "vc_mean": 0.64, "vc_op": 0.641, "clock_gain": -1.0,
    "gain_end_ns": 46.0, "step_at_ns": 50.0, "loop_dc": 5.8, "pm_loop_deg": 80.0,
    "p1_start": 0.0, "vc_start": 0.64, "fb_start": 0.75 * VDD,
}


def load_post():
    spec = importlib.util.spec_from_file_location("duty_loop_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def second_order(time, fraction):
    """Unit step response of the second-order loop whose overshoot is fraction, peaking PEAK_AFTER the step."""
    logarithm = np.log(fraction)
    zeta = -logarithm / np.sqrt(np.pi ** 2 + logarithm ** 2)
    damped = np.pi / PEAK_AFTER
    natural = damped / np.sqrt(1 - zeta ** 2)
    after = np.clip(time - STEP_AT, 0, None)
    ring = np.cos(damped * after) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * after)
    return 1 - np.exp(-zeta * natural * after) * ring


def clock_waveforms(fraction, step):
    """CLK whose duty steps from 50 % by step with the given overshoot, and DIV8 at an eighth of its rate."""
    starts = np.arange(0, STOP, PERIOD)
    duty = 0.5 + step * second_order(starts, fraction)
    edge = 0.02 * PERIOD
    time, clock, divided = [], [], []
    for index, (start, high) in enumerate(zip(starts, duty)):
        level = VDD if index % 8 < 4 else 0.0
        time += [start, start + edge, start + high * PERIOD, start + high * PERIOD + edge, start + 0.95 * PERIOD]
        clock += [0.0, VDD, VDD, 0.0, 0.0]
        divided += [level] * 5
    return np.array(time), np.array(clock), np.array(divided)


def write_run(folder, fraction=0.10, step=-0.04, figures=None):
    time, clock, divided = clock_waveforms(fraction, step)
    np.savetxt(folder / "duty_loop.dat", np.column_stack([time, clock, time, divided]))
    lines = [f"{name} = {value:.6e}" for name, value in (figures or FIGURES).items()]
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n" + "\n".join(lines) + "\n")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    load_post().main()
    return spice.figures(capsys.readouterr().out)


# KNOWN ANSWER
def test_step_margin_of_a_ten_percent_overshoot(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.6)
    assert figures["pm_step_deg"] == pytest.approx(measure.phase_margin_from_overshoot(0.10), abs=1.0)
    assert figures["step_mv"] == pytest.approx(-1000 * 0.04 * VDD, rel=0.02)


def test_step_margin_of_a_twenty_percent_overshoot(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, fraction=0.20)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["pm_step_deg"] == pytest.approx(measure.phase_margin_from_overshoot(0.20), abs=1.0)
    assert figures["pm_step_deg"] < 50


def test_rising_step_reads_the_same_margin(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, step=0.04)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["step_mv"] > 0
    assert figures["pm_step_deg"] == pytest.approx(measure.phase_margin_from_overshoot(0.10), abs=1.0)


# LOWER OF THE TWO
def test_step_margin_lower(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["pm_deg"] == figures["pm_step_deg"]


def test_loop_margin_lower(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, figures=FIGURES | {"pm_loop_deg": 45.0})
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["pm_step_deg"] > 55
    assert figures["pm_deg"] == pytest.approx(45.0)


# SIGN AND OPERATING POINT
@pytest.mark.parametrize("changed", [
    {"clock_gain": 1.0},
    {"clock_gain": -0.01},
    {"loop_dc": -5.8},
    {"loop_dc": 0.5},
    {"vc_op": 0.70},
    {"gain_end_ns": 51.0},
])
def test_wrong_loop_fails(tmp_path, monkeypatch, capsys, changed):
    write_run(tmp_path, figures=FIGURES | changed)
    with pytest.raises(measure.MeasureError):
        run_post(tmp_path, monkeypatch, capsys)


# MISSING OR GARBLED INPUT
def test_missing_figure_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, figures={name: value for name, value in FIGURES.items() if name != "pm_loop_deg"})
    with pytest.raises(measure.MeasureError):
        run_post(tmp_path, monkeypatch, capsys)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "duty_loop.dat").unlink()
    with pytest.raises(spice.SimulationError):
        run_post(tmp_path, monkeypatch, capsys)


def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "duty_loop.dat").write_text("0 0.0 0\n1e-9 oops 1e-9\n")
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys)


def test_step_that_does_not_move_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, step=-0.005)
    with pytest.raises(measure.MeasureError):
        run_post(tmp_path, monkeypatch, capsys)


def test_ic_node_that_did_not_start_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, figures={name: value for name, value in FIGURES.items() if name != "fb_start"})
    with pytest.raises(measure.MeasureError, match="fb_start"):
        run_post(tmp_path, monkeypatch, capsys)

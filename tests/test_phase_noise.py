import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from addro import measure, spice
from addro.phase_noise import (PathCheck, bias_envelope, buffer_device_parts, check_resistors, contributor_lines,
                               cycle_mean, cycle_rms, dbc, device_densities, device_terminals, edge_advance,
                               envelope_source, envelope_table, fm_sideband, held_rms, injection_isf, isf,
                               largest_flicker, main_node_resistors, path_error_pct, periodic_interp,
                               random_walk_sideband, rank, read_noise, ring_device_parts, ring_sidebands,
                               jitter_ratio, settled_shift, sideband, timing_error, vrep_drift)

CASES = Path(__file__).parent / "cases" / "phase_noise"
PERIOD = 500e-12


# EDGE TIMES
def test_advance_of_earlier_edges_is_positive():
    reference = np.arange(40) * PERIOD / 2
    assert edge_advance(reference, reference - 0.8e-12, 0, 1, PERIOD) == pytest.approx(0.8e-12, rel=1e-9)
    assert edge_advance(reference, reference + 0.8e-12, 0, 1, PERIOD) == pytest.approx(-0.8e-12, rel=1e-9)


def test_advance_reads_only_the_window():
    reference = np.arange(40) * PERIOD / 2
    shifted = reference - np.where(reference >= 10 * PERIOD, 2e-12, 0.0)
    assert edge_advance(reference, shifted, 10 * PERIOD, 12 * PERIOD, PERIOD) == pytest.approx(2e-12)
    assert edge_advance(reference, shifted, 2 * PERIOD, 4 * PERIOD, PERIOD) == 0.0


def test_advance_without_a_matching_edge_fails():
    reference = np.arange(40) * PERIOD / 2
    with pytest.raises(measure.MeasureError):
        edge_advance(reference, reference[:10], 15 * PERIOD, 17 * PERIOD, PERIOD)
    with pytest.raises(measure.MeasureError):
        edge_advance(reference, reference, 50 * PERIOD, 51 * PERIOD, PERIOD)


def test_isf_scale_and_sign():
    assert isf(1e-12, PERIOD, 200e-15, 2e-15) == pytest.approx(2 * math.pi * 0.002 * 100)
    assert isf(-1e-12, PERIOD, 200e-15, 4e-15) == pytest.approx(-math.pi * 0.002 * 100)


def test_injections_give_each_lasting_shift():
    steps = [0.3e-12, 0.5e-12, 0.2e-12]
    charges = [1e-15, -1e-15, 2e-15]
    injections = [1.1 * PERIOD, 4.3 * PERIOD, 7.6 * PERIOD]
    reference = np.arange(24) * PERIOD / 2
    shifted = reference.copy()
    for time, step in zip(injections, steps):
        shifted[reference > time + PERIOD / 4] -= step
    lead, gamma = injection_isf(reference, shifted, injections, charges, PERIOD, 100e-15)
    assert gamma == pytest.approx([isf(step, PERIOD, 100e-15, charge) for step, charge in zip(steps, charges)],
                                  rel=1e-9)
    assert gamma[1] < 0
    assert lead == pytest.approx([0.0, 0.3e-12 / PERIOD, 0.8e-12 / PERIOD], rel=1e-9)


def test_injections_read_without_vreps_drift():
    steps = [0.3e-12, 0.5e-12, 0.2e-12]
    charges = [1e-15, -1e-15, 2e-15]
    injections = [1.1 * PERIOD, 4.3 * PERIOD, 7.6 * PERIOD]
    reference = np.arange(24) * PERIOD / 2
    grid = np.linspace(0, 12 * PERIOD, 2000)
    drift = (grid, 0.2e-12 * np.sin(grid / (3 * PERIOD)) * (grid > PERIOD))
    shifted = reference - np.interp(reference, *drift)
    for time, step in zip(injections, steps):
        shifted[reference > time + PERIOD / 4] -= step
    expected = [isf(step, PERIOD, 100e-15, charge) for step, charge in zip(steps, charges)]
    lead, gamma = injection_isf(reference, shifted, injections, charges, PERIOD, 100e-15, drift)
    assert gamma == pytest.approx(expected, rel=1e-6)
    assert lead[1] == pytest.approx((0.3e-12 + np.interp(injections[1], *drift)) / PERIOD, rel=1e-6)
    _, unread = injection_isf(reference, shifted, injections, charges, PERIOD, 100e-15)
    assert np.max(np.abs(unread - expected)) > 0.05 * np.max(np.abs(expected))


def test_vrep_drift_of_a_known_excursion():
    f0, kvco = 2e9, 2e9
    time = np.arange(0, 6e-9, 2e-12)
    reference = 0.9 + 5e-3 * np.sin(2 * math.pi * f0 * time)
    run = 0.9 + 5e-3 * np.sin(2 * math.pi * f0 * (time + 2e-12)) + np.where((time > 1e-9) & (time < 3e-9), 2e-3, 0.0)
    grid, drift = vrep_drift(time, run, time, reference, 1 / f0, kvco, f0)
    assert np.interp(0.8e-9, grid, drift) == pytest.approx(0.0, abs=2e-14)
    assert np.interp(5e-9, grid, drift) == pytest.approx(4e-12, rel=0.02)
    _, back = vrep_drift(time, reference, time, run, 1 / f0, kvco, f0)
    assert np.interp(5e-9, grid, back) == pytest.approx(-4e-12, rel=0.02)


def test_vrep_drift_with_bad_input_fails():
    time = np.arange(0, 2e-9, 2e-12)
    with pytest.raises(measure.MeasureError):
        vrep_drift(time, np.full(time.size, np.nan), time, np.ones(time.size), 5e-10, 2e9, 2e9)
    with pytest.raises(measure.MeasureError):
        vrep_drift(time, np.ones(time.size), time, np.ones(time.size), 5e-10, 0.0, 2e9)
    with pytest.raises(measure.MeasureError):
        vrep_drift(time[:10], np.ones(time.size), time, np.ones(time.size), 5e-10, 2e9, 2e9)


def test_periodic_interp_wraps():
    known_phase = np.array([0.1, 0.4, 0.7, 0.95])
    known = np.sin(2 * math.pi * known_phase)
    assert periodic_interp([0.4], known_phase, known) == pytest.approx([known[1]])
    assert periodic_interp([0.025], known_phase, known) == pytest.approx([(known[3] + known[0]) / 2])
    assert periodic_interp([1.1], known_phase, known) == pytest.approx([known[0]])


# CYCLE MEANS
def test_cycle_mean_and_rms_of_a_known_isf():
    phase = np.sort(np.random.default_rng(3).uniform(0, 1, 400))
    gamma = 0.1 + 0.8 * np.cos(2 * math.pi * phase)
    assert cycle_mean(phase, gamma) == pytest.approx(0.1, abs=2e-3)
    assert cycle_rms(phase, gamma) == pytest.approx(math.sqrt(0.1 ** 2 + 0.8 ** 2 / 2), rel=2e-3)


def test_cycle_mean_order_does_not_matter():
    phase = np.array([0.0, 0.25, 0.5, 0.75])
    values = np.array([1.0, 3.0, 1.0, -1.0])
    assert cycle_mean(phase, values) == pytest.approx(1.0)
    assert cycle_mean(phase[::-1], values[::-1]) == pytest.approx(1.0)


def test_cycle_with_bad_phases_fails():
    with pytest.raises(measure.MeasureError):
        cycle_mean([0.0, 0.2, 0.2, 0.7], [1, 2, 3, 4])
    with pytest.raises(measure.MeasureError):
        cycle_mean([0.0, 0.2, 0.5, 1.0], [1, 2, 3, 4])
    with pytest.raises(measure.MeasureError):
        cycle_mean([0.0, 0.2, 0.5, 0.7], [1, 2, float("nan"), 4])


def test_held_rms_weights_each_harmonic():
    phase = np.arange(24) / 24
    gamma = 0.3 + 1.2 * np.cos(2 * math.pi * phase) + 0.4 * np.sin(4 * math.pi * phase)
    assert held_rms(gamma, 0.0, 2e9) == pytest.approx(cycle_rms(phase, gamma), rel=1e-9)
    hold = 100e-12
    expected = 0.3 ** 2 + 1.2 ** 2 / 2 * np.sinc(0.2) ** 2 + 0.4 ** 2 / 2 * np.sinc(0.4) ** 2
    assert held_rms(gamma, hold, 2e9) == pytest.approx(math.sqrt(expected), rel=1e-9)


# PHASE NOISE FORMULAS
def test_sideband_of_known_density():
    # Gamma 0.5, 1e-23 A^2/Hz, q_max 100 fC, 1 MHz: 0.25e-23 / (2e-26 * 3.9478e13) = 3.166e-12
    assert sideband(0.5, 1e-23, 100e-15, 1e6) == pytest.approx(3.1663e-12, rel=1e-4)
    assert dbc(sideband(0.5, 1e-23, 100e-15, 1e6)) == pytest.approx(-114.994, abs=1e-3)


def test_fm_sideband_of_the_buffer_budget():
    # 2 GHz/V and 12 nV/rtHz at 1 MHz: (2e9 * 12e-9)^2 / (2 * 1e12) = 2.88e-10, -95.41 dBc/Hz
    assert dbc(fm_sideband(2e9, (12e-9) ** 2, 1e6)) == pytest.approx(-95.406, abs=1e-3)


def test_ring_parts_from_an_envelope():
    phase = np.arange(32) / 32
    gamma = 0.2 + np.cos(2 * math.pi * phase)
    white = np.where(phase < 0.5, 4e-23, 1e-23)
    white_part, flicker_part = ring_sidebands(phase, gamma, white, [], 100e-15, 1e6, nodes=3)
    expected = 3 * cycle_mean(phase, gamma ** 2 * white) / (2 * (100e-15) ** 2 * (2 * math.pi * 1e6) ** 2)
    assert white_part == pytest.approx(expected, rel=1e-12)
    assert flicker_part == 0.0


def test_flicker_adds_device_by_device():
    phase = np.arange(32) / 32
    gamma = np.cos(2 * math.pi * phase)
    high = np.where(phase < 0.5, 1e-20, 0.0)
    low = np.where(phase < 0.5, 0.0, 1e-20)
    _, apart = ring_sidebands(phase, gamma, np.ones(32), [high, low], 100e-15, 1e6, nodes=1)
    _, together = ring_sidebands(phase, gamma, np.ones(32), [high + low], 100e-15, 1e6, nodes=1)
    mean = cycle_mean(phase, gamma * np.sqrt(high))
    assert apart == pytest.approx(2 * sideband(mean, 1.0, 100e-15, 1e6), rel=1e-9)
    assert together == pytest.approx(0.0, abs=apart * 1e-9)


def test_random_walk_gives_its_sideband():
    rng = np.random.default_rng(11)
    f0, diffusion = 2e9, 4e-17        # timing variance growth, s^2 per s
    error = np.cumsum(rng.normal(0, math.sqrt(diffusion / f0), 20000))
    expected = f0 ** 2 * diffusion / 1e12
    assert random_walk_sideband(error, f0, 1e6) == pytest.approx(expected, rel=0.1)
    assert random_walk_sideband(error, f0, 2e6) == pytest.approx(expected / 4, rel=0.1)
    assert random_walk_sideband(2 * error, f0, 1e6) == pytest.approx(4 * expected, rel=0.1)


def test_random_walk_ignores_a_steady_offset_and_white_error():
    rng = np.random.default_rng(5)
    f0, diffusion = 2e9, 4e-17
    walk = np.cumsum(rng.normal(0, math.sqrt(diffusion / f0), 20000))
    drifted = walk + 3e-15 * np.arange(20000) + rng.normal(0, 2e-13, 20000)
    assert random_walk_sideband(drifted, f0, 1e6) == pytest.approx(random_walk_sideband(walk, f0, 1e6), rel=0.15)


def test_random_walk_of_a_clean_clock_fails():
    with pytest.raises(measure.MeasureError):
        random_walk_sideband(np.zeros(200), 2e9, 1e6)
    with pytest.raises(measure.MeasureError):
        random_walk_sideband(np.full(20, 1e-12), 2e9, 1e6)
    with pytest.raises(measure.MeasureError):
        random_walk_sideband(np.append(np.cumsum(np.ones(199)), np.nan) * 1e-13, 2e9, 1e6)


def test_timing_error_against_the_quiet_run():
    quiet = np.arange(100) * PERIOD + 0.3e-9
    shift = np.where(quiet > 20 * PERIOD, 1e-12 * (np.arange(100) - 20), 0.0)
    error = timing_error(quiet - shift, quiet, 20.5 * PERIOD)
    assert error[:3] == pytest.approx([0.0, -1e-12, -2e-12], abs=1e-18)
    assert error.size == 80


def test_timing_error_with_a_lost_edge_fails():
    quiet = np.arange(100) * PERIOD
    with pytest.raises(measure.MeasureError):
        timing_error(np.delete(quiet, 50), quiet, 10 * PERIOD)
    with pytest.raises(measure.MeasureError):
        timing_error(quiet[::-1], quiet, 10 * PERIOD)
    with pytest.raises(measure.MeasureError):
        timing_error(quiet, quiet, 98 * PERIOD)


# CONTRIBUTORS
def test_larger_part_ranks_first_in_either_order():
    ranked = rank({("ring", "a"): (1e-10, 2e-10), ("buffer", "b"): (1e-10, 0.0)})
    assert [row.device for row in ranked] == ["a", "b"]
    assert [row.share for row in ranked] == pytest.approx([0.75, 0.25], rel=1e-12)
    assert ranked[0].dbc_hz() == pytest.approx(-95.229, abs=1e-3)
    ranked = rank({("ring", "a"): (1e-10, 0.0), ("buffer", "b"): (0.0, 3e-10)})
    assert [row.device for row in ranked] == ["b", "a"]
    assert ranked[0].share == pytest.approx(0.75, rel=1e-12)
    assert (ranked[0].white, ranked[0].flicker) == (0.0, 3e-10)


def test_ring_device_parts_of_known_envelopes():
    phase = np.arange(24) / 24
    gamma = 0.2 + np.cos(2 * math.pi * phase)
    white = {"a": np.full(24, 1e-23), "b": np.where(phase < 0.5, 2e-23, 0.0)}
    flicker = {"b": np.full(24, 1e-20), "c": np.where(phase < 0.5, 4e-20, 0.0)}
    parts = ring_device_parts(phase, gamma, white, flicker, 100e-15, 1e6, nodes=3)
    scale = 2 * (100e-15) ** 2 * (2 * math.pi * 1e6) ** 2
    assert parts["a"] == pytest.approx((3 * 0.54 * 1e-23 / scale, 0.0), rel=1e-9)
    assert parts["b"][1] == pytest.approx(3 * 0.04 * 1e-20 / scale, rel=1e-9)
    assert parts["c"][0] == 0.0
    ring_white, ring_flicker = ring_sidebands(phase, gamma, white["a"] + white["b"], list(flicker.values()), 100e-15,
                                              1e6, nodes=3)
    assert sum(pair[0] for pair in parts.values()) == pytest.approx(ring_white, rel=1e-12)
    assert sum(pair[1] for pair in parts.values()) == pytest.approx(ring_flicker, rel=1e-12)


def test_buffer_parts_follow_each_density():
    parts = buffer_device_parts(1e-9, {"x": (3e-17, 1e-17), "y": (0.0, 4e-17)})
    assert parts["x"] == pytest.approx((3.75e-10, 1.25e-10), rel=1e-12)
    assert parts["y"] == pytest.approx((0.0, 5e-10), rel=1e-12)


def test_printed_ranking_carries_no_figure_names():
    parts = {("ring", f"d{index}"): (index * 1e-12, 0.0) for index in range(1, 11)}
    lines = contributor_lines(rank(parts), 1e6, top=3)
    assert len(lines) == 5 and not any("=" in line for line in lines)
    assert "d10" in lines[1] and "18.2 %" in lines[1] and "-110.00 dBc/Hz" in lines[1]
    assert "d8" in lines[3]
    assert "other 7 devices 50.9 %" in lines[4]


@pytest.mark.parametrize("pair", [(float("nan"), 0.0), (-1e-10, 0.0), ("3.2e-1x", 0.0), (1e-10,), None])
def test_garbled_part_fails(pair):
    with pytest.raises(measure.MeasureError):
        rank({("ring", "a"): (1e-10, 0.0), ("ring", "b"): pair})
    with pytest.raises(measure.MeasureError):
        buffer_device_parts(1e-9, {"x": (1e-17, 0.0), "y": pair})


def test_missing_or_silent_parts_fail():
    with pytest.raises(measure.MeasureError):
        rank({})
    with pytest.raises(measure.MeasureError):
        rank({("ring", "a"): (0.0, 0.0)})
    with pytest.raises(measure.MeasureError):
        buffer_device_parts(1e-9, {})
    phase = np.arange(24) / 24
    with pytest.raises(measure.MeasureError):
        ring_device_parts(phase, np.ones(24), {"a": np.full(24, -1e-23)}, {}, 100e-15, 1e6)
    with pytest.raises(measure.MeasureError):
        ring_device_parts(phase, np.ones(24), {"a": np.full(20, 1e-23)}, {}, 100e-15, 1e6)


# POLY RESISTORS
def test_resistors_of_each_main_node():
    found = main_node_resistors((CASES / "core.spice").read_text())
    assert found == {"p1": ["xra", "xrb", "xrdirect"], "p2": [], "p3": []}


# Noise listings in ngspice's ascii raw format, typed out here for each case: a device's total is the root sum of
# squares of its sources, and onoise_spectrum that of the totals. PSP names its two flicker sources alike.
DEVICES = {
    "n.xcore.xra.nr1": [("body 1/f noise", 4e-15), ("body thermal noise", 3e-15)],
    "n.xcore.xrb.nr1": [("body 1/f noise", 1e-15), ("body thermal noise", 2e-15)],
    "n.xcore.xrdirect.nr1": [("body 1/f noise", 2e-14), ("body thermal noise", 5e-14)],
    "n.xcore.xrother.nr1": [("body 1/f noise", 0.0), ("body thermal noise", 1e-16)],
    "n.xcore.x0.nsg13_lv_pmos": [("flicker", 0.0), ("flicker", 2e-11), ("idid", 4e-12)],
}


def noise_listing(path, devices=DEVICES, garble=None):
    """Writes a one-point noise spectrum at 1 MHz; garble replaces the text of the first source's value."""
    vectors = [("inoise_spectrum", 1.0)]
    totals = []
    listed = []
    for device, sources in devices.items():
        total = math.sqrt(sum(value ** 2 for _, value in sources))
        totals.append(total)
        listed.append((f"onoise_{device}", total))
        listed += [(f"onoise_{device}_{source}", value) for source, value in sources]
    vectors.append(("onoise_spectrum", math.sqrt(sum(total ** 2 for total in totals))))
    vectors += listed
    names = ["frequency"] + [name for name, _ in vectors]
    values = [f"{1e6:.15e}"] + [f"{value:.15e}" for _, value in vectors]
    if garble is not None:
        values[4] = garble
    lines = ["Title: * phase noise test case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_resistor_listing_complete(tmp_path):
    _, vectors = read_noise(noise_listing(tmp_path / "all.raw"))
    noise = check_resistors(["xra", "xrb", "xrdirect"], device_densities(vectors))
    assert noise["xrb"] > 0


def test_resistor_listing_missing_one_fails(tmp_path):
    devices = {name: sources for name, sources in DEVICES.items() if ".xrb." not in name}
    _, vectors = read_noise(noise_listing(tmp_path / "missing.raw", devices))
    with pytest.raises(spice.SimulationError, match="missing xrb"):
        check_resistors(["xra", "xrb", "xrdirect"], device_densities(vectors))


def test_silent_resistor_fails(tmp_path):
    devices = dict(DEVICES)
    devices["n.xcore.xrdirect.nr1"] = [("body 1/f noise", 0.0), ("body thermal noise", 0.0)]
    _, vectors = read_noise(noise_listing(tmp_path / "silent.raw", devices))
    with pytest.raises(spice.SimulationError, match="silent xrdirect"):
        check_resistors(["xra", "xrb", "xrdirect"], device_densities(vectors))


def test_garbled_listing_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        read_noise(noise_listing(tmp_path / "garbled.raw", garble="3.2e-1x"))
    with pytest.raises(spice.SimulationError):
        read_noise(tmp_path / "no_such.raw")


def test_sources_must_add_up(tmp_path):
    _, vectors = read_noise(noise_listing(tmp_path / "all.raw"))
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(spice.SimulationError):
        device_densities(vectors)


def test_flicker_and_white_split(tmp_path):
    _, vectors = read_noise(noise_listing(tmp_path / "all.raw"))
    white, flicker = device_densities(vectors)["n.xcore.xra.nr1"]
    assert white[0] == pytest.approx(9e-30)
    assert flicker[0] == pytest.approx(16e-30)


# ENVELOPE SOURCES
def test_envelope_table_is_sorted_and_closed_in_either_direction():
    angles = np.radians([170.0, 100.0, 10.0, -80.0, -150.0])
    values = [1.0, 2.0, 3.0, 4.0, 5.0]
    table = envelope_table(angles, values)
    assert [x for x, _ in table] == pytest.approx(np.radians([170.0 - 360, -150.0, -80.0, 10.0, 100.0, 170.0,
                                                              -150.0 + 360]))
    assert [y for _, y in table] == [1.0, 5.0, 4.0, 3.0, 2.0, 1.0, 5.0]
    assert envelope_table(angles[::-1], values[::-1]) == table


def test_envelope_table_needs_one_turn():
    with pytest.raises(measure.MeasureError):
        envelope_table(np.radians([0.0, 90.0, 45.0, 180.0, 270.0]), np.ones(5))
    with pytest.raises(measure.MeasureError):
        envelope_table(np.radians(np.arange(0.0, 720.0, 60.0)), np.ones(12))
    with pytest.raises(measure.MeasureError):
        envelope_table(np.radians([0.0, 90.0, 180.0]), np.ones(3))
    with pytest.raises(measure.MeasureError):
        envelope_table(np.radians([0.0, 90.0, 180.0, 270.0]), [1.0, float("nan"), 1.0, 1.0])


def bias_deck(expression, stop=2e-9):
    return f"""* envelope
Vg p3 0 dc 0 sin(0.6 0.5 1e9 0 0 90)
Vd xcore.p1 0 dc 0 sin(0.6 0.5 1e9 0 0 0)
{expression}
Rload xcore.p2 0 1
.control
set num_threads=1
tran 5p {stop:g} 0 5p
wrdata out.dat v(p3) v(xcore.p1) v(xcore.p2)
quit
.endc
.end
"""


def run_bias_deck(tmp_path, expression):
    (tmp_path / "bias.sp").write_text(bias_deck(expression))
    result = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    time, (gate, drain, out) = spice.read_wrdata(tmp_path / "out.dat", 3)
    return time, gate, drain, out


def test_envelope_source_follows_the_bias_point(tmp_path):
    # The bias point turns once a nanosecond; the envelope is looked up by its angle, from 0.5 ns on.
    phase = np.arange(24) / 24
    states = [{"p3": 0.6 + 0.5 * math.cos(2 * math.pi * x), "p1": 0.6 + 0.5 * math.sin(2 * math.pi * x)}
              for x in phase]
    values = 1 + 0.5 * np.cos(2 * math.pi * phase) + 0.3 * np.sin(4 * math.pi * phase)
    envelope = bias_envelope(states, 0.6, values, "p3", "p1")
    time, gate, drain, out = run_bias_deck(tmp_path, envelope_source("test", "p2", 2e-3, envelope, 0.5e-9))
    table = envelope_table([2 * math.pi * x for x in phase], values)
    angle = np.arctan2(drain - 0.6, gate - 0.6)
    expected = np.where(time > 0.5e-9, 2e-3 * np.interp(angle, *zip(*table)), 0.0)
    assert np.max(np.abs(out - expected)) < 1e-3 * 2e-3 * np.max(values)
    assert np.max(out) == pytest.approx(2e-3 * np.max(values), rel=0.02)


def test_envelope_source_with_gate_and_drain_swapped_differs(tmp_path):
    phase = np.arange(24) / 24
    states = [{"p3": 0.6 + 0.5 * math.cos(2 * math.pi * x), "p1": 0.6 + 0.5 * math.sin(2 * math.pi * x)}
              for x in phase]
    values = 1 + np.sin(2 * math.pi * phase)
    right = run_bias_deck(tmp_path, envelope_source("test", "p2", 1e-3, bias_envelope(states, 0.6, values, "p3", "p1")))
    swapped = run_bias_deck(tmp_path, envelope_source("test", "p2", 1e-3, bias_envelope(states, 0.6, values, "p1",
                                                                                         "p3", at=("p3", "p1"))))
    assert np.max(np.abs(right[3] - swapped[3])) > 0.5e-3


# FLICKER PATH CHECK
def shifted_edges(f0, share, count=400, tau=4e-9):
    """Rising edges of a ring whose f moves by share of f0, settling with tau."""
    time, edges = 0.0, []
    for _ in range(count):
        time += 1 / (f0 * (1 + share * (1 - 0.5 * math.exp(-time / tau))))
        edges.append(time)
    return np.array(edges)


def test_settled_shift_of_a_known_pair():
    f0 = 2e9
    plus, minus = shifted_edges(f0, 3e-3), shifted_edges(f0, -3e-3)
    shift, f = settled_shift(plus, minus, 0.0, 200e-9)
    assert shift == pytest.approx(3e-3 * f0, rel=0.01)
    assert f == pytest.approx(f0, rel=1e-5)
    shift, _ = settled_shift(minus, plus, 0.0, 200e-9)
    assert shift == pytest.approx(-3e-3 * f0, rel=0.01)


def test_settled_shift_that_never_settles_fails():
    f0 = 2e9
    plus, minus = shifted_edges(f0, 3e-3, tau=30e-9), shifted_edges(f0, -3e-3, tau=30e-9)
    with pytest.raises(measure.MeasureError):
        settled_shift(plus, minus, 0.0, 40e-9)
    with pytest.raises(measure.MeasureError):
        settled_shift(plus[::-1], minus, 0.0, 200e-9)
    with pytest.raises(measure.MeasureError):
        settled_shift(plus, minus, 190e-9, 200e-9)


def test_path_error_sign_and_floor():
    assert path_error_pct(1.1e6, 1e6, 2e9) == pytest.approx(10.0)
    assert path_error_pct(-0.5e6, -1e6, 2e9) == pytest.approx(-50.0)
    assert path_error_pct(1e6, -1e6, 2e9) == pytest.approx(-200.0)
    with pytest.raises(measure.MeasureError):
        path_error_pct(1e4, 1e4, 2e9)
    with pytest.raises(measure.MeasureError):
        path_error_pct(float("nan"), 1e6, 2e9)


def test_path_failures_name_each_error_beyond_the_bound():
    check = PathCheck("d", "p1", 1e-5, 1.15e6, 1e6, -0.5e6, -0.52e6, 2e9, 2e9)
    assert check.flicker_error_pct == pytest.approx(15.0)
    assert check.dc_error_pct == pytest.approx(-3.846, abs=1e-3)
    assert len(check.failures()) == 1 and "flicker" in check.failures()[0]
    check = PathCheck("d", "p1", 1e-5, 1.05e6, 1e6, -0.4e6, -0.52e6, 2e9, 2e9)
    assert len(check.failures()) == 1 and "Gamma_dc" in check.failures()[0]
    lines = check.lines("x55")
    assert "pn_flicker_path_error_pct = 5.00" in lines and "pn_gamma_dc_error_pct = -23.08" in lines


def test_device_terminals():
    assert device_terminals(["vdd", "p3", "p1", "vdd"]) == ("p3", "p1")
    assert device_terminals(["xstage1_foot", "p3", "p1", "vss"]) == ("p3", "p1")
    assert device_terminals(["p2", "p1", "vdd", "vdd"]) == ("p1", "p2")
    with pytest.raises(spice.SimulationError):
        device_terminals(["p1", "p3", "p2", "vdd"])
    with pytest.raises(spice.SimulationError):
        device_terminals(["xstage1_aux", "p3", "vrep", "vrep"])
    with pytest.raises(spice.SimulationError):
        device_terminals(["p1", "en", "vdd"])


def test_largest_flicker_is_a_mos_in_either_order():
    instances = {"x1": ("sg13_lv_pmos", ["vdd", "p3", "p1", "vdd"]), "x2": ("sg13_lv_nmos", ["p1", "p3", "vss", "vss"]),
                 "xr": ("rhigh", ["p1", "a", "vss"])}
    flicker = {"n.xcore.x1.nsg13_lv_pmos": np.array([3.0, 0.0]), "n.xcore.x2.nsg13_lv_nmos": np.array([1.0, 1.0]),
               "n.xcore.xr.nr1": np.array([100.0, 100.0])}
    assert largest_flicker(flicker, instances) == "n.xcore.x2.nsg13_lv_nmos"
    flicker["n.xcore.x1.nsg13_lv_pmos"] = np.array([9.0, 0.0])
    assert largest_flicker(flicker, instances) == "n.xcore.x1.nsg13_lv_pmos"
    with pytest.raises(spice.SimulationError):
        largest_flicker({"n.xcore.xr.nr1": np.ones(2)}, instances)


def test_jitter_ratio_while_in_step():
    small = np.cumsum(np.random.default_rng(2).normal(0, 1e-14, 2000))
    ratio, stretch = jitter_ratio(small, 2 * small, PERIOD)
    assert ratio == pytest.approx(2.0, rel=1e-9) and stretch == 2000
    ratio, _ = jitter_ratio(2 * small, small, PERIOD)
    assert ratio == pytest.approx(0.5, rel=1e-9)


def test_jitter_ratio_reads_only_the_stretch_in_step():
    small = np.cumsum(np.random.default_rng(4).normal(0, 1e-14, 1000))
    large = 2 * small
    large[400:] += 20e-12 + np.cumsum(np.random.default_rng(9).normal(0, 3e-12, 600))
    ratio, stretch = jitter_ratio(small, large, PERIOD)
    assert stretch == 400 and ratio == pytest.approx(2.0, rel=1e-9)


def test_jitter_ratio_of_runs_apart_from_the_start_fails():
    small = np.cumsum(np.full(500, 1e-13))
    with pytest.raises(measure.MeasureError):
        jitter_ratio(small, small + 20e-12, PERIOD)
    with pytest.raises(measure.MeasureError):
        jitter_ratio(np.zeros(500), np.zeros(500), PERIOD)
    with pytest.raises(measure.MeasureError):
        jitter_ratio(small, np.full(500, np.nan), PERIOD)

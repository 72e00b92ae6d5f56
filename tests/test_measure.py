import numpy as np
import pytest

from addro import measure


def square(freq, high_fraction, periods=10, points=200):
    time = np.linspace(0, periods / freq, periods * points + 1)
    phase = (time * freq) % 1.0
    return time, np.where(phase < high_fraction, 1.2, 0.0) + 0.0 * time


def sine(freq, periods=10, points=200):
    time = np.linspace(0, periods / freq, periods * points + 1)
    return time, 0.6 + 0.6 * np.sin(2 * np.pi * freq * time)


# FREQUENCY
def test_frequency_of_sine():
    time, value = sine(2.0e9)
    assert measure.frequency(time, value, 0.6) == pytest.approx(2.0e9, rel=1e-3)


def test_frequency_window_respected():
    time, value = sine(1.0e9, periods=20)
    assert measure.frequency(time, value, 0.6, start=5e-9, stop=15e-9) == pytest.approx(1.0e9, rel=1e-3)


def test_frequency_needs_periods():
    time, value = sine(1.0e9, periods=2)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.6)


def test_frequency_over_whole_cycles_of_a_slow_modulation():
    # Periods alternate 0.9 ns and 1.1 ns: any even count of periods reads 1 GHz, three of them do not.
    edges = np.cumsum([0.0] + [0.9e-9, 1.1e-9] * 10)
    time = np.sort(np.concatenate([edges, edges + 0.4e-9, edges - 0.01e-9, edges + 0.39e-9]))
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + 0.4e-9)] = 1.2
    assert measure.frequency(time, value, 0.6, start=0.5e-9, periods=8) == pytest.approx(1.0e9, rel=1e-3)
    assert measure.frequency(time, value, 0.6, start=0.5e-9, periods=3) != pytest.approx(1.0e9, rel=1e-2)


def test_frequency_periods_counts_exactly():
    time, value = sine(1.0e9, periods=20)
    # Five periods from the first rise after 2.1 ns: 1 GHz, and twenty are more than the window holds.
    assert measure.frequency(time, value, 0.6, start=2.1e-9, periods=5) == pytest.approx(1.0e9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.6, start=2.1e-9, periods=20)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.6, periods=0)


# SETTLING
def settling_edges(tau, count=200, period=0.5e-9, pull=0.03):
    """Rising edges of a ring whose period starts pull short of its final value and settles with time constant tau."""
    edges = [0.0]
    for _ in range(count):
        edges.append(edges[-1] + period * (1 - pull * np.exp(-edges[-1] / tau)))
    return np.array(edges)


def test_settle_time_follows_the_time_constant():
    # Looks of 8 periods (4 ns) move by pull exp(-t / tau) (1 - exp(-4 ns / tau)): under 2e-4 from about 33 ns at
    # tau 8 ns and 56 ns at tau 16 ns, and settled two looks later. Half or twice the tolerance moves it by 5.5 ns.
    assert 40e-9 < measure.settle_time(settling_edges(8e-9), 8, 2e-4) < 47e-9
    assert 64e-9 < measure.settle_time(settling_edges(16e-9, count=400), 8, 2e-4) < 71e-9


def test_settle_time_of_a_steady_ring_is_the_third_look():
    edges = np.arange(60) * 0.5e-9
    assert measure.settle_time(edges, 8, 2e-4) == pytest.approx(24 * 0.5e-9)


def test_settle_time_needs_quiet_looks_in_a_row():
    # Looks of 0.50, 0.49, 0.49, 0.48, 0.48 and 0.48 ns periods: one quiet pair, then a step, then two quiet pairs.
    periods = [0.5e-9] * 8 + [0.49e-9] * 16 + [0.48e-9] * 40
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.settle_time(edges, 8, 2e-4) == pytest.approx(edges[48])
    assert measure.settle_time(edges, 8, 2e-4, quiet=1) == pytest.approx(edges[24])


def test_settle_time_fails_when_unsettled_or_garbled():
    with pytest.raises(measure.MeasureError):
        measure.settle_time(settling_edges(100e-9, count=100), 8, 2e-4)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(np.arange(60)[::-1] * 0.5e-9, 8, 2e-4)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0.0, np.nan, 1e-9], 1, 2e-4)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(np.arange(60) * 0.5e-9, 0, 2e-4)


def test_crossing_edges_differ():
    time, value = square(1.0e9, 0.3, periods=3)
    rises = measure.crossings(time, value, 0.6, "rise")
    falls = measure.crossings(time, value, 0.6, "fall")
    assert falls[0] == pytest.approx(0.3e-9, rel=0.02)
    assert rises[0] == pytest.approx(1.0e-9, rel=0.02)


def test_crossing_bad_edge():
    time, value = sine(1e9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.6, "up")


# DUTY
@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.7])
def test_duty_known(fraction):
    time, value = square(2.0e9, fraction)
    assert measure.duty(time, value, 0.6) == pytest.approx(fraction, abs=0.005)


def test_duty_inverted_signal():
    time, value = square(2.0e9, 0.3)
    assert measure.duty(time, 1.2 - value, 0.6) == pytest.approx(0.7, abs=0.005)


# GARBLED INPUT
@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "shape"])
def test_garbled_waveform_fails(bad):
    time, value = sine(1e9)
    if bad == "nan":
        value = value.copy()
        value[50] = np.nan
    elif bad == "short":
        time, value = time[:1], value[:1]
    elif bad == "backwards":
        time = time[::-1].copy()
    else:
        value = value[:-3]
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.6)


# LINEARITY
def test_linearity_straight_line_is_zero():
    control = np.linspace(0.6, 1.1, 11)
    assert measure.linearity_error_pct(control, 1e9 + 2e9 * control) == pytest.approx(0, abs=1e-9)


def test_linearity_known_bow():
    control = np.linspace(0.6, 1.1, 11)
    freq = 1.0e9 + 1.0e9 * (control - 0.6) / 0.5 + 0.1e9 * np.sin(np.pi * (control - 0.6) / 0.5)
    # the fit of a half-sine bow on a line peaks near 0.6 of its height, within 10 % of span
    error = measure.linearity_error_pct(control, freq)
    assert 5.0 < error < 7.0


def test_linearity_order_of_points_does_not_matter():
    control = np.linspace(0.6, 1.1, 11)
    freq = 1e9 + 1e9 * control ** 2
    assert measure.linearity_error_pct(control[::-1], freq[::-1]) == pytest.approx(measure.linearity_error_pct(control, freq))


def test_linearity_falling_curve_positive():
    control = np.linspace(0.6, 1.1, 11)
    assert measure.linearity_error_pct(control, 3e9 - 1e9 * control ** 2) > 0


def test_linearity_missing_points_fail():
    with pytest.raises(measure.MeasureError):
        measure.linearity_error_pct([0.6, 1.1], [1e9, 2e9])


# TRIM
def linear_bank(step=0.018, codes=32, f0=2.6e9):
    return f0 / (1 + step * np.arange(codes))


def test_trim_figures_linear_bank():
    freq = linear_bank()
    figures = measure.trim_figures(freq)
    assert figures["monotonic"] == 1
    assert figures["step_max_pct"] == pytest.approx(1.8, rel=1e-6)
    assert figures["span_pct"] == pytest.approx(100 * 0.558 / 2.558, rel=1e-3)


def test_trim_lines_name_each_figure_once():
    lines = measure.trim_lines(linear_bank())
    assert lines == ["monotonic = 1", "step_max_pct = 1.8000", f"span_pct = {100 * 0.558 / 2.558:.4f}",
                     "f_code0_ghz = 2.60000", f"f_code31_ghz = {2.6 / 1.558:.5f}"]
    with pytest.raises(measure.MeasureError):
        measure.trim_lines([2.0e9])


def test_trim_largest_step_found_wherever_it_is():
    for place in (3, 20):
        freq = linear_bank()
        freq[: place + 1] *= 1.02
        natural = (1 + 0.018 * (place + 1)) / (1 + 0.018 * place)
        assert measure.trim_figures(freq)["step_max_pct"] == pytest.approx(100 * (1.02 * natural - 1), rel=1e-6)


def test_trim_non_monotonic_caught():
    freq = linear_bank()
    freq[16] = freq[15] * 1.001
    figures = measure.trim_figures(freq)
    assert figures["monotonic"] == 0


def test_trim_rising_sweep_not_monotonic():
    assert measure.trim_figures(linear_bank()[::-1])["monotonic"] == 0


def test_trim_bad_values_fail():
    freq = linear_bank()
    freq[4] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(freq)


# WORST PICK
def second_order_step(zeta, natural=2 * np.pi * 20e6, step_time=50e-9, stop=300e-9, size=0.05, start=0.6):
    time = np.linspace(0, stop, 30001)
    after = np.clip(time - step_time, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    phase = np.arccos(zeta)
    response = 1 - np.exp(-zeta * natural * after) * np.sin(damped * after + phase) / np.sqrt(1 - zeta ** 2)
    return time, start + size * np.where(time > step_time, response, 0.0)


def test_overshoot_of_known_second_order_step():
    time, value = second_order_step(0.5)
    fraction, moved = measure.overshoot(time, value, 50e-9)
    assert fraction == pytest.approx(np.exp(-np.pi * 0.5 / np.sqrt(0.75)), rel=0.02)
    assert moved == pytest.approx(0.05, rel=0.01)


def test_overshoot_of_falling_step_has_sign():
    time, value = second_order_step(0.5, size=-0.05, start=1.1)
    fraction, moved = measure.overshoot(time, value, 50e-9)
    assert fraction == pytest.approx(0.163, rel=0.03)
    assert moved == pytest.approx(-0.05, rel=0.01)


def test_overshoot_needs_a_move():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, np.full_like(time, 0.9), 40e-9)


def test_overshoot_needs_windows():
    time, value = second_order_step(0.5, stop=60e-9)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, value, 50e-9)


def test_phase_margin_known_values():
    assert measure.phase_margin_from_overshoot(0.0) == pytest.approx(76.3, abs=0.1)
    assert measure.phase_margin_from_overshoot(0.163) == pytest.approx(51.8, abs=0.5)
    assert measure.phase_margin_from_overshoot(0.0434) == pytest.approx(65.5, abs=0.5)


def test_phase_margin_rejects_garbage():
    for fraction in (-0.1, 1.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.phase_margin_from_overshoot(fraction)


def test_period_means_remove_ripple():
    freq = 2e9
    time = np.linspace(0, 20 / freq, 20 * 400 + 1)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * freq * time)
    value = 0.9 + 0.02 * np.sin(2 * np.pi * 3 * freq * time) + 1e6 * time
    centres, means = measure.period_means(time, clock, value, 0.6)
    assert np.allclose(means, 0.9 + 1e6 * centres, atol=1e-5)
    assert np.diff(centres) == pytest.approx(np.full(centres.size - 1, 1 / freq), rel=1e-3)


def test_period_means_need_a_clock():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, np.zeros_like(time), np.ones_like(time), 0.6)


# START LEVELS OF AN .IC
def test_started_at_the_ic_levels():
    measure.check_started({"p1_start": 0.01, "vc_start": 0.66}, {"p1_start": 0.0, "vc_start": 0.64})


def test_start_away_from_its_ic_fails():
    with pytest.raises(measure.MeasureError, match="vc_start"):
        measure.check_started({"p1_start": 0.0, "vc_start": 0.32}, {"p1_start": 0.0, "vc_start": 0.64})
    with pytest.raises(measure.MeasureError, match="p1_start"):
        measure.check_started({"p1_start": 0.6, "vc_start": 0.64}, {"p1_start": 0.0, "vc_start": 0.64})


def test_start_of_a_missing_node_fails():
    with pytest.raises(measure.MeasureError, match="no fb_start"):
        measure.check_started({"p1_start": 0.0}, {"p1_start": 0.0, "fb_start": 0.9})

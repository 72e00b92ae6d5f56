"""Waveform and sweep measurements used by the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise monotonically")
    return time, value


def crossings(time, value, level, edge):
    """Times at which the waveform crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = _waveform(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _rises(time, value, level, start, stop, min_periods, periods):
    """Rising crossings in the window: all of them, or exactly periods + 1 from the first when periods is given."""
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= (np.inf if stop is None else stop))]
    need = min_periods + 1 if periods is None else periods + 1
    if periods is not None and periods < 1:
        raise MeasureError(f"periods must be at least 1, not {periods}")
    if edges.size < need:
        raise MeasureError(f"only {edges.size} rising crossings of {level} in the window, need {need}")
    return edges if periods is None else edges[:need]


def frequency(time, value, level, start=0.0, stop=None, min_periods=3, periods=None):
    """Mean frequency over the whole periods between start and stop, from rising crossings; with periods,
    over exactly that many from the first rising crossing after start (a whole cycle of a slower load)."""
    edges = _rises(time, value, level, start, stop, min_periods, periods)
    return (edges.size - 1) / (edges[-1] - edges[0])


def settle_time(edges, periods, tolerance, quiet=2):
    """The end of the first look after which f, read over successive looks of periods periods each, has moved by
    less than tolerance (a share) between looks quiet times in a row, as the running benches settle."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and rise")
    if periods < 1 or quiet < 1 or not tolerance > 0:
        raise MeasureError(f"periods {periods}, quiet {quiet} and tolerance {tolerance} must be positive")
    bounds = edges[::periods]
    f = periods / np.diff(bounds)
    run = 0
    for index in range(1, f.size):
        run = run + 1 if abs(f[index] / f[index - 1] - 1) < tolerance else 0
        if run == quiet:
            return float(bounds[index + 1])
    raise MeasureError(f"f did not settle within {tolerance:g} over {f.size} looks of {periods} periods")


def duty(time, value, level, start=0.0, stop=None, min_periods=3, periods=None):
    """High time over period, as a fraction, averaged over whole periods from rising edge to rising edge."""
    rises = _rises(time, value, level, start, stop, min_periods, periods)
    falls = crossings(time, value, level, "fall")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"period at {first:.4g} s holds {inside.size} falling crossings")
        high.append(inside[0] - first)
    return float(np.sum(high) / (rises[-1] - rises[0]))


def linearity_error_pct(control, freq):
    """Largest departure from the least-squares line, as a share of f(last) - f(first), in percent."""
    control = np.asarray(control, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if control.ndim != 1 or control.shape != freq.shape or control.size < 3:
        raise MeasureError("linearity needs at least three points of equal length")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(freq))):
        raise MeasureError("linearity points hold a value that is not finite")
    order = np.argsort(control)
    control, freq = control[order], freq[order]
    span = freq[-1] - freq[0]
    if span == 0:
        raise MeasureError("frequency does not move over the control range")
    slope, offset = np.polyfit(control, freq, 1)
    return float(100 * np.max(np.abs(freq - (slope * control + offset))) / abs(span))


def trim_figures(freq):
    """Monotonicity, largest step and span of a trim sweep whose frequency falls as the code rises."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasureError("trim sweep needs at least two codes")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise MeasureError("trim sweep holds a frequency that is not finite and positive")
    steps = (freq[:-1] - freq[1:]) / freq[1:]
    return {
        "monotonic": int(np.all(steps > 0)),
        "step_max_pct": float(100 * np.max(steps)),
        "span_pct": float(100 * (freq[0] - freq[-1]) / (freq[0] + freq[-1])),
    }


def trim_lines(freq):
    """The trim sweep's figures as the benches print them."""
    figures = trim_figures(freq)
    return [f"monotonic = {figures['monotonic']}",
            f"step_max_pct = {figures['step_max_pct']:.4f}",
            f"span_pct = {figures['span_pct']:.4f}",
            f"f_code0_ghz = {freq[0] / 1e9:.5f}",
            f"f_code31_ghz = {freq[-1] / 1e9:.5f}"]


def period_means(time, clock, value, level):
    """Mean of value over each clock period (rising crossing to rising crossing), at the period's centre."""
    time, value = _waveform(time, value)
    edges = crossings(time, clock, level, "rise")
    if edges.size < 3:
        raise MeasureError("fewer than three clock periods to average over")
    grid = np.sort(np.concatenate([time, edges]))
    sampled = np.interp(grid, time, value)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (sampled[1:] + sampled[:-1]) / 2)])
    totals = np.interp(edges, grid, area)
    return (edges[:-1] + edges[1:]) / 2, np.diff(totals) / np.diff(edges)


def overshoot(time, value, step_time, settle=10e-9):
    """Peak overshoot of a step response as a fraction of the step, from the mean levels before and at the end."""
    time, value = _waveform(time, value)
    before = value[(time < step_time) & (time >= step_time - settle)]
    after = value[time >= time[-1] - settle]
    if before.size == 0 or after.size == 0 or time[-1] - step_time < 2 * settle:
        raise MeasureError("step response does not cover the windows before and after the step")
    initial, final = float(np.mean(before)), float(np.mean(after))
    if final == initial:
        raise MeasureError("the step response does not move")
    direction = np.sign(final - initial)
    peak = np.max(direction * (value[time > step_time] - final))
    return max(0.0, float(peak / abs(final - initial))), final - initial


def phase_margin_from_overshoot(fraction):
    """Phase margin in degrees of the second-order loop whose step response overshoots by fraction; 76.3 at none."""
    if not np.isfinite(fraction) or fraction < 0 or fraction >= 1:
        raise MeasureError(f"overshoot {fraction} is outside 0 to 1")
    if fraction == 0:
        zeta = 1.0
    else:
        logarithm = np.log(fraction)
        zeta = -logarithm / np.sqrt(np.pi ** 2 + logarithm ** 2)
    return float(np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))))


def check_started(figures, levels, within=0.05):
    """Fails unless each named start figure (a node's value at the transient's first point) is within `within` V of
    the level that its .ic sets: ngspice ignores an .ic on a node that does not exist, and then prints no figure."""
    for name, level in levels.items():
        if name not in figures:
            raise MeasureError(f"run.log holds no {name}: the node of its .ic is missing")
        if abs(figures[name] - level) > within:
            raise MeasureError(f"{name} is {figures[name]:.4g} V, not the {level:.4g} V of its .ic")

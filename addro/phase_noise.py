"""Phase noise of the ring at an offset, estimated from .noise densities through an impulse-sensitivity function
(ISF) found by injecting charge into a main node. ngspice has no periodic noise analysis and its devices are silent
in transient, so the figure is an estimate and is printed as one.

Conventions: every density is one-sided (A^2/Hz, V^2/Hz), as .noise gives it, and L(f) is the single-sideband
phase noise in dBc/Hz, half the one-sided phase density S_phi(f).
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from addro import core_alone, decks, measure, session, spice

STEP = 5e-12            # step and largest step of every transient here, the same in every run
SETTLE_LIMIT = 120e-9   # longest run-in of the reference run: VREP's source settles through L / R of about 8 ns
LOOK = 8                # periods a look while the reference run settles
PHASES = 24             # injection phases over one period
SPACING = 3             # periods from one injection to the next
WAIT = 2.0              # periods after an injection before its edges are read
CHARGES = (0.01, 0.02)  # injected charge as a share of q_max, the pair that shows linearity
LINEARITY = 0.05        # ISF rms may move this much between the two charges, any point twice this of the peak
WIDTH = 6e-12           # of the Gaussian charge pulse, exp(-(t / WIDTH)^2)
MAIN_NODES = ("p1", "p2", "p3")
STAGES = (("p3", "p1"), ("p1", "p2"), ("p2", "p3"))     # input and output of each stage
POLY_RESISTORS = ("rhigh", "rppd", "rsil")
RAILS = {"vdd", "vss", "vrep", "en", "b0", "b1", "b2", "b3", "b4", "0"}
FLICKER = re.compile(r"flicker|1/f|1overf", re.I)
TOP = 8                 # contributors printed
PATH_SHARE = 0.05       # the check's current as a share of q_max f0, the main node's mean charging current
ALPHA_WINDOW = 20e-9    # of each check run after the injections, with the envelope current
DC_WINDOW = 40e-9       # then with the DC current, whose f returns through VREP's L / R (about 8 ns)
PATH_LOOK = 8           # periods a look
PATH_SETTLE = 0.01      # the shift may move this share of itself between looks, twice in a row
PATH_FLOOR = 1e-4       # of f: a smaller predicted shift is not read above the looks' own scatter
PATH_BOUND = 10.0       # percent between the measured and the predicted shift
NOTE = ("estimate from .noise densities at DC states along the cycle and an ISF found by charge injection, "
        "not a periodic noise analysis")


# RESULT
@dataclass
class Estimate:
    total_dbc: float
    ring_white_dbc: float
    ring_flicker_dbc: float
    buffer_dbc: float
    f0: float
    offset: float
    gamma_rms: float
    gamma_mean: float
    gamma_eff_rms: float
    gamma_eff_mean: float
    q_max: float
    white_density: float        # cycle mean of the white noise current into one main node (A^2/Hz)
    white_density_max: float
    flicker_density: float      # cycle mean of the flicker noise current at the offset (A^2/Hz)
    vrep_density: float         # VREP at the offset (V^2/Hz)
    kvco_vrep: float
    settled: float              # time from the .ic start at which f had settled in the reference run (s)
    core_f: float               # core_trim's reading at the same code and VREP (Hz)
    ring_current: float         # mean current that the ring draws from VREP (A)
    linearity: float            # ISF rms at the larger charge over that at the smaller
    resistors: list = field(default_factory=list)
    contributors: list = field(default_factory=list)  # Contributor, largest first
    isf_curve: list = field(default_factory=list)     # (phase, Gamma) at each injection
    cpu_s: float = 0.0
    path: object = None                               # PathCheck
    path_label: str = ""

    def lines(self):
        return [f"pn_1mhz_dbc = {self.total_dbc:.2f}",
                f"pn_ring_white_dbc = {self.ring_white_dbc:.2f}",
                f"pn_ring_flicker_dbc = {self.ring_flicker_dbc:.2f}",
                f"pn_buffer_dbc = {self.buffer_dbc:.2f}",
                f"pn_f0_ghz = {self.f0 / 1e9:.5f}",
                f"pn_core_trim_f_ghz = {self.core_f / 1e9:.5f}",
                f"pn_settled_ns = {self.settled * 1e9:.1f}",
                f"pn_offset_mhz = {self.offset / 1e6:.4g}",
                f"pn_gamma_rms = {self.gamma_rms:.4f}",
                f"pn_gamma_mean = {self.gamma_mean:.4f}",
                f"pn_gamma_eff_rms = {self.gamma_eff_rms:.4f}",
                f"pn_gamma_eff_mean = {self.gamma_eff_mean:.4f}",
                f"pn_q_max_fc = {self.q_max * 1e15:.2f}",
                f"pn_white_pa2hz = {self.white_density * 1e24:.4g}",
                f"pn_flicker_pa2hz = {self.flicker_density * 1e24:.4g}",
                f"pn_vrep_nv_rthz = {math.sqrt(self.vrep_density) * 1e9:.3f}",
                f"pn_kvco_vrep_ghz_v = {self.kvco_vrep / 1e9:.4f}",
                f"pn_isf_linearity = {self.linearity:.4f}",
                f"pn_poly_resistors = {len(self.resistors)}",
                f"pn_cpu_s = {self.cpu_s:.1f}",
                "phase noise is an " + NOTE] + contributor_lines(self.contributors, self.offset) + \
            (self.path.lines(self.path_label) if self.path else [])


# MATHS
def sideband(gamma, density, q_max, offset):
    """L(offset) as a ratio from a noise current of one-sided density into a node whose ISF term is gamma:
    S_phi = gamma^2 S_i / (q_max^2 w^2) one-sided, and L = S_phi / 2."""
    omega = 2 * math.pi * offset
    return gamma ** 2 * density / (2 * q_max ** 2 * omega ** 2)


def fm_sideband(kvco, density, offset):
    """L(offset) as a ratio from a control noise of one-sided density through kvco (Hz/V), narrow-band FM:
    S_phi = kvco^2 S_v / offset^2 one-sided, and L = S_phi / 2."""
    return kvco ** 2 * density / (2 * offset ** 2)


def dbc(ratio):
    if not ratio > 0:
        raise measure.MeasureError(f"phase noise ratio {ratio} is not positive")
    return 10 * math.log10(ratio)


def periodic_samples(points, values, what):
    """Points over one cycle and the values at them as arrays: at least four of each, of equal length, finite."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 1 or points.shape != values.shape or points.size < 4:
        raise measure.MeasureError(f"{what} needs at least four points and values of equal length")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(values))):
        raise measure.MeasureError(f"{what} holds a value that is not finite")
    return points, values


def cycle_mean(phase, values):
    """Mean over one period of a periodic function sampled at phases in [0, 1), trapezoids closed across the wrap."""
    phase, values = periodic_samples(phase, values, "a cycle")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if phase[0] < 0 or phase[-1] >= 1 or np.any(np.diff(phase) <= 0):
        raise measure.MeasureError("cycle phases must be distinct and within [0, 1)")
    closed_phase = np.append(phase, phase[0] + 1)
    closed = np.append(values, values[0])
    return float(np.sum((closed[1:] + closed[:-1]) / 2 * np.diff(closed_phase)))


def cycle_rms(phase, values):
    return math.sqrt(cycle_mean(phase, np.asarray(values, dtype=float) ** 2))


def held_rms(gamma, hold, f0):
    """rms of Gamma, uniformly sampled over one period, as seen by white noise held for hold seconds between
    random values: the noise near harmonic n of f0 is weighted by sinc^2(n f0 hold)."""
    gamma = np.asarray(gamma, dtype=float)
    if gamma.ndim != 1 or gamma.size < 4:
        raise measure.MeasureError("Gamma needs at least four uniform samples")
    coefficients = np.fft.rfft(gamma) / gamma.size
    harmonics = np.arange(coefficients.size)
    power = np.abs(coefficients) ** 2 * np.where(harmonics == 0, 1.0, 2.0)
    if gamma.size % 2 == 0:
        power[-1] /= 2
    return math.sqrt(float(np.sum(power * np.sinc(harmonics * f0 * hold) ** 2)))


def ring_sidebands(phase, gamma, white, flicker, q_max, offset, nodes=3):
    """White and flicker parts of L(offset) for the ring, as ratios.

    white: the white noise current density into the node at each phase. flicker: for each device, its flicker
    density at the offset at each phase. The noise-modulating function alpha = sqrt(S(x) / S_max) turns the
    cyclostationary source into a stationary one of density S_max, and gamma_eff = gamma alpha. White noise acts
    through the rms of gamma_eff; flicker acts through its mean, one device at a time, because each device's
    flicker is one slow process whose envelope follows that device's own bias."""
    white = np.asarray(white, dtype=float)
    white_max = float(np.max(white))
    gamma_white = np.asarray(gamma) * np.sqrt(white / white_max)
    white_part = sideband(cycle_rms(phase, gamma_white), white_max, q_max, offset)
    flicker_part = 0.0
    for density in flicker:
        density = np.asarray(density, dtype=float)
        peak = float(np.max(density))
        if peak > 0:
            flicker_part += sideband(cycle_mean(phase, np.asarray(gamma) * np.sqrt(density / peak)), peak, q_max,
                                     offset)
    return nodes * white_part, nodes * flicker_part


# CONTRIBUTORS
@dataclass
class Contributor:
    block: str                  # ring (the three main nodes) or buffer (VREP through Kvco)
    device: str                 # ngspice's name of the noise device
    white: float                # its white and flicker parts of L(offset), as ratios
    flicker: float
    share: float                # of the total L(offset)
    label: str = ""

    @property
    def ratio(self):
        return self.white + self.flicker

    def dbc_hz(self):
        return dbc(self.ratio) if self.ratio > 0 else None


def ring_device_parts(phase, gamma, white, flicker, q_max, offset, nodes=3):
    """Each device's white and flicker parts of the ring's L(offset), as ratios, from its own densities at each
    phase (white and flicker map a device to them). They add up to what ring_sidebands gives for the summed
    densities, because white noise adds through the rms of Gamma and flicker device by device through its mean."""
    gamma = np.asarray(gamma, dtype=float)
    parts = {}
    for device in sorted(set(white) | set(flicker)):
        white_part = flicker_part = 0.0
        if device in white:
            root = np.sqrt(cycle_density(device, white[device], gamma))
            white_part = sideband(cycle_rms(phase, gamma * root), 1.0, q_max, offset)
        if device in flicker:
            root = np.sqrt(cycle_density(device, flicker[device], gamma))
            flicker_part = sideband(cycle_mean(phase, gamma * root), 1.0, q_max, offset)
        parts[device] = (nodes * white_part, nodes * flicker_part)
    return parts


def cycle_density(device, density, gamma):
    density = np.asarray(density, dtype=float)
    if density.shape != gamma.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise measure.MeasureError(f"{device}: {density.size} densities against {gamma.size} phases, or one that "
                                   "is negative or not finite")
    return density


def buffer_device_parts(buffer, densities):
    """Each device's white and flicker parts of the buffer's L(offset): its share of VREP's density at the offset
    (densities map a device to its white and flicker density there) times the buffer's part."""
    values = {device: finite_pair(device, pair) for device, pair in densities.items()}
    total = sum(sum(pair) for pair in values.values())
    if not total > 0:
        raise measure.MeasureError("VREP's noise densities add up to nothing")
    return {device: (buffer * white / total, buffer * flicker / total) for device, (white, flicker) in values.items()}


def finite_pair(device, pair):
    """A white and a flicker value, each finite and not negative."""
    try:
        white, flicker = (float(value) for value in pair)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{device}: unread white and flicker parts {pair!r}") from None
    if not (math.isfinite(white) and math.isfinite(flicker)) or white < 0 or flicker < 0:
        raise measure.MeasureError(f"{device}: white and flicker parts {white:.4g}, {flicker:.4g}, one negative "
                                   "or not finite")
    return white, flicker


def rank(parts, labels=None):
    """Contributors from the largest down. parts maps (block, device) to its white and flicker parts of L, and each
    gets its share of their sum."""
    if not parts:
        raise measure.MeasureError("no noise contributors")
    rows = []
    for (block, device), pair in parts.items():
        white, flicker = finite_pair(device, pair)
        rows.append(Contributor(block, device, white, flicker, 0.0, (labels or {}).get((block, device), device)))
    total = sum(row.ratio for row in rows)
    if not total > 0:
        raise measure.MeasureError("the noise contributors add up to nothing")
    for row in rows:
        row.share = row.ratio / total
    return sorted(rows, key=lambda row: (-row.ratio, row.block, row.device))


def contributor_lines(contributors, offset, top=TOP):
    """The largest contributors as printed by the model bench, with no figure names, since signoff judges those."""
    if not contributors:
        return []
    lines = [f"pn contributors at {offset / 1e6:.4g} MHz, largest first: share of the total and own part in dBc/Hz"]
    for index, row in enumerate(contributors[:top], 1):
        level = row.dbc_hz()
        own = f"{level:7.2f} dBc/Hz" if level is not None else "silent"
        white = 100 * row.white / row.ratio if row.ratio > 0 else 0.0
        lines.append(f"pn {index:2d}  {100 * row.share:5.1f} %  {own}  {row.block}, {white:.0f} % white  {row.label}")
    rest = contributors[top:]
    if rest:
        lines.append(f"pn the other {len(rest)} devices {100 * sum(row.share for row in rest):.1f} % together")
    return lines


# MEASUREMENT
def edge_advance(reference, shifted, start, stop, period, drift=None):
    """Mean time by which the edges of a run come before the matching reference edges (s) between start and stop;
    each reference edge is matched to the run's nearest edge, which must lie within a quarter period. drift, a
    pair of times and advances, is taken off at each reference edge."""
    reference = np.asarray(reference, dtype=float)
    shifted = np.asarray(shifted, dtype=float)
    inside = reference[(reference >= start) & (reference < stop)]
    if inside.size == 0 or shifted.size == 0:
        raise measure.MeasureError(f"no edges between {start:.4g} and {stop:.4g} s")
    nearest = shifted[np.argmin(np.abs(shifted[None, :] - inside[:, None]), axis=1)]
    if np.any(np.abs(nearest - inside) > period / 4):
        raise measure.MeasureError(f"an edge between {start:.4g} and {stop:.4g} s has no match within T/4")
    taken = np.interp(inside, *drift) if drift is not None else 0.0
    return float(np.mean(inside - nearest - taken))


def isf(advance, period, q_max, charge):
    """Gamma = 2 pi (advance / T) (q_max / q); a positive charge that brings the edges forward gives a positive
    Gamma."""
    return 2 * math.pi * advance / period * q_max / charge


def injection_isf(reference, shifted, injections, charges, period, q_max, drift=None):
    """Gamma at each injection from its lasting advance: the advance read WAIT periods after the injection and
    before the next one, less the advance left by the injections before it, and less drift (times and advances),
    the part that VREP's excursion has added so far and will take back. The run is ahead of the reference by the
    whole advance, so each injection lands later in the run's own cycle; the phases returned are those of the
    run, in periods from the reference phase of the first injection."""
    gamma, phase, before = [], [], 0.0
    for index, time in enumerate(injections):
        stop = injections[index + 1] - 4 * WIDTH if index + 1 < len(injections) else time + SPACING * period
        after = edge_advance(reference, shifted, time + WAIT * period, stop, period, drift)
        gamma.append(isf(after - before, period, q_max, charges[index]))
        phase.append((before + (np.interp(time, *drift) if drift is not None else 0.0)) / period)
        before = after
    return np.array(phase), np.array(gamma)


def vrep_drift(time, vrep, reference_time, reference_vrep, period, kvco, f0):
    """Times and the advance (s) that VREP's excursion from the reference run has given the run so far: kvco / f0
    times the integral of the excursion, averaged over a period to drop the ripple that the run's own shift moves.
    VREP's source has no resistance at DC, so the integral and with it this advance return to zero within a few
    L / R; an injection's lasting advance is read without it."""
    time, vrep = measure._waveform(time, vrep)
    reference_time, reference_vrep = measure._waveform(reference_time, reference_vrep)
    if not (kvco > 0 and f0 > 0 and period > 0):
        raise measure.MeasureError(f"kvco {kvco}, f0 {f0} and period {period} must be positive")
    grid = np.arange(time[0], time[-1], period / 100)
    excursion = np.interp(grid, time, vrep) - np.interp(grid, reference_time, reference_vrep)
    mean = np.convolve(excursion, np.ones(100) / 100, mode="same")
    return grid, kvco / f0 * np.cumsum(mean) * (period / 100)


def periodic_interp(phase, known_phase, known):
    """Linear interpolation of a periodic function of phase (period 1)."""
    known_phase = np.asarray(known_phase, dtype=float) % 1.0
    order = np.argsort(known_phase)
    known_phase, known = known_phase[order], np.asarray(known, dtype=float)[order]
    wrapped = np.concatenate([known_phase[-1:] - 1, known_phase, known_phase[:1] + 1])
    values = np.concatenate([known[-1:], known, known[:1]])
    return np.interp(np.asarray(phase, dtype=float) % 1.0, wrapped, values)


def timing_error(edges, quiet, start):
    """Each edge of a noisy run after start less the same edge of the quiet run, the same deck without noise. The
    two runs are alike up to start, so the first edges after it pair up, and no step between successive errors may
    reach a quarter period, which a lost or extra edge would."""
    edges = np.asarray(edges, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    for name, times in (("noisy", edges), ("quiet", quiet)):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise measure.MeasureError(f"the {name} run's edge times must be finite and rise")
    edges, quiet = edges[edges > start], quiet[quiet > start]
    count = min(edges.size, quiet.size)
    if count < 8:
        raise measure.MeasureError(f"only {count} edges after {start:.4g} s")
    error = edges[:count] - quiet[:count]
    period = float(np.mean(np.diff(quiet[:count])))
    if abs(error[0]) > period / 4 or np.any(np.abs(np.diff(error)) > period / 4):
        raise measure.MeasureError("the noisy run's edges do not pair with the quiet run's")
    return error


def jitter_ratio(small, large, period, apart=0.02, least=100):
    """std of each period's jitter of the larger-noise run over that of the smaller, paired period by period while
    the two runs stay within apart of a period of each other. Further on, the same noise meets Gamma at other
    phases in the two runs, and their paths part by chance alone."""
    small = np.asarray(small, dtype=float)
    large = np.asarray(large, dtype=float)
    count = min(small.size, large.size)
    if small.ndim != 1 or large.ndim != 1 or not (np.all(np.isfinite(small)) and np.all(np.isfinite(large))):
        raise measure.MeasureError("timing errors must be finite and one-dimensional")
    parted = np.nonzero(np.abs(large[:count] - small[:count]) > apart * period)[0]
    stretch = int(parted[0]) if parted.size else count
    if stretch < least:
        raise measure.MeasureError(f"the runs part after {stretch} periods, fewer than {least}")
    jitter_small = np.std(np.diff(small[:stretch]))
    if not jitter_small > 0:
        raise measure.MeasureError("the smaller-noise run has no jitter")
    return float(np.std(np.diff(large[:stretch])) / jitter_small), stretch


def random_walk_sideband(error, f0, offset, lags=range(4, 21)):
    """L(offset) as a ratio from the timing error of successive edges, one a period, under white noise. The error is
    a random walk whose variance grows as D_t per second of lag, so the phase variance grows as (2 pi f0)^2 D_t,
    and far from the carrier L = f0^2 D_t / offset^2. The variance at each lag is taken about its own mean, which
    drops a steady offset of f, and the slope over the lags drops the error that does not accumulate."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 4 * max(lags) or not np.all(np.isfinite(error)):
        raise measure.MeasureError(f"{error.size} timing errors are too few for lags up to {max(lags)}, or one is "
                                   "not finite")
    lag_time = np.array([lag / f0 for lag in lags])
    variance = np.array([np.var(error[lag:] - error[:-lag]) for lag in lags])
    slope = float(np.polyfit(lag_time, variance, 1)[0])
    if not (slope > 0 and variance[-1] > 1.5 * variance[0]):
        raise measure.MeasureError("the timing error does not grow with the lag as a random walk does")
    return f0 ** 2 * slope / offset ** 2


# FLICKER PATH CHECK
def settled_shift(plus, minus, start, stop, periods=PATH_LOOK, tolerance=PATH_SETTLE, quiet=2):
    """Half the difference in f between a run with +epsilon and one with -epsilon, from their rising edges, read in
    looks of periods periods from each run's first edge after start; the first look after which it has moved by
    less than tolerance of itself quiet times in a row, with f there (the two runs' mean)."""
    looks = []
    for name, edges in (("plus", plus), ("minus", minus)):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"the {name} run's edge times must be finite and rise")
        bounds = edges[(edges > start) & (edges <= stop)][::periods]
        looks.append(periods / np.diff(bounds))
    count = min(look.size for look in looks)
    shift = (looks[0][:count] - looks[1][:count]) / 2
    mean = (looks[0][:count] + looks[1][:count]) / 2
    run = 0
    for index in range(1, count):
        run = run + 1 if abs(shift[index] - shift[index - 1]) < tolerance * abs(shift[index]) else 0
        if run == quiet:
            return float(shift[index]), float(mean[index])
    raise measure.MeasureError(f"the shift did not settle within {tolerance:g} of itself over {count} looks of "
                               f"{periods} periods")


def path_error_pct(measured, predicted, f0, floor=PATH_FLOOR):
    """Measured over predicted shift of f, less one, in percent; a predicted shift under floor of f is not read."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or abs(predicted) < floor * f0:
        raise measure.MeasureError(f"a predicted shift of {predicted:.4g} Hz at f0 {f0:.4g} Hz is below what the "
                                   "check reads")
    return 100 * (measured / predicted - 1)


@dataclass
class PathCheck:
    device: str                 # the ring's largest flicker contributor, injected at its own main node
    node: str
    epsilon: float              # A, the envelope current's peak and the DC current
    envelope_shift: float       # Hz, measured and from epsilon mean(Gamma alpha) / (2 pi q_max)
    envelope_predicted: float
    dc_shift: float             # Hz, measured and from epsilon mean(Gamma) / (2 pi q_max)
    dc_predicted: float
    f_envelope: float
    f_dc: float

    @property
    def flicker_error_pct(self):
        return path_error_pct(self.envelope_shift, self.envelope_predicted, self.f_envelope)

    @property
    def dc_error_pct(self):
        return path_error_pct(self.dc_shift, self.dc_predicted, self.f_dc)

    def lines(self, label):
        return [f"pn_flicker_path_error_pct = {self.flicker_error_pct:.2f}",
                f"pn_gamma_dc_error_pct = {self.dc_error_pct:.2f}",
                f"pn_flicker_path_shift_ppm = {1e6 * self.envelope_shift / self.f_envelope:.1f}",
                f"pn_flicker_path_predicted_ppm = {1e6 * self.envelope_predicted / self.f_envelope:.1f}",
                f"pn_gamma_dc_shift_ppm = {1e6 * self.dc_shift / self.f_dc:.1f}",
                f"pn_gamma_dc_predicted_ppm = {1e6 * self.dc_predicted / self.f_dc:.1f}",
                f"pn_path_epsilon_ua = {self.epsilon * 1e6:.2f}",
                f"pn flicker path checked on {label}, injected at {self.node.upper()}"]

    def failures(self, bound=PATH_BOUND):
        return [f"{name} {value:.2f} % beyond {bound:g} %" for name, value in
                (("flicker path error", self.flicker_error_pct), ("Gamma_dc error", self.dc_error_pct))
                if abs(value) > bound]


def device_terminals(nodes):
    """Gate and the main node among drain and source of a MOS instance's nodes (d g s b)."""
    if len(nodes) != 4:
        raise spice.SimulationError(f"not a MOS instance's nodes: {nodes}")
    ends = [node for node in (nodes[0], nodes[2]) if node in MAIN_NODES]
    if nodes[1] not in MAIN_NODES or len(ends) != 1:
        raise spice.SimulationError(f"a device on {' '.join(nodes)} has no main node as gate, or not exactly one as "
                                    "drain or source")
    return nodes[1], ends[0]


# NOISE OUTPUT
def read_noise(path):
    """Frequencies and the named vectors of an ascii raw file written from a noise1 plot. A vector name that
    repeats (PSP's two flicker sources) gets a #2 suffix."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    text = path.read_text()
    match = re.search(r"(?ms)^No\. Variables:\s*(\d+)\s*^No\. Points:\s*(\d+)\s*^Variables:\n(.*?)^Values:\n(.*)",
                      text)
    if not match or "Noise Spectral Density" not in text.split("Variables:")[0]:
        raise spice.SimulationError(f"{path}: not an ascii noise spectrum")
    count, points = int(match[1]), int(match[2])
    names = []
    for line in match[3].splitlines():
        parts = line.strip("\n").split("\t")
        if len(parts) < 4 or not parts[1].isdigit():
            raise spice.SimulationError(f"{path}: unread variable line {line!r}")
        name = parts[2]
        while name in names:
            name += "#2"
        names.append(name)
    tokens = match[4].split()
    if len(names) != count or len(tokens) != points * (count + 1) or points < 1:
        raise spice.SimulationError(f"{path}: expected {count} vectors at {points} points")
    try:
        values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unread value ({error})") from None
    if names[0] != "frequency" or "onoise_spectrum" not in names or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{path}: no frequency or onoise_spectrum, or a value that is not finite")
    vectors = dict(zip(names, values.T))
    return vectors.pop("frequency"), vectors


def device_densities(vectors):
    """For each device of the noise output: its white and flicker densities (A^2/Hz for a CCVS of 1 ohm) at each
    frequency. A device's total vector is onoise_DEVICE and its sources are onoise_DEVICE_SOURCE. The sum over the
    devices must give onoise_spectrum."""
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    sources = {name for name in names
               if any(name[:index] in known for index, letter in enumerate(name) if letter == "_")}
    totals = {name: vectors["onoise_" + name] for name in names if name not in sources}
    densities = {}
    for device, total in totals.items():
        own = {name: vectors["onoise_" + name] for name in sources if name.startswith(device + "_")}
        flicker = sum((value ** 2 for name, value in own.items() if FLICKER.search(name[len(device):])),
                      np.zeros_like(total))
        white = total ** 2 - flicker
        densities[device] = (np.maximum(white, 0.0), flicker)
    output = vectors["onoise_spectrum"] ** 2
    summed = sum((white + flicker for white, flicker in densities.values()), np.zeros_like(output))
    if not densities or np.any(np.abs(summed - output) > 1e-3 * output):
        raise spice.SimulationError("the devices' noise does not add up to onoise_spectrum")
    return densities


def instance_of(device):
    """The extraction's instance behind a noise device name: n.xcore.x94.nsg13_lv_pmos gives x94."""
    match = re.match(r"^\w\.xcore\.([^.]+)\.", device)
    return match[1] if match else None


# POLY RESISTORS
def core_instances(netlist_text):
    """Instances of the core's subcircuit as (name, model, nodes), continuation lines joined."""
    body = re.search(r"(?ims)^\s*\.subckt\s+core\b[^\n]*\n(.*?)^\s*\.ends", netlist_text)
    if not body:
        raise spice.SimulationError("the netlist defines no core")
    text = re.sub(r"\n\+", " ", body[1])
    instances = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.":
            continue
        if tokens[0][0].lower() != "x":
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise spice.SimulationError(f"unread core instance {line!r}")
        instances.append((tokens[0].lower(), plain[-1].lower(), [node.lower() for node in plain[:-1]]))
    return instances


def main_node_resistors(netlist_text, main_nodes=MAIN_NODES):
    """For each main node, the poly resistors that touch it directly or through a bank unit: the unit's MIM from
    the node to its inner node a, and the switch from a to inner node b."""
    instances = core_instances(netlist_text)
    resistors = [(name, nodes[:2]) for name, model, nodes in instances if model in POLY_RESISTORS]
    found = {}
    for main in main_nodes:
        unit = {node for name, model, nodes in instances if model == "cap_cmim" and main in nodes[:2]
                for node in nodes[:2]} - RAILS - {main}
        switched = {node for name, model, nodes in instances if model.startswith("sg13_") and len(nodes) == 4
                    and ({nodes[0], nodes[2]} & unit) for node in (nodes[0], nodes[2])} - RAILS
        reach = {main} | unit | switched
        found[main] = sorted(name for name, ends in resistors if set(ends) & reach)
    return found


def check_resistors(expected, densities):
    """Fail unless every expected resistor instance makes noise at the output."""
    noise = {}
    for device, (white, flicker) in densities.items():
        instance = instance_of(device)
        if instance is not None:
            noise[instance] = noise.get(instance, 0.0) + float(np.max(white + flicker))
    missing = [name for name in expected if name.lower() not in noise]
    silent = [name for name in expected if noise.get(name.lower(), 0.0) <= 0]
    if not expected:
        raise spice.SimulationError("no poly resistor found on a main node")
    if missing or silent:
        raise spice.SimulationError("poly resistors without noise in .noise: missing " + ", ".join(missing[:8])
                                    + "; silent " + ", ".join(silent[:8]))
    return noise


# DECKS
def core_deck(env, code, vrep, title, extra=""):
    """The core alone with VREP behind the buffer's output impedance and the clock buffer's first inverters on P3."""
    return core_alone.circuit(env, code, vrep, title) + extra + "\n"


def transient_deck(env, code, vrep, name, stop, sources=""):
    decks.check_core_nodes(env["netlist"], ["p1", "p2"])
    vectors = "v(xcore.p1) v(xcore.p2) v(p3) i(vrep) v(vrep)"
    return core_deck(env, code, vrep, name, sources) + f"""
.ic v(xcore.p1)=0
.options method=trap
.control
set num_threads=1
save {vectors}
tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}
wrdata {name}.dat {vectors}
quit
.endc
.end
"""


def injection_source(centres, charges):
    """Gaussian current pulses of the given charges into P1. A behavioural source sets no breakpoints, so every run
    keeps the fixed step grid of the reference run; the corners of a PWL source made ngspice cut its step at each
    pulse, and the cuts read as phase."""
    terms = "\n+ ".join(f"+ {charge / (WIDTH * math.sqrt(math.pi)):.6g} * exp(-((time - {centre:.9e}) / {WIDTH:.6g})^2)"
                         for centre, charge in zip(centres, charges))
    return f"Binject 0 xcore.p1 I = 0\n+ {terms}"


# ENVELOPE SOURCES
# A source that follows a device's noise through the cycle reads the device's own bias point, its gate and drain
# voltages, and looks up the estimate's envelope by the angle of that point about the middle of the swing.
def probe(name):
    """The deck's name of a main node: P3 is a port of the core, P1 and P2 are inside it."""
    return name if name == "p3" else f"xcore.{name}"


def state_angle(gate, drain, middle):
    return math.atan2(drain - middle, gate - middle)


def angle_expression(gate, drain, middle):
    """state_angle as a B-source expression, which has atan but no atan2."""
    x = f"(v({probe(gate)}) - {middle:.6g})"
    y = f"(v({probe(drain)}) - {middle:.6g})"
    return (f"({x} > 0 ? atan({y} / {x}) : ({x} < 0 ? atan({y} / {x}) + ({y} >= 0 ? {math.pi:.12g} : "
            f"{-math.pi:.12g}) : ({y} >= 0 ? {math.pi / 2:.12g} : {-math.pi / 2:.12g})))")


def envelope_table(angles, values):
    """pwl points (angle, value) of a periodic function given at successive points of one cycle, sorted by angle and
    closed across the wrap. The angle must turn one way, exactly once, for the bias point to name the phase."""
    angles, values = periodic_samples(angles, values, "an envelope")
    turns = np.angle(np.exp(1j * np.diff(np.append(angles, angles[0]))))
    if not (np.all(turns > 0) or np.all(turns < 0)) or abs(abs(np.sum(turns)) - 2 * math.pi) > 1e-6:
        raise measure.MeasureError("the bias point does not turn once, one way, through the cycle")
    wrapped = np.angle(np.exp(1j * angles))
    order = np.argsort(wrapped)
    wrapped, values = wrapped[order], values[order]
    points = [(wrapped[-1] - 2 * math.pi, values[-1])] + list(zip(wrapped, values)) + \
        [(wrapped[0] + 2 * math.pi, values[0])]
    return [(float(angle), float(value)) for angle, value in points]


def envelope_expression(table, angle):
    return f"pwl({angle}, " + ", ".join(f"{x:.9g}, {y:.6g}" for x, y in table) + ")"


def bias_envelope(states, middle, values, gate, drain, at=None):
    """values, given at the estimate's phases, as a B-source expression of the bias point (gate, drain). The table's
    angles come from the states of the nodes named by at, by default (gate, drain) themselves. With at = stage 1's
    input and output, another stage's own input and output name its phase alike, since the stages are alike and
    the ring carries each one's waveform a third of a period later."""
    nodes = at or (gate, drain)
    table = envelope_table([state_angle(state[nodes[0]], state[nodes[1]], middle) for state in states], values)
    return envelope_expression(table, angle_expression(gate, drain, middle))


def envelope_source(name, node, scale, expression, start=0.0, stop=None):
    """A current of scale times the expression into a main node, between start and stop."""
    window = f"time > {start:.6g}" + (f" && time <= {stop:.6g}" if stop is not None else "")
    return f"B{name} 0 {probe(node)} I = ({window}) ? {scale:.6g} * {expression} : 0"


def alternating(charge, count):
    """Charges of alternating sign, so that the run's phase stays within one injection's shift of the reference."""
    return [charge * (-1) ** index for index in range(count)]


def run_batch(env, runs):
    """Batch decks in env["dir"], two at a time, one thread each; any ngspice error raises."""
    folder = Path(env["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    pending = list(runs.items())
    active = []
    while pending or active:
        while pending and len(active) < 2:
            name, text = pending.pop(0)
            (folder / f"{name}.sp").write_text(text)
            log = open(folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            active.append((name, process, log))
        pid, status, usage = os.wait4(-1, 0)
        session.CPU_SECONDS[0] += usage.ru_utime + usage.ru_stime
        for entry in list(active):
            name, process, log = entry
            if process.pid != pid:
                continue
            process.returncode = os.waitstatus_to_exitcode(status)
            log.close()
            active.remove(entry)
            text = (folder / f"{name}.log").read_text()
            if process.returncode != 0 or session.ERRORS.search(text):
                for other in active:
                    other[1].kill()
                    other[1].wait()
                raise spice.SimulationError(f"{name}: ngspice failed ({process.returncode})\n{text[-2000:]}")
    return {name: folder / f"{name}.dat" for name in runs}


def read_run(path):
    time, (p1, p2, p3, current, vrep) = spice.read_wrdata(path, 5)
    return time, {"p1": p1, "p2": p2, "p3": p3, "i_vrep": current, "vrep": vrep}


def all_edges(time, waves, level, names=("p1", "p3")):
    return np.sort(np.concatenate([measure.crossings(time, waves[name], level, edge)
                                   for name in names for edge in ("rise", "fall")]))


def largest_flicker(flicker, instances):
    """The MOS whose flicker current into P1 is largest on the cycle's mean, before Gamma is known."""
    sizes = {device: float(np.mean(np.sqrt(density))) for device, density in flicker.items()
             if instances.get(instance_of(device), ("",))[0].startswith("sg13_")}
    if not sizes or not max(sizes.values()) > 0:
        raise spice.SimulationError("no MOS makes flicker noise at P1")
    return max(sizes, key=sizes.get)


# RING
@dataclass
class Ring:
    phase: np.ndarray
    gamma: np.ndarray
    white: np.ndarray           # A^2/Hz into one main node at each phase
    flicker: dict               # device: A^2/Hz at the offset at each phase
    q_max: float
    f0: float
    offset: float
    ring_current: float
    linearity: float
    resistors: list
    white_devices: dict         # device: A^2/Hz into P1 at each phase
    instances: dict
    settled: float
    states: list                # main-node voltages at each injection phase
    middle: float               # of P1's swing in the reference run (V)
    centres: np.ndarray         # times of those phases in the reference run (s)
    reference: Path             # the reference run's waveforms
    path: PathCheck = None


def ring_estimate(env, code, vrep, kvco, offset=1e6, check=False):
    """ISF by injection into P1 and the noise current into P1 at the injection phases, with kvco (Hz/V) the ring's
    gain from VREP. With check, the injection runs go on to the flicker path check of the largest flicker source
    at P1, at plus and minus epsilon."""
    netlist_text = Path(env["netlist"]).read_text()
    if not decks.core_drawn(env["netlist"]):
        raise spice.SimulationError("the phase-noise estimate reads the drawn core's extraction")
    decks.check_core_nodes(env["netlist"], ["p1", "p2"])
    vdd = float(env["vdd"])
    level = vdd / 2

    # REFERENCE RUN
    # The injections start once f has settled by the core-alone benches' own test, and the runs with them stop
    # a few periods after the last.
    longest = 0.6e-9     # period at typical is near 0.55 ns at code 16
    stop = SETTLE_LIMIT + (PHASES * SPACING + 3) * longest
    runs = run_batch(env, {"pn_reference": transient_deck(env, code, vrep, "pn_reference", stop)})
    runs_reference = runs["pn_reference"]
    time, waves = read_run(runs_reference)
    rises = measure.crossings(time, waves["p1"], level, "rise")
    settled = measure.settle_time(rises, LOOK, core_alone.SETTLE_F)
    rises = rises[rises >= settled]
    if rises.size < PHASES * SPACING + 2:
        raise measure.MeasureError(f"only {rises.size} periods after f settled at {settled * 1e9:.1f} ns")
    period = float(np.mean(np.diff(rises)))
    inside = (time >= rises[0]) & (time <= rises[-1])
    ring_current = -time_mean(time[inside], waves["i_vrep"][inside])
    swing = float(np.max(waves["p1"][inside]) - np.min(waves["p1"][inside]))
    middle = float(np.max(waves["p1"][inside]) + np.min(waves["p1"][inside])) / 2

    # INJECTION TIMES AND STATES
    phase = np.arange(PHASES) / PHASES
    centres = np.array([rises[index * SPACING] + phase[index] * period for index in range(PHASES)])
    states = [{name: float(np.interp(centre, time, waves[name])) for name in MAIN_NODES} for centre in centres]

    # NOISE AT EACH STATE
    expected = main_node_resistors(netlist_text)
    noise = noise_states(env, code, vrep, states, [offset, 1 / period])
    capacitance = float(np.mean(noise["capacitance"]))
    q_max = capacitance * swing

    # FLICKER PATH CHECK SOURCES
    # Once the injections are over, the first run carries +epsilon and the second -epsilon: the device's envelope
    # alpha, looked up from its own gate and drain, then a DC current.
    instances = {name: (model, nodes) for name, model, nodes in core_instances(netlist_text)}
    charges = [share * q_max for share in CHARGES]
    stop = centres[-1] + (SPACING + 1) * period
    extra = ["", ""]
    if check:
        device = largest_flicker(noise["flicker"], instances)
        gate, node = device_terminals(instances[instance_of(device)][1])
        if node != "p1":
            raise spice.SimulationError(f"{device} makes its noise at {node.upper()}, not at P1, where the ISF is")
        alpha = np.sqrt(noise["flicker"][device] / np.max(noise["flicker"][device]))
        envelope = bias_envelope(states, middle, alpha, gate, node)
        epsilon = PATH_SHARE * q_max / period
        alpha_start, dc_start = stop, stop + ALPHA_WINDOW
        stop = dc_start + DC_WINDOW
        extra = ["\n".join([envelope_source("path_alpha", node, sign * epsilon, envelope, alpha_start, dc_start),
                            envelope_source("path_dc", node, sign * epsilon, "1", dc_start)]) for sign in (1, -1)]

    # INJECTIONS
    runs = run_batch(env, {f"pn_inject{index}": transient_deck(env, code, vrep, f"pn_inject{index}", stop,
                                                                injection_source(centres, alternating(charge, PHASES))
                                                                + "\n" + extra[index])
                           for index, charge in enumerate(charges)})
    reference = all_edges(time, waves, level)
    gammas, rising = [], []
    for index, charge in enumerate(charges):
        run_time, run_waves = read_run(runs[f"pn_inject{index}"])
        drift = vrep_drift(run_time, run_waves["vrep"], time, waves["vrep"], period, kvco, 1 / period)
        lead, gamma = injection_isf(reference, all_edges(run_time, run_waves, level), centres,
                                    alternating(charge, PHASES), period, q_max, drift)
        gammas.append(periodic_interp(phase, phase + lead, gamma))
        rising.append(measure.crossings(run_time, run_waves["p1"], level, "rise"))
    linearity = cycle_rms(phase, gammas[1]) / cycle_rms(phase, gammas[0])
    spread = np.max(np.abs(gammas[1] - gammas[0])) / np.max(np.abs(gammas[0]))
    if abs(linearity - 1) > LINEARITY or spread > 2 * LINEARITY:
        raise spice.SimulationError(f"the ISF is not linear in the charge: rms ratio {linearity:.4f} and largest "
                                    f"difference {spread:.3f} of the peak at {CHARGES[1] / CHARGES[0]:.3g} times "
                                    "the charge")
    gamma = gammas[0]

    # FLICKER PATH CHECK
    path = None
    if check:
        parts = {name: cycle_mean(phase, gamma * np.sqrt(density)) ** 2 for name, density in noise["flicker"].items()}
        if max(parts, key=parts.get) != device:
            raise spice.SimulationError(f"the check's device {device} is not the largest flicker part once Gamma is "
                                        f"known ({max(parts, key=parts.get)} is)")
        envelope_shift, f_envelope = settled_shift(rising[0], rising[1], alpha_start, dc_start)
        dc_shift, f_dc = settled_shift(rising[0], rising[1], dc_start, stop)
        scale = epsilon / (2 * math.pi * q_max)
        path = PathCheck(device, node, epsilon, envelope_shift, scale * cycle_mean(phase, gamma * alpha), dc_shift,
                         scale * cycle_mean(phase, gamma), f_envelope, f_dc)

    return Ring(phase, gamma, noise["node_white"], noise["flicker"], q_max, 1 / period, offset, ring_current,
                linearity, sorted(set(sum(expected.values(), []))), noise["white"], instances, settled, states, middle,
                centres, runs_reference, path)


def time_mean(time, value):
    return float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def noise_states(env, code, vrep, states, frequencies):
    """The noise current into P1 at each state, with every main node held at its level by a source whose current
    a CCVS of 1 ohm turns into the output; the capacitance of P1 from an .ac run at the same states.

    Flicker is read at f0, where the Cc and bank paths conduct as they do in the running ring, and brought to the
    offset along 1/f, the slope of the kit's MOS flicker (read on the main PMOS from 1 MHz to 10 GHz)."""
    # Rounded as the commands below print them, so that the frequencies read back from the listing compare equal.
    offset, f0 = (float(f"{frequency:.6g}") for frequency in frequencies)
    holds = "\n".join(f"Vh{name} {'p3' if name == 'p3' else 'xcore.' + name} 0 dc {states[0][name]:.6g}"
                      + (" ac 1" if name == "p1" else "") for name in MAIN_NODES)
    sense = "\n".join(f"Hs{name} s{name} 0 Vh{name} 1" for name in MAIN_NODES)
    text = core_deck(env, code, vrep, "pn_noise", f"\n* HELD MAIN NODES\n{holds}\n{sense}") + \
        "\n* KLU breaks .noise\n.options sparse\n.end\n"
    netlist_text = Path(env["netlist"]).read_text()
    expected = main_node_resistors(netlist_text)
    folder = Path(env["dir"])
    white_node, flicker, white_devices, capacitance = [], {}, {}, []
    with session.Session(text, folder, "pn_noise", STEP) as run:
        run.command("set filetype=ascii")
        for index, state in enumerate(states):
            for name in MAIN_NODES:
                run.alter(f"vh{name}", state[name])
            run.command("destroy all")
            reply = run.command(f"ac lin 1 {f0:.6g} {f0:.6g}\nprint i(vhp1)")
            match = re.search(rf"i\(vhp1\)\s*=\s*{spice.NUMBER}\s*,\s*({spice.NUMBER})", reply)
            if not match:
                raise spice.SimulationError(f"pn_noise: unread .ac reply {reply[-300:]!r}")
            capacitance.append(abs(float(match[1])) / (2 * math.pi * f0))
            outputs = ["p1"] + (["p2", "p3"] if index == 0 else [])
            for output in outputs:
                run.command("destroy all")
                run.command(f"noise v(s{output}) vhp1 lin 2 {offset:.6g} {f0:.6g} 1")
                run.command("setplot noise1")
                path = folder / f"pn_noise_{index}_{output}.raw"
                run.command(f"write {path.name}")
                frequency, vectors = read_noise(path)
                if not np.allclose(frequency, [offset, f0], rtol=1e-6):
                    raise spice.SimulationError(f"{path.name}: frequencies {frequency}")
                densities = device_densities(vectors)
                if index == 0:
                    check_resistors(expected[output], densities)
                if output != "p1":
                    continue
                if index > 0:
                    path.unlink()
                white_node.append(sum(white[1] for white, _ in densities.values()))
                for device, (white, flick) in densities.items():
                    white_devices.setdefault(device, []).append(white[1])
                    flicker.setdefault(device, []).append(flick[1] * f0 / offset)
    return {"node_white": np.array(white_node), "white": {key: np.array(value) for key, value in white_devices.items()},
            "flicker": {key: np.array(value) for key, value in flicker.items()}, "capacitance": capacitance}


# BUFFER
def vrep_density(env, ring_current, vctrl=0.9, offset=1e6):
    """VREP's one-sided noise density at the offset (V^2/Hz), and each device's white and flicker density there.
    vbuf with its bias and vmux selecting VCTRL (TEST_FORCE low) is loaded by the ring's mean current as a DC source
    and by its decoupling. VCTRL is an ideal source, because the loop filter is not part of the macro."""
    name = "pn_vrep"
    text = decks.buffer_circuit(env, ring_current, vctrl, name) + f"""* KLU breaks .noise
.options sparse
.control
set num_threads=1
set filetype=ascii
op
print v(vrep) i(vddh)
noise v(vrep) vctrl lin 2 {offset:.6g} {offset * 10:.6g} 1
setplot noise1
write {name}.raw
quit
.endc
.end
"""
    run_batch(env, {name: text})
    log = (Path(env["dir"]) / f"{name}.log").read_text()
    level = re.search(rf"v\(vrep\)\s*=\s*({spice.NUMBER})", log)
    if not level or abs(float(level[1]) - vctrl) > 0.02:
        raise spice.SimulationError(f"{name}: VREP at the operating point is {level[1] if level else 'unread'}, "
                                    f"not near {vctrl} V")
    frequency, vectors = read_noise(Path(env["dir"]) / f"{name}.raw")
    densities = device_densities(vectors)
    output = float(vectors["onoise_spectrum"][0] ** 2)
    return output, {device: (float(white[0]), float(flicker[0])) for device, (white, flicker) in densities.items()}


def vrep_gain(env, code, vrep, step=0.01):
    """The ring's gain from VREP (Hz/V) on the core alone, from f settled at VREP - step and VREP + step."""
    with core_alone.Core(env, "pn_vrep_gain", code=code, vrep=vrep - step) as core:
        low = core.start()["f"]
        high = core.at_vrep(vrep + step)["f"]
    return (high - low) / (2 * step)


# ESTIMATE
def describe(device, instances):
    instance = instance_of(device)
    if instance in instances:
        model, nodes = instances[instance]
        return f"{instance} ({model} on {' '.join(nodes)})"
    return device


def estimate(env, code, vrep, kvco_vrep, offset=1e6):
    """L(offset) of the macro, ring and buffer, at the corner that env gives."""
    start_cpu = session.CPU_SECONDS[0]
    ring = ring_estimate(env, code, vrep, kvco_vrep, offset, check=True)
    density, buffer_sources = vrep_density(env, ring.ring_current, vrep, offset)
    with core_alone.Core(env, "pn_core", code=code, vrep=vrep) as core:
        core_f = core.start()["f"]

    # The three main nodes carry equal loads (the dummy copies of the clock buffer's inverters), so the result
    # at P1 stands for each of them, and the ring's parts are three times P1's.
    white, flicker = ring_sidebands(ring.phase, ring.gamma, ring.white, list(ring.flicker.values()), ring.q_max,
                                    offset, nodes=3)
    buffer = fm_sideband(kvco_vrep, density, offset)
    alpha = np.sqrt(ring.white / np.max(ring.white))

    # CONTRIBUTORS
    parts = {("ring", device): pair for device, pair in
             ring_device_parts(ring.phase, ring.gamma, ring.white_devices, ring.flicker, ring.q_max, offset).items()}
    parts |= {("buffer", device): pair for device, pair in buffer_device_parts(buffer, buffer_sources).items()}
    contributors = rank(parts, {key: describe(key[1], ring.instances) for key in parts})
    total = white + flicker + buffer
    if abs(sum(row.ratio for row in contributors) / total - 1) > 1e-6:
        raise measure.MeasureError("the devices' parts do not add up to the estimate")
    return Estimate(
        total_dbc=dbc(total), ring_white_dbc=dbc(white), ring_flicker_dbc=dbc(flicker),
        buffer_dbc=dbc(buffer), f0=ring.f0, offset=offset,
        gamma_rms=cycle_rms(ring.phase, ring.gamma), gamma_mean=cycle_mean(ring.phase, ring.gamma),
        gamma_eff_rms=cycle_rms(ring.phase, ring.gamma * alpha),
        gamma_eff_mean=cycle_mean(ring.phase, ring.gamma * alpha),
        q_max=ring.q_max, white_density=cycle_mean(ring.phase, ring.white), white_density_max=float(np.max(ring.white)),
        flicker_density=cycle_mean(ring.phase, sum(ring.flicker.values())), vrep_density=density,
        kvco_vrep=kvco_vrep, settled=ring.settled, core_f=core_f, ring_current=ring.ring_current,
        linearity=ring.linearity, resistors=ring.resistors,
        contributors=contributors, isf_curve=list(zip(ring.phase.tolist(), ring.gamma.tolist())),
        cpu_s=session.CPU_SECONDS[0] - start_cpu, path=ring.path, path_label=describe(ring.path.device, ring.instances))

"""Long-transient check of the ring's white phase noise against the .noise and ISF estimate (outside CI)."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from addro import measure, phase_noise, session, spice  # noqa: E402

CODE = 16
VREP = 0.9
OFFSET = 1e6
PERIODS = 900           # per run after the settling time
SAMPLE = 80e-12         # trrandom's hold time; each hold ends in a breakpoint that costs ngspice a few short steps
SCALES = (5, 10)        # at 50 and more the phase wandered a sizeable part of a period over the run
LINEAR = 0.02           # the timing error must scale with k within this share


def noise_sources(density, scale):
    """Stationary white noise current of one-sided density scale^2 * density near DC into each main node. trrandom
    holds a Gaussian value for SAMPLE, so its one-sided density is 2 sigma^2 SAMPLE sinc^2(f SAMPLE)."""
    sigma = scale * math.sqrt(density / (2 * SAMPLE))
    nodes = {"p1": "xcore.p1", "p2": "xcore.p2", "p3": "p3"}
    return "\n".join(f"Inoise_{name} 0 {node} dc 0 trrandom(2 {SAMPLE:.6g} 0 {sigma:.6g} 0)"
                     for name, node in nodes.items())


def main():
    env = spice.environment()

    # ESTIMATE
    ring = phase_noise.ring_estimate(env, CODE, VREP, OFFSET)
    density = phase_noise.cycle_mean(ring.phase, ring.white)
    # Stationary noise of the cycle-mean density at each of the three main nodes, held as trrandom holds it.
    estimate = 3 * phase_noise.sideband(phase_noise.held_rms(ring.gamma, SAMPLE, ring.f0), density, ring.q_max,
                                        OFFSET)
    estimate_cpu = session.CPU_SECONDS[0]

    # LONG RUNS
    # Both runs draw the same sequence (the corner's fixed seed), so they differ by the scale alone.
    period = 1 / ring.f0
    stop = ring.settled + (PERIODS + 2) * period
    runs = phase_noise.run_batch(env, {
        f"pn_check_{scale}": phase_noise.transient_deck(env, CODE, VREP, f"pn_check_{scale}", stop,
                                                        "* NOISE\n" + noise_sources(density, scale))
        for scale in SCALES})
    results, raw, errors, short = [], [], [], []
    for scale in SCALES:
        time, waves = phase_noise.read_run(runs[f"pn_check_{scale}"])
        edges = measure.crossings(time, waves["p1"], float(env["vdd"]) / 2, "rise")
        edges = edges[edges >= ring.settled]
        raw.append(phase_noise.random_walk_sideband(edges, ring.f0, OFFSET))
        results.append(raw[-1] / scale ** 2)
        short.append(phase_noise.random_walk_sideband(edges, ring.f0, OFFSET, lags=range(1, 5)) / scale ** 2)
        count = np.arange(edges.size)
        errors.append(edges - np.polyval(np.polyfit(count, edges, 1), count))

    # A part that does not grow with k is the simulator's own; the two scales remove it.
    floorless = (raw[1] - raw[0]) / (SCALES[1] ** 2 - SCALES[0] ** 2)

    # Both runs share one noise sequence, so a linear ring gives timing errors in the ratio of the scales.
    length = min(error.size for error in errors)
    ratio = float(np.std(errors[1][:length]) / np.std(errors[0][:length])) / (SCALES[1] / SCALES[0])

    spread = abs(phase_noise.dbc(results[1]) - phase_noise.dbc(results[0]))
    print(f"pn_check_f0_ghz = {ring.f0 / 1e9:.5f}")
    print(f"pn_check_white_pa2hz = {density * 1e24:.4g}")
    print(f"pn_check_gamma_rms = {phase_noise.cycle_rms(ring.phase, ring.gamma):.4f}")
    for scale, result in zip(SCALES, results):
        print(f"pn_check_transient_k{scale}_dbc = {phase_noise.dbc(result):.2f}")
    print(f"pn_check_transient_dbc = {phase_noise.dbc(results[-1]):.2f}")
    print(f"pn_check_transient_floorless_dbc = {phase_noise.dbc(floorless):.2f}")
    print(f"pn_check_estimate_dbc = {phase_noise.dbc(estimate):.2f}")
    print(f"pn_check_difference_db = {phase_noise.dbc(results[-1]) - phase_noise.dbc(estimate):.2f}")
    print(f"pn_check_scale_spread_db = {spread:.2f}")
    print(f"pn_check_short_lag_dbc = {phase_noise.dbc(short[-1]):.2f}")
    print(f"pn_check_error_ratio = {ratio:.4f}")
    print(f"pn_check_estimate_cpu_s = {estimate_cpu:.1f}")
    print(f"ngspice_cpu_s = {session.CPU_SECONDS[0]:.1f}")
    print("Both figures are the ring's white part with stationary noise of the cycle-mean .noise density at each "
          "main node, without the envelope and with trrandom's hold; the transient figure is the larger scale's, with "
          "20 log k taken out.")
    if abs(ratio - 1) > LINEAR:
        raise spice.SimulationError(f"the timing error scales {ratio:.4f} times as k does: not linear in k")


if __name__ == "__main__":
    main()

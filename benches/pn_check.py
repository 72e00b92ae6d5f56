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
PERIODS = 900           # per run after the noise starts
SAMPLE = 80e-12         # trrandom's hold time; each hold ends in a breakpoint that costs ngspice a few short steps
SCALES = (0, 5, 10)     # k = 0 is the same deck and noise sequence with the sources at zero
LINEAR = 0.02           # each period's timing jitter must scale with k within this share
BOUND = 2.0             # dB between the transient and the estimate


def noise_sources(ring, scale, start):
    """Each main node's white noise current from start: the estimate's density into P1 through the cycle, as the
    envelope alpha of the stage's own bias point times a seeded noise voltage, held for SAMPLE. The envelope is
    looked up from the node voltages, so it stays locked to the ring as its phase wanders. A held Gaussian of unit
    sigma has a one-sided density of 2 SAMPLE near DC, so the current's is scale^2 * max(density) * alpha^2."""
    peak = float(np.max(ring.white))
    alpha = np.sqrt(ring.white / peak)
    gain = scale * math.sqrt(peak / (2 * SAMPLE))
    lines = []
    for gate, drain in phase_noise.STAGES:
        envelope = phase_noise.bias_envelope(ring.states, ring.middle, alpha, gate, drain, at=phase_noise.STAGES[0])
        lines.append(f"Vnoise_{drain} noise_{drain} 0 dc 0 trrandom(2 {SAMPLE:.6g} 0 1 0)")
        lines.append(phase_noise.envelope_source(f"noise_{drain}", drain, gain, f"{envelope} * v(noise_{drain})",
                                                 start))
    return "\n".join(lines)


def main():
    env = spice.environment()

    # ESTIMATE
    kvco = phase_noise.vrep_gain(env, CODE, VREP)
    ring = phase_noise.ring_estimate(env, CODE, VREP, kvco, OFFSET)
    peak = float(np.max(ring.white))
    gamma_eff = ring.gamma * np.sqrt(ring.white / peak)
    # The white part as the model bench gives it, and as trrandom's hold weights each harmonic of Gamma alpha.
    white = 3 * phase_noise.sideband(phase_noise.cycle_rms(ring.phase, gamma_eff), peak, ring.q_max, OFFSET)
    estimate = 3 * phase_noise.sideband(phase_noise.held_rms(gamma_eff, SAMPLE, ring.f0), peak, ring.q_max, OFFSET)
    estimate_cpu = session.CPU_SECONDS[0]

    # LONG RUNS
    # The noise starts where the reference run settled by f, and every run draws the same sequence (the corner's
    # fixed seed). The timing error is read against the quiet run, which takes out what the ring and the step grid
    # do without noise.
    start = ring.settled
    stop = start + (PERIODS + 2) / ring.f0
    runs = phase_noise.run_batch(env, {
        f"pn_check_{scale}": phase_noise.transient_deck(env, CODE, VREP, f"pn_check_{scale}", stop,
                                                        "* NOISE\n" + noise_sources(ring, scale, start))
        for scale in SCALES})
    level = float(env["vdd"]) / 2
    edges = {}
    for scale in SCALES:
        time, waves = phase_noise.read_run(runs[f"pn_check_{scale}"])
        edges[scale] = measure.crossings(time, waves["p1"], level, "rise")
    errors = {scale: phase_noise.timing_error(edges[scale], edges[0], start) for scale in SCALES[1:]}
    results = {scale: phase_noise.random_walk_sideband(error, ring.f0, OFFSET) / scale ** 2
               for scale, error in errors.items()}
    # Linearity is read on each period's jitter while the two runs are still in step. Their accumulated errors part
    # as their phases drift apart by tens of ps, since the same sequence then meets Gamma at other phases, and the
    # ratio of two parted random walks over the whole run says nothing about k.
    small, large = SCALES[1:]
    length = min(error.size for error in errors.values())
    jitter, stretch = phase_noise.jitter_ratio(errors[small], errors[large], 1 / ring.f0)
    ratio = jitter / (large / small)
    difference = phase_noise.dbc(results[large]) - phase_noise.dbc(estimate)

    print(f"pn_check_f0_ghz = {ring.f0 / 1e9:.5f}")
    print(f"pn_check_settled_ns = {start * 1e9:.1f}")
    print(f"pn_check_periods = {length}")
    print(f"pn_check_white_max_pa2hz = {peak * 1e24:.4g}")
    print(f"pn_check_gamma_eff_rms = {phase_noise.cycle_rms(ring.phase, gamma_eff):.4f}")
    for scale in SCALES[1:]:
        print(f"pn_check_transient_k{scale}_dbc = {phase_noise.dbc(results[scale]):.2f}")
    print(f"pn_check_transient_dbc = {phase_noise.dbc(results[large]):.2f}")
    print(f"pn_check_estimate_dbc = {phase_noise.dbc(estimate):.2f}")
    print(f"pn_check_estimate_white_dbc = {phase_noise.dbc(white):.2f}")
    print(f"pn_check_difference_db = {difference:.2f}")
    print(f"pn_check_jitter_ratio = {ratio:.4f}")
    print(f"pn_check_in_step_periods = {stretch}")
    print(f"pn_check_kvco_vrep_ghz_v = {kvco / 1e9:.4f}")
    print(f"pn_check_estimate_cpu_s = {estimate_cpu:.1f}")
    print(f"ngspice_cpu_s = {session.CPU_SECONDS[0]:.1f}")
    print(f"Deck: the estimate's own, the core alone (addro/core_alone.py) at code {CODE} and VREP {VREP} V with a "
          f"{phase_noise.STEP * 1e12:.0f} ps step, noise from {start * 1e9:.1f} ns, where its reference run settled by "
          "f. Both figures are the ring's white part with each main node's cyclostationary .noise density (envelope "
          "alpha looked up from the stage's own input and output) under trrandom's hold; the transient figure is "
          "the larger k's, with 20 log k taken out.")
    if abs(ratio - 1) > LINEAR:
        raise spice.SimulationError(f"the jitter of a period scales {ratio:.4f} times as k does: not linear in k")
    if abs(difference) > BOUND:
        raise spice.SimulationError(f"the transient and the estimate differ by {difference:.2f} dB, beyond {BOUND} dB")


if __name__ == "__main__":
    main()

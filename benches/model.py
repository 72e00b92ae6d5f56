"""Model bench: block runs at the corner, the model fitted to them, its search, and the whole circuit on transistors
at the centre code and at the searched code, VCTRL 0.9 V. At typical it also gives the phase-noise estimate."""

import csv
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from addro import core_alone, decks, model, session, spice  # noqa: E402

BUFFER_SWEEP = (0.55, 1.15, 0.01)
NOISE_CORNER = "typical"


# BLOCK RUNS
def core_sweep(env, code):
    """f and the core's mean VREP current at one code over VREP_GRID, in one running transient."""
    points = []
    with core_alone.Core(env, f"model_core{code}", code=code, vrep=float(model.VREP_GRID[0]), current=True) as core:
        points.append(core.start())
        points += [core.at_vrep(float(vrep)) for vrep in model.VREP_GRID[1:]]
    return points


def all_sweeps(env):
    """Codes 0, 15 and 31 in three ngspice sessions side by side."""
    results, errors = {}, []

    def run(code):
        try:
            results[code] = core_sweep(env, code)
        except Exception as error:      # raised again below, in the main thread
            errors.append(error)

    codes = (0, model.MIDDLE, model.LAST)
    threads = [threading.Thread(target=run, args=(code,)) for code in codes]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return [results[code] for code in codes]


def buffer_transfer(env, load):
    """VREP over the VCTRL sweep with the ring's mean current drawn from VREP."""
    with session.Session(decks.buffer_circuit(env, load, title="addro buffer transfer") + ".end\n", env["dir"],
                         "model_buffer", 1e-12) as run:
        run.command("save v(vrep)")
        run.command("dc vctrl {} {} {}".format(*BUFFER_SWEEP))
        vctrl, (vrep,) = run.waveforms(["v(vrep)"])
    return model.BufferTransfer(vctrl=vctrl, vrep=vrep)


def transistor_f(env, codes):
    """f of the whole circuit on transistors at each code in turn, VCTRL 0.9 V and TEST_FORCE low, settled at
    each: the first from the operating point, the others in the same transient."""
    with decks.Rig(env, "model_ring", code=codes[0], vctrl=model.FORCE, test_force=False) as rig:
        points = [rig.start()]
        for code in codes[1:]:
            rig.at_code(code)
            points.append(rig.settle())
    return points


def write_records(path, corner, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner"] + list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({"corner": corner} | {key: f"{value:.6g}" if isinstance(value, float) else value
                                                  for key, value in row.items()})


def main():
    env = spice.environment()

    sweeps = all_sweeps(env)
    sweep0, sweep15, sweep31 = sweeps
    core = model.CoreSweep(vrep=np.array([p["vrep"] for p in sweep0]), f0=np.array([p["f"] for p in sweep0]),
                           f15=np.array([p["f"] for p in sweep15]), f31=np.array([p["f"] for p in sweep31]))
    for points in zip(*sweeps):
        print(f"VREP {points[0]['vrep']:.3f} V: f(0, 15, 31) "
              + " ".join(f"{p['f'] / 1e9:.4f}" for p in points) + " GHz, ring current "
              + " ".join(f"{1e6 * p['i_core']:.1f}" for p in points) + " uA")

    # The load moves VREP by microvolts through the loop gain, so code 15's current at 0.9 V serves every code.
    load = float(np.interp(model.FORCE, core.vrep, [p["i_core"] for p in sweep15]))
    buffer = buffer_transfer(env, load)
    ring = model.Model(core, buffer)

    code = ring.searched_code()
    vrep = float(ring.vrep(model.FORCE))
    f_model = float(ring.f(model.CHECK, model.FORCE))
    f_code = float(ring.f(code, model.FORCE))
    points = transistor_f(env, [model.CHECK] + ([code] if code != model.CHECK else []))
    point, at_code = points[0], points[-1]

    print(f"code = {code}")
    print(f"f_code_ghz = {f_code / 1e9:.5f}")
    print(f"vrep_v = {vrep:.4f}")
    print(f"fit_err_pct = {ring.fit_error_pct():.4f}")
    print(f"check_code = {model.CHECK}")
    print(f"f_model_ghz = {f_model / 1e9:.5f}")
    print(f"f_transistors_ghz = {point['f'] / 1e9:.5f}")
    print(f"vrep_transistors_v = {point['vrep']:.4f}")
    print(f"f_agree_pct = {model.agreement_pct(f_model, point['f']):.4f}")
    print(f"kvco_ghz_per_v = {ring.kvco(code, model.FORCE) / 1e9:.4f}")
    print(f"linearity_pct = {ring.linearity_pct(code):.3f}")
    print(f"f_err_pct = {100 * abs(f_code / 2e9 - 1):.4f}")

    # The trim bench searches on transistors and can pick a neighbouring code, so the transistors' f at the
    # model's own code is printed beside the model's.
    print(f"f_code_transistors_ghz = {at_code['f'] / 1e9:.5f}")
    print(f"f_err_transistors_pct = {100 * abs(at_code['f'] / 2e9 - 1):.4f}")
    print(f"f_code_agree_pct = {model.agreement_pct(f_code, at_code['f']):.4f}")

    rows = ring.records()
    write_records(Path(env["dir"]) / "model_records.csv", env["corner"], rows)
    tuning = [{"code": code, "vctrl": float(level), "vrep": float(ring.vrep(level)),
               "f_ghz": float(ring.f(code, level)) / 1e9, "kvco_ghz_per_v": float(ring.kvco(code, level)) / 1e9}
              for level in model.VCTRL_LIN]
    write_records(Path(env["dir"]) / "model_tuning.csv", env["corner"], tuning)
    print("code  f(0.9 V) GHz  Kvco GHz/V  linearity %")
    for row in rows:
        print(f"{row['code']:4d}  {row['f_ghz']:12.4f}  {row['kvco_ghz_per_v']:10.4f}  {row['linearity_pct']:11.3f}")

    if env["corner"] == NOISE_CORNER:
        from addro import phase_noise
        estimate = phase_noise.estimate(env, code, vrep, float(ring.kvrep(code, vrep)))
        print("\n".join(estimate.lines()))
        parts = {"ring, white": estimate.ring_white_dbc, "ring, flicker": estimate.ring_flicker_dbc,
                 "buffer": estimate.buffer_dbc, "total": estimate.total_dbc}
        write_records(Path(env["dir"]) / "model_phase_noise.csv", env["corner"],
                      [{"code": code, "offset_hz": estimate.offset, "part": part, "dbc_hz": float(value)}
                       for part, value in parts.items()])
        write_records(Path(env["dir"]) / "model_isf.csv", env["corner"],
                      [{"code": code, "phase": float(x), "gamma": float(gamma)} for x, gamma in estimate.isf_curve])
        total = sum(row.ratio for row in estimate.contributors)
        write_records(Path(env["dir"]) / "model_pn_devices.csv", env["corner"],
                      [{"code": code, "offset_hz": estimate.offset, "rank": index, "block": row.block,
                        "device": row.device, "label": row.label, "white_pct": 100 * row.white / total,
                        "flicker_pct": 100 * row.flicker / total, "share_pct": 100 * row.share,
                        "dbc_hz": row.dbc_hz()}
                       for index, row in enumerate(estimate.contributors, 1)])
    else:
        estimate = None
        print(f"phase noise: estimated at {NOISE_CORNER} only, the corner of its row")

    print(f"ngspice_cpu_s = {session.CPU_SECONDS[0]:.1f}")

    # The flicker path and Gamma_dc of the estimate, checked on transistors, bound its figure.
    failures = estimate.path.failures() if estimate else []
    if failures:
        raise spice.SimulationError("phase-noise estimate: " + ", ".join(failures))


if __name__ == "__main__":
    main()

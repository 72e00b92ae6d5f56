"""Phase margin read from the VREP step with the ring running, and the lower of the two margins."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from addro import measure, spice  # noqa: E402

STEP = 0.05          # VCTRL step of the deck (V)
FOLLOW_MIN = 0.8     # share of the step that VREP must take before its overshoot means anything


def margins(time, clock, vrep, vdd, step_at, pm_loop):
    """Figures of the step: the share of the step that VREP followed, and the phase margins.

    When VREP does not follow, the overshoot says nothing about the loop, so only the loop-gain margin is given
    and the share itself is the failing figure."""
    centres, means = measure.period_means(time, clock, vrep, vdd / 2)
    try:
        fraction, moved = measure.overshoot(centres, means, step_at)
    except measure.MeasureError as error:
        if "does not move" not in str(error):
            raise
        fraction, moved = None, 0.0
    figures = {"step_follow": abs(moved) / STEP}
    if figures["step_follow"] < FOLLOW_MIN or fraction is None:
        figures["pm_deg"] = pm_loop
        return figures
    figures["overshoot_pct"] = 100 * fraction
    figures["pm_step_deg"] = measure.phase_margin_from_overshoot(fraction)
    figures["pm_deg"] = min(figures["pm_step_deg"], pm_loop)
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = spice.figures((folder / "run.log").read_text())
    for name in ("pm_loop_deg", "step_at_ns"):
        if name not in figures:
            raise measure.MeasureError(f"run.log holds no {name}")
    measure.check_started(figures, {"p1_start": 0.0})

    time, (clock, vrep) = spice.read_wrdata(folder / "step.dat", 2)
    result = margins(time, clock, vrep, vdd, figures["step_at_ns"] * 1e-9, figures["pm_loop_deg"])
    if "pm_step_deg" not in result:
        print(f"note: VREP took {100 * result['step_follow']:.0f} % of the step, so no margin is read from it")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

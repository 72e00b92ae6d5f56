import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from addro import measure, spice  # noqa: E402

LEAST_CLOCK_GAIN = 0.1   # V/V; below it the held vc did not reach the clock copies
OPERATING_POINT = 0.02   # V, vc of the AC point against the running loop's


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = spice.figures((folder / "run.log").read_text())
    for name in ("pm_loop_deg", "loop_dc", "clock_gain", "vc_mean", "vc_op", "gain_end_ns", "step_at_ns"):
        if name not in figures:
            raise measure.MeasureError(f"run.log holds no {name}")
    measure.check_started(figures, {"p1_start": 0.0, "vc_start": 0.64, "fb_start": 0.75 * vdd})

    # SIGN AND OPERATING POINT
    if figures["clock_gain"] > -LEAST_CLOCK_GAIN:
        raise measure.MeasureError(f"clock path gain {figures['clock_gain']:.3f} V/V, expected below {-LEAST_CLOCK_GAIN}")
    if abs(figures["vc_op"] - figures["vc_mean"]) > OPERATING_POINT:
        raise measure.MeasureError(f"vc is {figures['vc_op']:.3f} V in the AC point and {figures['vc_mean']:.3f} V in the running loop")
    if figures["loop_dc"] <= 1:
        raise measure.MeasureError(f"loop gain at low frequency is {figures['loop_dc']:.3f}, not a negative feedback above 1")
    if figures["gain_end_ns"] >= figures["step_at_ns"]:
        raise measure.MeasureError("the clock path gain was read after the step")

    # STEP
    # CLK is averaged over each DIV8 period, eight clock periods, because the divider's stages load CLKI
    # in turn and move the mean of CLK by up to 4 mV from one clock period to the next.
    time, (clock, divided) = spice.read_wrdata(folder / "duty_loop.dat", 2)
    centres, means = measure.period_means(time, divided, clock, vdd / 2)
    fraction, moved = measure.overshoot(centres, means, figures["step_at_ns"] * 1e-9)
    if abs(moved) < 0.02 * vdd:
        raise measure.MeasureError(f"the mean of CLK moved {1000 * moved:.1f} mV for the step")
    pm_step = measure.phase_margin_from_overshoot(fraction)
    print(f"step_mv = {1000 * moved:.2f}")
    print(f"overshoot_pct = {100 * fraction:.2f}")
    print(f"pm_step_deg = {pm_step:.2f}")
    print(f"pm_deg = {min(pm_step, figures['pm_loop_deg']):.2f}")


if __name__ == "__main__":
    main()

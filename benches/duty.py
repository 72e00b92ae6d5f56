"""Duty-cycle bench: the search at this corner, then CLK into 30 fF at the VCTRL that signoff names.

The search runs on the rig itself, one count per code as the search logic asks for them, with 3 ns after each
code change. VREP is then still up to a few millivolts from where a settled count would see it, so the code can
differ by one step from a settled search's; the code used is printed. CLK is then read at a new operating point
with TEST_FORCE low and VCTRL at the value signoff names, together with the mean power from VDD and VDDH over
the same periods.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from addro import decks, session, spice  # noqa: E402

LOOSE_F = 1e-3       # settling for a duty reading, not for a frequency to a step
LOOSE_VREP = 2e-3
SETTLE_DUTY = 1e-3   # a tenth of a point between looks
SETTLE_SKEW = 2e-3   # the duty loop's control voltage (V) between looks
STEP = 20e-12        # reads f 0.4 % low against 10 ps, and the duty within 0.05 point
DUTY_PERIODS = 16


def start_levels(vdd):
    """The duty loop's control and sense node near where the loop runs at every corner (as in the duty_loop
    deck), because from the operating point's rail the control took over 100 ns to settle in some samples."""
    return {"xdut.xclock.vc": 0.64, "xdut.xclock.fb": 0.75 * vdd}


def main():
    env = spice.environment()
    vctrl = float(os.environ["SIGNOFF_VCTRL"])
    vdd = float(env["vdd"])
    vddh = float(env["vddh"])
    extra = {"skew": "v(xdut.xclock.vc)", "i_vdd": "i(vdd)", "i_vddh": "i(vddh)"}
    with decks.Rig(env, "duty", code=16, step=STEP, extra=extra, start=start_levels(vdd)) as rig:
        rig.start(LOOSE_F, LOOSE_VREP)
        code = decks.searched_code(rig)
        print(f"code = {code}")
        rig.set_code(code)
        rig.set_pins(vctrl=vctrl, test_force=False)
        # The duty alone reads as settled while the loop's control is still slewing, so the control must settle too.
        rig.start(LOOSE_F, LOOSE_VREP, SETTLE_DUTY, still={"skew": SETTLE_SKEW})
        point = rig.look(DUTY_PERIODS)
    print(f"f_ghz = {point['f'] / 1e9:.5f}")
    print(f"vrep = {point['vrep']:.4f}")
    print(f"duty_pct = {100 * point['duty']:.3f}")
    print(f"skew_v = {point['skew']:.4f}")
    # i(vdd) runs from the source's plus node through it, so the macro draws its negative
    print(f"power_mw = {-1000 * (vdd * point['i_vdd'] + vddh * point['i_vddh']):.4f}")

    print(f"ngspice_cpu_s = {session.CPU_SECONDS[0]:.1f}")


if __name__ == "__main__":
    main()

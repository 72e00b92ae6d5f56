"""Tuning bench: the search at 27 C and 1.2 V, then f at VCTRL 0.6 and 1.1 V over supply and temperature.

The search is run on the rig one count at a time, as the search logic asks for them, with 3 ns after each code
change; each supply and temperature is a new operating point at the searched code.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from addro import decks, session, spice  # noqa: E402

SUPPLIES = (1.14, 1.26)
TEMPERATURES = (-40, 27, 125)
LEVELS = (0.6, 1.1)
LOOSE_F = 5e-4       # each point is read to well under the rows' margins
LOOSE_VREP = 1e-3
STEP = 20e-12        # reads f 0.4 to 0.6 % low against 10 ps; the search itself runs at 10 ps
FOLLOWER = {"follower": "@n.xdut.xbuffer.xnfol.nsg13_hv_nmos[ids]", "sink": "@n.xdut.xbuffer.xnsink.nsg13_lv_nmos[ids]"}


def main():
    env = spice.environment()
    with decks.Rig(env, "search", vdd=1.2, temp=27) as rig:
        rig.start()
        code = decks.searched_code(rig)
        trimmed = rig.at_code(code)
    print(f"code = {code}")
    print(f"f_trimmed_ghz = {trimmed['f'] / 1e9:.5f}")

    low, high, headroom, returned = [], [], [], []
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            name = f"vdd{vdd:.2f}_t{temp}".replace("-", "m").replace(".", "p")
            points = []
            with decks.Rig(env, name, vdd=vdd, temp=temp, code=code, vctrl=LEVELS[0], test_force=False,
                           extra=FOLLOWER, step=STEP) as rig:
                for level in LEVELS:
                    rig.set_pins(vctrl=level)
                    points.append(rig.start(LOOSE_F, LOOSE_VREP))
            low.append(points[0]["f"])
            high.append(points[1]["f"])
            headroom.append(vdd - max(point["vrep_max"] for point in points))
            # the ring's net current into VREP: what the sink must take beyond the follower's own
            returned.append(max(point["sink"] - point["follower"] for point in points))
            print(f"VDD {vdd} V, {temp} C: f(0.6 V) {low[-1] / 1e9:.4f} GHz, f(1.1 V) {high[-1] / 1e9:.4f} GHz, "
                  f"VREP {points[0]['vrep']:.4f} / {points[1]['vrep']:.4f} V, "
                  f"follower {1e6 * points[0]['follower']:.1f} / {1e6 * points[1]['follower']:.1f} uA, "
                  f"sink {1e6 * points[0]['sink']:.1f} / {1e6 * points[1]['sink']:.1f} uA")
            if vdd == max(SUPPLIES) and temp == min(TEMPERATURES):
                follower_cold = points[0]["follower"]

    print(f"f_low_ghz = {max(low) / 1e9:.5f}")
    print(f"f_high_ghz = {min(high) / 1e9:.5f}")
    print(f"vrep_headroom_mv = {1000 * min(headroom):.2f}")
    print(f"follower_cold_ua = {1e6 * follower_cold:.2f}")
    print(f"vrep_return_ua = {1e6 * max(returned):.2f}")

    print(f"ngspice_cpu_s = {session.CPU_SECONDS[0]:.1f}")


if __name__ == "__main__":
    main()

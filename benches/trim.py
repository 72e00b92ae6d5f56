"""Trim bench: f at every code at VFORCE 0.9 V through the buffer, then the search fed those frequencies."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from addro import decks, measure, search, session, spice  # noqa: E402

F_TARGET = 2.0e9


def main():
    env = spice.environment()
    results = decks.trim_sweep(env, "trim")
    freq = [result["f"] for result in results]
    for code, result in enumerate(results):
        print(f"code {code:2d}: f {result['f'] / 1e9:.4f} GHz, VREP {result['vrep']:.4f} V")

    code = search.search_frequencies(freq)
    print(f"code = {code}")
    print(f"f_trimmed_ghz = {freq[code] / 1e9:.5f}")
    print(f"f_err_pct = {100 * abs(freq[code] - F_TARGET) / F_TARGET:.4f}")
    print(f"pretrim_err_pct = {100 * (freq[16] - F_TARGET) / F_TARGET:.4f}")
    print("\n".join(measure.trim_lines(freq)))

    print(f"ngspice_cpu_s = {session.CPU_SECONDS[0]:.1f}")


if __name__ == "__main__":
    main()

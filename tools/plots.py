"""Draws the datasheet's curves (make plots) from the model's records in doc/records/."""

import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
SIZE = (6.4, 4.0)
DPI = 80
SIGNOFF = ["typical", "slow_hot", "slow_cold", "fast_cold"]


def read(name):
    with open(RECORDS / name, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"{RECORDS / name} holds no rows")
    return rows


def by_corner(rows):
    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], []).append(row)
    return corners


def style(corner):
    return {"linewidth": 1.8 if corner in SIGNOFF else 1.0, "linestyle": "-" if corner in SIGNOFF else "--"}


def save(figure, axes, name, title):
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)


def tuning():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, rows in by_corner(read("tuning.csv")).items():
        axes.plot([float(r["vctrl"]) for r in rows], [float(r["f_ghz"]) for r in rows],
                  label=f"{corner} (code {rows[0]['code']})", **style(corner))
    axes.axhline(1.94, color="grey", linewidth=0.8)
    axes.axhline(2.06, color="grey", linewidth=0.8)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("f (GHz)")
    save(figure, axes, "plot_tuning.png", "f against VCTRL at the searched code (model)")


def trim():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, rows in by_corner(read("model.csv")).items():
        axes.plot([int(r["code"]) for r in rows], [float(r["f_ghz"]) for r in rows], label=corner, **style(corner))
    axes.axhspan(1.96, 2.04, color="grey", alpha=0.2)
    axes.set_xlabel("trim code")
    axes.set_ylabel("f at 0.9 V (GHz)")
    save(figure, axes, "plot_trim.png", "f against code at VFORCE 0.9 V (model)")


def phase_noise():
    parts = read("phase_noise.csv")
    isf = read("isf.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot([float(r["phase"]) for r in isf], [float(r["gamma"]) for r in isf], marker=".")
    left.set_xlabel("phase of the period")
    left.set_ylabel("ISF of P1")
    left.set_title(f"ISF by injection, code {isf[0]['code']}", fontsize=10)
    left.grid(True, alpha=0.3)
    names = [r["part"] for r in parts]
    floor = -105
    right.barh(names, [float(r["dbc_hz"]) - floor for r in parts], left=floor, color="grey")
    right.axvline(-86, color="black", linewidth=0.8, label="limit")
    right.axvline(-92, color="black", linewidth=0.8, linestyle="--", label="stretch")
    right.set_xlim(floor, -80)
    right.set_xlabel("L(1 MHz), dBc/Hz")
    save(figure, right, "plot_phase_noise.png", "estimate from .noise (typical)")


def main():
    tuning()
    trim()
    phase_noise()


if __name__ == "__main__":
    main()

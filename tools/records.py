"""Collects the model bench's records from its runs (make records) into doc/records/.

model.csv holds every code and corner; f_code.csv holds f at VFORCE 0.9 V alone, which the search testbench
reads; tuning.csv holds f against VCTRL at the code that the model's search picks at each corner; phase_noise.csv
and isf.csv hold the phase-noise estimate's parts and its impulse-sensitivity function at typical, and
pn_devices.csv its part from each device, largest first.
"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOTE = "# Written by tools/records.py from the model bench's runs (make records); do not edit.\n"


def read(paths):
    rows = []
    for path in paths:
        with open(path, newline="") as handle:
            found = list(csv.DictReader(handle))
        if not found:
            raise SystemExit(f"{path} holds no rows")
        rows += found
    return rows


def write(path, rows, fields):
    with open(path, "w", newline="") as handle:
        handle.write(NOTE)
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def main(runs, out):
    runs, out = Path(runs), Path(out)
    models = sorted(runs.glob("*/spec/model/*/model_records.csv"))
    tunings = sorted(runs.glob("*/spec/model/*/model_tuning.csv"))
    if not models or len(models) != len(tunings):
        raise SystemExit(f"{runs}: found {len(models)} record and {len(tunings)} tuning files from the model bench")
    out.mkdir(parents=True, exist_ok=True)
    rows = read(models)
    write(out / "model.csv", rows, list(rows[0]))
    write(out / "f_code.csv", rows, ["corner", "code", "f_ghz"])
    tuning = read(tunings)
    write(out / "tuning.csv", tuning, list(tuning[0]))
    for name in ("phase_noise", "isf", "pn_devices"):
        found = sorted(runs.glob(f"*/spec/model/*/model_{name}.csv"))
        if not found:
            raise SystemExit(f"{runs}: no {name} file from the model bench at typical")
        rows = read(found)
        write(out / f"{name}.csv", rows, list(rows[0]))
    print(f"{len(models)} corners into {out}")


if __name__ == "__main__":
    main(*(sys.argv[1:] or [ROOT / "build" / "records", ROOT / "doc" / "records"]))

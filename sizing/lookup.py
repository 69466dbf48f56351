"""Look a bias point up in the gm/ID tables.

    python3 sizing/lookup.py typ nmos 0.5 gm_id=15
    python3 sizing/lookup.py slow_cold pmos 1.0 vgs=0.45
"""

import csv
import pathlib
import sys

import numpy as np

TABLES = pathlib.Path(__file__).resolve().parent / "tables"


def load(corner, device, length_um, folder=TABLES):
    rows = []
    with open(pathlib.Path(folder) / f"{corner}_{device}.csv") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in reader:
            if abs(float(row["l_um"]) - length_um) < 1e-6:
                rows.append({key: float(value) for key, value in row.items()})
    if not rows:
        raise KeyError(f"no table rows for {device} l = {length_um} um at {corner}")
    return rows


def at(rows, key, value):
    # gm/id falls with vgs, so interpolate on the sorted column
    column = np.array([row[key] for row in rows])
    order = np.argsort(column)
    result = {}
    for name in rows[0]:
        values = np.array([row[name] for row in rows])[order]
        result[name] = float(np.interp(value, column[order], values))
    return result


def main():
    corner, device, length = sys.argv[1], sys.argv[2], float(sys.argv[3])
    key, value = sys.argv[4].split("=")
    point = at(load(corner, device, length), key, float(value))
    print(", ".join(f"{name} = {number:.4g}" for name, number in point.items()))


if __name__ == "__main__":
    main()

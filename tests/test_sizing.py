import csv
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "sizing/tables"
REBUILT = ROOT / "build/sizing"


def rows(path):
    with open(path) as handle:
        return list(csv.reader(line for line in handle if not line.startswith("#")))


@pytest.mark.parametrize("name", sorted(path.name for path in COMMITTED.glob("*.csv")))
def test_committed_table_equals_rebuilt(name):
    rebuilt = REBUILT / name
    assert rebuilt.exists(), "run make sizing first"
    committed_rows, rebuilt_rows = rows(COMMITTED / name), rows(rebuilt)
    assert committed_rows[0] == rebuilt_rows[0]
    assert len(committed_rows) == len(rebuilt_rows)
    for old, new in zip(committed_rows[1:], rebuilt_rows[1:]):
        for a, b in zip(old, new):
            assert float(b) == pytest.approx(float(a), rel=0.01, abs=1e-15)


def test_tables_cover_three_corners():
    names = {path.name for path in COMMITTED.glob("*.csv")}
    for corner in ("typ", "slow_cold", "fast_hot"):
        assert {f"{corner}_nmos.csv", f"{corner}_pmos.csv", f"{corner}_delay.csv"} <= names

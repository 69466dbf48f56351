"""Figures of the held samples that benches/sampler_track.sp writes to held.txt.

    python3 benches/sampler_track.py --count 32 --bin 13

Prints sndr_db, hd3_dbc and hd2_dbc of the coherent record, and exits
non-zero when held.txt is missing or garbled.
"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from slosar import measure  # noqa: E402


def harmonic_bin(signal_bin, order, count):
    """Bin of a record of `count` samples where the harmonic of `order` lands after aliasing."""
    if count < 8 or not 0 < signal_bin < count // 2 or order < 2:
        raise measure.MeasurementError(f"no harmonic {order} of bin {signal_bin} in a record of {count}")
    folded = (order * signal_bin) % count
    return count - folded if folded > count // 2 else folded


def harmonic_dbc(samples, signal_bin, order):
    """Power of one harmonic against the signal in a coherent record, in dBc.

    The harmonic is read in the bin where it aliases. One that lands on DC or
    on the signal bin can't be told apart, and raises MeasurementError.
    """
    samples = np.asarray(samples, dtype=float)
    measure.sndr_db(samples, signal_bin)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    where = harmonic_bin(signal_bin, order, len(samples))
    if where in (0, signal_bin):
        raise measure.MeasurementError(f"harmonic {order} of bin {signal_bin} lands on bin {where}")
    if spectrum[where] <= 0:
        return -math.inf
    return 10 * math.log10(spectrum[where] / spectrum[signal_bin])


def read_held(path, count):
    """Held values, one `index value` line each after the header `index held_v`.

    The indices must run from 0 to count - 1 in order. A missing file,
    another header, or a garbled, extra or missing line raises MeasurementError.
    """
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split() != ["index", "held_v"]:
        raise measure.MeasurementError(f"{path}: the header is not index held_v")
    values = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            index, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError) as error:
            raise measure.MeasurementError(f"{path}:{number}: {error}") from error
        if len(fields) != 2 or index != len(values) or not math.isfinite(value):
            raise measure.MeasurementError(f"{path}:{number}: expected sample {len(values)} and one finite value")
        values.append(value)
    if len(values) != count:
        raise measure.MeasurementError(f"{path}: {len(values)} held samples, expected {count}")
    return np.array(values)


def report(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--bin", type=int, required=True)
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        held = read_held(folder / "held.txt", args.count)
        report("sndr_db", measure.sndr_db(held, args.bin))
        report("hd3_dbc", harmonic_dbc(held, args.bin, 3))
        report("hd2_dbc", harmonic_dbc(held, args.bin, 2))
    except measure.MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    report("held_min_v", held.min())
    report("held_max_v", held.max())
    return 0


if __name__ == "__main__":
    sys.exit(main())

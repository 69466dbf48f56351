"""Figures of the whole-converter benches from the controller's record.

    python3 -m slosar.post sine --count 32 --bin 13
    python3 -m slosar.post dc --levels 0.499,-0.499,... --recovery 0.25

With --recovery the two periods after the levels are a period whose pre-charge
the bench starves, which must be flagged late, and one at the recovery level.

Both read logic.txt in the run folder, which the co-simulated controller
writes at each rising clk edge, and print `name = number` lines.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

from slosar import measure

# controller modes, in the order of the mode type of the RTL
DISCARD, TRIM, VERIFY, CAL_POS1, CAL_NEG1, CAL_POS2, CAL_NEG2, NORMAL = range(1, 9)
DECISIONS = 11

# 1920 half steps between the two polarity sums at a span of one
SPAN_IDEAL = 2 * 1920

# raw code in half steps
RAW_CODES = 2048


def folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def report(name, value):
    print(f"{name} = {value:.6g}")


def calibration(record):
    """Span, trim, gain and offset words from the calibration conversions."""
    raws = []
    for mode in (CAL_POS1, CAL_NEG1, CAL_POS2, CAL_NEG2):
        rows = np.nonzero(record["mode"] == mode)[0]
        if rows.size != 1:
            raise measure.MeasurementError(f"{rows.size} conversions in calibration mode {mode}, expected one")
        raws.append(record["raw"][rows[0]])
    distance = raws[0] + raws[2] - raws[1] - raws[3]
    if distance <= 0:
        raise measure.MeasurementError(f"the calibration polarities are {distance:g} half steps apart")
    done = np.nonzero(record["cal_done"] > 0)[0]
    if done.size == 0:
        raise measure.MeasurementError("cal_done never rose")
    last = done[0]
    return {
        "span": SPAN_IDEAL / distance,
        "cal_done_us": record["time_ns"][last] * 1e-3,
        "trim": record["trim"][last],
        "gain": record["gain"][last],
        "offset4": record["offset4"][last],
    }


def normal_rows(record, count):
    rows = np.nonzero(record["mode"] == NORMAL)[0]
    if rows.size < count:
        raise measure.MeasurementError(f"{rows.size} conversions after calibration, expected {count}")
    return rows[:count]


def check_decisions(record, excused=()):
    """Every conversion from the discarded one on must take exactly eleven decisions.

    The rows in excused are periods that the bench starves on purpose, which
    the controller flags late and which make no conversion.
    """
    converting = record["mode"] >= DISCARD
    judged = converting.copy()
    judged[list(excused)] = False
    counts = record["decisions"][judged]
    if counts.size == 0:
        raise measure.MeasurementError("no conversion in the record")
    report("decisions_min", counts.min())
    report("decisions_max", counts.max())
    wrong = np.nonzero(judged & (record["decisions"] != DECISIONS))[0]
    for row in wrong:
        print(f"conversion at {record['time_ns'][row]:.1f} ns took {int(record['decisions'][row])} decisions")
    return wrong.size == 0


def unsaturated(raw, gain, offset4):
    """Corrected value before rounding and saturation, as the controller computes it."""
    return measure.corrected_value(raw, gain, offset4)


def print_calibration(words):
    for name in ("span", "trim", "gain", "offset4", "cal_done_us"):
        report(name, words[name])


def run_sine(args):
    record = measure.read_logic_record(folder() / "logic.txt")
    words = calibration(record)
    rows = normal_rows(record, args.count)
    codes = record["code"][rows]
    print("codes " + " ".join(str(int(code)) for code in codes))
    report("sndr_db", measure.sndr_db(codes, args.bin))
    print_calibration(words)
    report("late_count", record["late"][rows].sum())
    report("timeout_count", record["timeout"][rows].sum())
    report("code_min", codes.min())
    report("code_max", codes.max())
    return check_decisions(record)


def print_period(name, record, row):
    print(f"{name} period at {record['time_ns'][row]:.1f} ns: code {int(record['code'][row])}, "
          f"late {int(record['late'][row])}, timeout {int(record['timeout'][row])}, "
          f"{int(record['decisions'][row])} decisions")
    report(f"{name}_code", record["code"][row])
    report(f"{name}_late", record["late"][row])
    report(f"{name}_timeout", record["timeout"][row])
    report(f"{name}_decisions", record["decisions"][row])


def run_dc(args):
    levels = np.array([float(value) for value in args.levels.split(",")])
    record = measure.read_logic_record(folder() / "logic.txt")
    words = calibration(record)
    count = len(levels) + (2 if args.recovery is not None else 0)
    rows = normal_rows(record, count)
    level_rows = rows[:len(levels)]
    codes = record["code"][level_rows]
    errors = measure.code_errors_lsb(codes, levels)
    values = unsaturated(record["raw"][level_rows], record["gain"][level_rows], record["offset4"][level_rows])
    value_errors = values - measure.ideal_code(levels)
    for volts, code, value, error, value_error in zip(levels, codes, values, errors, value_errors):
        print(f"level {volts:+.4f} V: code {int(code)}, error {error:+.2f} LSB, "
              f"unsaturated {value:.2f}, error {value_error:+.2f} LSB")
    report("max_error_lsb", abs(measure.worst(errors)))
    report("max_error_unsaturated_lsb", abs(measure.worst(value_errors)))
    report("worst_error_unsaturated_lsb", measure.worst(value_errors))

    # The gain is fitted to the corrected values before rounding, so that the outer
    # levels count though their codes saturate. A raw code at its own limit would
    # hide the gain, so it stops the fit.
    if np.unique(levels).size >= 2:
        raws = record["raw"][level_rows]
        gain = measure.gain_error_lsb(levels, values, limits=(-np.inf, np.inf))
        gain_raw = measure.gain_error_lsb(levels, raws, steps_per_lsb=2, limits=(0, RAW_CODES - 1))
        report("gain_error_signed_lsb", gain)
        report("gain_error_lsb", abs(gain))
        report("gain_error_raw_signed_lsb", gain_raw)
    else:
        print("no gain fit, since the levels are not two distinct values")
    print_calibration(words)
    report("late_count", record["late"][level_rows].sum())
    report("timeout_count", record["timeout"][level_rows].sum())

    excused = []
    starved_flagged = True
    if args.recovery is not None:
        late_row, recovery_row = rows[len(levels):]
        print_period("starved", record, late_row)
        print_period("recovery", record, recovery_row)
        error = measure.code_errors_lsb(record["code"][[recovery_row]], [args.recovery])[0]
        report("late_flagged", record["late"][late_row])
        report("recovery_error_lsb", abs(error))
        starved_flagged = record["late"][late_row] > 0
        if starved_flagged:
            excused.append(late_row)
        else:
            print("the starved pre-charge was not flagged late")

    converting = (record["mode"] >= DISCARD) & (record["decisions"] == DECISIONS)
    if not converting.any():
        raise measure.MeasurementError("no complete conversion in the record")
    report("conv_time_ns", record["conversion_ns"][converting].max())
    return check_decisions(record, excused) and starved_flagged


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["sine", "dc"])
    parser.add_argument("--count", type=int)
    parser.add_argument("--bin", type=int)
    parser.add_argument("--levels")
    parser.add_argument("--recovery", type=float, help="level converted right after the forced late period")
    args = parser.parse_args(argv)
    try:
        complete = run_sine(args) if args.kind == "sine" else run_dc(args)
    except measure.MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    if not complete:
        print("measurement failed: a conversion did not take eleven decisions, "
              "or the starved period was not flagged", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

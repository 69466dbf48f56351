"""Figures of the whole-converter benches from the records that their decks write.

    python3 -m slosar.post sine --period 3.333333333e-6 --first 60.5e-6 --count 32 --bin 13
    python3 -m slosar.post dc --period 3.333333333e-6 --first 60.5e-6 --levels 0.499,-0.499,...

Each reads codes.txt (code bits 0 to 9, cal_done, late, timeout), and dc also
reads raw.txt (raw bits 0 to 10) and ready.txt (clk and ready) in the run folder,
and prints `name = number` lines.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

from slosar import measure

CODE_COLUMNS = 13
RAW_COLUMNS = 11


def folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def threshold(values):
    # logic levels come from the bridges at 0 and the mean supply
    return 0.5 * float(np.max(values))


def codes_at(times):
    time, values = measure.read_wrdata(folder() / "codes.txt", CODE_COLUMNS)
    level = threshold(values[:, :10])
    samples = measure.sample(time, values, times)
    codes = measure.decode(samples[:, :10], level)
    flags = samples[:, 10:] > level
    return codes, flags, time, values, level


def report(name, value):
    print(f"{name} = {value:.6g}")


def cal_done_time(time, values, level):
    high = np.nonzero(values[:, 10] > level)[0]
    if high.size == 0:
        raise measure.MeasurementError("cal_done never rose")
    return time[high[0]]


def run_sine(args):
    times = args.first + args.period * np.arange(args.count)
    codes, flags, time, values, level = codes_at(times)
    done = cal_done_time(time, values, level)
    if done > times[0]:
        raise measure.MeasurementError(f"the record starts at {times[0]:g} s, before cal_done at {done:g} s")
    report("sndr_db", measure.sndr_db(codes, args.bin))
    report("cal_done_us", done * 1e6)
    report("late_count", int(flags[:, 1].sum()))
    report("timeout_count", int(flags[:, 2].sum()))
    report("code_min", int(codes.min()))
    report("code_max", int(codes.max()))


def ready_edges(path):
    time, values = measure.read_wrdata(path, 2)
    level = threshold(values)
    clk = values[:, 0] > level
    ready = values[:, 1] > level
    falls = time[1:][clk[:-1] & ~clk[1:]]
    rises = time[1:][~ready[:-1] & ready[1:]]
    return falls, rises


def conversion_times(falls, rises, period):
    """End of sampling to the eleventh decision, for each conversion that ran."""
    spans = []
    for fall in falls:
        inside = rises[(rises > fall) & (rises < fall + period / 2)]
        if inside.size == 0:
            continue
        if inside.size != 11:
            raise measure.MeasurementError(f"{inside.size} decisions after the falling edge at {fall:g} s")
        spans.append(inside[-1] - fall)
    if not spans:
        raise measure.MeasurementError("no conversion in the record")
    return np.array(spans)


def run_dc(args):
    levels = np.array([float(value) for value in args.levels.split(",")])
    times = args.first + args.period * np.arange(len(levels))
    codes, flags, time, values, level = codes_at(times)
    done = cal_done_time(time, values, level)
    if done > times[0]:
        raise measure.MeasurementError(f"the levels start at {times[0]:g} s, before cal_done at {done:g} s")
    errors = measure.code_errors_lsb(codes, levels)
    for volts, code, error in zip(levels, codes, errors):
        print(f"level {volts:+.4f} V: code {int(code)}, error {error:+.2f} LSB")
    report("max_error_lsb", abs(measure.worst(errors)))
    report("late_count", int(flags[:, 1].sum()))
    report("timeout_count", int(flags[:, 2].sum()))

    if args.recovery is not None:
        recovery_time = args.first + args.period * (len(levels) + 1)
        late_time = recovery_time - args.period
        recovered, recovered_flags, *_ = codes_at([late_time, recovery_time])
        error = measure.code_errors_lsb(recovered[1:], [args.recovery])[0]
        report("late_flagged", int(recovered_flags[0, 1]))
        report("recovery_error_lsb", abs(error))

    raw_time, raw_values = measure.read_wrdata(folder() / "raw.txt", RAW_COLUMNS)
    raw_level = threshold(raw_values)
    cal_times = args.first - args.period * (4 - np.arange(4))
    raw = measure.decode(measure.sample(raw_time, raw_values, cal_times), raw_level)
    positive = raw[0] + raw[2]
    negative = raw[1] + raw[3]
    # 1920 half steps a polarity pair is the ideal distance at a span of one
    report("span", 2 * 1920 / (positive - negative))

    falls, rises = ready_edges(folder() / "ready.txt")
    report("conv_time_ns", conversion_times(falls, rises, args.period).max() * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["sine", "dc"])
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--first", type=float, required=True, help="time at which the first code is read")
    parser.add_argument("--count", type=int)
    parser.add_argument("--bin", type=int)
    parser.add_argument("--levels")
    parser.add_argument("--recovery", type=float, help="level converted right after the forced late period")
    args = parser.parse_args(argv)
    try:
        if args.kind == "sine":
            run_sine(args)
        else:
            run_dc(args)
    except measure.MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

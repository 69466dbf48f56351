"""Build the real-number model in Icarus, run its records and print its figures.

    python3 model/run.py --out build/model --ideal
    python3 model/run.py --out DIR --parameters parameters.txt --transistor-charge transistor_charge.txt

Every figure comes from the model runs of this call, and a failed build, a
failed run or an incomplete record exits non-zero.
"""

import argparse
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ideal  # noqa: E402
from slosar import measure, post  # noqa: E402

MODEL = ["model/parameters.sv", "model/sampler.sv", "model/sampled_nodes.sv", "model/dac.sv",
         "model/precharge.sv", "model/comparator.sv", "model/converter.sv", "rtl/sequencer.sv", "rtl/control.sv"]

LSB_V = measure.FULL_SCALE_V / measure.CODES

# -1 dBFS on bin 435 of 1024 at 300 kS/s, 127.44 kHz
SINE_BIN = 435
SINE_COUNT = 1024
SINE_AMPLITUDE = 0.5 * measure.FULL_SCALE_V * 10 ** (-1 / 20)

# Four DC levels, each dithered over two LSB in 32 steps, so that the mean of each
# level's codes does not carry its quantisation into the gain.
GAIN_LEVELS = (-0.4375, -0.1875, 0.1875, 0.4375)
DITHER_STEPS = 32
DITHER_SPAN_LSB = 2.0

# Slow ramp from 5 LSB below to 5 LSB above the full scale, 16 conversions an LSB,
# on a DC supply and without noise draws. A histogram this short reads the noise's
# scatter as DNL, while the noise itself only smooths the static DNL.
RAMP_EDGE_V = 0.5 + 5 * LSB_V
RAMP_PER_LSB = 16

# the charge points, named by their supply against the corner's vdd in mV
CHARGE_NAMES = ("m25", "m12p5", "0", "p12p5", "p25")

RIPPLE_LOW = 134.2e3
RIPPLE_HIGH = 13.56e6


class ModelError(RuntimeError):
    pass


def calibration(data):
    """Span and the trim, gain and offset words after the start-up.

    A late or timed-out calibration period is run again, so the accepted
    conversion of each calibration step is its last.
    """
    raws = []
    repeats = 0
    for mode in (post.CAL_POS1, post.CAL_NEG1, post.CAL_POS2, post.CAL_NEG2):
        rows = np.nonzero(data["mode"] == mode)[0]
        if rows.size == 0:
            raise ModelError(f"no conversion in calibration mode {mode}")
        raws.append(data["raw"][rows[-1]])
        repeats += rows.size - 1
    distance = raws[0] + raws[2] - raws[1] - raws[3]
    if distance <= 0:
        raise ModelError(f"the calibration polarities are {distance:g} half steps apart")
    normal = np.nonzero(data["mode"] == post.NORMAL)[0]
    if normal.size == 0:
        raise ModelError("no conversion after calibration")
    return {
        "span": post.SPAN_IDEAL / distance,
        "trim": data["trim"][normal[0]],
        "gain": data["gain"][normal[0]],
        "offset4": data["offset4"][normal[0]],
        "calibration_repeats": repeats,
    }


def report(name, value):
    print(f"{name} = {value:.6g}")


def build(folder):
    binary = folder / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL]
    for bench, target in (("model/bench.sv", binary), ("model/charge_bench.sv", folder / "charge.vvp")):
        result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *sources, str(ROOT / bench)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")


def simulate(folder, binary, arguments, log):
    result = subprocess.run(["vvp", "-n", str(folder / binary), *arguments], capture_output=True, text=True,
                            cwd=folder, timeout=1800)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp {binary} {' '.join(arguments)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def record(folder, parameters, name, count, arguments, seed):
    """One run of the model bench, returning the record and its rows after calibration."""
    path = folder / f"{name}_record.txt"
    if path.exists():
        path.unlink()
    simulate(folder, "model.vvp", [f"+parameters={parameters}", f"+record={path}", f"+seed={seed}", *arguments],
             f"{name}.log")
    return read_record(path, name, count)


def read_record(path, name, count):
    data = measure.read_logic_record(path)
    words = calibration(data)
    rows = post.normal_rows(data, count)
    if rows.size != count:
        raise ModelError(f"{name}: {rows.size} conversions after calibration, expected {count}")
    for key in ("span", "trim", "gain", "offset4", "calibration_repeats"):
        report(f"{name}_{key}", words[key])
    report(f"{name}_late_count", data["late"][rows].sum())
    report(f"{name}_timeout_count", data["timeout"][rows].sum())
    return data, rows


def ripple(vpp, hz):
    return [f"+ripple_vpp={vpp:g}", f"+ripple_hz={hz:g}"]


def sine_sndr(folder, parameters, name, supply, seed):
    data, rows = record(folder, parameters, name, SINE_COUNT,
                        ["+sine", f"+amplitude={SINE_AMPLITUDE:.9g}", f"+bin={SINE_BIN}", f"+count={SINE_COUNT}",
                         *supply], seed)
    value = measure.sndr_db(data["code"][rows], SINE_BIN)
    report(f"{name}_sndr_db", value)
    return value


def gain_errors(folder, parameters, seed):
    dither = (np.arange(DITHER_STEPS) + 0.5) / DITHER_STEPS - 0.5
    volts = np.array([level + step * DITHER_SPAN_LSB * LSB_V for level in GAIN_LEVELS for step in dither])
    (folder / "levels_input.txt").write_text("".join(f"{value:.9f}\n" for value in volts))
    data, rows = record(folder, parameters, "levels", volts.size,
                        [f"+levels={folder / 'levels_input.txt'}", *ripple(0.05, RIPPLE_HIGH)], seed)
    corrected = measure.gain_error_lsb(volts, data["code"][rows])
    raw = measure.gain_error_lsb(volts, data["raw"][rows], steps_per_lsb=2, limits=(0, 2 * measure.CODES - 1))
    return corrected, raw


def ramp_dnl(folder, parameters, seed):
    count = int(round(2 * RAMP_EDGE_V / LSB_V * RAMP_PER_LSB))
    data, rows = record(folder, parameters, "ramp", count,
                        [f"+ramp_from={-RAMP_EDGE_V:.9f}", f"+ramp_to={RAMP_EDGE_V:.9f}", f"+count={count}",
                         "+noiseless"], seed)
    judged, dnl = measure.histogram_dnl(data["code"][rows])
    worst = measure.worst(dnl)
    report("dnl_worst_code", judged[int(np.argmax(np.abs(dnl)))])
    report("dnl_signed_lsb", worst)
    return abs(worst)


def charges(folder, parameters):
    path = folder / "model_charge.txt"
    if path.exists():
        path.unlink()
    simulate(folder, "charge.vvp", [f"+parameters={parameters}", f"+charge={path}"], "charge.log")
    supplies, values = measure.read_charge_points(path)
    for name, value in zip(CHARGE_NAMES, values):
        report(f"model_charge_{name}_fc", value * 1e15)
    return supplies, values


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/model")))
    parser.add_argument("--parameters", help="parameters.txt of the corner, by default OUT/parameters.txt")
    parser.add_argument("--ideal", action="store_true", help="write ideal parameters into OUT first")
    parser.add_argument("--transistor-charge", help="transistor_charge.txt, for charge_error_lsb")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = pathlib.Path(args.parameters).resolve() if args.parameters else folder / "parameters.txt"
    if args.ideal:
        ideal.write_ideal(parameters)
        print(f"ideal parameters written to {parameters}, not measured")

    try:
        build(folder)
        gain, gain_raw = gain_errors(folder, parameters, args.seed)
        sndr = sine_sndr(folder, parameters, "sine", ripple(0.05, RIPPLE_LOW), args.seed + 1)
        quiet = sine_sndr(folder, parameters, "sine_quiet", ripple(0.0, RIPPLE_HIGH), args.seed + 2)
        rippled = sine_sndr(folder, parameters, "sine_ripple", ripple(0.2, RIPPLE_HIGH), args.seed + 3)
        dnl = ramp_dnl(folder, parameters, args.seed + 4)
        model_charge = charges(folder, parameters)
        charge_error = None
        if args.transistor_charge:
            charge_error = measure.charge_error_lsb(model_charge, measure.read_charge_points(args.transistor_charge))
    except (ModelError, measure.MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        return 1

    # the rows judge the size of the gain error, so its sign is printed apart
    report("gain_error_signed_lsb", gain)
    report("gain_error_raw_signed_lsb", gain_raw)
    report("gain_error_lsb", abs(gain))
    report("gain_error_raw_lsb", abs(gain_raw))
    report("sndr_db", sndr)
    report("sndr_drop_db", quiet - rippled)
    report("dnl_lsb", dnl)
    if charge_error is not None:
        report("charge_error_lsb", charge_error)
    report("model_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    return 0


if __name__ == "__main__":
    sys.exit(main())

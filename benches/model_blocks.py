"""Block runs of the real-number model at one corner or mismatch sample.

    python3 benches/model_blocks.py [FOLDER]

Simulates the decks of benches/model_blocks/ with the header and netlist that
signoff hands a command bench, and writes parameters.txt and
transistor_charge.txt into FOLDER (default $SIGNOFF_DIR). Exits non-zero when a
simulation fails or a figure is missing or garbled.
"""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from slosar.measure import MeasurementError  # noqa: E402

DECKS = ROOT / "benches" / "model_blocks"
POINTS = 9
SUPPLY_SPACING = 0.025

# The release and detector decks run at these points of the supply table, and
# the points at vdd - 75 mV and vdd + 75 mV are filled between their
# neighbours, as the model interpolates. With CI's parameters so filled, the
# model's figures stayed within 0.02 dB and 0.001 LSB at typ, slow_cold and fast_hot.
SIMULATED = (0, 2, 3, 4, 5, 6, 8)
CHARGE_STEPS = (-0.025, -0.0125, 0.0, 0.0125, 0.025)
BITS = 10
RON_INPUTS = tuple(-0.5 + 0.125 * k for k in range(POINTS))
DAC_INPUT = -0.02
DROOP_HOLD = 1e-6
DROOP_TIME = 2.2e-6
DAC_SUPPLY_STEP = 0.025
WEIGH_CHARGE = 5e-6 * 11e-9

# bit 8 connects positive and every later bit negative, in the order bit 8 to the half bit
DAC_SIGNS = (1,) + (-1,) * (BITS - 1)

# The parameter file lists bit 0 first, the decks connect bit 8 first.
def bit_order(values_in_connection_order):
    values = list(values_in_connection_order)
    return values[8::-1] + [values[9]]


# ngspice lines that void a run
FAILURES = re.compile(r"^\s*error|\berror:|timestep too small|aborted|failed!", re.IGNORECASE)

# A core deck runs a pre-charge again at a shorter step when it stopped, and says so.
RETRY = re.compile(r"^\s*[a-z]+_retry_\d+\s*=")
STOP = re.compile(r"timestep too small", re.IGNORECASE)
ABORT = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)

# a figure: a whole-word name, an equals sign and the values
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")

# a value that the script puts into a deck
TOKEN = re.compile(r"\$([A-Z][A-Z_]*)")


def read_figures(text, counts):
    """Values printed as `name = value ...`, for each name of counts.

    counts maps each name to the number of values that its line must hold.
    A name that is missing or printed twice, or whose line holds another
    count of values, a word or a value that is not finite, raises
    MeasurementError. Lines of other names are left alone.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in counts:
            continue
        name = match.group(1)
        if name in found:
            raise MeasurementError(f"line {number}: {name} printed twice")
        fields = match.group(2).split()
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"line {number}: {name} = {match.group(2).strip()!r} is not a number") from error
        if len(values) != counts[name]:
            raise MeasurementError(f"line {number}: {name} holds {len(values)} values, expected {counts[name]}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"line {number}: {name} holds a value that is not finite")
        found[name] = values
    missing = [name for name in counts if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found


def check_log(text):
    """Raise MeasurementError at the first line of an ngspice log that voids the run.

    A deck that ran a stopped pre-charge again prints a retry line, and each
    retry excuses one 'timestep too small' and one 'simulation(s) aborted'.
    Returns the number of retries.
    """
    lines = text.splitlines()
    retries = sum(1 for line in lines if RETRY.match(line))
    excused = {"stop": retries, "abort": retries}
    for number, line in enumerate(lines, 1):
        if not FAILURES.search(line):
            continue
        kind = "stop" if STOP.search(line) else "abort" if ABORT.search(line) else None
        if kind and excused[kind] > 0:
            excused[kind] -= 1
            continue
        raise MeasurementError(f"line {number}: {line.strip()}")
    if any(excused.values()):
        raise MeasurementError(f"{retries} retries printed, but fewer runs stopped")
    return retries


def substitute(text, values):
    """Put the values into a deck's $NAME tokens; a token without a value raises MeasurementError."""
    def value(match):
        if match.group(1) not in values:
            raise MeasurementError(f"no value for ${match.group(1)}")
        return str(values[match.group(1)])
    return TOKEN.sub(value, text)


def numbers(values):
    return " ".join(f"{value:.9g}" for value in values)


def vector(values):
    """Values for an ngspice compose, each in parentheses, because compose reads -1 -2 as one difference."""
    return " ".join(f"({value:.9g})" for value in values)


def least_squares_slope(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise MeasurementError("a slope needs two distinct inputs")
    return float(np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2))


def dac_figures(zero, negative, stepped, held_droop_rate):
    """Bit steps and their supply change from the three conversions of the dac deck.

    Each run is a list of 11 (difference, bus, time) readings: just before
    each connection, bit 8 first, and after the half bit. zero is at zero
    input, negative at DAC_INPUT, stepped at zero input with the supply
    DAC_SUPPLY_STEP up before bit 8.

    Connecting a bit shares the held difference with the bit's plates, so
    every later difference is the held input times an attenuation plus the
    input-referred sum of the bits so far. The two inputs give the attenuation
    at each reading, and the input-referred step of a bit is the change of
    that sum, with the sign of its connection taken out. Each step is then
    scaled back to the bus of bit 8's connection at the full bus's droop rate,
    which the model applies itself.

    Returns (steps, supply_steps, attenuations, bus) with the bits in
    connection order.
    """
    zero, negative, stepped = (np.asarray(run, dtype=float) for run in (zero, negative, stepped))
    if any(run.shape != (BITS + 1, 3) for run in (zero, negative, stepped)):
        raise MeasurementError(f"each dac run needs {BITS + 1} readings of difference, bus and time")
    held = negative[0, 0] - zero[0, 0]
    if abs(held) < 1e-3:
        raise MeasurementError("the two dac inputs held the same difference")
    attenuation = (negative[:, 0] - zero[:, 0]) / held
    if np.any(attenuation[1:] <= 0) or np.any(np.diff(attenuation) >= 0):
        raise MeasurementError("the attenuation does not fall with each connection")

    def steps(run):
        referred = run[:, 0] / attenuation - run[0, 0]
        return np.array(DAC_SIGNS) * np.diff(referred)

    times = zero[:BITS, 2]
    droop = np.exp(held_droop_rate * (times - times[0]))
    flat = steps(zero) * droop
    supply = (steps(stepped) * droop - flat) / DAC_SUPPLY_STEP
    return flat, supply, attenuation, zero[0, 1]


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": ROOT}
        self.cpu = {}
        self.retries = {}

    def run(self, name, counts, **values):
        """Simulate deck NAME with its $NAME values and return its figures."""
        text = substitute((DECKS / f"{name}.sp").read_text(), {**self.values, **values})
        deck = self.folder / f"model_{name}.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        log = result.stdout + result.stderr
        (self.folder / f"model_{name}.log").write_text(log)
        try:
            if result.returncode != 0:
                raise MeasurementError(f"ngspice exited with {result.returncode}")
            self.retries[name] = check_log(log)
            return read_figures(log, counts)
        except MeasurementError as error:
            raise MeasurementError(f"model_{name}.log: {error}") from error


def supply_points(vdd):
    return [vdd + SUPPLY_SPACING * (k - 4) for k in range(POINTS)]


def fill_table(values):
    """A table at every supply point from values at the SIMULATED points, filled linearly between them."""
    if sorted(values) != list(SIMULATED):
        raise MeasurementError(f"values at points {sorted(values)}, expected {list(SIMULATED)}")
    return [float(value) for value in np.interp(range(POINTS), SIMULATED, [values[k] for k in SIMULATED])]


def check_supplies(name, measured, expected, tolerance=1e-4):
    for got, want in zip(measured, expected):
        if abs(got - want) > tolerance:
            raise MeasurementError(f"{name}: a point ran at {got:.6g} V, expected {want:.6g} V")


def block_runs(runner, vdd, vref, temp_c):
    table = supply_points(vdd)
    parameters = {"vdd": [vdd], "vref": [vref], "temp_c": [temp_c], "vdd_table": table}

    # IchL and IchS
    counts = {f"bias_points_{phase}": 1 for phase in (1, 2)}
    counts.update({f"bias_supply_{phase}_{k}": 1 for phase in (1, 2) for k in range(POINTS)})
    counts.update({f"bias_current_{phase}_{k}": 1 for phase in (1, 2) for k in range(POINTS)})
    bias = runner.run("bias", counts)
    for phase, name in ((1, "ichl_table"), (2, "ichs_table")):
        if bias[f"bias_points_{phase}"][0] != POINTS:
            raise MeasurementError(f"model_bias.log: {bias[f'bias_points_{phase}'][0]:g} points, expected {POINTS}")
        check_supplies("bias", [bias[f"bias_supply_{phase}_{k}"][0] for k in range(POINTS)], table)
        currents = [bias[f"bias_current_{phase}_{k}"][0] for k in range(POINTS)]
        if min(currents) <= 0:
            raise MeasurementError(f"model_bias.log: {name} holds a current that is not positive")
        parameters[name] = currents

    # static trip
    counts = {"trip_points": 1, **{f"trip_{k}": 3 for k in range(POINTS)}}
    trip = runner.run("trip", counts)
    check_supplies("trip", [trip[f"trip_{k}"][0] for k in range(POINTS)], table)
    parameters["trip_table"] = [trip[f"trip_{k}"][1] for k in range(POINTS)]

    # Tc, release and the bus weighed, from the core's own pre-charge
    fields = ("supply", "tc", "held", "settled", "droop", "delay", "slope")
    counts = {"release_bus_cap": 1, **{f"release_{field}_{k}": 1 for field in fields for k in SIMULATED}}
    release = runner.run("release", counts, TRIP=vector(parameters["trip_table"]), POINTS=numbers(SIMULATED))
    release = {field: {k: release[f"release_{field}_{k}"][0] for k in SIMULATED} for field in fields} | {
        "bus_cap": release["release_bus_cap"][0]}
    check_supplies("release", [release["supply"][k] for k in SIMULATED], [table[k] for k in SIMULATED])
    bus_cap = release["bus_cap"]
    parameters["bus_cap"] = [bus_cap]
    parameters["tc_table"] = fill_table(release["tc"])
    # what the bus holds after the hold, as precharge_step counts it, less the
    # charge at the trip level and what IchS, at the bus's own slope, brought from
    # the trip to IchS off
    overshoot = {k: bus_cap * release["slope"][k] * release["delay"][k] for k in SIMULATED}
    parameters["release_table"] = fill_table(
        {k: bus_cap * (release["held"][k] - vref - parameters["trip_table"][k]) - overshoot[k] for k in SIMULATED})
    held_droop_rate = -release["droop"][4] / release["settled"][4] / DROOP_TIME
    parameters["held_droop_rate"] = [held_droop_rate]

    # detector delay on a bench ramp at IchS over the weighed bus
    counts = {f"detector_point_{k}": 4 for k in SIMULATED}
    detector = runner.run("detector", counts, BUS_CAP=f"{bus_cap:.9g}", ICHS=vector(parameters["ichs_table"]),
                          TC=vector(parameters["tc_table"]), TRIP=vector(parameters["trip_table"]),
                          POINTS=numbers(SIMULATED))
    points = {k: detector[f"detector_point_{k}"] for k in SIMULATED}
    check_supplies("detector", [points[k][0] for k in SIMULATED], [table[k] for k in SIMULATED])
    for point in points.values():
        if abs(point[2] - 1) > 0.005:
            raise MeasurementError(f"model_detector.log: the ramp ran at {point[2]:.4f} of IchS over bus_cap")
        if point[3] < 50e-9:
            raise MeasurementError("model_detector.log: the bus crossed vref less than 50 ns into phase two")
    parameters["td_table"] = fill_table({k: point[1] for k, point in points.items()})

    # dac
    readings = ("sampled", "weighed")
    counts = {f"dac_{run}_{reading}": 1 for run in range(3) for reading in readings}
    counts.update({f"dac_{run}_{field}_{j}": 1 for run in range(3) for field in ("difference", "bus")
                   for j in range(BITS + 1)})
    counts.update({f"dac_time_{j}": 1 for j in range(BITS + 1)})
    dac = runner.run("dac", counts)
    dac = {name: values[0] for name, values in dac.items()}
    times = [dac[f"dac_time_{j}"] for j in range(BITS + 1)]
    runs = [[(dac[f"dac_{run}_difference_{j}"], dac[f"dac_{run}_bus_{j}"], times[j]) for j in range(BITS + 1)]
            for run in range(3)]
    steps, supply_steps, attenuation, bus = dac_figures(*runs, held_droop_rate)
    parameters["dac_bus_v"] = [bus]
    parameters["step_table"] = bit_order(steps)
    parameters["step_supply_table"] = bit_order(supply_steps)
    parameters["attenuation_table"] = list(attenuation[1:])
    parameters["input_gain"] = [(dac["dac_1_sampled"] - dac["dac_0_sampled"]) / DAC_INPUT]
    parameters["sample_cap"] = [2 * WEIGH_CHARGE / (dac["dac_1_weighed"] - dac["dac_1_sampled"])]

    # droop of the held difference over 1 us with every bit waiting
    droop = runner.run("droop", {"droop_sampled": 1, "droop_late": 1})
    sampled, late = droop["droop_sampled"][0], droop["droop_late"][0]
    if sampled < 0.4:
        raise MeasurementError(f"model_droop.log: the held difference is {sampled:.4g} V, expected near 0.49 V")
    parameters["sampled_droop_rate"] = [(sampled - late) / sampled / DROOP_HOLD]

    # comparator
    counts = {f"comparator_threshold_{code}": 1 for code in (32, 0, 63)}
    threshold = runner.run("comparator_threshold", counts)
    offset = threshold["comparator_threshold_32"][0]
    parameters["offset"] = [offset]
    parameters["trim_step"] = [(threshold["comparator_threshold_63"][0] - threshold["comparator_threshold_0"][0]) / 63]
    counts = {**{f"comparator_decision_time_{delay}": 1 for delay in (0, 1)},
              **{f"comparator_cycle_{delay}": 1 for delay in (0, 1)},
              **{f"comparator_decisions_{delay}": 2 for delay in (0, 1)},
              **{f"comparator_kick_{k}": 2 for k in range(2)}}
    timing = runner.run("comparator", counts, THRESHOLD=f"{offset:.9g}")
    for delay in (0, 1):
        first, second = timing[f"comparator_decisions_{delay}"]
        if first > 0.5 or second < 0.5:
            raise MeasurementError("model_comparator.log: the timing run's decisions did not go low then high")
    parameters["decision_time"] = timing["comparator_decision_time_0"]
    parameters["cycle_long"] = timing["comparator_cycle_0"]
    parameters["cycle_short"] = timing["comparator_cycle_1"]
    kicks = [timing[f"comparator_kick_{k}"] for k in range(2)]
    parameters["kick_gain"] = [least_squares_slope([kick[0] for kick in kicks], [kick[1] for kick in kicks])]
    noise = runner.run("comparator_noise", {"comparator_noise": 1, "comparator_integration_time": 1})
    parameters["noise"] = noise["comparator_noise"]

    # sampler
    sampler = runner.run("sampler", {f"sampler_ron_{k}": 2 for k in range(POINTS)})
    measured = [sampler[f"sampler_ron_{k}"] for k in range(POINTS)]
    for (differential, _), nominal in zip(measured, RON_INPUTS):
        if abs(differential - nominal) > 0.01:
            raise MeasurementError(f"model_sampler.log: an input ran at {differential:.4g} V, expected {nominal:.4g} V")
    parameters["ron_input_table"] = list(RON_INPUTS)
    parameters["ron_table"] = [point[1] for point in measured]

    # the transistors' own pre-charged charge, a run of its own
    counts = {"charge_bus_cap": 1}
    counts.update({f"charge_{field}_{k}": 1 for field in ("supply", "held") for k in range(len(CHARGE_STEPS))})
    charge = runner.run("charge", counts)
    supplies = [charge[f"charge_supply_{k}"][0] for k in range(len(CHARGE_STEPS))]
    check_supplies("charge", supplies, [vdd + step for step in CHARGE_STEPS])
    charge_cap = charge["charge_bus_cap"][0]
    transistor_charge = [(vdd + step, charge_cap * charge[f"charge_held_{k}"][0])
                         for k, step in enumerate(CHARGE_STEPS)]

    extras = {"core_delay": release["delay"],
              "core_overshoot": overshoot,
              "block_overshoot": {k: parameters["ichs_table"][k] * parameters["td_table"][k] for k in SIMULATED},
              "ichs_core": {k: slope * bus_cap for k, slope in release["slope"].items()}, "charge_bus_cap": charge_cap}
    return parameters, transistor_charge, extras


NAMES = ("vdd", "vref", "temp_c", "vdd_table", "ichl_table", "ichs_table", "tc_table", "td_table", "trip_table",
         "release_table", "bus_cap", "dac_bus_v", "step_table", "step_supply_table", "input_gain",
         "sampled_droop_rate", "held_droop_rate", "offset", "trim_step", "noise", "kick_gain", "decision_time",
         "cycle_long", "cycle_short", "ron_input_table", "ron_table", "sample_cap", "attenuation_table")


def write_files(folder, parameters, transistor_charge):
    lines = [f"{name} {numbers(parameters[name])}" for name in NAMES]
    (folder / "parameters.txt").write_text("\n".join(lines) + "\n")
    lines = [f"{supply:.6f} {charge:.9e}" for supply, charge in transistor_charge]
    (folder / "transistor_charge.txt").write_text("\n".join(lines) + "\n")


def report(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasurementError("no folder given and SIGNOFF_DIR is not set")
        folder = pathlib.Path(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        environment = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_TEMP"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
            environment[name] = os.environ[name]
        vdd = float(environment["SIGNOFF_VDD"])
        runner = Runner(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
        parameters, transistor_charge, extras = block_runs(
            runner, vdd, float(environment["SIGNOFF_VREF"]), float(environment["SIGNOFF_TEMP"]))
        write_files(folder, parameters, transistor_charge)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model block runs failed: {error}", file=sys.stderr)
        return 1

    for name in NAMES:
        values = parameters[name]
        if len(values) == 1:
            report(name, values[0])
        else:
            for index, value in enumerate(values):
                report(f"{name}_{index}", value)
    for index in SIMULATED:
        report(f"core_td_{index}", extras["core_delay"][index])
    for index in SIMULATED:
        report(f"core_ichs_{index}", extras["ichs_core"][index])
    for index in SIMULATED:
        report(f"core_overshoot_{index}", extras["core_overshoot"][index])
        report(f"block_overshoot_{index}", extras["block_overshoot"][index])
    for index, (supply, charge) in enumerate(transistor_charge):
        report(f"transistor_supply_{index}", supply)
        report(f"transistor_charge_{index}", charge)
    for name, seconds in runner.cpu.items():
        report(f"cpu_{name}_s", seconds)
    for name, count in runner.retries.items():
        report(f"retries_{name}", count)
    report("cpu_s", sum(runner.cpu.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Supply power of the converter at one corner, analog from ngspice and logic from OpenSTA.

    python3 benches/power.py

Runs benches/power.sp on the cells that signoff hands over ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST) in $SIGNOFF_DIR, maps the controller with the stock flow's
synthesis at the typical library, replays the logic inputs of that same run on
the mapped netlist in Icarus, and reads the activity into OpenSTA. Prints
analog_uw, logic_uw and total_uw, and exits non-zero when any step fails.
"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from slosar import measure  # noqa: E402

PERIOD_S = 3.333333333e-6
FIRST_RISE_S = 0.5e-6

# the calibration ends at the ninth rising edge, and the next three periods convert
WINDOW_PERIODS = (9, 12)
NORMAL = 8
DECISIONS = 11

LOGIC_INPUTS = {"logic_clk": "clk", "logic_rst_n": "rst_n", "logic_ready": "ready", "logic_dec": "dec",
                "logic_pre_done": "pre_done"}
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

# each output drives one transistor driver's gate over a few um of wire
OUTPUT_LOAD_PF = 0.005


def window():
    start, stop = WINDOW_PERIODS
    return FIRST_RISE_S + start * PERIOD_S, FIRST_RISE_S + stop * PERIOD_S


def mean_power(time, voltage, current, start, stop):
    """Mean of voltage times the current out of the supply from start to stop.

    The current is ngspice's branch current of the supply source, which is
    negative while the source delivers. The product is integrated by the
    trapezoid rule over the time points, with both ends interpolated. A record
    that does not cover the window raises MeasurementError.
    """
    time = np.asarray(time, dtype=float)
    power = -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    if not stop > start:
        raise measure.MeasurementError(f"empty window {start:g} to {stop:g} s")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise measure.MeasurementError(f"the record covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    if not np.all(np.isfinite(power)):
        raise measure.MeasurementError("the supply record holds a value that is not finite")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return np.trapezoid(values, points) / (stop - start)


def check_conversions(record, start, stop):
    """The conversions registered at the rising edges after start up to stop.

    The record stamps each edge a few ns after its nominal time, through the
    bridge and the logic's 1 ns tick, so rows are taken up to half a period
    late. Each must be a normal conversion with eleven decisions and neither
    flag. Returns their codes and raw codes, and raises MeasurementError otherwise.
    """
    times = record["time_ns"] * 1e-9
    rows = np.nonzero((times > start + PERIOD_S / 2) & (times < stop + PERIOD_S / 2))[0]
    expected = round((stop - start) / PERIOD_S)
    if rows.size != expected:
        raise measure.MeasurementError(f"{rows.size} conversions registered in the window, expected {expected}")
    for row in rows:
        what = f"the conversion registered at {times[row] * 1e6:.3f} us"
        if record["mode"][row] != NORMAL:
            raise measure.MeasurementError(f"{what} is in mode {record['mode'][row]:g}, not a normal one")
        if record["decisions"][row] != DECISIONS or record["late"][row] or record["timeout"][row]:
            raise measure.MeasurementError(f"{what} took {record['decisions'][row]:g} decisions "
                                           f"(late {record['late'][row]:g}, timeout {record['timeout'][row]:g})")
    return [int(record["code"][row]) for row in rows], [int(record["raw"][row]) for row in rows]


def vcd_timescale(text, path):
    """Seconds a time unit of a VCD file."""
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    match = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not match or match.group(2) not in units:
        raise measure.MeasurementError(f"{path}: no timescale")
    return int(match.group(1)) * units[match.group(2)]


def read_vcd_events(path, names):
    """Value changes of the one-bit signals `names` in a VCD file.

    Returns the timescale in seconds, the initial value of each signal and a
    list of (time in timescale units, name, value) in time order. A missing
    file or signal, a value other than 0 or 1, or a garbled line raises
    MeasurementError.
    """
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    scale = vcd_timescale(text, path)
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        if name in names:
            codes[code] = name
    missing = set(names) - set(codes.values())
    if missing:
        raise measure.MeasurementError(f"{path}: no signal {', '.join(sorted(missing))}")
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    initial = {}
    events = []
    now = None
    for number, line in enumerate(body.splitlines(), 1):
        line = line.strip()
        if not line or line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:])
            except ValueError as error:
                raise measure.MeasurementError(f"{path}: garbled time {line!r}") from error
            if now is not None and time < now:
                raise measure.MeasurementError(f"{path}: time runs backwards at {line!r}")
            now = time
            continue
        if len(line) < 2 or line[0] not in "01" or line[1:] not in codes:
            raise measure.MeasurementError(f"{path}: garbled change {line!r}")
        name = codes[line[1:]]
        if now is None:
            initial[name] = int(line[0])
        else:
            events.append((now, name, int(line[0])))
    if set(initial) != set(names):
        raise measure.MeasurementError(f"{path}: no initial value of {', '.join(sorted(set(names) - set(initial)))}")
    return scale, initial, events


def write_stimulus(path, scale, initial, events):
    """Icarus statements that apply the recorded inputs at their times, in ps."""
    lines = [f"{LOGIC_INPUTS[name]} = 1'b{value};" for name, value in sorted(initial.items())]
    now = 0
    for time, name, value in events:
        at = round(time * scale / 1e-12)
        if at > now:
            lines.append(f"#{at - now};")
            now = at
        lines.append(f"{LOGIC_INPUTS[name]} = 1'b{value};")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def cut_vcd(source, target, stop):
    """Copy a VCD up to the time stop in seconds, and end it there.

    OpenSTA takes the activity over the span of the file's time stamps, so
    the copy closes with a time stamp at stop and no change after it. A file
    with no timescale or no time stamp before stop raises MeasurementError.
    """
    try:
        text = pathlib.Path(source).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {source}: {error}") from error
    end = round(stop / vcd_timescale(text, source))
    kept = []
    stamps = 0
    for line in text.splitlines(keepends=True):
        if line.startswith("#"):
            try:
                time = int(line[1:])
            except ValueError as error:
                raise measure.MeasurementError(f"{source}: garbled time {line.strip()!r}") from error
            if time >= end:
                break
            stamps += 1
        kept.append(line)
    if stamps == 0:
        raise measure.MeasurementError(f"{source}: no time stamp before {stop:g} s")
    kept.append(f"#{end}\n")
    pathlib.Path(target).write_text("".join(kept))


def read_replay(path):
    """Codes that the mapped netlist registered, `time_ps code raw` a line."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise measure.MeasurementError(f"{path}: garbled line {line!r}")
        rows.append(tuple(int(field) for field in fields))
    return rows


def read_power_report(path):
    """Total power in W from OpenSTA's report_power, from its Total row.

    The row holds internal, switching, leakage and total power and a share.
    A missing report or row, or a row that does not add up, raises MeasurementError.
    """
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise measure.MeasurementError(f"{path}: {len(rows)} Total rows, expected one")
    try:
        internal, switching, leakage, total = (float(field) for field in rows[0][1:5])
    except (ValueError, IndexError) as error:
        raise measure.MeasurementError(f"{path}: garbled Total row {' '.join(rows[0])!r}") from error
    if not all(math.isfinite(v) and v >= 0 for v in (internal, switching, leakage, total)):
        raise measure.MeasurementError(f"{path}: a power in the Total row is negative or not finite")
    if not math.isclose(internal + switching + leakage, total, rel_tol=0.02, abs_tol=1e-12):
        raise measure.MeasurementError(f"{path}: the Total row does not add up")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def run(command, folder, log, **options):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True, **options)
    if result.returncode != 0:
        raise measure.MeasurementError(f"{command[0]} failed with status {result.returncode}, see {folder / log}")


def simulate(folder):
    """The whole converter in ngspice, with the kit's compiled models."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    init += [f"osdi '{kit / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    tokens = {"$SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "$SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"]}
    deck = (ROOT / "benches/power.sp").read_text()
    # an include whose text names $ROOT is copied in with it filled
    for include in re.findall(r"^\.include \$ROOT/(\S+)$", deck, re.M):
        copy = folder / pathlib.Path(include).name
        copy.write_text((ROOT / include).read_text().replace("$ROOT", str(ROOT)))
        tokens[f"$ROOT/{include}"] = str(copy)
    for token, value in tokens.items():
        deck = deck.replace(token, value)
    # converter.inc names circuits/adc.sp from the project's root
    deck = deck.replace(".include circuits/", f".include {ROOT}/circuits/")
    for copy in folder.glob("*.inc"):
        copy.write_text(copy.read_text().replace(".include circuits/", f".include {ROOT}/circuits/"))
    (folder / "power.sp").write_text(deck)

    run(["ngspice", "-b", "power.sp"], folder, "power.log")
    log = (folder / "power.log").read_text()
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if errors:
        raise measure.MeasurementError(f"ngspice reported: {errors[0]}")
    cpu = re.findall(r"Total analysis time \(seconds\) = ([\d.]+)", log)
    return float(cpu[-1]) if cpu else math.nan


def map_logic(folder):
    """The controller mapped by the stock flow's synthesis, at the typical library."""
    work = folder / "flow"
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=1", "synth"], folder, "synth.log")
    netlist = work / "results/ihp-sg13g2/control/base/1_2_yosys.v"
    if not netlist.is_file():
        raise measure.MeasurementError(f"synthesis wrote no {netlist}")
    return netlist


def mean_cycle(events, scale, name, start, stop):
    """Mean time between the rising edges of one signal from start to stop, in seconds."""
    rises = [time for time, signal, value in events if signal == name and value == 1 and start <= time * scale < stop]
    if not rises:
        raise measure.MeasurementError(f"{name} never rises from {start:g} to {stop:g} s")
    return (stop - start) / len(rises)


def replay(folder, netlist, start, stop):
    """The recorded inputs on the mapped netlist, with its activity dumped over the window.

    Returns the codes that it registered and the mean cycle of ready in the window.
    """
    scale, initial, events = read_vcd_events(folder / "inputs.vcd", list(LOGIC_INPUTS))
    ready_cycle = mean_cycle(events, scale, "logic_ready", start, stop)
    write_stimulus(folder / "stimulus.svh", scale, initial, events)
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    run(["iverilog", "-g2012", "-o", "replay.vvp", "-I", str(folder),
         f"-Pcontrol_replay.WINDOW_START_PS={round(start / 1e-12)}",
         f"-Pcontrol_replay.WINDOW_STOP_PS={round(stop / 1e-12)}",
         str(ROOT / "benches/power_replay.sv"), str(netlist),
         str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v")], folder, "replay_build.log")
    run(["vvp", "-n", "replay.vvp"], folder, "replay.log")
    # the window's own rising edge at its start is counted, the one at its stop is not
    cut_vcd(folder / "activity.vcd", folder / "activity_window.vcd", stop - 1e-12)
    rows = read_replay(folder / "replay_codes.txt")
    registered = [(code, raw) for time, code, raw in rows
                  if start + PERIOD_S / 2 < time * 1e-12 < stop + PERIOD_S / 2]
    return registered, ready_cycle


def logic_power(folder, netlist, ready_cycle):
    """OpenSTA's power of the mapped netlist with the replayed activity.

    OpenSTA takes the activity of the clock pins on a clock's own net from
    the clock's period rather than from the VCD, so ready is given its mean
    cycle in the window, not the shortest cycle that the flow's constraints
    hold it to. Clock pins behind a clock gate take the VCD's activity.
    """
    liberty = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib" / TYPICAL_LIBERTY
    script = f"""read_liberty {liberty}
read_verilog {netlist}
link_design control
create_clock -name clk -period {PERIOD_S * 1e9:.6f} [get_ports clk]
create_clock -name ready -period {ready_cycle * 1e9:.6f} [get_ports ready]
set_load {OUTPUT_LOAD_PF} [all_outputs]
read_vcd -scope control_replay/dut {folder / 'activity_window.vcd'}
report_activity_annotation
report_power -digits 6 > {folder / 'logic_power.rpt'}
"""
    (folder / "logic_power.tcl").write_text(script)
    run(["sta", "-no_init", "-no_splash", "-exit", "logic_power.tcl"], folder, "sta.log")
    return read_power_report(folder / "logic_power.rpt")


def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            print(f"{name} is not set: the bench runs under signoff", file=sys.stderr)
            return 1
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/power")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start, stop = window()
    try:
        cpu_s = simulate(folder)
        record = measure.read_logic_record(folder / "logic.txt")
        codes, raws = check_conversions(record, start, stop)
        time, columns = measure.read_wrdata(folder / "supply.txt", 2)
        analog_w = mean_power(time, columns[:, 0], columns[:, 1], start, stop)

        netlist = map_logic(folder)
        replayed, ready_cycle = replay(folder, netlist, start, stop)
        if replayed != list(zip(codes, raws)):
            raise measure.MeasurementError(f"the mapped netlist registered {replayed}, the run {list(zip(codes, raws))}")
        logic = logic_power(folder, netlist, ready_cycle)
    except (measure.MeasurementError, OSError) as error:
        print(f"power failed: {error}", file=sys.stderr)
        return 1
    print(f"codes in the window {' '.join(map(str, codes))}, ready every {ready_cycle * 1e9:.1f} ns on average, "
          f"logic internal {logic['internal'] * 1e6:.3f} uW, switching {logic['switching'] * 1e6:.3f} uW, "
          f"leakage {logic['leakage'] * 1e6:.3f} uW, ngspice analysis {cpu_s:.0f} s")
    report("analog_uw", analog_w * 1e6)
    report("logic_uw", logic["total"] * 1e6)
    report("total_uw", (analog_w + logic["total"]) * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())

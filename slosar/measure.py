"""Measurements on ngspice records: SNDR, DC code error and integrated charge."""

import math
import pathlib

import numpy as np

LSB_CHARGE_FC = 1.953
FULL_SCALE_V = 1.0
CODES = 1024


class MeasurementError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors, one time column each.

    Returns the time and an array of shape (rows, columns). A missing file,
    a short or unparsed line, or a file with no rows raises MeasurementError.
    """
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from error
            rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no records")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, data[:, 1::2]


LOGIC_COLUMNS = ("time_ns", "mode", "decisions", "conversion_ns", "raw", "code", "cal_done", "late",
                 "timeout", "trim", "gain", "offset4")


def read_logic_record(path):
    """Read the controller's record, one line a rising clk edge.

    Returns a dict of arrays, one for each column of LOGIC_COLUMNS. A missing
    file, another header, a short or unparsed line, or no rows raise
    MeasurementError.
    """
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0].split()) != LOGIC_COLUMNS:
        raise MeasurementError(f"{path}: the header is not {' '.join(LOGIC_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(LOGIC_COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(LOGIC_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path}: no records")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not rise from line to line")
    return {name: data[:, k] for k, name in enumerate(LOGIC_COLUMNS)}


def check_covers(time, start, stop, what):
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"{what}: window {start:g} to {stop:g} s is outside the record "
                               f"{time[0]:g} to {time[-1]:g} s, which may be truncated")


def sample(time, values, at):
    """Values of a record at the given times, linearly interpolated."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    check_covers(time, at.min(), at.max(), "sample")
    return np.array([np.interp(at, time, values[:, k]) for k in range(values.shape[1])]).T


def decode(levels, threshold):
    """Words from bit voltages, least significant bit in the first column."""
    bits = np.asarray(levels) > threshold
    weights = 1 << np.arange(bits.shape[1])
    return (bits * weights).sum(axis=1)


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8 or not np.all(np.isfinite(codes)):
        raise MeasurementError("a coherent record needs at least 8 finite samples")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if not 0 < signal_bin < len(spectrum) - 1:
        raise MeasurementError(f"signal bin {signal_bin} is outside the record")
    if int(np.argmax(spectrum)) != signal_bin:
        raise MeasurementError(f"largest bin is {int(np.argmax(spectrum))}, not the signal bin {signal_bin}")
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def ideal_code(volts):
    """Offset binary code of a differential input, before rounding."""
    return CODES / 2 + np.asarray(volts, dtype=float) * CODES / FULL_SCALE_V


def code_errors_lsb(codes, volts):
    codes = np.asarray(codes, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or codes.size == 0:
        raise MeasurementError("each DC level needs exactly one code")
    return codes - ideal_code(volts)


CORRECTION_SHIFT = 18


def corrected_value(raw, gain, offset4):
    """Corrected code before rounding and saturation: mid + gain x (raw - offset).

    raw is the 11-bit raw code in half steps, gain the 16-bit word with 1.0 at
    32768 and offset4 the offset word in eighth steps, as in the controller.
    """
    raw = np.asarray(raw, dtype=float)
    gain = np.asarray(gain, dtype=float)
    offset4 = np.asarray(offset4, dtype=float)
    if raw.shape != gain.shape or raw.shape != offset4.shape:
        raise MeasurementError("raw, gain and offset words differ in length")
    if not (np.all(np.isfinite(raw)) and np.all(np.isfinite(gain)) and np.all(np.isfinite(offset4))):
        raise MeasurementError("raw, gain or offset word is not a number")
    if np.any((raw < 0) | (raw > 2047)) or np.any((gain < 0) | (gain > 65535)) or np.any((offset4 < 0) | (offset4 > 8191)):
        raise MeasurementError("raw, gain or offset word is outside its width")
    return CODES / 2 + (4 * raw - offset4) * gain / 2 ** CORRECTION_SHIFT


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to choose from")
    return float(values[int(np.argmax(np.abs(values)))])


def charge_fc(time, current, start, stop):
    """Charge in fC that a current trace delivers between two times (trapezoids).

    The current is positive into the node measured. A window outside the
    record raises MeasurementError.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasurementError("current trace and time differ in length")
    if not stop > start:
        raise MeasurementError("empty integration window")
    check_covers(time, start, stop, "charge")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) * 1e15)


def delivered_charge_fc(time, current, start, stop):
    """Charge that a source delivers into the DAC, which must be positive."""
    charge = charge_fc(time, current, start, stop)
    if charge <= 0:
        raise MeasurementError(f"the pre-charge trace delivers {charge:.3g} fC, so its sign is reversed")
    return charge


def differential_lsb(charge_low_fc, charge_high_fc):
    """Differential code error of a change of the held DAC charge.

    A floating bit moves the differential charge by twice its own charge,
    so a change of the held charge counts twice against the LSB charge.
    """
    return 2 * abs(charge_high_fc - charge_low_fc) / LSB_CHARGE_FC


def gain_error_lsb(volts, values, steps_per_lsb=1.0, limits=(0, CODES - 1)):
    """Full-scale gain error in LSB of a straight line through DC levels.

    values are codes in steps of 1/steps_per_lsb LSB (2 for the raw code in
    half steps). The slope over the full scale, less the ideal 1024 LSB, is
    the gain error. A level at either limit of the code is saturated and
    raises MeasurementError, as do fewer than two distinct levels.
    """
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.shape != values.shape or volts.ndim != 1:
        raise MeasurementError("each DC level needs exactly one code")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise MeasurementError("a level or a code is not a number")
    if np.unique(volts).size < 2:
        raise MeasurementError("a gain needs at least two distinct levels")
    if np.any(values <= limits[0]) or np.any(values >= limits[1]):
        raise MeasurementError("a DC level saturates the code")
    slope = np.polyfit(volts, values, 1)[0]
    return slope / steps_per_lsb * FULL_SCALE_V - CODES


def histogram_dnl(codes):
    """DNL in LSB of the inner codes of a slow ramp, from its code histogram.

    The lowest and highest codes that the ramp reaches are its ends, open to
    one side, and every code between them is judged: its count over the mean
    count, less one. The ends must be code 0 or 1 and code 1022 or 1023, so
    that the ramp spans the whole range (a correction that shifts the codes can
    leave an end code unreachable), or MeasurementError is raised. Returns the
    judged codes and their DNL.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0 or not np.all(np.isfinite(codes)):
        raise MeasurementError("no finite codes")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > CODES - 1)):
        raise MeasurementError("a code is not an integer from 0 to 1023")
    low, high = int(codes.min()), int(codes.max())
    if low > 1 or high < CODES - 2:
        raise MeasurementError(f"the ramp reaches codes {low} to {high}, not the whole range")
    counts = np.bincount(codes.astype(int), minlength=CODES)[low + 1:high]
    return np.arange(low + 1, high), counts / counts.mean() - 1


CHARGE_POINTS = 5


def read_charge_points(path):
    """Supplies and charges of a pre-charged charge file, five lines `vdd charge`.

    The supplies must rise, so the middle line is the corner's vdd. A missing
    file, another count of lines, or an unparsed or infinite value raises
    MeasurementError.
    """
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) != CHARGE_POINTS or any(len(fields) != 2 for fields in lines):
        raise MeasurementError(f"{path}: expected {CHARGE_POINTS} lines of two numbers")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the supplies do not rise")
    return data[:, 0], data[:, 1]


def charge_error_lsb(model, transistors, tolerance_v=1e-4):
    """Largest difference of the change of pre-charged charge with supply, in LSB charge.

    model and transistors are (supplies, charges) in V and C at the same five
    supplies, the corner's vdd in the middle. Each charge is taken against its
    own charge at vdd, so the common part drops out, and a change of the held
    charge counts twice against the LSB charge, as a floating bit moves the
    differential charge by twice its own.
    """
    supplies_model, charges_model = (np.asarray(values, dtype=float) for values in model)
    supplies_transistors, charges_transistors = (np.asarray(values, dtype=float) for values in transistors)
    for values in (supplies_model, charges_model, supplies_transistors, charges_transistors):
        if values.shape != (CHARGE_POINTS,) or not np.all(np.isfinite(values)):
            raise MeasurementError(f"each charge curve needs {CHARGE_POINTS} finite points")
    if np.any(np.abs(supplies_model - supplies_transistors) > tolerance_v):
        raise MeasurementError("the model and the transistors are at different supplies")
    middle = CHARGE_POINTS // 2
    change_model = charges_model - charges_model[middle]
    change_transistors = charges_transistors - charges_transistors[middle]
    return float(np.max(np.abs(change_model - change_transistors))) * 1e15 * 2 / LSB_CHARGE_FC

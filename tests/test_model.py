import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from slosar import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
LSB = 1.0 / 1024


def test_gain_error_of_known_lines():
    volts = np.array([-0.4375, -0.1875, 0.1875, 0.4375])
    # 2 LSB over the full scale, and a line 3 LSB short
    assert measure.gain_error_lsb(volts, 512 + volts * 1026) == pytest.approx(2.0, abs=1e-9)
    assert measure.gain_error_lsb(volts, 500 + volts * 1021) == pytest.approx(-3.0, abs=1e-9)
    # the raw code counts half steps, so the same 2 LSB is twice the slope there
    assert measure.gain_error_lsb(volts, 1024 + volts * 2052, steps_per_lsb=2,
                                  limits=(0, 2047)) == pytest.approx(2.0, abs=1e-9)


def test_gain_error_averages_dithered_codes():
    # 32 dithered points over two LSB at each level take the quantisation out of the slope
    dither = ((np.arange(32) + 0.5) / 32 - 0.5) * 2 * LSB
    volts = np.concatenate([level + dither for level in (-0.4375, -0.1875, 0.1875, 0.4375)])
    codes = np.round(512 + volts * 1024 * (1 + 1.5 / 1024))
    assert measure.gain_error_lsb(volts, codes) == pytest.approx(1.5, abs=0.05)


def test_gain_error_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.gain_error_lsb([0.1, 0.2], [614.0])
    with pytest.raises(measure.MeasurementError):
        measure.gain_error_lsb([0.1, 0.1], [614.0, 614.0])
    with pytest.raises(measure.MeasurementError):
        measure.gain_error_lsb([0.1, np.nan], [614.0, 700.0])
    with pytest.raises(measure.MeasurementError, match="saturates"):
        measure.gain_error_lsb([0.1, 0.6], [614.0, 1023.0])


def quantise(volts, edges):
    """Codes of a converter whose transitions from code k - 1 to k lie at edges[k - 1]."""
    return np.searchsorted(edges, volts, side="right")


def ramp(count_per_lsb=16):
    return -0.505 + (np.arange(int(1.01 * 1024 * count_per_lsb)) + 0.5) * LSB / count_per_lsb


def edges(widths=None):
    """Transitions of a converter whose codes 1 to 1022 have these widths in LSB."""
    widths = np.ones(1024) if widths is None else widths
    return (-511.5 + np.concatenate(([0.0], np.cumsum(widths[1:1023])))) * LSB


def test_dnl_of_an_ideal_ramp_is_zero():
    codes, dnl = measure.histogram_dnl(quantise(ramp(), edges()))
    assert codes[0] == 1 and codes[-1] == 1022
    assert np.max(np.abs(dnl)) < 1 / 16 + 1e-9


def test_dnl_of_a_wide_and_a_narrow_code_in_both_orders():
    # code 300 half an LSB wide and code 700 three quarters narrow, then the reverse
    widths = np.ones(1024)
    widths[300] = 1.5
    widths[700] = 0.25
    codes, dnl = measure.histogram_dnl(quantise(ramp(), edges(widths)))
    assert dnl[codes == 300][0] == pytest.approx(0.5, abs=0.07)
    assert dnl[codes == 700][0] == pytest.approx(-0.75, abs=0.07)
    assert measure.worst(dnl) == pytest.approx(-0.75, abs=0.07)

    widths = np.ones(1024)
    widths[300] = 0.25
    widths[700] = 1.5
    codes, dnl = measure.histogram_dnl(quantise(ramp(), edges(widths)))
    assert dnl[codes == 700][0] == pytest.approx(0.5, abs=0.07)
    assert measure.worst(dnl) == pytest.approx(-0.75, abs=0.07)


def test_dnl_of_a_missing_code():
    widths = np.ones(1024)
    widths[400] = 0.0
    codes, dnl = measure.histogram_dnl(quantise(ramp(), edges(widths)))
    assert dnl[codes == 400][0] == pytest.approx(-1.0)


def test_dnl_rejects_a_short_ramp_and_bad_codes():
    codes = quantise(ramp(), edges())
    with pytest.raises(measure.MeasurementError, match="whole range"):
        measure.histogram_dnl(codes[codes > 3])
    with pytest.raises(measure.MeasurementError):
        measure.histogram_dnl(np.append(codes, 512.5))
    with pytest.raises(measure.MeasurementError):
        measure.histogram_dnl(np.append(codes, 1024))
    with pytest.raises(measure.MeasurementError):
        measure.histogram_dnl([])


def test_charge_error_of_known_slopes():
    model = measure.read_charge_points(CASES / "charge_model.txt")
    transistors = measure.read_charge_points(CASES / "charge_transistors.txt")
    # 0.3 fC against 0.2 fC over 25 mV, counted twice, the 15 fC common part dropped
    assert measure.charge_error_lsb(model, transistors) == pytest.approx(2 * 0.1 / 1.953, rel=1e-4)
    assert measure.charge_error_lsb(transistors, model) == pytest.approx(2 * 0.1 / 1.953, rel=1e-4)


def test_charge_error_catches_a_swapped_sign():
    supplies, charges = measure.read_charge_points(CASES / "charge_transistors.txt")
    swapped = (supplies, 2 * charges[2] - charges)
    assert measure.charge_error_lsb(swapped, (supplies, charges)) == pytest.approx(2 * 0.6 / 1.953, rel=1e-4)


def test_charge_error_picks_the_worst_point_in_both_orders():
    supplies = 1.2 + np.array([-25e-3, -12.5e-3, 0.0, 12.5e-3, 25e-3])
    flat = np.full(5, 640e-15)
    low_end = flat + np.array([0.5e-15, 0.0, 0.0, 0.0, -0.2e-15])
    high_end = flat + np.array([-0.2e-15, 0.0, 0.0, 0.0, 0.5e-15])
    for bent in (low_end, high_end):
        assert measure.charge_error_lsb((supplies, bent), (supplies, flat)) == pytest.approx(2 * 0.5 / 1.953, rel=1e-4)


def test_charge_points_reject_bad_files():
    with pytest.raises(measure.MeasurementError):
        measure.read_charge_points(CASES / "charge_truncated.txt")
    with pytest.raises(measure.MeasurementError):
        measure.read_charge_points(CASES / "charge_garbled.txt")
    with pytest.raises(measure.MeasurementError):
        measure.read_charge_points(CASES / "no_such_file.txt")
    supplies, charges = measure.read_charge_points(CASES / "charge_model.txt")
    with pytest.raises(measure.MeasurementError, match="different supplies"):
        measure.charge_error_lsb((supplies + 1e-3, charges), (supplies, charges))


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def test_ideal_model(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model/run.py"), "--out", str(tmp_path), "--ideal",
                             "--transistor-charge", str(CASES / "charge_transistors.txt")],
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    # -1 dBFS through an ideal 10-bit quantiser is 60.96 dB
    assert 60.0 < values["sndr_db"] < 61.5
    assert abs(values["gain_error_lsb"]) < 0.5
    assert abs(values["gain_error_raw_lsb"]) < 0.5
    assert values["dnl_lsb"] < 0.1
    assert abs(values["sndr_drop_db"]) < 0.5
    # the ideal charge does not move with the supply, so the error is the case's own 0.3 fC
    assert values["charge_error_lsb"] == pytest.approx(2 * 0.3 / 1.953, rel=1e-3)
    for name in ("levels", "sine", "sine_quiet", "sine_ripple", "ramp"):
        assert values[f"{name}_late_count"] == 0 and values[f"{name}_timeout_count"] == 0
        assert values[f"{name}_trim"] in (31, 32)


def test_model_stops_on_a_missing_parameter(tmp_path):
    sys.path.insert(0, str(ROOT))
    from model import ideal, run

    parameters = ideal.ideal_parameters()
    del parameters["kick_gain"]
    ideal.write_parameters(tmp_path / "parameters.txt", parameters)
    run.build(tmp_path)
    with pytest.raises(run.ModelError, match="kick_gain is missing"):
        run.record(tmp_path, tmp_path / "parameters.txt", "levels", 1, ["+levels=none.txt"], 1)


def test_model_stops_on_a_garbled_parameter(tmp_path):
    sys.path.insert(0, str(ROOT))
    from model import ideal, run

    ideal.write_ideal(tmp_path / "parameters.txt")
    text = (tmp_path / "parameters.txt").read_text().replace("noise 0", "noise zero")
    (tmp_path / "parameters.txt").write_text(text)
    run.build(tmp_path)
    with pytest.raises(run.ModelError, match="zero is not a number"):
        run.record(tmp_path, tmp_path / "parameters.txt", "levels", 1, ["+levels=none.txt"], 1)


def test_model_stops_on_a_rising_attenuation(tmp_path):
    sys.path.insert(0, str(ROOT))
    from model import ideal, run

    parameters = ideal.ideal_parameters()
    parameters["attenuation_table"] = [0.6, 0.5, 0.55] + [0.4] * 7
    ideal.write_parameters(tmp_path / "parameters.txt", parameters)
    run.build(tmp_path)
    with pytest.raises(run.ModelError, match="attenuation_table is not falling"):
        run.record(tmp_path, tmp_path / "parameters.txt", "levels", 1, ["+levels=none.txt"], 1)


def test_model_record_with_a_missing_line_fails(tmp_path):
    sys.path.insert(0, str(ROOT))
    from model import ideal, run

    ideal.write_ideal(tmp_path / "parameters.txt")
    (tmp_path / "levels.txt").write_text("0.1\n-0.2\n0.3\n")
    run.build(tmp_path)
    data, rows = run.record(tmp_path, tmp_path / "parameters.txt", "levels", 3, [f"+levels={tmp_path / 'levels.txt'}"], 1)
    assert list(data["code"][rows]) == [614, 307, 819]
    path = tmp_path / "levels_record.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasurementError):
        run.read_record(path, "levels", 3)
    path.write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    with pytest.raises(measure.MeasurementError):
        run.read_record(path, "levels", 3)

import math
import pathlib

import numpy as np
import pytest

from slosar import measure

CASES = pathlib.Path(__file__).parent / "cases"


def two_tones(signal, spur, count=32, signal_bin=13, spur_bin=5):
    n = np.arange(count)
    return (512 + signal * np.sin(2 * np.pi * signal_bin * n / count + 0.3)
            + spur * np.sin(2 * np.pi * spur_bin * n / count + 1.1))


def test_sndr_of_known_tones():
    # a spur 1/500 of the signal amplitude is exactly 53.98 dB down
    assert measure.sndr_db(two_tones(400.0, 0.8), 13) == pytest.approx(20 * math.log10(500), abs=1e-6)


def test_sndr_catches_power_for_amplitude():
    # doubling the spur must cost 6.02 dB, not 3.01
    first = measure.sndr_db(two_tones(400.0, 0.8), 13)
    second = measure.sndr_db(two_tones(400.0, 1.6), 13)
    assert first - second == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_sndr_of_a_quantised_sine_is_near_ideal():
    # a 10-bit quantised full-scale sine lies near 6.02 N + 1.76 dB; 32 points scatter by a few dB
    n = np.arange(4096)
    codes = np.round(511.5 + 511.5 * np.sin(2 * np.pi * 1021 * n / 4096 + 0.1))
    assert measure.sndr_db(codes, 1021) == pytest.approx(61.96, abs=0.5)


def test_sndr_rejects_wrong_bin_and_short_record():
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(two_tones(400.0, 0.8), 5)
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db([512, 513, 511], 1)
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(np.full(32, np.nan), 13)


def test_code_errors_and_worst_in_both_orders():
    errors = measure.code_errors_lsb([1023, 1, 512], [0.499, -0.499, 0.0])
    assert errors == pytest.approx([1023 - 1022.976, 1 - 1.024, 0.0], abs=1e-9)
    assert measure.worst([0.5, -2.5, 1.0]) == -2.5
    assert measure.worst([-2.5, 0.5, 1.0]) == -2.5
    assert measure.worst([1.0, 2.0]) == 2.0
    assert measure.worst([2.0, 1.0]) == 2.0
    with pytest.raises(measure.MeasurementError):
        measure.worst([])
    with pytest.raises(measure.MeasurementError):
        measure.code_errors_lsb([512, 513], [0.0])


def test_ideal_code_scale_and_sign():
    assert measure.ideal_code(0.5) == pytest.approx(1024)
    assert measure.ideal_code(-0.25) == pytest.approx(256)


def test_charge_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 1e-6, 330e-9)
    # 1 uA for 0.5 us plus 330 nA for 0.5 us
    assert measure.charge_fc(time, current, 0, 1e-6) == pytest.approx(665.0, rel=2e-3)
    assert measure.charge_fc(time, current, 0.2e-6, 0.4e-6) == pytest.approx(200.0, rel=1e-6)


def test_swapped_sign_charge_trace_fails():
    time, values = measure.read_wrdata(CASES / "precharge_swapped.txt", 1)
    with pytest.raises(measure.MeasurementError, match="reversed"):
        measure.delivered_charge_fc(time, values[:, 0], 0, 1e-6)


def test_differential_counts_twice():
    assert measure.differential_lsb(500.0, 500.39) == pytest.approx(0.3996, abs=1e-3)
    assert measure.differential_lsb(500.39, 500.0) == pytest.approx(0.3996, abs=1e-3)


def test_truncated_ngspice_output_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "codes_truncated.txt", 13)


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.0\n1e-9 nan-ish\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(garbled, 1)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(empty, 1)


def test_window_outside_a_truncated_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasurementError):
        measure.charge_fc(time, np.ones(11), 0, 2e-6)
    with pytest.raises(measure.MeasurementError):
        measure.sample(time, np.ones((11, 1)), [0.5e-6, 1.5e-6])


def test_decode_bit_order():
    levels = np.array([[1.2, 0, 0, 0], [0, 0, 0, 1.2], [1.2, 1.2, 1.2, 1.2]])
    assert list(measure.decode(levels, 0.6)) == [1, 8, 15]

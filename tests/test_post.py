import math

import numpy as np
import pytest

from slosar import measure, post

HEADER = " ".join(measure.LOGIC_COLUMNS)


def record_text(codes, raws=(1900, 148, 1902, 150), decisions=11, late_at=None, normal_raws=None):
    """A controller record: discard, trim, verify, four calibrations, then the codes.

    The period at late_at is flagged late and timed out with no decisions, as a
    starved pre-charge leaves it.
    """
    lines = [HEADER]
    time = 10500.0
    for _ in range(3):
        lines.append(f"{time:.3f} 0 0 0.000 0 512 0 0 0 32 32768 4094")
        time += 3333.333
    modes = [1, 2, 3, 4, 5, 6, 7]
    raw_of = {4: raws[0], 5: raws[1], 6: raws[2], 7: raws[3]}
    for mode in modes:
        cal_done = 1 if mode == 7 else 0
        lines.append(f"{time:.3f} {mode} 11 900.000 {raw_of.get(mode, 1024)} 512 {cal_done} 0 0 33 33000 4100")
        time += 3333.333
    for index, code in enumerate(codes):
        raw = 1024 if normal_raws is None else normal_raws[index]
        if index == late_at:
            lines.append(f"{time:.3f} 8 0 0.000 0 {int(code)} 1 1 1 33 33000 4100")
        else:
            lines.append(f"{time:.3f} 8 {decisions} 950.000 {raw} {int(code)} 1 0 0 33 33000 4100")
        time += 3333.333
    return "\n".join(lines) + "\n"


def quantised_sine(count=32, signal_bin=13):
    n = np.arange(count)
    return np.round(512 + 456 * np.sin(2 * np.pi * signal_bin * n / count + 0.4))


def run(tmp_path, monkeypatch, text, argv):
    (tmp_path / "logic.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return post.main(argv)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_sine_record_gives_its_sndr_and_span(tmp_path, monkeypatch, capsys):
    codes = quantised_sine()
    assert run(tmp_path, monkeypatch, record_text(codes), ["sine", "--count", "32", "--bin", "13"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["sndr_db"] == pytest.approx(measure.sndr_db(codes, 13), abs=1e-4)
    # 1900 + 1902 - 148 - 150 = 3504 half steps against 3840 ideal
    assert values["span"] == pytest.approx(3840 / 3504, abs=1e-5)
    assert values["trim"] == 33
    assert values["decisions_min"] == 11


def test_a_short_conversion_fails_the_bench(tmp_path, monkeypatch, capsys):
    text = record_text(quantised_sine(), decisions=10)
    assert run(tmp_path, monkeypatch, text, ["sine", "--count", "32", "--bin", "13"]) == 1


def test_dc_errors_worst_and_recovery(tmp_path, monkeypatch, capsys):
    # 0.25 V is ideal code 768, 0.0625 V is 576; the late period's code is garbage
    codes = [769, 574, 0, 768]
    text = record_text(codes, late_at=2)
    assert run(tmp_path, monkeypatch, text, ["dc", "--levels", "0.25,0.0625", "--recovery", "0.25"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["max_error_lsb"] == pytest.approx(2.0)
    assert values["late_flagged"] == 1
    assert values["recovery_error_lsb"] == pytest.approx(0.0)
    assert values["conv_time_ns"] == pytest.approx(950.0)


def test_too_few_codes_fail(tmp_path, monkeypatch):
    text = record_text(quantised_sine()[:20])
    assert run(tmp_path, monkeypatch, text, ["sine", "--count", "32", "--bin", "13"]) == 1


def test_logic_record_missing_garbled_or_truncated_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_logic_record(tmp_path / "absent.txt")
    wrong_header = tmp_path / "header.txt"
    wrong_header.write_text("time mode\n1 2\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_logic_record(wrong_header)
    text = record_text(quantised_sine())
    truncated = tmp_path / "truncated.txt"
    truncated.write_text(text[:-20])
    with pytest.raises(measure.MeasurementError):
        measure.read_logic_record(truncated)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace(" 8 11 ", " 8 x1 ", 1))
    with pytest.raises(measure.MeasurementError):
        measure.read_logic_record(garbled)
    backwards = tmp_path / "backwards.txt"
    lines = text.splitlines()
    backwards.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_logic_record(backwards)


def test_corrected_value_known_answer():
    # gain 1.0 and the offset at 1024 half steps: raw 1024 is mid scale, raw 2047 is 511.5 LSB above it
    assert measure.corrected_value([1024, 2047, 0], [32768] * 3, [4096] * 3) == pytest.approx([512.0, 1023.5, 0.0])
    # gain 1.25 and offset 4000/4 = 1000 half steps: (4 * 1900 - 4000) * 40960 / 2**18 = 562.5
    assert measure.corrected_value([1900], [40960], [4000]) == pytest.approx([512 + 562.5])


def test_corrected_value_rejects_garbled_words():
    with pytest.raises(measure.MeasurementError):
        measure.corrected_value([1024, 1024], [32768], [4096])
    with pytest.raises(measure.MeasurementError):
        measure.corrected_value([float("nan")], [32768], [4096])
    with pytest.raises(measure.MeasurementError):
        measure.corrected_value([2048], [32768], [4096])
    with pytest.raises(measure.MeasurementError):
        measure.corrected_value([1024], [70000], [4096])


def dc_values(tmp_path, monkeypatch, capsys, normal_raws, codes, late_at=None, levels="0.499,-0.499", recovery=None):
    text = record_text(codes, late_at=late_at, normal_raws=normal_raws)
    argv = ["dc", f"--levels={levels}"] + (["--recovery", str(recovery)] if recovery is not None else [])
    status = run(tmp_path, monkeypatch, text, argv)
    return status, figures(capsys.readouterr().out)


def test_unsaturated_value_of_each_level_and_its_worst_in_both_orders(tmp_path, monkeypatch, capsys):
    # gain 33000 and offset 4100 as in the record: raw 2023 is 1024.3, 2 LSB above 0.499 V's 1022.98
    high = 2023
    value_high = 512 + (4 * high - 4100) * 33000 / 2 ** 18
    low = 42
    value_low = 512 + (4 * low - 4100) * 33000 / 2 ** 18
    status, values = dc_values(tmp_path, monkeypatch, capsys, [high, low], [1023, 0])
    assert status == 0
    ideal_high = measure.ideal_code(0.499)
    ideal_low = measure.ideal_code(-0.499)
    assert values["max_error_lsb"] == pytest.approx(max(abs(1023 - ideal_high), abs(0 - ideal_low)))
    worst_first = values["worst_error_unsaturated_lsb"]
    expected = max([value_high - ideal_high, value_low - ideal_low], key=abs)
    assert worst_first == pytest.approx(expected, abs=1e-4)
    assert values["max_error_unsaturated_lsb"] == pytest.approx(abs(expected), abs=1e-4)
    status, values = dc_values(tmp_path, monkeypatch, capsys, [low, high], [0, 1023], levels="-0.499,0.499")
    assert status == 0
    assert values["worst_error_unsaturated_lsb"] == pytest.approx(expected, abs=1e-4)


def test_starved_period_is_excused_only_when_flagged(tmp_path, monkeypatch, capsys):
    status, values = dc_values(tmp_path, monkeypatch, capsys, [1024, 1024, 0, 1500], [512, 512, 0, 768],
                               late_at=2, levels="0,0", recovery=0.25)
    assert status == 0
    assert values["starved_late"] == 1
    assert values["starved_timeout"] == 1
    assert values["starved_decisions"] == 0
    assert values["recovery_late"] == 0
    assert values["recovery_code"] == 768
    # the same period left unflagged, with no decisions, fails the bench
    text = record_text([512, 512, 0, 768], late_at=2).replace(" 8 0 0.000 0 0 1 1 1 ", " 8 0 0.000 0 0 1 0 0 ")
    assert run(tmp_path, monkeypatch, text, ["dc", "--levels", "0,0", "--recovery", "0.25"]) == 1


def test_truncated_record_before_the_recovery_fails(tmp_path, monkeypatch):
    text = record_text([512, 512, 0, 768], late_at=2)
    lines = text.splitlines()
    assert run(tmp_path, monkeypatch, "\n".join(lines[:-1]) + "\n", ["dc", "--levels", "0,0", "--recovery", "0.25"]) == 1


def test_gain_error_from_the_unsaturated_values(tmp_path, monkeypatch, capsys):
    # gain 33000 and offset 4100 as in the record, so each raw half step is 33000 / 2**16 LSB
    raws = [2023, 42, 1536, 512]
    levels = [0.499, -0.499, 0.25, -0.25]
    gain = 33000 / 2 ** 18
    slope = np.polyfit(levels, [4 * raw * gain for raw in raws], 1)[0]
    status, values = dc_values(tmp_path, monkeypatch, capsys, raws, [1023, 0, 768, 256],
                               levels=",".join(str(level) for level in levels))
    assert status == 0
    assert values["gain_error_signed_lsb"] == pytest.approx(slope - 1024, abs=1e-3)
    assert values["gain_error_lsb"] == pytest.approx(abs(slope - 1024), abs=1e-3)
    raw_slope = np.polyfit(levels, raws, 1)[0]
    assert values["gain_error_raw_signed_lsb"] == pytest.approx(raw_slope / 2 - 1024, abs=1e-3)


def test_a_raw_code_at_its_limit_stops_the_gain_fit(tmp_path, monkeypatch, capsys):
    status, values = dc_values(tmp_path, monkeypatch, capsys, [2047, 42], [1023, 0])
    assert status == 1
    assert "gain_error_lsb" not in values

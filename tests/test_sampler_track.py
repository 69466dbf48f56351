import importlib.util
import math
import pathlib

import numpy as np
import pytest

from slosar import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sampler_track", ROOT / "benches/sampler_track.py")
sampler_track = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sampler_track)


def held_sine(third, second=0.0, count=32, signal_bin=13):
    n = np.arange(count)
    phase = 2 * np.pi * signal_bin * n / count + 0.3
    return 0.4456 * np.sin(phase) + third * np.sin(3 * phase + 0.7) + second * np.sin(2 * phase + 0.2)


def write_held(folder, values, header="index held_v"):
    lines = [header] + [f"{k} {value:.9g}" for k, value in enumerate(values)]
    (folder / "held.txt").write_text("\n".join(lines) + "\n")


def test_harmonics_alias_to_known_bins():
    # bin 13 of 32: the third harmonic, bin 39, folds to 7 and the second, bin 26, to 6
    assert sampler_track.harmonic_bin(13, 3, 32) == 7
    assert sampler_track.harmonic_bin(13, 2, 32) == 6
    assert sampler_track.harmonic_bin(5, 3, 32) == 15


def test_third_harmonic_of_known_size():
    # a third harmonic 1/316.2 of the signal amplitude is 50 dB down, and the SNDR with it alone is 50 dB
    values = held_sine(0.4456 / 10 ** 2.5)
    assert sampler_track.harmonic_dbc(values, 13, 3) == pytest.approx(-50.0, abs=1e-6)
    assert measure.sndr_db(values, 13) == pytest.approx(50.0, abs=1e-6)


def test_harmonics_are_told_apart_in_either_size_order():
    small_third = held_sine(0.4456e-4, second=0.4456e-3)
    large_third = held_sine(0.4456e-3, second=0.4456e-4)
    assert sampler_track.harmonic_dbc(small_third, 13, 3) == pytest.approx(-80.0, abs=1e-6)
    assert sampler_track.harmonic_dbc(small_third, 13, 2) == pytest.approx(-60.0, abs=1e-6)
    assert sampler_track.harmonic_dbc(large_third, 13, 3) == pytest.approx(-60.0, abs=1e-6)
    assert sampler_track.harmonic_dbc(large_third, 13, 2) == pytest.approx(-80.0, abs=1e-6)


def test_harmonic_on_dc_or_signal_is_refused():
    # bin 8 of 32: the second harmonic is bin 16 and the fourth folds to DC
    values = 0.4 * np.sin(2 * np.pi * 8 * np.arange(32) / 32 + 0.3)
    with pytest.raises(measure.MeasurementError):
        sampler_track.harmonic_dbc(values, 8, 4)
    with pytest.raises(measure.MeasurementError):
        sampler_track.harmonic_bin(16, 3, 32)


def test_post_prints_figures_of_a_known_record(tmp_path, monkeypatch, capsys):
    write_held(tmp_path, held_sine(0.4456 / 10 ** 2.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sampler_track.main(["--count", "32", "--bin", "13"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sndr_db"]) == pytest.approx(50.0, abs=1e-3)
    assert float(figures["hd3_dbc"]) == pytest.approx(-50.0, abs=1e-3)


@pytest.mark.parametrize("text", [
    "",
    "index value\n0 0.1\n",
    "index held_v\n0 0.1\n2 0.2\n",
    "index held_v\n0 0.1\n1 nan\n",
    "index held_v\n0 0.1\n1 0.2 0.3\n",
    "index held_v\n0 0.1\n1 volts\n",
])
def test_garbled_held_record_fails(tmp_path, monkeypatch, text):
    (tmp_path / "held.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sampler_track.main(["--count", "32", "--bin", "13"]) == 1


def test_short_or_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sampler_track.main(["--count", "32", "--bin", "13"]) == 1
    write_held(tmp_path, held_sine(0.001)[:31])
    assert sampler_track.main(["--count", "32", "--bin", "13"]) == 1
    with pytest.raises(measure.MeasurementError):
        sampler_track.read_held(tmp_path / "held.txt", 32)


def test_a_record_off_its_bin_fails(tmp_path, monkeypatch):
    write_held(tmp_path, held_sine(0.001))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sampler_track.main(["--count", "32", "--bin", "5"]) == 1
    assert math.isfinite(measure.sndr_db(held_sine(0.001), 13))

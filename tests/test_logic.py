import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(tmp_path, bench):
    binary = tmp_path / "bench.vvp"
    sources = [ROOT / "rtl/sequencer.sv", ROOT / "rtl/control.sv", ROOT / "tests/cases" / bench]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert match, "the bench printed no closing count:\n" + result.stdout[-2000:]
    return int(match.group(1)), int(match.group(2)), result.stdout


def test_control_sequences(tmp_path):
    passed, failed, output = run_bench(tmp_path, "control_tb.sv")
    assert failed == 0, output
    assert passed >= 20


def test_cosim_wrapper_builds(tmp_path):
    sources = [ROOT / "rtl/sequencer.sv", ROOT / "rtl/control.sv", ROOT / "rtl/cosim.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "cosim.vvp"), *map(str, sources)], check=True)


def test_bench_around_the_model(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], capture_output=True, text=True,
                            timeout=600, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^unknown_outputs = 0$", result.stdout, re.M), result.stdout
    assert re.search(r"^failures = 0$", result.stdout, re.M), result.stdout
    assert int(re.search(r"^bench_checks = (\d+)$", result.stdout, re.M).group(1)) >= 50

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_connect_drivers_move_once_a_period(tmp_path):
    binary = tmp_path / "bench.vvp"
    sources = [ROOT / "rtl/sequencer.sv", ROOT / "rtl/control.sv", ROOT / "tests/cases/connect_edges_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert match, "the bench printed no closing count:\n" + result.stdout[-2000:]
    assert int(match.group(2)) == 0, result.stdout[-4000:]
    # 22 signals over about 25 periods
    assert int(match.group(1)) >= 500

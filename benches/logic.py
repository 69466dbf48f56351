"""Logic benches in Icarus: the reset test, which prints unknown_outputs, and the
self-checking bench around the real-number model, which prints failures."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ideal  # noqa: E402

RESET_SOURCES = ["rtl/sequencer.sv", "rtl/control.sv", "rtl/cosim.sv", "benches/logic_reset.sv"]
BENCH_SOURCES = ["model/parameters.sv", "model/sampler.sv", "model/sampled_nodes.sv", "model/dac.sv",
                 "model/precharge.sv", "model/comparator.sv", "model/converter.sv", "rtl/sequencer.sv",
                 "rtl/control.sv", "benches/logic_bench.sv"]

# ideal blocks with the span that the DAC is sized for, so that inputs beyond
# the full scale reach both end codes
BENCH_SPAN = 1.05


def simulate(folder, name, sources, arguments=()):
    """Build and run one bench, returning its output, or None when either step fails."""
    binary = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / s) for s in sources]],
                           capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        return None
    # The d_cosim wrapper writes its record into the working folder, so run there.
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=600,
                            cwd=folder)
    print(result.stdout)
    if result.returncode != 0:
        print(result.stderr, file=sys.stderr)
        return None
    return result.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    status = 0

    reset = simulate(folder, "logic_reset", RESET_SOURCES)
    if reset is None or not re.search(r"^unknown_outputs = \d+$", reset, re.M):
        print("the reset test failed or printed no count", file=sys.stderr)
        status = 1

    parameters = folder / "ideal_parameters.txt"
    ideal.write_ideal(parameters, span=BENCH_SPAN)
    bench = simulate(folder, "logic_bench", BENCH_SOURCES, [f"+parameters={parameters}", "+seed=1"])
    if bench is None or not re.search(r"^failures = \d+$", bench, re.M):
        print("the bench around the model failed or printed no count", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

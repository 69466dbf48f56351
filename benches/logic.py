"""Logic benches in Icarus: the reset test, which prints unknown_outputs."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sequencer.sv", "rtl/control.sv", "rtl/cosim.sv", "benches/logic_reset.sv"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "logic_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / s) for s in SOURCES]], check=True)
    # The d_cosim wrapper writes its record into the working folder, so run there.
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600, cwd=folder)
    print(result.stdout)
    if result.returncode != 0:
        print(result.stderr, file=sys.stderr)
        return 1
    if not re.search(r"^unknown_outputs = \d+$", result.stdout, re.M):
        print("the reset test printed no count", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

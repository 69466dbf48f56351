"""The model bench: block runs at the corner or sample, then the real-number model on their parameters.

    python3 benches/model_bench.py

Runs in $SIGNOFF_DIR with the header and netlist that signoff hands a command
bench. Exits non-zero when a block run or the model fails.
"""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = pathlib.Path(folder).resolve()

    # block runs write parameters.txt and transistor_charge.txt
    blocks = subprocess.run([sys.executable, str(ROOT / "benches/model_blocks.py"), str(folder)])
    if blocks.returncode != 0:
        print("the model's block runs failed", file=sys.stderr)
        return 1

    # the model's noise draws take the sample's fixed seed
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    model = subprocess.run([sys.executable, str(ROOT / "model/run.py"), "--out", str(folder),
                            "--parameters", str(folder / "parameters.txt"),
                            "--transistor-charge", str(folder / "transistor_charge.txt"), "--seed", seed])
    if model.returncode != 0:
        print("the model run failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

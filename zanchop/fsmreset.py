"""Calibration FSM reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/test/reset_tb.sv", "rtl/cal_fsm.sv", "rtl/clock_gate.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def run(folder):
    """Compile and run the reset test; return its count of unknown outputs."""
    image = folder / "reset_tb.vvp"
    print("compiling the reset test", flush=True)
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *[str(ROOT / s) for s in SOURCES]],
                   check=True)
    print("running the reset test", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}")
    found = FIGURE.findall(result.stdout)
    if len(found) != 1:
        raise RuntimeError(f"the reset test printed {len(found)} unknown_outputs lines, expected one")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run(folder)
    except (RuntimeError, subprocess.CalledProcessError, FileNotFoundError) as error:
        print(f"fsm reset test failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Command bench logic: the reset test of the control logic in Icarus.

Every output bit of dll_ctrl is checked for x and z with rst high (clock stopped and running) and after release.
The self-checking bench around the model is not built yet, so this bench prints unknown_outputs alone.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    folder = ROOT / "build/logic"
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests/rtl/reset_tb.sv"]
    program = folder / "reset_tb"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        print(f"error: iverilog: {compiled.stderr.strip()[:400]}", file=sys.stderr)
        return 1
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=600)
    tally = re.findall(r"^reset_tb: (\d+) passed, (\d+) failed$", done.stdout, re.M)
    if len(tally) != 1:
        print(f"error: the reset test gave no tally (exit {done.returncode})", file=sys.stderr)
        return 1
    passed, failed = map(int, tally[0])
    if passed + failed == 0:
        print("error: the reset test checked nothing", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {failed}")
    print(f"reset_checks = {passed + failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Compiles and runs each Icarus testbench in tests/rtl against the RTL and the behavioural models."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/rtl_tests"
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*_behav.sv"))
TALLY = re.compile(r"^(?:\w+: )?(\d+) passed, (\d+) failed$", re.M)


def run(bench):
    program = BUILD / bench.stem
    compiled = subprocess.run(["iverilog", "-g2012", "-s", bench.stem, "-o", str(program), *map(str, SOURCES),
                               str(bench)], capture_output=True, text=True)
    if compiled.returncode:
        return 0, 1, f"does not compile: {compiled.stderr.strip()[:300]}"
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    tallies = TALLY.findall(done.stdout)
    if len(tallies) != 1:
        return 0, 1, f"exit {done.returncode}, {len(tallies)} tallies: {done.stdout.strip()[-300:]}"
    passed, failed = map(int, tallies[0])
    if done.returncode and not failed:
        return passed, 1, f"exit {done.returncode} with no failure counted"
    return passed, failed, ""


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    benches = sorted((ROOT / "tests/rtl").glob("*_tb.sv"))
    if not benches:
        print("no testbench in tests/rtl")
        return 1
    total_passed = total_failed = 0
    for bench in benches:
        passed, failed, problem = run(bench)
        total_passed, total_failed = total_passed + passed, total_failed + failed
        print(f"{bench.stem}: {passed} passed, {failed} failed{'; ' + problem if problem else ''}")
    print(f"{total_passed} passed, {total_failed} failed")
    return 1 if total_failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Command bench logic: the reset test of the control logic in Icarus, then the control logic closed around the
real-number plant in a set of self-checking cases.

Each case is one run of tests/logic/logic_bench.sv with a plant file from tests/cases/logic/, a few plant figures
changed, register settings and the checks that the bench makes. A case that fails is listed as a miss and counts
in logic.failures.
"""

import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic"
PLANT = ("model/plant_parameters.sv", "model/line_model.sv", "model/detector_model.sv", "model/ring_model.sv",
         "model/dll_plant.sv")
BENCH = "tests/logic/logic_bench.sv"
RUN_SECONDS = 300
TALLY = re.compile(r"^(\S+): (\d+) passed, (\d+) failed$", re.M)


class BenchError(Exception):
    pass


@dataclass
class Case:
    name: str
    corner: str
    period_ps: float
    figures: dict = field(default_factory=dict)
    settings: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)
    updates: int = 1200


def plant_figures(corner):
    """Figures of a corner's plant file as a dict, in file order."""
    path = CASES / f"{corner}.txt"
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise BenchError(f"{path.name} line {number} is not a name and a number")
        try:
            figures[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"{path.name} line {number} has no number") from None
    for required in ("step_ps", "toff_ps", "tail_ps"):
        if required not in figures:
            raise BenchError(f"{path.name} has no {required}")
    return figures


def tally(text, name):
    """(passed, failed, failure lines) of one bench run; a run without exactly one tally of its own is an error."""
    found = [match for match in TALLY.finditer(text) if match.group(1) == name]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} tallies in the bench output")
    passed, failed = int(found[0].group(2)), int(found[0].group(3))
    if passed + failed == 0:
        raise BenchError(f"{name}: the bench checked nothing")
    failures = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if len(failures) != failed:
        raise BenchError(f"{name}: {failed} failures counted but {len(failures)} listed")
    return passed, failed, failures


def zero_steps(figures):
    """Zero-mode count of the plant in steps: toff and tail through the zero mode's paths, less the ring's dead time."""
    width = figures["toff_ps"] + figures["tail_ps"] + figures.get("stop_ps[7]", 0.0) - figures.get("start_ps[7]", 0.0)
    return (width - figures.get("dead_ps", 0.0)) / figures["step_ps"]


def cases():
    listed = []
    figures = {corner: plant_figures(corner) for corner in ("typ", "slow", "fast")}

    # cold start through search, orientation offset and trim
    for corner in ("typ", "slow", "fast"):
        for mhz in (400, 500, 600):
            listed.append(Case(f"cold_{corner}_{mhz}", corner, 1e6 / mhz,
                               checks={"expect_trim_failed": 0, "mean_steps": 0.25}, updates=1600))

    # an input outside the line's range
    listed.append(Case("out_of_range_fast_300", "fast", 1e6 / 300, checks={"expect_failed": None}, updates=1200))

    # segments 2.4% apart at the slow corner and 600 MHz
    mismatch = {"gain[0]": 1.024, "gain[1]": 0.976, "gain[2]": 1.024, "gain[3]": 0.976}
    listed.append(Case("mismatch_slow_600", "slow", 1e6 / 600, mismatch, checks={"expect_trim_failed": 0},
                       updates=2400))

    # a segment too long for its trim offset: trim fails and leaves the codes untrimmed
    listed.append(Case("trim_ends_typ_500", "typ", 2000.0, {"gain[1]": 1.3},
                       checks={"expect_trim_failed": 1, "untrimmed": None}, updates=1600))

    # a zero width one step longer than the corner's own
    slow = figures["slow"]
    longer = {"toff_ps": slow["toff_ps"] + slow["step_ps"]}
    listed.append(Case("zero_one_step_off_slow_500", "slow", 2000.0, longer,
                       checks={"zero_steps": round(zero_steps({**slow, **longer}), 4), "mean_steps": 0.25},
                       updates=1600))

    # started 80 ps late in tracking: lock rises within a step of the lock point
    listed.append(Case("late_80ps_slow_500", "slow", 2000.0,
                       settings={"track": 1, "orientation": 0, "trim": 0, "late_ps": 80.0},
                       checks={"lock_error_steps": 1.0}, updates=400))

    # the ring keeps its residue; zero width swept over a step in 1/32 steps, started 2.9 steps late
    for index in range(32):
        swept = {"toff_ps": slow["toff_ps"] + index * slow["step_ps"] / 32}
        listed.append(Case(f"residue_{index:02d}_slow_500", "slow", 2000.0, swept,
                           settings={"track": 1, "trim": 0, "background": 0, "late_ps": 2.9 * slow["step_ps"]},
                           checks={"mean_steps": 0.1, "settle_updates": 64}, updates=480))

    # trim from adverse ring residues, with a gap mode a step longer so that the set-point is a step
    for start in (0.02, 0.27, 0.52, 0.77, 0.98):
        adverse = {"ring_start": 27.0 + start, "stop_ps[6]": slow["step_ps"]}
        listed.append(Case(f"trim_residue_{start:.2f}_slow_600", "slow", 1e6 / 600, adverse,
                           settings={"interval": 7},
                           checks={"setpoint_ps": 1.0, "hold_steps": 0.25, "expect_trim_failed": 0}, updates=2000))
    return listed


def compile_bench(folder):
    program = folder / "logic_bench.vvp"
    sources = [*sorted((ROOT / "rtl").glob("*.sv")), *(ROOT / path for path in PLANT), ROOT / BENCH]
    done = subprocess.run(["iverilog", "-g2012", "-s", "logic_bench", "-o", str(program), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog: {done.stderr.strip()[:400]}")
    return program


def plusargs(values):
    return [f"+{key}" if value is None else f"+{key}={value}" for key, value in values.items()]


def run_case(program, folder, case):
    figures = {**plant_figures(case.corner), "period_ps": case.period_ps, **case.figures}
    plant = folder / f"{case.name}.txt"
    plant.write_text(f"# {case.corner} plant of tests/cases/logic with this case's changes\n"
                     + "".join(f"{key} {value:.6g}\n" for key, value in figures.items()))
    command = ["vvp", "-n", str(program), f"+plant={plant}", f"+case={case.name}", f"+updates={case.updates}",
               *plusargs(case.settings), *plusargs(case.checks)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{case.name}: no verdict after {RUN_SECONDS} s") from None
    (folder / f"{case.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{case.name}: vvp exit {done.returncode}: {(done.stdout + done.stderr).strip()[-300:]}")
    passed, failed, failures = tally(done.stdout, case.name)
    phases = re.search(r"^phase updates ([\d ]+)$", done.stdout, re.M)
    return passed, failed, failures, phases.group(1) if phases else ""


def reset_test(folder):
    sources = [*sorted((ROOT / "rtl").glob("*.sv")), ROOT / "tests/rtl/reset_tb.sv"]
    program = folder / "reset_tb"
    done = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(program), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=RUN_SECONDS)
    passed, failed = tally(done.stdout, "reset_tb")[:2]
    return failed, passed + failed


def main():
    folder = ROOT / "build/logic"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown, reset_checks = reset_test(folder)
        program = compile_bench(folder)
        listed = cases()
    except (BenchError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    failures, misses = 0, []
    started = time.process_time()
    for case in listed:
        try:
            passed, failed, lines, phases = run_case(program, folder, case)
        except BenchError as problem:
            passed, failed, lines, phases = 0, 1, [str(problem)], ""
        failures += failed
        if failed:
            misses.append(case.name)
            for line in lines:
                print(f"miss {line}")
        print(f"case {case.name}: {passed} passed, {failed} failed; updates by state {phases}")

    print(f"listed misses: {' '.join(misses) if misses else 'none'}")
    print(f"unknown_outputs = {unknown}")
    print(f"reset_checks = {reset_checks}")
    print(f"cases = {len(listed)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

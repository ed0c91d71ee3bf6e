"""Command bench model: block fits at the corner, then the control logic cold-started around the real-number plant
from 400 to 600 MHz in 5 MHz steps.

A frequency that does not lock within LIMIT_US, or whose search or trim fails, has not locked through search and
trim, so it counts as LIMIT_US in model.lock_time_us.
"""

import math
import os
import re
import subprocess
import sys

import edges
import fits
import spicerun

FREQUENCIES_MHZ = tuple(range(400, 601, 5))
LIMIT_US = 20.0
HOLD_UPDATES = 32
# the two halves of the settled stretch may differ by this share of the step
SETTLED_DRIFT = 0.05
PLANT = ("model/plant_parameters.sv", "model/line_model.sv", "model/ring_model.sv", "model/detector_model.sv",
         "model/dll_plant.sv", "model/model_bench.sv")
RESULT = re.compile(r"^(lock_time_us|assertion_failures|search_failed|trim_failed|updates) = ([-+.\deE]+)$", re.M)
TRACE = re.compile(r"^update ([-+.\deE]+) ([-+.\deE]+) ([01]) (\d+) ", re.M)
# sequencer states in which the loop filter acts on lock-mode readings
LOOP_STATES = ("FINE", "TRACK")


class ModelError(Exception):
    pass


def plant_figures(line, enable, shape=None, falls=(), lows=(), highs=()):
    """Plant parameters from the line fit (a quarter of the line a segment), the enable fit and, where the line
    bench gives them, the fine codes of segment 1 (a linear fine code otherwise), each segment's fall delay less
    rise delay, and each segment's departure from the mean segment at every coarse code, fine 0 and fine 15."""
    figures = {}
    for code in range(8):
        figures[f"coarse_ps[{code}]"] = line.low[code] / 4
        figures[f"fine_span_ps[{code}]"] = (line.high[code] - line.low[code]) / 4
    for code, value in enumerate(shape or ()):
        figures[f"fine_shape[{code}]"] = value
    for segment, value in enumerate(falls):
        figures[f"fall_ps[{segment}]"] = value
    for name, table in (("low_offset_ps", lows), ("high_offset_ps", highs)):
        for segment, row in enumerate(table):
            for code, value in enumerate(row):
                figures[f"{name}[{segment}][{code}]"] = value
    for name in ("step_ps", "toff_ps", "tail_ps", "cap_ps", "dead_ps"):
        figures[name] = enable[name]
    figures["stop_ps[0]"] = enable["lock_offset_ps"]
    figures["stop_ps[1]"] = enable["swapped_offset_ps"]
    return figures


def write_plant(path, figures, title):
    lines = [f"# {title}"] + [f"{name} {value:.6g}" for name, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")


def compile_bench(folder):
    """The control logic as it stands in rtl/ and the plant, compiled by Icarus with model_bench on top."""
    sources = sorted(str(path) for path in (spicerun.ROOT / "rtl").glob("*.sv"))
    sources += [str(spicerun.ROOT / source) for source in PLANT]
    vvp = folder / "model_bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_bench", "-o", str(vvp), *sources],
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog: {done.stderr.strip()[:400]}")
    return vvp


def run(vvp, plant, period_ps, options=(), trace=False):
    """One closed-loop run of the model; returns its results and, with trace, (time_ns, error_ps, locked, state)
    for every update."""
    command = ["vvp", "-n", str(vvp), f"+plant={plant}", f"+period_ps={period_ps:.4f}", f"+limit_us={LIMIT_US}",
               f"+hold_updates={HOLD_UPDATES}", *options]
    if trace:
        command.append("+trace")
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if done.returncode:
        raise ModelError(f"vvp exit {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    return parse(done.stdout, trace)


def parse(text, trace=False):
    results = {name: float(value) for name, value in RESULT.findall(text)}
    for name in ("lock_time_us", "assertion_failures"):
        if name not in results:
            raise ModelError(f"the model printed no {name}")
    if "FATAL" in text or "plant:" in text:
        raise ModelError("the plant refused its parameters: " + text.strip()[:400])
    if trace:
        results["trace"] = [(float(time), float(error), int(locked), int(state))
                            for time, error, locked, state in TRACE.findall(text)]
        if not results["trace"]:
            raise ModelError("the model printed no update trace")
    return results


def sweep(vvp, plant, frequencies=FREQUENCIES_MHZ):
    """Cold start at every frequency: {MHz: results}."""
    return {mhz: run(vvp, plant, 1e6 / mhz) for mhz in frequencies}


def through_trim(result):
    """Whether a run locked with its search and trim done."""
    return result["lock_time_us"] >= 0 and not result.get("search_failed", 0) and not result.get("trim_failed", 0)


def summary(results):
    """Worst lock time, its frequency, assertions and failed frequencies. A frequency that did not lock, or whose
    search or trim failed, has not locked through search and trim, so it takes LIMIT_US."""
    if not results:
        raise ModelError("no frequency was run")
    times = {mhz: result["lock_time_us"] if through_trim(result) else LIMIT_US for mhz, result in results.items()}
    worst = max(times, key=lambda mhz: (times[mhz], mhz))
    failed = [mhz for mhz, result in results.items() if not through_trim(result) or result["assertion_failures"]]
    totals = {
        "lock_time_us": times[worst],
        "worst_frequency_mhz": worst,
        "assertion_failures": sum(result["assertion_failures"] for result in results.values()),
        "failed_frequencies": len(failed),
        "trim_failed_frequencies": sum(1 for result in results.values() if result.get("trim_failed", 0)),
    }
    return totals, failed


def loop_states():
    """Codes of LOOP_STATES, read from the sequencer."""
    text = (spicerun.ROOT / "rtl/sequencer.sv").read_text()
    codes = []
    for name in LOOP_STATES:
        match = re.search(rf"localparam\s+logic\s*\[3:0\]\s*{name}\s*=\s*4'd(\d+)", text)
        if not match:
            raise ModelError(f"the sequencer has no state {name}")
        codes.append(int(match[1]))
    return codes


def step_response(corner, line, enable, period_ps, settings, shape=None):
    """Line error of the model after a start at preset codes, [(time_ns, error_ps)] an update from the first update
    in which the loop filter acts, with the register settings (the plusargs of the co-simulation wrapper, such as
    track, cal, coarse and acc) of the settling run."""
    plant = corner.folder / "plant_step.txt"
    write_plant(plant, plant_figures(line, enable, shape), f"plant fitted at {corner.name} for the step response")
    vvp = compile_bench(corner.folder)
    options = [f"+{name}={value}" for name, value in settings.items()]
    trace = run(vvp, plant, period_ps, options, trace=True)["trace"]
    states = loop_states()
    acting = [index for index, (_, _, _, state) in enumerate(trace) if state in states]
    if not acting:
        raise ModelError("the loop filter never acted in the model run")
    return [(time, error) for time, error, _, _ in trace[acting[0]:]]


def time_constant(corner, line, enable, period_ps, settings, shape=None, threshold_ps=2.0):
    """Settling time constant of the model in ns, on the same start as the settling run (for loop.model_ratio)."""
    record = from_plateau_move(step_response(corner, line, enable, period_ps, settings, shape), threshold_ps)
    return settling_time_constant([time for time, _ in record], [error for _, error in record])


def from_plateau_move(record, threshold_ps):
    """The record from the last sample before the error first leaves a plateau (two samples within threshold_ps)
    by more than threshold_ps, so that code changes before the loop acts are left out."""
    for index in range(len(record) - 1):
        if abs(record[index + 1][1] - record[index][1]) <= threshold_ps:
            level = record[index][1]
            for later in range(index + 2, len(record)):
                if abs(record[later][1] - level) > threshold_ps:
                    return record[later - 1:]
            break
    raise ModelError(f"the error never left a plateau by more than {threshold_ps} ps")


def settling_time_constant(times_ns, errors_ps, settled_share=0.25):
    """Time constant of a settling error, in ns: the time at which its distance from the settled value (the mean of
    the last settled_share of the record) first falls to 1/e of the starting distance, linearly interpolated.
    A record whose settled stretch still drifts is refused."""
    if len(times_ns) != len(errors_ps) or len(times_ns) < 8:
        raise ModelError("a settling record needs at least eight times and as many errors")
    if any(later <= earlier for earlier, later in zip(times_ns, times_ns[1:])):
        raise ModelError("the settling record's times do not increase")
    if any(math.isnan(value) for value in errors_ps):
        raise ModelError("the settling record holds nan")
    tail = errors_ps[-max(2, int(len(errors_ps) * settled_share)):]
    settled = sum(tail) / len(tail)
    start = errors_ps[0] - settled
    if start == 0:
        raise ModelError("the record starts settled")
    half = len(tail) // 2
    drift = sum(tail[half:]) / (len(tail) - half) - sum(tail[:half]) / half
    if abs(drift) > SETTLED_DRIFT * abs(start):
        raise ModelError(f"the record still drifts {drift:.3g} ps at its end")
    return edges.settling_time(times_ns, errors_ps, settled)


def subprocess_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main():
    corner = spicerun.Corner.from_signoff()
    line, line_cpu, values = fits.line(corner, with_values=True)
    enable, enable_cpu = fits.enable(corner)
    _, falls = fits.Line.segment_edges(values)
    figures = plant_figures(line, enable, line.fine_shape(values), falls, *fits.Line.segment_tables(values))
    plant = corner.folder / "plant.txt"
    write_plant(plant, figures, f"plant fitted at {corner.name} by scripts/model.py (line bench and enable fit, "
                                "schematic)")
    vvp = compile_bench(corner.folder)
    started = subprocess_cpu()
    results = sweep(vvp, plant)
    model_cpu = (subprocess_cpu() - started) / 60
    totals, failed = summary(results)
    for mhz in failed:
        result = results[mhz]
        state = "no lock" if result["lock_time_us"] < 0 else f"lock at {result['lock_time_us']:.3f} us"
        flags = [name for name in ("search_failed", "trim_failed") if result.get(name, 0) > 0]
        print(f"failed: {mhz} MHz, {state}, {result['assertion_failures']:.0f} assertion failures"
              + "".join(f", {flag}" for flag in flags))
    report = totals | enable | {"line_fit_cpu_min": line_cpu, "enable_fit_cpu_min": enable_cpu,
                                "model_cpu_min": model_cpu}
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.WaveformError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

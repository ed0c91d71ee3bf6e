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
import line_bench
import spicerun

FREQUENCIES_MHZ = tuple(range(400, 601, 5))
LIMIT_US = 20.0
HOLD_UPDATES = 32
# the step response holds long after lock, so that the settled stretch of its record is a mean over many dithers
STEP_HOLD_UPDATES = 128
# settling fits: the record's last quarter is its settled stretch, and its approach holds at least two updates
SETTLED_SHARE = 0.25
MIN_APPROACH = 8
PLANT = ("model/plant_parameters.sv", "model/line_model.sv", "model/ring_model.sv", "model/detector_model.sv",
         "model/dll_plant.sv", "model/model_bench.sv")
RESULT = re.compile(r"^(lock_time_us|assertion_failures|search_failed|trim_failed|updates) = ([-+.\deE]+)$", re.M)
TRACE = re.compile(r"^update ([-+.\deE]+) ([-+.\deE]+) ([01]) (\d+) ", re.M)
CYCLE = re.compile(r"^cycle ([-+.\deE]+) ([-+.\deE]+)$", re.M)
UPDATE_CYCLES = 4
# sequencer states in which the loop filter acts on lock-mode readings
LOOP_STATES = ("FINE", "TRACK")


class ModelError(Exception):
    pass


class RecordError(ModelError):
    """A settling record refused by the settling fit, in words that the benches may print as they are."""


# line fit of the model: every coarse code at fine 0, fine 15 at four of them, and the fine codes between spread
# over the four segments at coarse 2, so that the fine sweep takes four states instead of fourteen
SWEEP_COARSE = 2
SWEEP_STATES = 4
HIGH_CODES = (0, 2, 4, 7)
# clock periods of the line bench: 600 MHz for coarse 0 to 2, 400 MHz for 3 and 4, 200 MHz for the top codes
PERIOD_NS = {0: 1.0 / 0.6, 1: 1.0 / 0.6, 2: 1.0 / 0.6, 3: 2.5, 4: 2.5, 5: 5.0, 6: 5.0, 7: 5.0}
WARMUP_PERIOD_NS = 5.0
WARMUP_CYCLES = 2
TAIL_CYCLES = 2
EDGE_NS = 0.04
LOAD_LINE = re.compile(r"^(xsource_|xdriver_|cwire|xspine|clane|xmux_)")
UNTIMED = ("bridge", "hold")


def line_states():
    """(name, coarse, fine code of each segment, period in ns, whether falls are timed), in rising order of delay.

    As in the line bench, each change of period is bridged by the next coarse code at the old period. The sweep's
    fine 15 is held for two cycles before it is timed: at slow, segments 2 to 4 came out 4 to 10 ps short when it
    was timed straight after the mixed codes."""
    states = []
    for coarse in range(8):
        period = PERIOD_NS[coarse]
        timed = coarse == SWEEP_COARSE
        states.append((f"c{coarse}_lo", coarse, (0, 0, 0, 0), period, timed))
        if timed:
            for index in range(1, SWEEP_STATES + 1):
                codes = tuple(min(15, segment * SWEEP_STATES + index) for segment in range(4))
                states.append((f"m{index}", coarse, codes, period, False))
            states.append((f"hold{coarse}", coarse, (15, 15, 15, 15), period, False))
        if coarse in HIGH_CODES:
            states.append((f"c{coarse}_hi", coarse, (15, 15, 15, 15), period, timed))
        if coarse < 7 and PERIOD_NS[coarse + 1] != period:
            states.append((f"bridge{coarse + 1}", coarse + 1, (0, 0, 0, 0), period, False))
    return states


def sweep_owner(code):
    """The segment and mixed state that time a fine code between 1 and 14 at the sweep's coarse code."""
    segment = (code - 1) // SWEEP_STATES
    return segment, code - segment * SWEEP_STATES


def pwl_source(name, node, points):
    return f"{name} {node} 0 pwl(\n" + line_bench.pwl(points)


def line_loads():
    """The line bench's clock stand-in and the loads on the taps (spine, lanes and mux gates), as it lists them."""
    path = spicerun.ROOT / "benches/line.sp"
    kept, keeping = [], False
    for text in path.read_text().splitlines():
        if text.startswith("+"):
            if keeping:
                kept.append(text)
            continue
        keeping = bool(LOAD_LINE.match(text))
        if keeping:
            kept.append(text)
    for prefix in ("xsource_", "xdriver_", "xspine", "clane", "xmux_"):
        if not any(line.startswith(prefix) for line in kept):
            raise ModelError(f"the line bench has no {prefix} lines to load the model's line fit with")
    return kept


def line_deck():
    """Deck body of the model's line fit and the states with the number of their measured rising edge.

    Codes change as in the line bench, 0.45 ns into a state, and upd is high in the line bench's windows: from half
    a cycle to two and a half cycles in, from 0.3 to 1.7 cycles in states of two cycles, and from 0.84 to 1.8
    cycles in the two-cycle states at 200 MHz. The third rising edge after a state starts is timed with every
    segment at the new codes."""
    rises, periods, timed = [], [], []
    time = 1.0
    for _ in range(WARMUP_CYCLES):
        rises.append(time)
        periods.append(WARMUP_PERIOD_NS)
        time += WARMUP_PERIOD_NS
    starts = []
    states = line_states()
    for name, _, _, period, falls in states:
        starts.append(time)
        timed.append(len(rises) + 3)
        for _ in range(3 if falls else 2):
            rises.append(time)
            periods.append(period)
            time += period
    for _ in range(TAIL_CYCLES):
        rises.append(time)
        periods.append(states[-1][3])
        time += states[-1][3]

    clock = [(0, 0)]
    for rise, period in zip(rises, periods):
        clock += [(rise, 0), (rise + EDGE_NS, "{vdd}"), (rise + period / 2, "{vdd}"), (rise + period / 2 + EDGE_NS, 0)]
    upd = [(0, "{vdd}"), (starts[0] - 0.5, "{vdd}"), (starts[0] - 0.45, 0)]
    for start, (_, _, _, period, falls) in zip(starts, states):
        if falls:
            opens, closes = 0.5, 2.5
        elif period == line_bench.SHORT_PERIOD_NS:
            opens, closes = 0.84, 1.8
        else:
            opens, closes = 0.3, 1.7
        upd += [(start + opens * period, 0), (start + opens * period + 0.05, "{vdd}"),
                (start + closes * period, "{vdd}"), (start + closes * period + 0.05, 0)]

    def code_source(name, node, levels):
        points = [(0, 0)]
        for level, before, start in zip(levels, [0] + levels, starts):
            if level != before:
                change = start + line_bench.CODE_DELAY_NS
                points += [(change, "{vdd}" if before else 0), (change + 0.05, "{vdd}" if level else 0)]
        return pwl_source(name, node, points)

    body = [f'.include "{spicerun.ROOT / "circuits/line.spice"}"', "", "vsupply vdd 0 {vdd}", "vline vdd_line 0 {vdd}",
            pwl_source("vclock", "clock", clock), pwl_source("vupd", "upd", upd)]
    for bit in range(3):
        body.append(code_source(f"vc{bit}", f"c{bit}", [(coarse >> bit) & 1 for _, coarse, _, _, _ in states]))
    for segment in range(4):
        for bit in range(4):
            body.append(code_source(f"vf{segment}{bit}", f"f{segment}{bit}",
                                    [(codes[segment] >> bit) & 1 for _, _, codes, _, _ in states]))
    fine_nodes = " ".join(f"f{segment}{bit}" for segment in range(4) for bit in range(4))
    body += [f"xline t0 c0 c1 c2 {fine_nodes} upd t1 t2 t3 t4 vdd_line 0 line", *line_loads(), "",
             f".tran 2p {time:.3f}n 0 40p"]
    for (name, _, _, _, falls), edge in zip(states, timed):
        if name.startswith(UNTIMED):
            continue
        for segment in range(4):
            for kind in ("rise", "fall") if falls else ("rise",):
                body.append(f".meas tran {name}_s{segment + 1}_{kind} trig v(t{segment}) val={{vdd/2}} {kind}={edge} "
                            f"targ v(t{segment + 1}) val={{vdd/2}} {kind}={edge}")
    return "\n".join(body), states


def line_figures(values, states):
    """Line, fine shape, falls and segment tables of the plant from the model's line fit, delays in ps.

    Each segment's fine codes are scaled between its own delays at fine 0 and 15. A delay that is not positive or
    runs past half a period means that the fit paired the wrong edges."""
    delays = {}
    for name, _, _, period, falls in states:
        if name.startswith(UNTIMED):
            continue
        for segment in range(1, 5):
            for kind in ("rise", "fall") if falls else ("rise",):
                key = f"{name}_s{segment}_{kind}"
                if key not in values:
                    raise ModelError(f"the line fit printed no {key}")
                delay = values[key] * 1e12
                if not 0 < delay < period * 500:
                    raise ModelError(f"the line fit lost an edge: {key} is {delay:.1f} ps")
                delays[key] = delay
    # the fine span of each segment runs straight between the coarse codes timed at fine 15
    for coarse in range(8):
        if coarse in HIGH_CODES:
            continue
        below = max(code for code in HIGH_CODES if code < coarse)
        above = min(code for code in HIGH_CODES if code > coarse)
        share = (coarse - below) / (above - below)
        for k in range(1, 5):
            spans = [delays[f"c{code}_hi_s{k}_rise"] - delays[f"c{code}_lo_s{k}_rise"] for code in (below, above)]
            delays[f"c{coarse}_hi_s{k}_rise"] = (delays[f"c{coarse}_lo_s{k}_rise"]
                                                 + spans[0] + share * (spans[1] - spans[0]))
    line_values = {}
    for coarse in range(8):
        for end in ("lo", "hi"):
            line_values[f"d_c{coarse}_{end}_ps"] = sum(delays[f"c{coarse}_{end}_s{k}_rise"] for k in range(1, 5))
            for k in range(1, 5):
                line_values[f"c{coarse}_{end}_s{k}_rise"] = delays[f"c{coarse}_{end}_s{k}_rise"] * 1e-12
    try:
        line = fits.Line(line_values)
    except spicerun.SimulationError as error:
        raise ModelError(str(error)) from None
    lows, highs = fits.Line.segment_tables(line_values)

    low = [delays[f"c{SWEEP_COARSE}_lo_s{k}_rise"] for k in range(1, 5)]
    high = [delays[f"c{SWEEP_COARSE}_hi_s{k}_rise"] for k in range(1, 5)]
    shape = [0.0]
    for code in range(1, 15):
        segment, index = sweep_owner(code)
        shape.append((delays[f"m{index}_s{segment + 1}_rise"] - low[segment]) / (high[segment] - low[segment]))
    shape.append(1.0)
    falls = [sum(delays[f"c{SWEEP_COARSE}_{end}_s{k}_fall"] - delays[f"c{SWEEP_COARSE}_{end}_s{k}_rise"]
                 for end in ("lo", "hi")) / 2 for k in range(1, 5)]
    return line, shape, falls, lows, highs


def line_fit(corner):
    """The model's line fit at the corner: (line, fine shape, falls, low and high departure tables, CPU minutes)."""
    body, states = line_deck()
    text, cpu = spicerun.run(corner, "model_line_fit", body)
    return (*line_figures(spicerun.figures(text), states), cpu)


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
    done = subprocess.run(["iverilog", "-g2012", "-I", str(spicerun.ROOT / "model"), "-s", "model_bench", "-o", str(vvp),
                           *sources],
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog: {done.stderr.strip()[:400]}")
    return vvp


def run(vvp, plant, period_ps, options=(), trace=False, hold_updates=HOLD_UPDATES):
    """One closed-loop run of the model; returns its results and, with trace, (time_ns, error_ps, locked, state)
    for every update, (time_ns, error_ps) for every input cycle and the printed text."""
    command = ["vvp", "-n", str(vvp), f"+plant={plant}", f"+period_ps={period_ps:.4f}", f"+limit_us={LIMIT_US}",
               f"+hold_updates={hold_updates}", *options]
    if trace:
        command.append("+trace")
    done = subprocess.run(command, capture_output=True, text=True)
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
        results["cycles"] = [(float(time), float(error)) for time, error in CYCLE.findall(text)]
        results["text"] = text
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
    """Line error of the model after a start at preset codes and the text of its run, with the register settings
    (the plusargs of the co-simulation wrapper, such as track, cal, coarse and acc) of the settling run. The error
    is [(time_ns, error_ps)] an input cycle from the update after the first in which the loop filter acts, and the text
    holds the reading trace in the co-simulation wrapper's form."""
    plant = corner.folder / "plant_step.txt"
    write_plant(plant, plant_figures(line, enable, shape), f"plant fitted at {corner.name} for the step response")
    vvp = compile_bench(corner.folder)
    options = [f"+{name}={value}" for name, value in settings.items()]
    results = run(vvp, plant, period_ps, options, trace=True, hold_updates=STEP_HOLD_UPDATES)
    states = loop_states()
    acting = [time for time, _, _, state in results["trace"] if state in states]
    if not acting:
        raise ModelError("the loop filter never acted in the model run")
    # as in the settling run, the record starts one update after the presets load, when every segment holds them
    start = acting[0] + UPDATE_CYCLES * period_ps / 1000
    record = [(time, error) for time, error in results["cycles"] if time >= start]
    if not record:
        raise ModelError("the model printed no line error after the loop filter acted")
    return record, results["text"]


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
    raise RecordError(f"the error never left a plateau by more than {threshold_ps} ps")


def settling_time_constant(times_ns, errors_ps, lsb_ps, settled_share=SETTLED_SHARE):
    """Time constant of a settling error in ns, fitted on its approach.

    The settled value is the mean of the last settled_share of the record, and the approach runs from the first
    sample until the error first comes within lsb_ps (one fine LSB of the line) of it, so that the dither of a
    settled loop is left out. A record whose settled stretch drifts by more than lsb_ps is refused."""
    if len(times_ns) != len(errors_ps) or len(times_ns) < MIN_APPROACH:
        raise RecordError(f"a settling record needs at least {MIN_APPROACH} times and as many errors")
    if not all(math.isfinite(value) for value in (*times_ns, *errors_ps)):
        raise RecordError("the settling record holds a value that is not a number")
    if not (math.isfinite(lsb_ps) and lsb_ps > 0):
        raise RecordError(f"a fine LSB of {lsb_ps} ps")
    if any(later <= earlier for earlier, later in zip(times_ns, times_ns[1:])):
        raise RecordError("the settling record's times do not increase")

    tail = errors_ps[-max(2, int(len(errors_ps) * settled_share)):]
    settled = sum(tail) / len(tail)
    half = len(tail) // 2
    drift = sum(tail[half:]) / (len(tail) - half) - sum(tail[:half]) / half
    if abs(drift) > lsb_ps:
        raise RecordError(f"the record still drifts {drift:.3g} ps at its end, over one fine LSB ({lsb_ps:.3g} ps)")

    distances = [abs(error - settled) for error in errors_ps]
    end = next((index for index, distance in enumerate(distances) if distance <= lsb_ps), None)
    if end is None:
        raise RecordError(f"the error never came within one fine LSB ({lsb_ps:.3g} ps) of its settled value")
    if end < MIN_APPROACH:
        raise RecordError(f"the error came within one fine LSB of its settled value after {end} samples")

    # The log of the distance is fitted weighted by the squared distance, so that the last samples, where one code
    # step of the line is as large as the distance, count least.
    weights = [distance ** 2 for distance in distances[:end]]
    logs = [math.log(distance) for distance in distances[:end]]
    total = sum(weights)
    time_mean = sum(weight * time for weight, time in zip(weights, times_ns)) / total
    log_mean = sum(weight * value for weight, value in zip(weights, logs)) / total
    spread = sum(weight * (time - time_mean) ** 2 for weight, time in zip(weights, times_ns))
    slope = sum(weight * (time - time_mean) * (value - log_mean)
                for weight, time, value in zip(weights, times_ns, logs)) / spread
    if slope >= 0:
        raise RecordError("the distance from the settled value does not shrink over the approach")
    return -1 / slope


def subprocess_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main():
    corner = spicerun.Corner.from_signoff()
    line, shape, falls, lows, highs, line_cpu = line_fit(corner)
    enable, enable_cpu = fits.enable(corner)
    figures = plant_figures(line, enable, shape, falls, lows, highs)
    plant = corner.folder / "plant.txt"
    write_plant(plant, figures, f"plant fitted at {corner.name} by scripts/model.py (line fit and enable fit, "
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

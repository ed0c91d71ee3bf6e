"""Command bench loop: block fits at the corner, then the settling run of the closed loop.

The settling run has rx, tap_mux and enable_gen as transistors. The segments, TDC, divider and spine are
behavioural, fitted at the corner, and each presents the input load of the transistor block it stands for. The
logic is co-simulated and calibrates its own zero counts. It starts 60 to 100 ps from lock and runs until settled.
"""

import bisect
import math
import re
import sys

import edges
import fits
import loop_fits
import model
import ref10
import spicerun

PERIOD_PS = 2000.0
# The detectors seen so far lock late, so the run starts early to stay 60 to 100 ps from the lock point.
START_ERROR_PS = -60.0
# Z and F from 32 readings each, as the product takes them. Eight would save 48 logic cycles of the run, but the
# static error must then hold its limit at every corner with their calibration error, and at slow it did not
# (loop notes, settling time and model agreement).
CALIBRATION_LOG2 = 5
# the run ends HOLD_NS after lock, and here at the latest
STOP_NS = 1600.0
UPDATE_CYCLES = 4
MIN_UPDATES_AFTER_LOCK = 16
# The run holds the updates after lock that the static error is taken over, and one input cycle more for the line
# end of the last.
HOLD_NS = MIN_UPDATES_AFTER_LOCK * UPDATE_CYCLES * PERIOD_PS / 1000 + PERIOD_PS / 1000
SETTLED_STOP = f"stop when v(lock_time) > {HOLD_NS / 1000}"
# A relative tolerance of 2e-3 in place of the kit header's 1e-3 took 44 % off the run and moved the mean
# enable widths and line end by at most 1 ps on a 250 ns window (loop notes, tolerances).
OPTIONS = f"{ref10.OPTIONS} reltol=2e-3"
# the error must leave its plateau at the preset codes by this much before a settling record starts
FIRST_MOVE_PS = 2.0
# gain fits: the fewest pairs, and the longest lag tried between a cause and the figure that follows it
MIN_GAIN_PAIRS = 8
GAIN_LAG_CYCLES = 24
GAIN_FACTORS = ("integrator_lsb_per_step", "line_ps_per_lsb", "reading_steps_per_ps")
READING_UPDATES = 2


def build_logic(corner, step_ps):
    return spicerun.compile_logic(corner.folder, "loop.vvp",
                                  ("rtl/cosim/dll_ctrl_cosim.sv", "model/tdc_behav.sv", "model/div4_behav.sv",
                                   "model/loop_behav_cosim.sv"),
                                  (f"loop_behav_cosim.step_ps={step_ps:.4f}",))


def input_source():
    """Differential clock, 400 mVppd at the pins with 50 ohm a leg, 50 ps edges."""
    half = PERIOD_PS / 2 - 50
    return "\n".join([
        f"vinp sourcep 0 pulse(0.4 0.8 0 50p 50p {half}p {PERIOD_PS}p)",
        f"vinn sourcen 0 pulse(0.8 0.4 0 50p 50p {half}p {PERIOD_PS}p)",
        "rsourcep sourcep inp 50",
        "rsourcen sourcen inn 50",
    ])


WAVES = ("ck0", "ck0b", "t4", "start", "stop", "en", "sign", "s0", "s1", "s2", "bypass", "locked", "lost", "clk_logic",
         *(f"acc{bit}" for bit in range(ref10.ACC_BITS)))


def settling_deck(corner, line, loads, settings, vvp, stop_ns, end_rise_ps):
    # a straight edge takes 0.6 of its rail-to-rail time from 20 to 80 %
    params = line.segment_params(settings["coarse"]) | {"edge": end_rise_ps / 0.6 * 1e-12}
    if params["d0"] < 0.6 * params["edge"]:
        raise spicerun.SimulationError(f"a behavioural segment of {params['d0'] * 1e12:.0f} ps cannot make an edge of "
                                       f"{params['edge'] * 1e12:.0f} ps")
    segment_params = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    taps = ["ck0", "t1", "t2", "t3", "t4"]
    # d_cosim takes each vector most significant bit first
    inputs = ["sign", "sample", "en", "rst", "t2", "ck0"]
    outputs = ["clk_logic", "done", "bypass", "lost", "search_failed", "trim_failed",
               *[f"acc{bit}" for bit in reversed(range(ref10.ACC_BITS))], "locked", "ring_rst", "s2", "s1", "s0",
               *[f"f{segment}{bit}" for segment in reversed(range(4)) for bit in reversed(range(4))],
               "c2", "c1", "c0", "req", "upd"]
    lines = [
        f'.include "{spicerun.ROOT / "model/segment_behav.spice"}"',
        f'.include "{spicerun.ROOT / "model/spine_behav.spice"}"',
        f".option {OPTIONS}",
        f"vsupply vdd 0 pwl(0 0 {ref10.POWER_UP_NS}n {corner.vdd})",
        input_source(),
        "xrx inp inn ck0 ck0b vdd 0 rx",
    ]
    for segment in range(4):
        codes = {f"f{bit}": f"f{segment}{bit}" for bit in range(4)}
        lines.append(spicerun.instance(f"xsegment{segment + 1}", "segment_behav",
                                       {"in": taps[segment], "out": taps[segment + 1], "c0": "c0", "c1": "c1",
                                        "c2": "c2", **codes, "upd": "upd", "vdd": "vdd", "vss": "0"})
                     + f" {segment_params}")
    lines += [
        spicerun.instance("xmux", "tap_mux", {"ck0b": "ck0b", "t0": "ck0", **{f"t{k}": f"t{k}" for k in range(1, 5)},
                                              "s0": "s0", "s1": "s1", "s2": "s2", "start": "start", "stop": "stop",
                                              "vdd": "vdd", "vss": "0"}),
        spicerun.instance("xenable", "enable_gen", {name: name for name in ("start", "stop", "req", "rst", "bypass",
                                                                           "en", "enb", "sample", "sign", "vdd")}
                          | {"vss": "0"}),
        "xspine ck0 t1 t2 t3 t4 vdd 0 spine_behav " + " ".join(f"c_t{k}={loads[f't{k}']:.4g}" for k in range(5)),
        f"cring_en en 0 {loads['en']:.4g}",
        f"cring_enb enb 0 {loads['enb']:.4g}",
        f"creadout_sample sample 0 {loads['sample']:.4g}",
        f"cdivider_ck0 ck0 0 {loads['divider_ck0']:.4g}",
        f"cdivider_t2 t2 0 {loads['divider_t2']:.4g}",
        f"vrst rst 0 pwl(0 0 {ref10.POWER_UP_NS}n {corner.vdd} {ref10.RESET_NS}n {corner.vdd} "
        f"{ref10.RESET_NS + 0.05}n 0)",
        f"abridge_in [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] bridge_in",
        f".model bridge_in adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f"alogic [{' '.join('d_' + name for name in inputs)}] [{' '.join('d_' + name for name in outputs)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}" {ref10.plusargs(settings)}] delay=1e-12',
        f"abridge_out [{' '.join('d_' + name for name in outputs)}] [{' '.join(outputs)}] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={corner.vdd} t_rise=40p t_fall=40p)",
        *[f"rload_{name} {name} 0 1meg" for name in ("done", "locked", "lost", "clk_logic", "search_failed", "trim_failed",
                                                    *[f"acc{bit}" for bit in range(ref10.ACC_BITS)])],
        *ref10.settled_stop(corner.vdd),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save lock_time {' '.join(WAVES)}",
        SETTLED_STOP,
        f"tran 2p {stop_ns}n 0 30p",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in WAVES),
        "rusage all",
        ".endc",
    ]
    return "\n".join(lines)


def judge(table, vdd, reference_name="ck0", end_name="t4"):
    time = edges.column(table, "time")
    ps = [value * 1e12 for value in time]
    reference = edges.crossings(ps, edges.column(table, reference_name), vdd / 2)
    end = edges.crossings(ps, edges.column(table, end_name), vdd / 2)
    lock_rises = edges.crossings(ps, edges.column(table, "locked"), vdd / 2)
    lock_falls = edges.crossings(ps, edges.column(table, "locked"), vdd / 2, rising=False)
    if not lock_rises:
        return {"locked": 0}
    locked_at = lock_rises[0]
    holds = not [fall for fall in lock_falls if fall > locked_at]
    after = [error - PERIOD_PS / 2 for start, error in edges.delays(reference, end, PERIOD_PS / 2) if start > locked_at]
    updates = len(after) // UPDATE_CYCLES
    figures = {"locked": int(holds and updates >= MIN_UPDATES_AFTER_LOCK), "lock_time_ns": locked_at / 1000,
               "updates_after_lock": updates}
    if after:
        figures["static_error_signed_ps"] = edges.mean(after)
        figures["static_error_ps"] = abs(figures["static_error_signed_ps"])
    return figures


READING = re.compile(r"^reading (\d+) mode (\d+) count (\d+) raw (-?\d+) zero (\d+) tail (\d+) acc (\d+) "
                     r"locked (\d)\s*$", re.M)
MODE_LOCK = 0
MODE_ZERO = 7
# logic figures come in 1/64 step
FRACTION = 64.0


def logic_readings(text):
    """[(time_ps, mode, count, raw, zero, acc, locked)] of every reading that the logic consumed, from its trace."""
    found = [(int(time) / 1000, int(mode), int(count), int(raw) / FRACTION, int(zero) / FRACTION, int(acc),
              int(locked)) for time, mode, count, raw, zero, _, acc, locked in READING.findall(text)]
    if not found:
        raise spicerun.SimulationError("the logic traced no reading")
    return found


# waveform of each node that the lock point is taken from, as the settling deck names it
NODES = {name: name for name in ("ck0", "ck0b", "t4", "en", "s0", "s1", "s2", "bypass")}


def enable_pulses(table, vdd, nodes=NODES):
    """[(rise_ps, width_ps, mode)] of every enable, the mode {bypass s2 s1 s0} read at the enable's rise."""
    ps = [value * 1e12 for value in edges.column(table, "time")]
    rises = edges.crossings(ps, edges.column(table, nodes["en"]), vdd / 2)
    falls = edges.crossings(ps, edges.column(table, nodes["en"]), vdd / 2, rising=False)
    selects = [edges.column(table, nodes[name]) for name in ("s0", "s1", "s2", "bypass")]
    pulses, index = [], 0
    for rise in rises:
        fall = next((edge for edge in falls if edge > rise), None)
        if fall is None:
            break
        while index + 1 < len(ps) and ps[index + 1] <= rise:
            index += 1
        mode = sum((selects[bit][index] > vdd / 2) << bit for bit in range(4))
        pulses.append((rise, fall - rise, mode))
    return pulses


def nearest_delays(reference, delayed, window):
    """For each reference edge, the delayed edge nearest to it within window either way, minus the reference."""
    found = []
    for edge in reference:
        nearest = min(delayed, key=lambda other: abs(other - edge), default=None)
        if nearest is not None and abs(nearest - edge) < window:
            found.append(nearest - edge)
    return found


def lock_split(table, vdd, readings, locked_at_ps, step_ps, nodes=NODES):
    """The static error taken apart after lock, in ps, each term positive for a late line end.

    receiver_ps is where ck0b rises against ck0 plus half a period, so the line end's error against ck0 is
    receiver_ps + detector_ps. detector_ps is t4 against ck0b at the mux inputs, the point where the loop rests.
    It is the lock enable's width less the zero-mode enable's (enable_offset_ps), less the path offset of the
    mux and enable generator between the two modes (path_offset_ps). The enable offset is in turn the logic's
    zero count error (zero_error_ps: its Z against the zero-mode enables it was calibrated on) and its mean
    lock reading after lock (reading_ps).
    """
    ps = [value * 1e12 for value in edges.column(table, "time")]
    level = vdd / 2
    ck0_rises = edges.crossings(ps, edges.column(table, nodes["ck0"]), level)
    ck0b_rises = edges.crossings(ps, edges.column(table, nodes["ck0b"]), level)
    t4_rises = edges.crossings(ps, edges.column(table, nodes["t4"]), level)
    after = [edge for edge in ck0_rises if edge > locked_at_ps]
    if len(after) < MIN_UPDATES_AFTER_LOCK * UPDATE_CYCLES:
        raise edges.WaveformError(f"only {len(after)} input cycles after lock")
    receiver = [delay - PERIOD_PS / 2 for _, delay in edges.delays(after, ck0b_rises, PERIOD_PS / 2)]
    lock_ck0b = [edge for edge in ck0b_rises if edge > locked_at_ps]
    detector = nearest_delays(lock_ck0b, t4_rises, PERIOD_PS / 4)

    pulses = enable_pulses(table, vdd, nodes)
    lock_widths = [width for rise, width, mode in pulses if mode == MODE_LOCK and rise > locked_at_ps]
    zero_widths = [width for _, width, mode in pulses if mode == MODE_ZERO]
    if not lock_widths or not zero_widths:
        raise edges.WaveformError("no lock-mode enable after lock or no zero-mode enable")
    zero = [reading[4] for reading in readings if reading[1] == MODE_LOCK]
    lock_readings = [reading[3] for reading in readings if reading[1] == MODE_LOCK and reading[0] > locked_at_ps]
    if not zero or not lock_readings:
        raise spicerun.SimulationError("the logic traced no lock reading after lock")
    enable_offset = edges.mean(lock_widths) - edges.mean(zero_widths)
    split = {
        "receiver_ps": edges.mean(receiver),
        "detector_ps": edges.mean(detector),
        "enable_offset_ps": enable_offset,
        "zero_error_ps": zero[-1] * step_ps - edges.mean(zero_widths),
        "reading_ps": edges.mean(lock_readings) * step_ps,
        "zero_steps": zero[-1],
        "lock_enable_ps": edges.mean(lock_widths),
        "zero_enable_ps": edges.mean(zero_widths),
    }
    split["path_offset_ps"] = enable_offset - split["detector_ps"]
    return split


def start_acc(line, coarse, fine):
    """Integrator preset (1/256 code) that puts the line end START_ERROR_PS late (early if negative); never the reset value, so that
    the load of the preset shows."""
    late = fine + START_ERROR_PS / (line.delay(coarse, 1) - line.delay(coarse, 0))
    acc = max(0, min(4095, round(late * 256)))
    return acc + 1 if acc == 2048 else acc


def tracking_record(table, vdd, preset_acc, reference_name="ck0", end_name="t4"):
    """[(time_ns, error_ps)] of every input cycle from one logic cycle after the integrator took preset_acc, when
    the segments hold the preset codes, to the end of the run."""
    ps = [value * 1e12 for value in edges.column(table, "time")]
    acc = [sum((edges.column(table, f"acc{bit}")[index] > vdd / 2) << bit for bit in range(ref10.ACC_BITS))
           for index in range(len(ps))]
    loaded = next((index for index in range(len(ps)) if acc[index] == preset_acc), None)
    if loaded is None:
        raise spicerun.SimulationError(f"the integrator never took its preset {preset_acc}")
    start = ps[loaded] + UPDATE_CYCLES * PERIOD_PS
    reference = edges.crossings(ps, edges.column(table, reference_name), vdd / 2)
    end = edges.crossings(ps, edges.column(table, end_name), vdd / 2)
    return [(edge / 1000, delay - PERIOD_PS / 2) for edge, delay in edges.delays(reference, end, PERIOD_PS / 2)
            if edge >= start]


def fine_lsb(line, coarse):
    """The line's step in ps when one segment's fine code moves by one, at the given coarse code."""
    return (line.high[coarse] - line.low[coarse]) / 15 / 4


def held(samples, moment):
    """The value of the last (time, value) sample at or before moment, or None before the first."""
    index = bisect.bisect_right([time for time, _ in samples], moment)
    return samples[index - 1][1] if index else None


def straight_fit(pairs):
    """Least-squares line through (x, y) pairs: (slope, mean squared residual)."""
    if len(pairs) < MIN_GAIN_PAIRS:
        raise model.RecordError(f"only {len(pairs)} pairs for a gain fit")
    x_mean = sum(x for x, _ in pairs) / len(pairs)
    y_mean = sum(y for _, y in pairs) / len(pairs)
    spread = sum((x - x_mean) ** 2 for x, _ in pairs)
    if spread == 0:
        raise model.RecordError("a gain fit on pairs that never move")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in pairs) / spread
    residual = sum((y - y_mean - slope * (x - x_mean)) ** 2 for x, y in pairs) / len(pairs)
    return slope, residual


def lagged_slope(points, samples, lags_ps):
    """Slope of each point's value on the sample value held a lag before it, at the lag that fits best:
    (slope, lag_ps). points and samples are (time_ps, value)."""
    fits_by_lag = []
    for lag in lags_ps:
        pairs = [(held(samples, time - lag), value) for time, value in points]
        try:
            fits_by_lag.append((*straight_fit([(x, y) for x, y in pairs if x is not None]), lag))
        except model.RecordError:
            continue
    if not fits_by_lag:
        raise model.RecordError("no lag gives enough pairs for a gain fit")
    slope, _, lag = min(fits_by_lag, key=lambda fit: fit[1])
    return slope, lag


def loop_gain(readings, record, step_ps):
    """Loop gain per update and its factors, from the reading trace and the line-end record [(time_ns, error_ps)]
    of one run, over the record's span.

    The integrator's move per step of reading is taken from each lock-mode reading and the integrator's change by
    the next, the line delay per integrator LSB from the line end against the integrator's code bits at the lag
    that fits best, and the reading per ps of line error from each reading against the line end that it
    measured."""
    start, end = record[0][0] * 1000, record[-1][0] * 1000
    kept = [reading for reading in readings if reading[1] == MODE_LOCK and start <= reading[0] <= end]
    update_ps = UPDATE_CYCLES * PERIOD_PS
    # readings before the integrator's first move came before the loop filter acted
    first = next((index for index, (this, following) in enumerate(zip(kept, kept[1:])) if following[5] != this[5]),
                 None)
    if first is None:
        raise model.RecordError("the integrator never moved over the record")
    moves = [(this[3], following[5] - this[5]) for this, following in zip(kept[first:], kept[first + 1:])
             if following[0] - this[0] < 1.5 * update_ps]
    integrator, _ = straight_fit(moves)
    # the integrator's low six bits carry fractions of a segment LSB that no code shows
    codes = [(reading[0], reading[5] >> 6 << 6) for reading in readings]
    errors = [(time * 1000, error) for time, error in record]
    lags = [cycles * PERIOD_PS for cycles in range(GAIN_LAG_CYCLES + 1)]
    line_gain, line_lag = lagged_slope(errors, codes, lags)
    # A reading is traced two updates after the launch of the edge that it measured. Half a cycle less takes that
    # edge's sample whatever the trace's phase, and a fixed lag avoids the lag search, which whole-step readings
    # leave without a clear best.
    reading_lag = READING_UPDATES * update_ps - PERIOD_PS / 2
    measured = [(held(errors, reading[0] - reading_lag), reading[3]) for reading in kept]
    detector, _ = straight_fit([(error, reading) for error, reading in measured if error is not None])
    return {"integrator_lsb_per_step": integrator, "line_ps_per_lsb": line_gain, "line_lag_ns": line_lag / 1000,
            "reading_steps_per_ps": detector, "detector_gain": detector * step_ps,
            "loop_gain": -integrator * line_gain * detector}


def settling(record, lsb_ps):
    """Time constant in ns of a record [(time_ns, error_ps)] of either run, from its first move."""
    moved = model.from_plateau_move(record, FIRST_MOVE_PS)
    return model.settling_time_constant([time for time, _ in moved], [error for _, error in moved], lsb_ps), moved


def show(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}", flush=True)


def compare(corner, table, text, line, enable, settings, coarse):
    """Settling and loop gain of the settling run and of the model on the same start, and their ratios."""
    lsb = fine_lsb(line, coarse)
    show({"fine_lsb_ps": lsb})
    transistor_ns, moved = settling(tracking_record(table, corner.vdd, settings["acc"]), lsb)
    show({"settling_ns": transistor_ns, "start_error_ps": moved[0][1]})
    transistor = loop_gain(logic_readings(text), moved, enable["step_ps"])
    show(transistor)

    started = model.subprocess_cpu()
    model_record, model_text = model.step_response(corner, line, enable, PERIOD_PS, settings)
    model_ns, model_moved = settling(model_record, lsb)
    show({"settling_ns": model_ns, "start_error_ps": model_moved[0][1],
          "cpu_min": (model.subprocess_cpu() - started) / 60}, "model_")
    reference = loop_gain(logic_readings(model_text), model_moved, enable["step_ps"])
    show(reference, "model_")
    show({"model_ratio": model_ns / transistor_ns})

    ratios = {name: reference[name] / transistor[name] for name in (*GAIN_FACTORS, "loop_gain")}
    show({f"{name}_ratio": value for name, value in ratios.items()}, "model_over_")
    furthest = furthest_factor({name: ratios[name] for name in GAIN_FACTORS})
    print(f"note: of the loop gain's factors, the model's {furthest} differs most from the settling run's, "
          f"{ratios[furthest]:.3f} times", flush=True)


def furthest_factor(ratios):
    """The name whose ratio lies furthest from 1 either way."""
    return max(ratios, key=lambda name: abs(math.log(abs(ratios[name]))) if ratios[name] else math.inf)


def guarded_comparison(folder, *arguments):
    """compare, with any failure left as a note and the message in the run folder's comparison.txt.

    Lock and static error stand on the settling run alone, so nothing in the comparison may end the bench with an
    error. Without it model_ratio goes unprinted and its row fails alone."""
    try:
        compare(*arguments)
    except model.RecordError as refusal:
        print(f"note: no model_ratio, because {' '.join(str(refusal).split())}", flush=True)
    except Exception as failure:
        (folder / "comparison.txt").write_text(f"{type(failure).__name__}: {failure}\n")
        print(f"note: no model_ratio, because the comparison stopped in {type(failure).__name__} "
              "(comparison.txt in the run folder holds the message)", flush=True)


def main():
    corner = spicerun.Corner.from_signoff()
    loads, load_cpu = loop_fits.input_loads(corner)
    line, _, line_cpu = loop_fits.line_fit(corner, loads)
    enable, enable_cpu = fits.enable(corner)
    coarse, fine = line.codes_for(PERIOD_PS / 2)
    end_rise_ps = loop_fits.end_rise(corner, coarse)
    settings = ref10.start_settings(coarse, start_acc(line, coarse, fine), CALIBRATION_LOG2)
    vvp = build_logic(corner, enable["step_ps"])
    text, settle_cpu = spicerun.run(corner, "settling", settling_deck(corner, line, loads, settings, vvp, STOP_NS,
                                                                           end_rise_ps))
    table = edges.read_table(corner.folder / "waves.txt")
    figures = judge(table, corner.vdd) | {
        "step_ps": enable["step_ps"], "coarse": coarse, "start_acc": settings["acc"],
        "end_rise_ps": end_rise_ps,
        "fit_cpu_min": load_cpu + line_cpu + enable_cpu, "settling_cpu_min": settle_cpu}
    show(figures)
    if figures["locked"]:
        try:
            show(lock_split(table, corner.vdd, logic_readings(text), figures["lock_time_ns"] * 1000,
                            enable["step_ps"]))
        except (spicerun.SimulationError, edges.WaveformError) as refusal:
            print(f"note: no lock split, because {refusal}", flush=True)

    guarded_comparison(corner.folder, corner, table, text, line, enable, settings, coarse)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.WaveformError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

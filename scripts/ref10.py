"""Command bench ref10: block fits, then ten reference cycles (ten updates) on the whole transistor deck.

The logic first calibrates its zero counts in the same run, with the short calibration setting, and then starts
tracking from preset codes about five TDC steps early. Each reading is taken from the integrator's change, and
compared with the time error of the cycle that the detector measured.
"""

import sys

import edges
import fits
import loop_fits
import spicerun

PERIOD_PS = 2000.0
PRESET_STEPS = 5.0
RESET_NS = 4.0
POWER_UP_NS = 1.0
UPDATES = 10
UPDATE_CYCLES = 4
# The run stops one logic edge after the last update that it reads, when the logic wrapper raises done, and here
# at the latest. The first update comes on the sixteenth logic edge: five while the ring leaves reset and the
# readout fills, the two calibration blocks of 2^CALIBRATION_LOG2 readings with their mode changes, and the preset
# load. The stop leaves one edge spare beside the divider's start, which takes up to 7 ns after reset.
FIRST_UPDATE_EDGE = 17
STOP_NS = RESET_NS + (FIRST_UPDATE_EDGE + UPDATES + 2) * UPDATE_CYCLES * PERIOD_PS / 1000
ACC_BITS = 12
TRTOL = 1
# KLU gives the same figures as the default sparse solver in a tenth less CPU (loop notes, tolerances)
OPTIONS = f"trtol={TRTOL} klu"
# the step is held below this between edges; at the edges trtol sets it
MAX_STEP_PS = 30
CALIBRATION_LOG2 = 1
# logic edges from the edge that opens a measurement window to the integrator's change
READING_LATENCY = 3
# a reading of one step moves the integrator by 1/16 code, 16 of its LSBs
ACC_PER_STEP = 16
# A settling run stops this long after lock. The static error needs 16 updates (130 ns), but the record's settled
# stretch must also outlast the loop's dither of about a fine code, or the model comparison refuses it.
SETTLED_NS = 300.0
SETTLED_STOP = f"stop when v(lock_time) > {SETTLED_NS / 1000}"
WAVES = ("xdut.ck0b", "xdut.t4", "xdut.en", "sign", "clk_logic", *(f"acc{bit}" for bit in range(ACC_BITS)))


def build_logic(corner):
    return spicerun.compile_logic(corner.folder, "dll_ctrl.vvp", ("rtl/cosim/dll_ctrl_cosim.sv",))


def plusargs(settings):
    return " ".join(f'"+{name}={value}"' for name, value in settings.items())


def start_settings(coarse, acc, calibration_log2=CALIBRATION_LOG2):
    """Register settings for a start in tracking from preset codes, after the logic's own zero calibration."""
    return {"track": 1, "coarse": coarse, "acc": acc, "orientation": 0, "trim": 0, "background": 0,
            "cal": calibration_log2}


def settled_stop(vdd):
    """A clock of the time since lock, in volts a microsecond, for a run that stops once it has settled."""
    return [f"block_time 0 lock_time i = 1e-6 * (v(locked) > {vdd / 2} ? 1 : 0)", "clock_time lock_time 0 1p"]


def whole_deck(corner, settings, vvp, stop_ns=STOP_NS, waves=None, until_settled=False):
    fine = [f"f{segment}{bit}" for segment in range(4) for bit in range(4)]
    q = [f"q{bit}" for bit in range(21)]
    counters = [f"n{bit}" for bit in range(4)] + [f"m{bit}" for bit in range(4)]
    # d_cosim takes each vector most significant bit first
    inputs = ["sign", *reversed(counters), *reversed(q), "rst", "clk_logic"]
    outputs = ["done", "bypass", "lost", "search_failed", "trim_failed",
               *[f"acc{bit}" for bit in reversed(range(ACC_BITS))],
               "locked", "ring_rst", "s2", "s1", "s0", *reversed(fine), "c2", "c1", "c0"]
    half = PERIOD_PS / 2 - 50
    nodes = {port: port for port in spicerun.ports("dll_top")} | {"vss": "0"}
    lines = [
        f'.include "{spicerun.ROOT / "circuits/line.spice"}"',
        f'.include "{spicerun.ROOT / "circuits/dll_top.spice"}"',
        # ngspice holds trtol at 1 in any deck with XSPICE devices, whatever this option says
        f".option {OPTIONS}",
        # The receiver is AC coupled, so at DC both its outputs sit at the trip point and every clocked node
        # downstream is undefined (no operating point at fast, -40 C). The deck powers up from 0 V instead.
        f"vsupply vdd 0 pwl(0 0 {POWER_UP_NS}n {corner.vdd})",
        f"vinp sourcep 0 pulse(0.4 0.8 0 50p 50p {half}p {PERIOD_PS}p)",
        f"vinn sourcen 0 pulse(0.8 0.4 0 50p 50p {half}p {PERIOD_PS}p)",
        "rsourcep sourcep inp 50",
        "rsourcen sourcen inn 50",
        spicerun.instance("xdut", "dll_top", nodes),
        f"vrst rst 0 pwl(0 0 {POWER_UP_NS}n {corner.vdd} {RESET_NS}n {corner.vdd} {RESET_NS + 0.05}n 0)",
        f"abridge_in [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] bridge_in",
        f".model bridge_in adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f"alogic [{' '.join('d_' + name for name in inputs)}] [{' '.join('d_' + name for name in outputs)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}" {plusargs(settings)}] delay=1e-12',
        f"abridge_out [{' '.join('d_' + name for name in outputs)}] [{' '.join(outputs)}] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={corner.vdd} t_rise=40p t_fall=40p)",
        *[f"rload_{name} {name} 0 1meg" for name in ("done", "locked", "lost", "search_failed", "trim_failed",
                                                    *[f"acc{bit}" for bit in range(ACC_BITS)])],
        *(settled_stop(corner.vdd) if until_settled else ()),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join((*(waves or WAVES), *(("lock_time",) if until_settled else ("done", "vsupply#branch")))),
        SETTLED_STOP if until_settled else f"stop when v(done) > {corner.vdd / 2}",
        f"tran 2p {stop_ns:.3f}n 0 {MAX_STEP_PS}p",
        *(() if until_settled else (
            "let end_time = time[length(time) - 1]",
            f"meas tran supply_current avg i(vsupply) from={RESET_NS + 8:.3f}n to=$&end_time",
            f"let power_mw = -supply_current * {corner.vdd} * 1000",
            "print power_mw")),
        "wrdata waves.txt " + " ".join(f"v({name})" for name in waves or WAVES),
        ".endc",
    ]
    return "\n".join(lines)


def acc_at(table, index, vdd):
    return sum((edges.column(table, f"acc{bit}")[index] > vdd / 2) << bit for bit in range(ACC_BITS))


def readings(table, vdd, step_ps, preset_acc):
    """(reading, measured error) in steps for each tracking update, both positive for a line end that came early.

    Tracking starts when the integrator takes preset_acc, and from its first change on every logic edge is an
    update. The integrator changes READING_LATENCY logic edges after the edge that opened its measurement window,
    and the window holds one enable pulse.
    """
    ps = [value * 1e12 for value in edges.column(table, "time")]
    start = edges.crossings(ps, edges.column(table, "xdut.ck0b"), vdd / 2)
    stop = edges.crossings(ps, edges.column(table, "xdut.t4"), vdd / 2)
    enables = edges.crossings(ps, edges.column(table, "xdut.en"), vdd / 2)
    clocks = [edge for edge in edges.crossings(ps, edges.column(table, "clk_logic"), vdd / 2) if edge > RESET_NS * 1000]
    index = 0

    def acc_before(moment):
        nonlocal index
        while index + 1 < len(ps) and ps[index + 1] < moment:
            index += 1
        return acc_at(table, index, vdd)

    values = [acc_before(clock - 100) for clock in clocks] + [acc_before(ps[-1])]
    loaded = next((number for number in range(1, len(values)) if values[number] == preset_acc), None)
    if loaded is None:
        raise spicerun.SimulationError(f"the integrator never took its preset {preset_acc}")
    first = next((number for number in range(loaded, len(clocks)) if values[number + 1] != values[number]), None)
    if first is None:
        raise spicerun.SimulationError("the integrator never moved from its preset")
    pairs = []
    for number in range(max(first, READING_LATENCY), len(clocks)):
        change = (values[number + 1] - values[number]) / ACC_PER_STEP
        window = [edge for edge in enables
                  if clocks[number - READING_LATENCY] < edge < clocks[number - READING_LATENCY + 1]]
        if len(window) != 1:
            raise spicerun.SimulationError(f"{len(window)} enable pulses before logic edge {number}")
        opened = min(start, key=lambda edge: abs(edge - window[0]))
        end = min(stop, key=lambda edge: abs(edge - opened))
        pairs.append((change, (opened - end) / step_ps))
    return pairs


def main():
    corner = spicerun.Corner.from_signoff()
    loads, load_cpu = loop_fits.input_loads(corner)
    line, _, line_cpu = loop_fits.line_fit(corner, loads)
    step, ring_cpu = fits.tdc_step(corner)
    coarse, fine = line.codes_for(PERIOD_PS / 2 - PRESET_STEPS * step)
    acc = max(0, min(4095, round(fine * 256)))
    settings = start_settings(coarse, acc + 1 if acc == 2048 else acc) | {"updates": UPDATES}
    vvp = build_logic(corner)
    text, run_cpu = spicerun.run(corner, "ref10", whole_deck(corner, settings, vvp))
    values = spicerun.figures(text)
    if "power_mw" not in values:
        raise spicerun.SimulationError("the whole deck printed no power_mw")
    pairs = readings(edges.read_table(corner.folder / "waves.txt"), corner.vdd, step, settings["acc"])[:UPDATES]
    if len(pairs) < UPDATES:
        raise spicerun.SimulationError(f"only {len(pairs)} updates in the run")
    read, measured = [reading for reading, _ in pairs], [error for _, error in pairs]
    figures = {
        "count_error_steps": abs(edges.mean(read) - edges.mean(measured)),
        "mean_reading_steps": edges.mean(read),
        "mean_error_steps": edges.mean(measured),
        "sign_ok": int(sum(read) * PRESET_STEPS > 0),
        "power_mw": values["power_mw"],
        "step_ps": step,
        "coarse": coarse,
        "start_acc": settings["acc"],
        "fit_cpu_min": load_cpu + line_cpu + ring_cpu,
        "run_cpu_min": run_cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

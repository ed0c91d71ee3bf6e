"""Command bench ref10: block fits, then ten reference cycles (ten updates) on the whole transistor deck.

The deck starts in lock with a preset error of about five TDC steps, the line end early. Each reading is taken from
the integrator's change, and compared with the time error of the cycle that the detector measured.
"""

import subprocess
import sys

import edges
import fits
import spicerun

PERIOD_PS = 2000.0
PRESET_STEPS = 5.0
RESET_NS = 6.0
UPDATES = 10
UPDATE_CYCLES = 4
# the first update after reset has no previous position, and one more covers the logic's latency
STOP_NS = RESET_NS + (UPDATES + 3) * UPDATE_CYCLES * PERIOD_PS / 1000
ACC_BITS = 10


def build_logic(corner):
    vvp = corner.folder / "dll_ctrl.vvp"
    sources = [spicerun.ROOT / name for name in
               ("rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/lock_detect.sv", "rtl/dll_ctrl.sv",
                "rtl/cosim/dll_ctrl_cosim.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)], capture_output=True, text=True)
    if done.returncode:
        raise spicerun.SimulationError(f"iverilog: {done.stderr.strip()[:400]}")
    return vvp


def whole_deck(corner, coarse, acc, vvp):
    fine = [f"f{segment}{bit}" for segment in range(4) for bit in range(4)]
    q = [f"q{bit}" for bit in range(21)]
    counters = [f"n{bit}" for bit in range(4)] + [f"m{bit}" for bit in range(4)]
    lanes = [f"l{lane}p{phase}" for lane in range(4) for phase in range(8)]
    inputs = ["clk_logic", "rst", *q, *counters, "sign"]
    outputs = ["c0", "c1", "c2", *fine, "s0", "s1", "s2", "ring_rst", "locked", *[f"acc{bit}" for bit in range(ACC_BITS)]]
    half = PERIOD_PS / 2 - 50
    ports = ["inp", "inn", "c0", "c1", "c2", *fine, "s0", "s1", "s2", "rst", "ring_rst", "clk_logic", *q, *counters,
             "sign", *lanes, "vdd", "0"]
    lines = [
        f'.include "{spicerun.ROOT / "circuits/line.spice"}"',
        f'.include "{spicerun.ROOT / "circuits/dll_top.spice"}"',
        f"vsupply vdd 0 {corner.vdd}",
        f"vinp sourcep 0 pulse(0.4 0.8 0 50p 50p {half}p {PERIOD_PS}p)",
        f"vinn sourcen 0 pulse(0.8 0.4 0 50p 50p {half}p {PERIOD_PS}p)",
        "rsourcep sourcep inp 50",
        "rsourcen sourcen inn 50",
        "xdut " + " ".join(ports) + " dll_top",
        f"vrst rst 0 pwl(0 {corner.vdd} {RESET_NS}n {corner.vdd} {RESET_NS + 0.05}n 0)",
        f"abridge_in [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] bridge_in",
        f".model bridge_in adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=1e-13 fall_delay=1e-13)",
        f"alogic [{' '.join('d_' + name for name in inputs)}] [{' '.join('d_' + name for name in outputs)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}" "+coarse={coarse}" "+acc={acc}"] delay=1e-13',
        f"abridge_out [{' '.join('d_' + name for name in outputs)}] [{' '.join(outputs)}] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={corner.vdd} t_rise=40p t_fall=40p)",
        *[f"rload_{name} {name} 0 1meg" for name in ("locked", *[f"acc{bit}" for bit in range(ACC_BITS)])],
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {STOP_NS:.3f}n 0 10p",
        "meas tran supply_current avg i(vsupply) from={:.3f}n to={:.3f}n".format(RESET_NS + 8, STOP_NS),
        "let power_mw = -supply_current * {} * 1000".format(corner.vdd),
        "print power_mw",
        "wrdata waves.txt v(xdut.ck0b) v(xdut.t4) v(xdut.en) v(xdut.sign) v(clk_logic) "
        + " ".join(f"v(acc{bit})" for bit in range(ACC_BITS)),
        ".endc",
    ]
    return "\n".join(lines)


def acc_at(table, index, vdd):
    return sum((edges.column(table, f"acc{bit}")[index] > vdd / 2) << bit for bit in range(ACC_BITS))


def judge(table, vdd, step_ps):
    ps = [value * 1e12 for value in edges.column(table, "time")]
    start = edges.crossings(ps, edges.column(table, "xdut.ck0b"), vdd / 2)
    stop = edges.crossings(ps, edges.column(table, "xdut.t4"), vdd / 2)
    enables = edges.crossings(ps, edges.column(table, "xdut.en"), vdd / 2)
    clocks = edges.crossings(ps, edges.column(table, "clk_logic"), vdd / 2)
    # integrator value just before each logic clock edge
    values = []
    for clock in clocks:
        index = max(i for i, time in enumerate(ps) if time < clock - 100)
        values.append((clock, acc_at(table, index, vdd)))
    errors = []
    for enable in enables:
        nearest = min(start, key=lambda edge: abs(edge - enable))
        end = min(stop, key=lambda edge: abs(edge - nearest))
        errors.append((enable, nearest - end))
    return values, errors


def main():
    corner = spicerun.Corner.from_signoff()
    line, line_cpu = fits.line(corner)
    step, ring_cpu = fits.tdc_step(corner)
    coarse, fine = line.codes_for(PERIOD_PS / 2 - PRESET_STEPS * step)
    acc = max(0, min(1023, round(fine * 64)))
    vvp = build_logic(corner)
    text, run_cpu = spicerun.run(corner, "ref10", whole_deck(corner, coarse, acc, vvp), minutes=55)
    values = spicerun.figures(text)
    if "power_mw" not in values:
        raise spicerun.SimulationError("the whole deck printed no power_mw")
    integrator, errors = judge(edges.read_table(corner.folder / "waves.txt"), corner.vdd, step)
    changes = [(later[0], (later[1] - earlier[1]) / 4) for earlier, later in zip(integrator, integrator[1:])]
    readings = [change for time, change in changes if change != 0][:UPDATES]
    measured = [error / step for time, error in errors][1:UPDATES + 1]
    if len(readings) < UPDATES or len(measured) < UPDATES:
        raise spicerun.SimulationError(f"only {len(readings)} readings and {len(measured)} measurements in the run")
    figures = {
        "count_error_steps": abs(edges.mean(readings) - edges.mean(measured)),
        "mean_reading_steps": edges.mean(readings),
        "mean_error_steps": edges.mean(measured),
        "sign_ok": int((integrator[-1][1] - integrator[0][1]) * PRESET_STEPS > 0),
        "power_mw": values["power_mw"],
        "step_ps": step,
        "fit_cpu_min": line_cpu + ring_cpu,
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

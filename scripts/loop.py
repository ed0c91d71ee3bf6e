"""Command bench loop: block fits at the corner, then the settling run of the closed loop.

The settling run has rx, tap_mux and enable_gen as transistors; the segments, TDC and divider are behavioural,
fitted at the corner; the logic is co-simulated. It starts 60 to 100 ps from lock and runs until settled.
"""

import sys

import edges
import fits
import spicerun

PERIOD_PS = 2000.0
START_ERROR_PS = 80.0
RESET_NS = 20.0
STOP_NS = 900.0
UPDATE_CYCLES = 4
MIN_UPDATES_AFTER_LOCK = 16
RING_INPUT_FF = 60.0


def build_logic(corner, step_ps):
    return spicerun.compile_logic(corner.folder, "loop.vvp",
                                  ("model/tdc_behav.sv", "model/div4_behav.sv", "model/loop_behav_cosim.sv"),
                                  (f"loop_behav_cosim.step_ps={step_ps:.4f}",))


def input_source(vdd):
    """Differential clock, 400 mVppd at the pins with 50 ohm a leg, 50 ps edges."""
    half = PERIOD_PS / 2 - 50
    return "\n".join([
        f"vinp sourcep 0 pulse(0.4 0.8 0 50p 50p {half}p {PERIOD_PS}p)",
        f"vinn sourcen 0 pulse(0.8 0.4 0 50p 50p {half}p {PERIOD_PS}p)",
        "rsourcep sourcep inp 50",
        "rsourcen sourcen inn 50",
    ])


def settling_deck(corner, line, coarse, acc, zero, vvp):
    params = line.segment_params(coarse)
    segment_params = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    taps = ["ck0", "t1", "t2", "t3", "t4"]
    # d_cosim takes each vector most significant bit first
    inputs = ["sign", "sample", "en", "rst", "t2", "ck0"]
    outputs = ["clk_logic", "lost", *[f"acc{bit}" for bit in reversed(range(10))], "locked", "ring_rst",
               "s2", "s1", "s0", *[f"f{segment}{bit}" for segment in reversed(range(4)) for bit in reversed(range(4))],
               "c2", "c1", "c0", "req"]
    lines = [
        f'.include "{spicerun.ROOT / "model/segment_behav.spice"}"',
        f"vsupply vdd 0 {corner.vdd}",
        input_source(corner.vdd),
        "xrx inp inn ck0 ck0b vdd 0 rx",
    ]
    for segment in range(4):
        codes = " ".join(f"f{segment}{bit}" for bit in range(4))
        lines.append(f"xsegment{segment + 1} {taps[segment]} c0 c1 c2 {codes} {taps[segment + 1]} vdd 0 segment_behav "
                     f"{segment_params}")
    lines += [
        "xmux ck0b ck0 t1 t2 t3 t4 s0 s1 s2 start stop vdd 0 tap_mux",
        "xenable start stop req rst en enb sample sign vdd 0 enable_gen",
        f"cring_en en 0 {RING_INPUT_FF}f",
        f"cring_enb enb 0 {RING_INPUT_FF}f",
        f"vrst rst 0 pwl(0 {corner.vdd} {RESET_NS}n {corner.vdd} {RESET_NS + 0.05}n 0)",
        f"abridge_in [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] bridge_in",
        f".model bridge_in adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f"alogic [{' '.join('d_' + name for name in inputs)}] [{' '.join('d_' + name for name in outputs)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}" "+coarse={coarse}" "+acc={acc}" "+zero={zero}"] delay=1e-12',
        f"abridge_out [{' '.join('d_' + name for name in outputs)}] [{' '.join(outputs)}] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={corner.vdd} t_rise=40p t_fall=40p)",
        *[f"rload_{name} {name} 0 1meg" for name in ("locked", "lost", "clk_logic", *[f"acc{bit}" for bit in range(10)])],
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {STOP_NS}n 0 15p",
        "wrdata waves.txt v(ck0) v(t4) v(locked) v(lost) v(clk_logic) " + " ".join(f"v(acc{bit})" for bit in range(10)),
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


def main():
    corner = spicerun.Corner.from_signoff()
    line, line_cpu = fits.line(corner)
    step, ring_cpu = fits.tdc_step(corner)
    zero, _, zero_width, zero_cpu = fits.zero_count(corner, step)
    coarse, fine = line.codes_for(PERIOD_PS / 2)
    start_fine = fine + START_ERROR_PS / (line.delay(coarse, 1) - line.delay(coarse, 0))
    acc = max(0, min(1023, round(start_fine * 64)))
    vvp = build_logic(corner, step)
    _, settle_cpu = spicerun.run(corner, "settling", settling_deck(corner, line, coarse, acc, zero, vvp), minutes=40)
    figures = judge(edges.read_table(corner.folder / "waves.txt"), corner.vdd)
    figures |= {"step_ps": step, "zero_count": zero, "en_zero_ps": zero_width, "coarse": coarse, "start_acc": acc,
                "fit_cpu_min": line_cpu + ring_cpu + zero_cpu,
                "settling_cpu_min": settle_cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

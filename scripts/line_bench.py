"""Writes benches/line.sp, the line bench: one state for each code setting, each applied through upd."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# clock period of each coarse code: 600 MHz up to the codes the search reaches there at every corner, 400 MHz
# for the codes it reaches at typ and fast, and 200 MHz for the top codes, which the search reaches only at
# fast, where a segment is short enough to settle at 400 MHz too
PERIOD_NS = {0: 1.0 / 0.6, 1: 1.0 / 0.6, 2: 1.0 / 0.6, 3: 2.5, 4: 2.5, 5: 5.0, 6: 5.0, 7: 5.0}
CYCLES_PER_STATE = 3
# fine codes between the ends of the sweep are timed on their rising edge alone
RISE_ONLY_CYCLES = 2
# at 200 MHz the whole line delay fits in one cycle at every corner, so a state lasts two cycles and is timed on
# the first edges of the next state, which every segment passes before it takes the next code
SHORT_PERIOD_NS = 5.0
SHORT_CYCLES = 2
# the last timed fall crosses the line within 3.6 ns at every corner
TAIL_CYCLES = 1
TAIL_NS = 4.0
WARMUP_CYCLES = 2
# the open caps' plates start far from their running levels, so the first edges are slow
WARMUP_PERIOD_NS = 5.0
EDGE_NS = 0.04
CODE_DELAY_NS = 0.45
SWEEP_COARSE = 2
LOCK_LOW_NS, LOCK_HIGH_NS = 0.83, 1.25


def bridged(coarse):
    """True for the last coarse code of a clock period, whose step to the next code is timed with that next code
    run once more at the same period."""
    return coarse < 7 and PERIOD_NS[coarse + 1] != PERIOD_NS[coarse]


def bridge(coarse):
    return f"c{coarse + 1}_bridge"


def states():
    """(name, coarse, fine, period in ns) in rising order of delay, the fine sweep taking the place of its coarse code.

    Every step between states is at most a coarse step down, as the logic makes them, because a segment applies a
    new code between a rising edge and the falling edge after it, so a large step down narrows that high pulse.
    """
    found = []
    for coarse in range(8):
        period = PERIOD_NS[coarse]
        if coarse == SWEEP_COARSE:
            found += [(f"f{fine}", coarse, fine, period) for fine in range(16)]
        else:
            found += [(f"c{coarse}_{side}", coarse, fine, period) for side, fine in (("lo", 0), ("hi", 15))]
        if bridged(coarse):
            found.append((bridge(coarse), coarse + 1, 0, period))
    return found


def rise_only(name):
    return name.startswith("f") and name not in ("f0", "f15")


def cycles(name, period):
    if rise_only(name):
        return RISE_ONLY_CYCLES
    return SHORT_CYCLES if period == SHORT_PERIOD_NS else CYCLES_PER_STATE


def update_window(name, period):
    """Where upd rises and falls, in cycles from the start of a state.

    A segment holds upd as its middle node settles low after a rising edge, so upd is low at that moment for the
    edge that times the state before, in every segment and at every corner, and high for the rising edge ahead of
    the one that times this state."""
    if rise_only(name):
        return 0.3, 1.7
    if period == SHORT_PERIOD_NS:
        return 0.84, 1.8
    return 0.5, 2.5


def timeline():
    """Clock rising edges with their periods, state start times, and the number of each state's measured rising
    edge, the third after the state starts, which is the first of the next state in states of two cycles."""
    rises, periods, starts, measured = [], [], [], []
    time = 1.0
    for _ in range(WARMUP_CYCLES):
        rises.append(time)
        periods.append(WARMUP_PERIOD_NS)
        time += WARMUP_PERIOD_NS
    table = states()
    for name, _, _, period in table:
        starts.append(time)
        measured.append(len(rises) + 3)
        for _ in range(cycles(name, period)):
            rises.append(time)
            periods.append(period)
            time += period
    for _ in range(TAIL_CYCLES):
        rises.append(time)
        periods.append(table[-1][3])
        time += table[-1][3]
    return rises, periods, starts, measured, time - table[-1][3] / 2 + TAIL_NS


def pwl(points):
    words = [f"{time:.4f}n {level}" for time, level in points]
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines) + ")"


def clock_source(rises, periods):
    points = [(0, 0)]
    for rise, period in zip(rises, periods):
        points += [(rise, 0), (rise + EDGE_NS, "{vdd}"), (rise + period / 2, "{vdd}"), (rise + period / 2 + EDGE_NS, 0)]
    return "vclock clock 0 pwl(\n" + pwl(points)


def step_source(name, node, levels, starts):
    """A code line at 0 through the warm-up that takes level[i] from starts[i] on; 50 ps edges."""
    points = [(0, 0)]
    for level, before, start in zip(levels, [0] + levels, starts):
        if level != before:
            points += [(start, "{vdd}" if before else 0), (start + 0.05, "{vdd}" if level else 0)]
    return f"{name} {node} 0 pwl(\n" + pwl(points)


def deck():
    rises, periods, starts, measured, stop = timeline()
    table = states()
    out = ["line bench: delay at every coarse code with the fine codes lowest and highest, and at every fine code of coarse 2",
           "* generated by scripts/line_bench.py",
           "",
           ".include circuits/line.spice",
           "",
           "vsupply vdd 0 {vdd}",
           "vline vdd_line 0 {vdd}",
           "",
           "* clock through a stand-in for a segment at coarse 2 and fine 8 (its first stage, one fixed cap and its",
           "* output stage), so segment 1 takes the edge a segment gives",
           "* two 200 MHz cycles at the lowest codes, then 600 MHz for coarse 0 to 2, 400 MHz for coarse 3 and 4 and",
           "* 200 MHz for coarse 5 to 7, each change of period bridged by the next coarse code at the old period",
           clock_source(rises, periods),
           "xsource_n source clock 0 0 sg13_lv_nmos w=2.55u l=0.13u ad=0.7395p as=0.7395p pd=5.68u ps=5.68u $ as xfirst_n",
           "xsource_p source clock vdd vdd sg13_lv_pmos w=6.23u l=0.14u ad=1.807p as=1.807p pd=13.04u ps=13.04u $ as xfirst_p",
           "xsource_cap source 0 cap_cmim w=12.6u l=12.6u $ gives the tap edge of a segment at those codes",
           "xdriver_n t0 source 0 0 sg13_lv_nmos w=5.18u l=0.16u ad=1.502p as=1.502p pd=10.94u ps=10.94u $ as xout_n",
           "xdriver_p t0 source vdd vdd sg13_lv_pmos w=14.3u l=0.14u ad=4.147p as=4.147p pd=29.18u ps=29.18u $ as xout_p",
           "cwire0 t0 0 10f $ wire estimate",
           "",
           "* codes change 0.45 ns into a state and upd is high from half a cycle to two and a half cycles in,",
           "* so the third rising edge of a state leaves t0 after every segment has taken the new code, and the",
           "* next state's code reaches no segment before the falling edge after it; states timed on the rising",
           "* edge alone last two cycles, with upd high from 0.3 to 1.7 cycles in, and so do the 200 MHz states,",
           "* with upd high from 0.84 to 1.8 cycles in"]
    # at slow a capture pulse of the rising edge a cycle before can last until the state starts
    code_times = [start + CODE_DELAY_NS for start in starts]
    upd_points = [(0, "{vdd}"), (starts[0] - 0.5, "{vdd}"), (starts[0] - 0.45, 0)]
    for start, (name, _, _, period) in zip(starts, table):
        opens, closes = update_window(name, period)
        upd_points += [(start + opens * period, 0), (start + opens * period + 0.05, "{vdd}"),
                       (start + closes * period, "{vdd}"), (start + closes * period + 0.05, 0)]
    out.append("vupd upd 0 pwl(\n" + pwl(upd_points))
    for bit in range(3):
        out.append(step_source(f"vc{bit}", f"c{bit}", [(coarse >> bit) & 1 for _, coarse, _, _ in table], code_times))
    for bit in range(4):
        out.append(step_source(f"vf{bit}", f"f{bit}", [(fine >> bit) & 1 for _, _, fine, _ in table], code_times))
    out += ["",
            "xline t0 c0 c1 c2 f0 f1 f2 f3 f0 f1 f2 f3 f0 f1 f2 f3 f0 f1 f2 f3 upd t1 t2 t3 t4 vdd_line 0 line",
            "",
            "* next stages: the spine with the clock inputs of its lanes, and the tap inputs of the mux",
            "xspine t0 t1 t2 t3 t4",
            "+ l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7",
            "+ l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7 l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd 0 spine"]
    for lane in range(4):
        for phase in range(8):
            out.append(f"clane{lane}_{phase} l{lane}p{phase} 0 6f $ lane clock input, 20 um stub and 1.4 um of gate")
    out.append("* the mux presents three 2 um nmos gates on every tap, at the foot of discharged leaf stacks, drawn here")
    out.append("* as one device of their total width")
    for tap in ["t0", "t1", "t2", "t3", "t4"]:
        out.append(f"xmux_{tap} 0 {tap} 0 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u")
    out += ["", f".tran 2p {stop:.3f}n 0 40p", ""]
    taps = ["t0", "t1", "t2", "t3", "t4"]
    lost_terms, lock_terms = [], []
    for (name, coarse, fine, period), edge in zip(table, measured):
        kinds = ("rise",) if rise_only(name) else ("rise", "fall")
        for segment in range(4):
            for kind, word in ((kind, kind) for kind in kinds):
                out.append(f".meas tran {name}_s{segment + 1}_{kind} trig v({taps[segment]}) val={{vdd/2}} {word}={edge} "
                           f"targ v({taps[segment + 1]}) val={{vdd/2}} {word}={edge}")
        for kind in kinds:
            out.append(f".meas tran {name}_{kind} param='{name}_s1_{kind} + {name}_s2_{kind} + {name}_s3_{kind} + {name}_s4_{kind}'")
        limit = period / 2 * 1e-9
        checks = " || ".join(f"{name}_s{s}_{k} < 0 || {name}_s{s}_{k} > {limit:.4g}" for s in range(1, 5) for k in kinds)
        out.append(f".meas tran {name}_lost param='{checks} ? 1 : 0'")
        lost_terms.append(f"{name}_lost")
        if not rise_only(name):
            worst = f"abs({name}_s1_rise - {name}_s1_fall)"
            for s in range(2, 5):
                worst = f"max({worst}, abs({name}_s{s}_rise - {name}_s{s}_fall))"
            out.append(f".meas tran {name}_rise_fall param='({name}_rise > {LOCK_LOW_NS}n && {name}_rise < {LOCK_HIGH_NS}n) ? {worst} : 0'")
            lock_terms.append(f"{name}_rise_fall")
        out.append("")
    out.append("* figures in ps and ns")
    for name, coarse, fine, period in table:
        out.append(f".meas tran d_{name}_ps param='{name}_rise*1e12'")
        if not rise_only(name):
            out.append(f".meas tran d_{name}_fall_ps param='{name}_fall*1e12'")
    for fine in range(16):
        out.append(f".meas tran seg1_f{fine}_ps param='f{fine}_s1_rise*1e12'")

    def nested(function, terms):
        text = terms[0]
        for term in terms[1:]:
            text = f"{function}({text}, {term})"
        return text

    def state(coarse, side):
        return ("f0" if side == "lo" else "f15") if coarse == SWEEP_COARSE else f"c{coarse}_{side}"

    for coarse in range(8):
        for side in ("lo", "hi"):
            out.append(f".meas tran d_c{coarse}_{side}_ps param='{state(coarse, side)}_rise*1e12'")
    out += ["",
            "* an edge lost or added in the line pairs the wrong edges, so a segment delay leaves 0 to half a period",
            f".meas tran lost_edges param='{' + '.join(lost_terms)}'",
            ".meas tran delay_min_ns param='lost_edges > 0 ? -1 : c0_lo_rise*1e9'",
            ".meas tran delay_max_ns param='lost_edges > 0 ? -1 : c7_hi_rise*1e9'"]
    def next_low(coarse):
        return bridge(coarse) if bridged(coarse) else state(coarse + 1, "lo")

    overlaps = [f"{state(c, 'hi')}_rise - {next_low(c)}_rise" for c in range(7)]
    out.append(f".meas tran coarse_overlap_ps param='lost_edges > 0 ? -1 : 1e12*{nested('min', overlaps)}'")
    ranges = [f"({state(c, 'hi')}_rise - {state(c, 'lo')}_rise)/({next_low(c)}_rise - {state(c, 'lo')}_rise)" for c in range(7)]
    out.append(f".meas tran fine_range_steps param='lost_edges > 0 ? -1 : {nested('min', ranges)}'")
    steps = [f"f{fine + 1}_s{s}_rise - f{fine}_s{s}_rise" for s in range(1, 5) for fine in range(15)]
    out.append(f".meas tran fine_step_min_ps param='lost_edges > 0 ? -1 : 1e12*{nested('min', steps)}'")
    out.append(f".meas tran fine_lsb_ps param='lost_edges > 0 ? -1 : 1e12*(f15_rise - f0_rise)/60'")
    spreads = []
    for name, _, _, _ in table:
        delays = [f"{name}_s{s}_rise" for s in range(1, 5)]
        out.append(f".meas tran {name}_spread param='{nested('max', delays)} - {nested('min', delays)}'")
        out.append(f".meas tran {name}_spread_lock param='({name}_rise > {LOCK_LOW_NS}n && {name}_rise < {LOCK_HIGH_NS}n) ? {name}_spread : 0'")
        spreads.append(name)
    out.append(f".meas tran segment_spread_ps param='lost_edges > 0 ? -1 : 1e12*{nested('max', [f'{name}_spread' for name in spreads])}'")
    out.append(f".meas tran segment_spread_lock_ps param='lost_edges > 0 ? -1 : 1e12*{nested('max', [f'{name}_spread_lock' for name in spreads])}'")
    out.append(f".meas tran rise_fall_lock_ps param='lost_edges > 0 ? -1 : 1e12*{nested('max', lock_terms)}'")
    out += ["", ".end", ""]
    return "\n".join(out)


if __name__ == "__main__":
    (ROOT / "benches/line.sp").write_text(deck())

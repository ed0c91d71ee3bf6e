"""Block fits for the closed-loop decks: the input load of the blocks that the settling run holds behavioural, and
the line delay over its coarse codes, loaded as in the IP."""

import edges
import fits
import spicerun

PERIOD_PS = 2000.0
LOAD_EDGE_PS = 40.0
# inputs of the spine, TDC and divider, which the settling run holds behavioural
LOADED_PINS = ("t0", "t1", "t2", "t3", "t4", "en", "enb", "sample", "divider_ck0", "divider_t2")


def load_deck(corner):
    """Transistor spine with its lanes, TDC and divider, every input driven at its own phase from an ideal
    source, so that each source current is the charge its pin takes."""
    period = PERIOD_PS
    lanes = {f"l{lane}p{phase}": f"l{lane}p{phase}" for lane in range(4) for phase in range(8)}
    delays = {"t0": 0, "t1": period / 8, "t2": period / 4, "t3": 3 * period / 8, "t4": period / 2,
              "divider_ck0": 0, "divider_t2": period / 4, "en": 600, "enb": 600, "sample": 1100}
    lines = [f"vsupply vdd 0 {corner.vdd}"]
    for pin, delay in delays.items():
        low, high = (corner.vdd, 0) if pin == "enb" else (0, corner.vdd)
        width = 300 if pin in ("en", "enb", "sample") else period / 2 - LOAD_EDGE_PS
        lines.append(f"v{pin} {pin} 0 pulse({low} {high} {1000 + delay}p {LOAD_EDGE_PS}p {LOAD_EDGE_PS}p {width}p "
                     f"{period}p)")
    lines += [
        f"vrst rst 0 pwl(0 {corner.vdd} 500p {corner.vdd} 540p 0)",
        spicerun.instance("xspine", "spine", {**{f"t{k}": f"t{k}" for k in range(5)}, **lanes, "vdd": "vdd", "vss": "0"}),
        *[spicerun.instance(f"xlane{lane}", "lane_load", {**{f"p{phase}": f"l{lane}p{phase}" for phase in range(8)},
                                                         "vdd": "vdd", "vss": "0"}) for lane in range(4)],
        f'.include "{spicerun.ROOT / "circuits/tdc.spice"}"',
        spicerun.instance("xtdc", "tdc", {"en": "en", "enb": "enb", "rst": "rst", "sample": "sample", "clr": "rst",
                                          "vdd": "vdd", "vss": "0"}),
        spicerun.instance("xdivider", "div4", {"ck0": "divider_ck0", "t2": "divider_t2", "rst": "rst", "vdd": "vdd",
                                               "vss": "0"}),
        f".tran 2p {1000 + 4 * period:.0f}p 0 20p",
    ]
    # the fourth cycle, both edges of every pin
    for pin, delay in delays.items():
        rise = 1000 + delay + 3 * period
        fall = rise + LOAD_EDGE_PS + (300 if pin in ("en", "enb", "sample") else period / 2 - LOAD_EDGE_PS)
        for name, edge in (("rise", rise), ("fall", fall)):
            lines.append(f".meas tran q_{pin}_{name} integ i(v{pin}) from={edge - 20:.0f}p to={edge + 600:.0f}p")
    return "\n".join(lines)


def loads_from_figures(values, vdd):
    """Input capacitance in farads of each pin of LOADED_PINS, as the mean charge of its two edges over the
    supply. enb starts high, so its first measured edge is its fall."""
    loads = {}
    for pin in LOADED_PINS:
        try:
            first, second = values[f"q_{pin}_rise"], values[f"q_{pin}_fall"]
        except KeyError as missing:
            raise spicerun.SimulationError(f"the load deck printed no {missing}") from None
        rise, fall = (second, first) if pin == "enb" else (first, second)
        loads[pin] = (fall - rise) / (2 * vdd)
        if not 0 < loads[pin] < 1e-12:
            raise spicerun.SimulationError(f"pin {pin} takes {loads[pin] * 1e15:.3g} fF")
    return loads


def input_loads(corner):
    """Input capacitance of each pin of LOADED_PINS, and the CPU minutes it took."""
    text, cpu = spicerun.run(corner, "loads", load_deck(corner))
    return loads_from_figures(spicerun.figures(text), corner.vdd), cpu


FIT_STATES = [(coarse, fine) for coarse in range(8) for fine in (0, 15)]
# A state is one logic cycle. Its codes move at its start while the strobe is low, the segments take them while
# the strobe is high, and its fourth input cycle is measured. The strobe opens only once the previous state's
# measured edge has left the line (3.3 ns at coarse 7 and slow), so that no segment changes its caps under it.
FIT_LEAD_CYCLES = 4
STATE_CYCLES = 4
MEASURED_CYCLE = 3
STROBE_OPENS = 1.8
STROBE_CYCLES = 1.1


def pwl(levels, vdd):
    """A code bit that takes levels[k] from the start of state k."""
    points = [f"0 {vdd * levels[0]}"]
    for state in range(1, len(levels)):
        if levels[state] != levels[state - 1]:
            moment = (FIT_LEAD_CYCLES + state * STATE_CYCLES) * PERIOD_PS
            points += [f"{moment:.0f}p {vdd * levels[state - 1]}", f"{moment + 50:.0f}p {vdd * levels[state]}"]
    return f"pwl({' '.join(points)})"


def line_fit_deck(corner, loads):
    """The transistor line through every coarse code at fine codes 0 and 15, driven through a receiver-sized
    inverter pair and loaded as in the IP, the spine, mux and divider by their input load. The update strobe
    comes from a source timed as the divider's."""
    stop = (FIT_LEAD_CYCLES + len(FIT_STATES) * STATE_CYCLES + 1.5) * PERIOD_PS
    half = PERIOD_PS / 2 - LOAD_EDGE_PS
    strobe = STROBE_CYCLES * PERIOD_PS - LOAD_EDGE_PS
    strobe_start = STROBE_OPENS * PERIOD_PS
    nodes = {"in": "t0", "vdd": "vdd", "vss": "0", "upd": "upd", **{f"t{k}": f"t{k}" for k in range(1, 5)}}
    lines = [
        f'.include "{spicerun.ROOT / "circuits/line.spice"}"',
        f'.include "{spicerun.ROOT / "model/spine_behav.spice"}"',
        f"vsupply vdd 0 {corner.vdd}",
        f"vclock clock 0 pulse(0 {corner.vdd} {PERIOD_PS}p {LOAD_EDGE_PS}p {LOAD_EDGE_PS}p {half}p {PERIOD_PS}p)",
        "xbuffer_n buffer clock 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u",
        "xbuffer_p buffer clock vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u",
        "xdriver_n t0 buffer 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u",
        "xdriver_p t0 buffer vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u",
        f"vupd upd 0 pulse(0 {corner.vdd} {strobe_start:.0f}p {LOAD_EDGE_PS}p {LOAD_EDGE_PS}p {strobe:.0f}p "
        f"{STATE_CYCLES * PERIOD_PS:.0f}p)",
    ]
    for bit in range(3):
        lines.append(f"vc{bit} c{bit} 0 " + pwl([coarse >> bit & 1 for coarse, _ in FIT_STATES], corner.vdd))
        nodes[f"c{bit}"] = f"c{bit}"
    for bit in range(4):
        lines.append(f"vf{bit} f{bit} 0 " + pwl([fine >> bit & 1 for _, fine in FIT_STATES], corner.vdd))
        nodes |= {f"f{segment}{bit}": f"f{bit}" for segment in range(4)}
    lines += [
        spicerun.instance("xline", "line", nodes),
        "xspine t0 t1 t2 t3 t4 vdd 0 spine_behav " + " ".join(f"c_t{k}={loads[f't{k}']:.4g}" for k in range(5)),
        f"cdivider_ck0 t0 0 {loads['divider_ck0']:.4g}",
        f"cdivider_t2 t2 0 {loads['divider_t2']:.4g}",
        spicerun.instance("xmux", "tap_mux", {"ck0b": "buffer", **{f"t{k}": f"t{k}" for k in range(5)}, "s0": "0",
                                              "s1": "0", "s2": "0", "vdd": "vdd", "vss": "0"}),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.0f}p 0 20p",
        "wrdata line_fit.txt v(t0) v(t4)",
        ".endc",
    ]
    return "\n".join(lines)


def line_fit_values(table, vdd):
    """Line delays in ps of the measured cycle of every code state, named as the line bench names them.

    The line may swallow its first edge while the code latches settle, so edges are not paired by count. The
    first state (the shortest line, under a period at every corner) takes the first output edge after its input
    edge. Each later state takes the output edge nearest to the previous state's delay, which moves by much less
    than half a period from one state to the next. A state whose edge lies half a period or more from there has
    lost an edge, and fails."""
    ps = [value * 1e12 for value in edges.column(table, "time")]
    starts = edges.crossings(ps, edges.column(table, "t0"), vdd / 2)
    ends = edges.crossings(ps, edges.column(table, "t4"), vdd / 2)
    if len(starts) < FIT_LEAD_CYCLES + len(FIT_STATES) * STATE_CYCLES:
        raise spicerun.SimulationError(f"line fit: only {len(starts)} input edges")
    values, lost, previous = {}, [], None
    for state, (coarse, fine) in enumerate(FIT_STATES):
        start = starts[FIT_LEAD_CYCLES + state * STATE_CYCLES + MEASURED_CYCLE]
        later = [end - start for end in ends if end > start]
        if not later:
            raise spicerun.SimulationError(f"line fit: no output edge after the input edge at {start:.0f} ps")
        delay = later[0] if previous is None else min(later, key=lambda value: abs(value - previous))
        if previous is not None and abs(delay - previous) >= PERIOD_PS / 2:
            lost.append(f"coarse {coarse} fine {fine}")
        values[f"d_c{coarse}_{'lo' if fine == 0 else 'hi'}_ps"] = previous = delay
    if lost:
        raise spicerun.SimulationError(f"line fit: the line lost an edge at {', '.join(lost)}")
    return values


def rise_time(table, vdd, name, start_ps, stop_ps):
    """Mean 20 to 80 % rise time in ps of the rising edges of a waveform that start between two times."""
    ps = [value * 1e12 for value in edges.column(table, "time")]
    wave = edges.column(table, name)
    highs = edges.crossings(ps, wave, 0.8 * vdd)
    times = []
    for low in edges.crossings(ps, wave, 0.2 * vdd):
        if start_ps <= low < stop_ps:
            high = next((edge for edge in highs if edge > low), None)
            if high is None or high - low > PERIOD_PS / 2:
                raise edges.WaveformError(f"{name} does not rise to 80 % within half a period of {low:.0f} ps")
            times.append(high - low)
    if len(times) < 2:
        raise edges.WaveformError(f"{name} rises {len(times)} times between {start_ps:.0f} and {stop_ps:.0f} ps")
    return edges.mean(times)


def end_rise(corner, coarse):
    """The line end's 20 to 80 % rise time into its loads in ps, over the line fit's states at one coarse code."""
    first = FIT_STATES.index((coarse, 0))
    start = (FIT_LEAD_CYCLES + first * STATE_CYCLES + 1) * PERIOD_PS
    stop = (FIT_LEAD_CYCLES + (first + 2) * STATE_CYCLES) * PERIOD_PS
    return rise_time(edges.read_table(corner.folder / "line_fit.txt"), corner.vdd, "t4", start, stop)


def line_fit(corner, loads):
    _, cpu = spicerun.run(corner, "line_fit", line_fit_deck(corner, loads))
    values = line_fit_values(edges.read_table(corner.folder / "line_fit.txt"), corner.vdd)
    return fits.Line(values), values, cpu

"""Command bench spacing: the lane-end phase spacing with the trim codes that the logic chooses on the model."""

import re
import subprocess
import sys

import edges
import spicerun

PERIOD_PS = 2000.0
EIGHTH_PS = PERIOD_PS / 8
INPUT_RISE_PS = 500.0
EDGE_PS = 50.0
LOGIC_OHMS = 500
RESET_PS = 250.0
LANES = 4
PHASES = 8
TAPS = ("ck0", "t1", "t2", "t3", "t4")

ENABLE_WIRE_FF = 10.0

# Input charge over swing of a lane_load phase and of the enable generator's start and stop, at typ (hand deck,
# 40 ps edges). A run carries either the lanes or the enable generator, and the other as these loads.
LANE_INPUT_FF = 6.8
ENABLE_START_FF = 12.6
ENABLE_STOP_FF = 11.0

# select codes of the tap mux, and the taps that each code puts on start and stop
LOCK, LOCK_SWAPPED, SEGMENT1, SEGMENT2, SEGMENT3, SEGMENT4, GAP, ZERO = range(8)
MODE_NAMES = ("lock", "swapped", "segment1", "segment2", "segment3", "segment4", "gap", "zero")
MODE_TAPS = {LOCK: ("ck0b", "t4"), LOCK_SWAPPED: ("t4", "ck0b"), SEGMENT1: ("ck0", "t1"), SEGMENT2: ("t1", "t2"),
             SEGMENT3: ("t2", "t3"), SEGMENT4: ("t3", "t4"), GAP: ("t3", "ck0b"), ZERO: ("ck0b", "ck0b")}
NOMINAL_RISE_PS = {"ck0": 0.0, "t1": EIGHTH_PS, "t2": 2 * EIGHTH_PS, "t3": 3 * EIGHTH_PS, "t4": 4 * EIGHTH_PS,
                   "ck0b": 4 * EIGHTH_PS}

# Every run starts with the lowest codes. A segment whose latches came up heavy at the operating point may pass its
# first edge too late to capture, so the codes are sure from the third cycle. The probe's longest line comes last,
# because a line longer than a period lets the last segment capture the next state a cycle early.
FIRST = (0, 0)
PROBE_FINE = 7
PROBE_SPAN_COARSE = 2
PROBE_SPAN = (PROBE_FINE, 11)
PROBE_STATES = (FIRST, FIRST, (0, PROBE_FINE), (2, PROBE_FINE), (2, 11), (4, PROBE_FINE))

# The enable generator arms on a start fall while req is high and must see req low for a cycle before it arms
# again, so a reading takes two cycles: req is high from t2 of the cycle before the measured one, as the divider
# drives it. The zero modes need no line edge and are read in the probe, after a first enable that is left unused.
# The segment modes run at fine B, FINE_STEP above the lock estimate A, so that the run also times each segment's
# fine slope; gap and lock modes run at A. A reading takes its time difference from its own wavefront, so it may
# come in the second cycle, before the codes are sure; the fits use the later cycles.
PROBE_READINGS = ((0, ZERO, 0), (2, ZERO, 0), (4, ZERO, 1))
READINGS = ((1, SEGMENT1, 0), (3, SEGMENT2, 0), (5, SEGMENT3, 0), (7, SEGMENT4, 0), (9, GAP, 0), (11, LOCK, 0),
            (13, LOCK_SWAPPED, 0))
READING_CYCLES = 14
CYCLES_AT_B = (2, 3, 4, 5, 6, 7, 8)
CYCLES_AT_A = (9, 10, 11, 12, 13)
FINE_STEP = 4

# The receiver's coupling still moves ck0's high time by about 1 ps over the first cycles, so the fifth is measured,
# within 0.4 ps of the settled spacing at typ.
SPACING_CYCLES = 5
MEASURED_CYCLE = 4

# Largest time step: 20 ps moved lane edges by up to 1.2 ps against 5 ps and enable widths by up to 3.7 ps against
# 10 ps, where 10 ps moved lane edges by 0.3 ps. The ring run only times a free-running period.
STEP_PS = 10
RING_STEP_PS = 20

# The ring's and the readings' operating points take gmin stepping after a failed plain Newton attempt, which they
# skip. The probe and spacing runs keep it: it saved them no time, and it moved the probe's coarse delays by up to
# 0.06 ps, enough to change a trim decision of the logic at fast.
SKIP_NEWTON = ".option noopiter"

MODEL_LIMIT_US = 40
HOLD_UPDATES = 32
MODEL_SOURCES = ("model/plant_parameters.sv", "model/line_model.sv", "model/ring_model.sv",
                 "model/detector_model.sv", "model/dll_plant.sv", "benches/spacing_trim.sv")


class State:
    """Codes and detector controls that the deck holds for one input cycle."""

    def __init__(self, coarse, fine, mode=LOCK, bypass=0):
        if not 0 <= coarse <= 7 or len(fine) != 4 or not all(0 <= code <= 15 for code in fine):
            raise ValueError(f"no such code state: coarse {coarse}, fine {fine}")
        self.coarse, self.fine, self.mode, self.bypass = coarse, tuple(fine), mode, bypass

    def codes(self):
        values = {f"c{bit}": (self.coarse >> bit) & 1 for bit in range(3)}
        for segment in range(4):
            values |= {f"f{segment}{bit}": (self.fine[segment] >> bit) & 1 for bit in range(4)}
        return values

    def controls(self):
        return {f"s{bit}": (self.mode >> bit) & 1 for bit in range(3)} | {"bypass": self.bypass}


def input_source():
    """Differential clock at the pins, 50 ohm a leg, 50 ps edges, rising at INPUT_RISE_PS + k * T.

    Each source starts at its mean in the middle of a low half, so the operating point leaves the receiver's
    coupling capacitors at their steady charge and no cycles are spent settling them.
    """
    low, high, mean = 0.4, 0.8, 0.6
    rise, fall = INPUT_RISE_PS - EDGE_PS / 2, INPUT_RISE_PS + PERIOD_PS / 2 - EDGE_PS / 2
    lines = []
    for name, (first, second) in (("p", (low, high)), ("n", (high, low))):
        points = [(0, mean), (1, first), (rise, first), (rise + EDGE_PS, second), (fall, second),
                  (fall + EDGE_PS, first), (rise + PERIOD_PS, first)]
        pwl = " ".join(f"{time:g}p {level:g}" for time, level in points)
        lines += [f"vin{name} source{name} 0 pwl({pwl}) r={rise:g}p", f"rin{name} source{name} in{name} 50"]
    return lines


def receiver_start():
    """Operating point hint with the receiver in the state that its start-up circuit sets."""
    return ".nodeset v(xrx.active)=0 v(xrx.s)=0"


def logic_source(node, steps, vdd):
    """A logic output through its own resistance, stepping at the given times (ps) with 50 ps edges."""
    level = steps[0][1]
    points = [(0.0, level)]
    for at, value in steps[1:]:
        if value != level:
            points += [(at, level), (at + EDGE_PS, value)]
            level = value
    pwl = " ".join(f"{time:g}p {value * vdd:g}" for time, value in points)
    return [f"v{node} {node}_source 0 pwl({pwl})", f"r{node} {node}_source {node} {LOGIC_OHMS}"]


def place(name, cell, nodes):
    """An instance line with its ports joined by name. Every port must be given, so that a port added to a block
    stops the bench instead of floating."""
    ports = spicerun.ports(cell)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise spicerun.SimulationError(f"the spacing deck does not drive {cell} port {', '.join(missing)}")
    return " ".join([name, *(nodes[port] for port in ports), cell])


def ck0_rise(cycle, rx_delay_ps):
    return INPUT_RISE_PS + cycle * PERIOD_PS + rx_delay_ps


def code_change_ps(cycle, rx_delay_ps):
    """Codes for cycle n change just before ck0 rises in cycle n - 1. Each segment captures them after its own
    output edge of that cycle, so the rising edges of cycle n see them in every segment."""
    return ck0_rise(cycle - 1, rx_delay_ps) - 2 * EDGE_PS


def mode_change_ps(cycle, previous, mode, rx_delay_ps):
    """The mode for cycle n is selected while the start and stop taps of both modes are low: after the previous
    start fell and armed the enable generator, and before any of them rises again."""
    rises = [NOMINAL_RISE_PS[tap] for tap in (*MODE_TAPS[previous], *MODE_TAPS[mode])]
    low_from = max(rises) + PERIOD_PS / 2
    low_to = min(rises) + PERIOD_PS
    if low_to - low_from < 2 * EIGHTH_PS and previous != mode:
        raise ValueError(f"modes {MODE_NAMES[previous]} and {MODE_NAMES[mode]} leave no time with every tap low")
    return ck0_rise(cycle - 1, rx_delay_ps) + (low_from + low_to) / 2


def with_readings(states, readings):
    """The states with each reading's mode from its own cycle on, and the first reading's mode before it. The deck
    switches the mux in the cycle before, after the previous start has fallen and armed the enable generator."""
    result = []
    for cycle, state in enumerate(states):
        _, mode, bypass = max((reading for reading in readings if reading[0] <= cycle), default=readings[0])
        result.append(State(state.coarse, state.fine, mode, bypass))
    return result


def deck(vdd, states, readings, rx_delay_ps, loads, waves, output, lanes=False, options=()):
    """rx, line, spine, tap mux and either the enable generator or the lanes, with the ring's and the divider's
    loads, one State an input cycle, and a request for each reading (cycle, mode, bypass). The block that is left
    out is replaced by the load it presents. The run ends a quarter period after the last cycle, when the last
    enable at slow and the lane edges of the last cycle are over.

    ngspice draws the mismatch of each device in netlist order, so rx, line, spine and mux come first and get the
    same draw in every run of a sample, and the enable generator gets the same draw in the probe and the readings.
    """
    power = {"vdd": "vdd", "vss": "0"}
    lines = [f'.include "{spicerun.ROOT / "circuits/line.spice"}"', *options, f"vsupply vdd 0 {vdd}", *input_source(),
             place("xrx", "rx", {"inp": "inp", "inn": "inn", "ck0": "ck0", "ck0b": "ck0b", **power}),
             receiver_start()]

    steps = {name: [(0.0, value)] for name, value in (states[0].codes() | states[0].controls()).items()}
    for cycle in range(1, len(states)):
        for name, value in states[cycle].codes().items():
            steps[name].append((code_change_ps(cycle, rx_delay_ps), value))
        at = mode_change_ps(cycle, states[cycle - 1].mode, states[cycle].mode, rx_delay_ps)
        for name, value in states[cycle].controls().items():
            steps[name].append((at, value))
    for name in sorted(steps):
        lines += logic_source(name, steps[name], vdd)

    # req falls 3/8 of a period into the measured cycle, so that the arm latch has closed after a lock-mode start
    # fall even with the receiver 175 ps slower than expected, and before a segment 1 start falls again
    request = [(0.0, 0)]
    for cycle, _, _ in readings:
        rise = max(ck0_rise(cycle - 1, rx_delay_ps) + 2 * EIGHTH_PS, RESET_PS + EDGE_PS)
        request += [(rise, 1), (ck0_rise(cycle, rx_delay_ps) + 3 * EIGHTH_PS, 0)]
    lines += logic_source("req", request, vdd)
    lines += logic_source("rst", [(0.0, 1), (RESET_PS, 0)], vdd)
    # codes are captured after every rising edge, one state a cycle
    lines += logic_source("upd", [(0.0, 1)], vdd)

    taps = {tap: tap for tap in TAPS[1:]} | {"ck0b": "ck0b", **power}
    codes = {name: name for name in states[0].codes()}
    outputs = {f"l{lane}p{phase}": f"l{lane}p{phase}" for lane in range(LANES) for phase in range(PHASES)}
    controls = {name: name for name in ("s0", "s1", "s2", "start", "stop", "req", "rst", "bypass", "en", "enb",
                                        "sample", "sign")}
    lines += [place("xline", "line", {"in": "ck0", "upd": "upd", **codes, **taps}),
              place("xspine", "spine", {"t0": "ck0", **taps, **outputs}),
              place("xmux", "tap_mux", {"t0": "ck0", **taps, **controls}),
              "cstart start 0 2f $ wire estimate, mux to enable generator",
              "cstop stop 0 2f $ wire estimate, mux to enable generator"]
    if lanes:
        lines += [f"cenable_start start 0 {ENABLE_START_FF:g}f", f"cenable_stop stop 0 {ENABLE_STOP_FF:g}f"]
        for lane in range(LANES):
            lines.append(place(f"xlane{lane}", "lane_load",
                               {f"p{phase}": f"l{lane}p{phase}" for phase in range(PHASES)} | power))
    else:
        lines += [place("xenable", "enable_gen", {**controls, **power}),
                  f"cen en 0 {loads['load_en_ff'] + ENABLE_WIRE_FF:.2f}f",
                  f"cenb enb 0 {loads['load_enb_ff'] + ENABLE_WIRE_FF:.2f}f",
                  f"csample sample 0 {loads['load_sample_ff']:.2f}f"]
        lines += [f"clane_{node} {node} 0 {LANE_INPUT_FF:g}f" for node in outputs]
    lines += [
        f"cdivider_ck0 ck0 0 {loads['load_ck0_ff']:.2f}f",
        f"cdivider_t2 t2 0 {loads['load_t2_ff']:.2f}f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(waves)}",
        f"tran 2p {ck0_rise(len(states), rx_delay_ps) + 2 * EIGHTH_PS:g}p 0 {STEP_PS}p",
        f"wrdata {output}.txt " + " ".join(f"v({wave})" for wave in waves),
        ".endc",
    ]
    return "\n".join(lines)


def wavefronts(table, vdd, rx_delay_ps, cycles):
    """Rise and fall of ck0, t1 to t4 and ck0b for the edge launched in each given cycle, in ps.

    Each tap's rise is the first after the previous tap's rise, and likewise for falls; a wavefront that does not
    reach the line end within the period is left out, so a lost edge leaves its cycle out.
    """
    ps = [value * 1e12 for value in edges.column(table, "time")]
    rises = {tap: edges.crossings(ps, edges.column(table, tap), vdd / 2) for tap in (*TAPS, "ck0b")}
    falls = {tap: edges.crossings(ps, edges.column(table, tap), vdd / 2, rising=False) for tap in (*TAPS, "ck0b")}
    found = {}
    for cycle in cycles:
        expected = ck0_rise(cycle, rx_delay_ps)
        first = [edge for edge in rises["ck0"] if abs(edge - expected) < PERIOD_PS / 4]
        if not first:
            continue
        front = {"ck0": (first[0], next((edge for edge in falls["ck0"] if edge > first[0]), None))}
        for previous, tap in zip(TAPS, TAPS[1:]):
            rise = next((edge for edge in rises[tap] if front[previous][0] < edge < front[previous][0] + PERIOD_PS / 2),
                        None)
            fall = None if front[previous][1] is None else next(
                (edge for edge in falls[tap] if front[previous][1] < edge < front[previous][1] + PERIOD_PS / 2), None)
            if rise is None:
                break
            front[tap] = (rise, fall)
        if len(front) < len(TAPS):
            continue
        ck0_fall = front["ck0"][1]
        ck0b = [edge for edge in rises["ck0b"] if ck0_fall is not None and abs(edge - ck0_fall) < PERIOD_PS / 4]
        front["ck0b"] = (ck0b[0] if ck0b else None, None)
        found[cycle] = front
    return found


def segment_delays(front):
    """Rising delays of the four segments of one wavefront, in ps."""
    return [front[later][0] - front[earlier][0] for earlier, later in zip(TAPS, TAPS[1:])]


def mean_segment(fronts, cycles):
    """Mean rising delay of each segment over the given cycles, in ps."""
    missing = [cycle for cycle in cycles if cycle not in fronts]
    if missing:
        raise edges.WaveformError(f"no whole wavefront in cycles {missing}")
    return [edges.mean(segment_delays(fronts[cycle])[segment] for cycle in cycles) for segment in range(4)]


def lock_estimate(probe):
    """Coarse code for the readings, the one whose fine range holds T/8 nearest its middle, with the fine code
    there, from mean segment delays at the probe states {(coarse, fine): ps}. Also the segment delay at fine
    PROBE_FINE for every coarse code, interpolated along the probed codes, and the fine span in ps."""
    low_fine, high_fine = PROBE_SPAN
    span = (probe[(PROBE_SPAN_COARSE, high_fine)] - probe[(PROBE_SPAN_COARSE, low_fine)]) * 15 / (high_fine - low_fine)
    if span <= 0:
        raise spicerun.SimulationError(f"the segment is not longer at fine {high_fine} than at {low_fine}")
    known = sorted((coarse, delay) for (coarse, fine), delay in probe.items() if fine == PROBE_FINE)
    if len(known) < 2:
        raise spicerun.SimulationError(f"the probe timed {len(known)} coarse codes at fine {PROBE_FINE}")
    if any(later[1] <= earlier[1] for earlier, later in zip(known, known[1:])):
        raise spicerun.SimulationError(f"the segment delay does not rise with the coarse code: {known}")
    along = {}
    for coarse in range(8):
        pair = next((pair for pair in zip(known, known[1:]) if coarse <= pair[1][0]), (known[-2], known[-1]))
        (first, first_ps), (second, second_ps) = pair
        along[coarse] = first_ps + (coarse - first) * (second_ps - first_ps) / (second - first)
    target = PERIOD_PS / 8
    coarse = min(range(8), key=lambda code: abs(along[code] + span * (7.5 - PROBE_FINE) / 15 - target))
    fine = PROBE_FINE + (target - along[coarse]) * 15 / span
    return coarse, max(FINE_STEP, min(15 - FINE_STEP, round(fine))), along, span


def enable_width(table, vdd, from_ps, to_ps):
    """Width of the one enable pulse that starts and ends between two times, in ps."""
    ps = [value * 1e12 for value in edges.column(table, "time")]
    wave = edges.column(table, "en")
    rises = [edge for edge in edges.crossings(ps, wave, vdd / 2) if from_ps < edge < to_ps]
    falls = [edge for edge in edges.crossings(ps, wave, vdd / 2, rising=False) if from_ps < edge < to_ps]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise edges.WaveformError(f"{len(rises)} enable rises and {len(falls)} falls between {from_ps:.0f} and "
                                  f"{to_ps:.0f} ps, where one pulse was expected")
    return falls[0] - rises[0]


def detector_readings(table, vdd, fronts, rx_delay_ps, readings):
    """Enable width and tap time difference (stop less start) of each reading (cycle, mode, bypass), in ps.
    The zero modes need no line edge."""
    found = []
    for cycle, mode, bypass in readings:
        front = fronts.get(cycle)
        if mode != ZERO and (front is None or front["ck0b"][0] is None):
            raise edges.WaveformError(f"no whole wavefront in the cycle of a {MODE_NAMES[mode]} reading")
        start_tap, stop_tap = MODE_TAPS[mode]
        opened = ck0_rise(cycle, rx_delay_ps) + NOMINAL_RISE_PS[start_tap]
        width = enable_width(table, vdd, opened - 2 * EIGHTH_PS, opened + PERIOD_PS)
        found.append((mode, bypass, width, 0.0 if mode == ZERO else front[stop_tap][0] - front[start_tap][0]))
    return found


def plant_parameters(fronts, readings, along, reading_state, step_ps):
    """Figures of the model plant that reproduce, at the reading codes, every tap time and enable width that the
    transistors gave.

    The segments are fitted at the readings' coarse code through the cycles at fine A (lock modes) and fine B
    (segment modes), each with its own gain and offset. Other coarse codes follow the probe, shifted onto the
    readings; the logic starts in tracking at the readings' coarse code and reaches them only after a loss of
    lock. The zero mode's paths are the reference, so toff and the tail come from its two widths.
    """
    coarse, fine_a, fine_b = reading_state
    at_a, at_b = mean_segment(fronts, CYCLES_AT_A), mean_segment(fronts, CYCLES_AT_B)
    slopes = [(b - a) / (fine_b - fine_a) for a, b in zip(at_a, at_b)]
    slope = edges.mean(slopes)
    if slope <= 0 or min(slopes) <= 0:
        raise spicerun.SimulationError(f"a segment is not longer at fine {max(fine_a, fine_b)}: {slopes}")
    span = slope * 15
    base = edges.mean(at_a) - span * fine_a / 15
    shift = base - (along[coarse] - span * PROBE_FINE / 15)

    # the run may end before the last cycle's falls
    fallen = [fronts[cycle] for cycle in CYCLES_AT_A if all(fronts[cycle][tap][1] is not None for tap in TAPS)]
    if not fallen:
        raise edges.WaveformError("no falling wavefront at fine A")
    fall_less_rise = [edges.mean((front[later][1] - front[earlier][1]) - (front[later][0] - front[earlier][0])
                                 for front in fallen) for earlier, later in zip(TAPS, TAPS[1:])]
    high = edges.mean(front["ck0"][1] - front["ck0"][0] for front in fallen)
    skew = edges.mean(front["ck0b"][0] - front["ck0"][1] for front in fallen)

    widths = {(mode, bypass): (width, dt) for mode, bypass, width, dt in readings}
    tail = widths[(ZERO, 1)][0]
    toff = widths[(ZERO, 0)][0] - tail
    if tail <= 0 or toff <= 0:
        raise spicerun.SimulationError(f"zero-mode enables out of order: toff {toff:.1f} ps, tail {tail:.1f} ps")

    values = {"period_ps": PERIOD_PS, "duty_ps": high - PERIOD_PS / 2, "ck0b_skew_ps": skew, "toff_ps": toff,
              "tail_ps": tail, "step_ps": step_ps, "dead_ps": 0.0}
    for code in range(8):
        values[f"coarse_ps[{code}]"] = along[code] - span * PROBE_FINE / 15 + shift
        values[f"fine_span_ps[{code}]"] = span
    for segment in range(4):
        gain = slopes[segment] / slope
        values[f"gain[{segment}]"] = gain
        values[f"offset_ps[{segment}]"] = at_a[segment] - gain * (base + span * fine_a / 15)
        values[f"fall_ps[{segment}]"] = fall_less_rise[segment]
    for mode in range(8):
        values[f"start_ps[{mode}]"] = 0.0
        if mode != ZERO:
            width, dt = widths[(mode, 0)]
            values[f"stop_ps[{mode}]"] = width - tail - toff - dt
    values[f"stop_ps[{ZERO}]"] = 0.0
    return values


def parameter_file(values):
    return "".join(f"{name} {value:.4f}\n" for name, value in values.items())


def ring_load(corner):
    """Figures of the blocks that the spacing deck holds as loads, at the corner: the TDC step (the free-running
    ring period over its 42 states), the charge over swing that the ring and readout draw on en, enb and sample as
    the enable rises, and the mean charge over swing of a rising and a falling edge that the divider draws on ck0
    and t2, in fF. Also the receiver's delay from the input pins to ck0 with no load, which only times the probe's
    sources."""
    vdd = corner.vdd
    nodes = {name: name for name in ("en", "enb", "rst", "sample", "vdd")} | {"vss": "0", "clr": "rst"}
    nodes |= {f"tap{tap}": f"tap{tap}" for tap in range(21)} | {f"q{bit}": f"q{bit}" for bit in range(21)}
    nodes |= {f"{name}{bit}": f"{name}{bit}" for name in "nm" for bit in range(4)}
    ring = place("xring", "vernier_ring", nodes)
    readout = place("xreadout", "tdc_readout", nodes)
    divider = place("xdivider", "div4", {"ck0": "ck0", "t2": "t2", "rst": "rst", "clk_logic": "clk_logic",
                                         "req": "req", "upd": "upd", "vdd": "vdd", "vss": "0"})
    clocks = []
    for node, delay in (("ck0", 600.0), ("t2", 600.0 + 2 * EIGHTH_PS)):
        steps = [(0.0, 0)]
        for cycle in range(3):
            steps += [(delay + cycle * PERIOD_PS, 1), (delay + cycle * PERIOD_PS + PERIOD_PS / 2, 0)]
        clocks += logic_source(node, steps, vdd)
    # the divider's second cycle, after reset
    divider_edges = {node: (600.0 + extra + PERIOD_PS, 600.0 + extra + 1.5 * PERIOD_PS)
                     for node, extra in (("ck0", 0.0), ("t2", 2 * EIGHTH_PS))}
    body = "\n".join([
        SKIP_NEWTON,
        f"vsupply vdd 0 {vdd}",
        *logic_source("rst", [(0.0, 1), (200.0, 0)], vdd),
        *logic_source("en", [(0.0, 0), (400.0, 1)], vdd),
        *logic_source("enb", [(0.0, 1), (400.0, 0)], vdd),
        *logic_source("sample", [(0.0, 1), (400.0, 0)], vdd),
        *clocks,
        *input_source(),
        place("xrx", "rx", {"inp": "inp", "inn": "inn", "ck0": "receiver_ck0", "ck0b": "receiver_ck0b", "vdd": "vdd",
                            "vss": "0"}),
        receiver_start(),
        ring,
        readout,
        divider,
        "cclk_logic clk_logic 0 5f",
        "creq req 0 5f",
        "cupd upd 0 20f",
        ".control",
        "set num_threads=1",
        "save tap0 receiver_ck0 i(ven) i(venb) i(vsample) i(vck0) i(vt2)",
        f"tran 2p 5n 0 {RING_STEP_PS}p",
        f"meas tran ring_period trig v(tap0) val={vdd / 2} rise=2 targ v(tap0) val={vdd / 2} rise=3",
        *[f"meas tran charge_{node} integ i(v{node}) from=300p to=800p" for node in ("en", "enb", "sample")],
        *[f"meas tran {node}_{edge} integ i(v{node}) from={at - 100:g}p to={at + 300:g}p"
          for node, times in divider_edges.items() for edge, at in zip(("rise", "fall"), times)],
        f"meas tran receiver_rise when v(receiver_ck0)={vdd / 2} rise=2",
        "let ring_period_ps = ring_period * 1e12",
        f"let rx_delay_ps = receiver_rise * 1e12 - {INPUT_RISE_PS + PERIOD_PS}",
        *[f"let load_{node}_ff = abs(charge_{node}) / {vdd} * 1e15" for node in ("en", "enb", "sample")],
        *[f"let load_{node}_ff = (abs({node}_rise) + abs({node}_fall)) / {2 * vdd} * 1e15" for node in divider_edges],
        "print ring_period_ps load_en_ff load_enb_ff load_sample_ff load_ck0_ff load_t2_ff rx_delay_ps",
        ".endc",
    ])
    text, cpu = spicerun.run(corner, "ring", body)
    values = spicerun.figures(text)
    names = ("ring_period_ps", "load_en_ff", "load_enb_ff", "load_sample_ff", "load_ck0_ff", "load_t2_ff",
             "rx_delay_ps")
    if any(values.get(name, 0) <= 0 for name in names):
        raise spicerun.SimulationError("the ring run printed no period or loads")
    return {"step_ps": values["ring_period_ps"] / 42, **{name: values[name] for name in names[1:]}}, cpu


MODEL_FIGURE = re.compile(r"^trim_(\w+)\s*=\s*(-?\d+(?:\.\d*)?)\s*$", re.M)


def model_trim(corner, values):
    """The logic's cold start on the model plant with these figures (zero calibration, coarse search, fine lock,
    orientation offset and trim): the codes and set-point after lock."""
    (corner.folder / "plant.txt").write_text(parameter_file(values))
    vvp = spicerun.compile_logic(corner.folder, "spacing_trim.vvp", MODEL_SOURCES)
    done = subprocess.run(["vvp", "-n", vvp.name, "+plant=plant.txt", f"+limit_us={MODEL_LIMIT_US}",
                           f"+hold_updates={HOLD_UPDATES}"], cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / "spacing_trim.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise spicerun.SimulationError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return model_figures(done.stdout)


def model_figures(text):
    """Figures that benches/spacing_trim.sv prints as trim_NAME = value; it must have locked."""
    figures = {name: float(value) for name, value in MODEL_FIGURE.findall(text)}
    needed = ("locked", "coarse", "fine0", "fine1", "fine2", "fine3", "setpoint_steps")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise spicerun.SimulationError(f"the model run printed no {', '.join(missing)}")
    if figures["locked"] != 1:
        raise spicerun.SimulationError("the logic did not lock on the model")
    return figures


def spacing_error(lanes, first_ps, last_ps):
    """Largest |t(k+1) - t(k) - T/8| over the eight adjacent rising edges of each lane, 315 to 360 degrees
    included, for every cycle whose phase 0 rises between the two times.

    lanes maps a lane to the rising edges of its eight phases. Each phase's edge is the one nearest to its place
    after phase 0, so an edge out of order shows as a large error rather than being paired around.
    """
    worst, cycles = None, 0
    for lane, phases in lanes.items():
        if len(phases) != PHASES or not all(phases):
            raise edges.WaveformError(f"lane {lane} has edges on {sum(1 for phase in phases if phase)} of 8 phases")
        for start in (edge for edge in phases[0] if first_ps <= edge < last_ps):
            cycles += 1
            times = [min(phases[phase % PHASES], key=lambda edge: abs(edge - start - phase * EIGHTH_PS))
                     for phase in range(PHASES + 1)]
            for earlier, later in zip(times, times[1:]):
                error = abs(later - earlier - EIGHTH_PS)
                worst = error if worst is None else max(worst, error)
    if worst is None:
        raise edges.WaveformError(f"no lane cycle starts between {first_ps:.0f} and {last_ps:.0f} ps")
    return worst


def lane_edges(table, vdd):
    ps = [value * 1e12 for value in edges.column(table, "time")]
    return {lane: [edges.crossings(ps, edges.column(table, f"l{lane}p{phase}"), vdd / 2) for phase in range(PHASES)]
            for lane in range(LANES)}


def main():
    corner = spicerun.Corner.from_signoff()
    taps = [*TAPS, "ck0b"]
    cpu = {}

    ring, cpu["ring"] = ring_load(corner)
    probe_states = with_readings([State(coarse, [fine] * 4) for coarse, fine in PROBE_STATES], PROBE_READINGS)
    _, cpu["probe"] = spicerun.run(corner, "probe", deck(corner.vdd, probe_states, PROBE_READINGS, ring["rx_delay_ps"],
                                                         ring, [*taps, "en"], "probe"))
    table = edges.read_table(corner.folder / "probe.txt")
    fronts = wavefronts(table, corner.vdd, ring["rx_delay_ps"], range(2, len(probe_states)))
    if 2 not in fronts or PROBE_STATES.index((PROBE_SPAN_COARSE, PROBE_SPAN[1])) not in fronts:
        raise spicerun.SimulationError(f"the probe lost the line edge at the fine span codes (cycles {sorted(fronts)})")
    probe = {PROBE_STATES[cycle]: edges.mean(mean_segment(fronts, [cycle])) for cycle in fronts}
    rx_delay = fronts[2]["ck0"][0] - INPUT_RISE_PS - 2 * PERIOD_PS
    zero_readings = detector_readings(table, corner.vdd, fronts, rx_delay, PROBE_READINGS[1:])
    coarse, fine, along, _ = lock_estimate(probe)
    fine_b = fine + FINE_STEP

    reading_states = [State(FIRST[0], [FIRST[1]] * 4)]
    reading_states += [State(coarse, [fine if cycle in CYCLES_AT_A else fine_b] * 4)
                       for cycle in range(1, READING_CYCLES)]
    reading_states = with_readings(reading_states, READINGS)
    _, cpu["readings"] = spicerun.run(corner, "readings", deck(corner.vdd, reading_states, READINGS, rx_delay, ring,
                                                               [*taps, "en"], "readings", options=[SKIP_NEWTON]))
    table = edges.read_table(corner.folder / "readings.txt")
    fronts = wavefronts(table, corner.vdd, rx_delay, range(len(reading_states)))
    readings = zero_readings + detector_readings(table, corner.vdd, fronts, rx_delay, READINGS)

    values = plant_parameters(fronts, readings, along, (coarse, fine, fine_b), ring["step_ps"])
    trim = model_trim(corner, values)

    final = State(int(trim["coarse"]), [int(trim[f"fine{segment}"]) for segment in range(4)], LOCK)
    lanes = [f"l{lane}p{phase}" for lane in range(LANES) for phase in range(PHASES)]
    spacing_states = [State(FIRST[0], [FIRST[1]] * 4, LOCK)] + [final] * (SPACING_CYCLES - 1)
    _, cpu["spacing"] = spicerun.run(corner, "spacing", deck(corner.vdd, spacing_states, (), rx_delay, ring,
                                                             [*taps, *lanes], "spacing", lanes=True))
    table = edges.read_table(corner.folder / "spacing.txt")
    first, last = ck0_rise(MEASURED_CYCLE, rx_delay), ck0_rise(MEASURED_CYCLE + 1, rx_delay)
    error = spacing_error(lane_edges(table, corner.vdd), first, last)
    front = wavefronts(table, corner.vdd, rx_delay, [MEASURED_CYCLE]).get(MEASURED_CYCLE)
    if front is None or front["ck0b"][0] is None:
        raise edges.WaveformError("the spacing run has no whole wavefront in its measured cycle")

    figures = {"error_ps": error, "line_end_ps": front["t4"][0] - front["ck0b"][0],
               "reading_coarse": coarse, "reading_fine": fine, **ring, "toff_ps": values["toff_ps"],
               "tail_ps": values["tail_ps"], "fine_span_ps": values["fine_span_ps[0]"]}
    figures |= {f"width_{MODE_NAMES[mode]}{'_bypass' if bypass else ''}_ps": width
                for mode, bypass, width, _ in readings}
    figures |= {f"trim_{name}": value for name, value in trim.items()}
    figures |= {f"{name}_cpu_min": minutes for name, minutes in cpu.items()}
    figures["cpu_min"] = sum(cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

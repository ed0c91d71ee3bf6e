"""Command bench jitter: added random jitter at a lane end, from device noise at the edges and charge-kick
sensitivities. The figure is an estimate, never a transient's jitter: ngspice devices are silent in transient."""

import math
import re
import sys
from pathlib import Path

import edges
import spicerun

PERIOD_PS = 2000.0
EDGE_PS = 40.0
BAND_HZ = (1e4, 2.5e8)
EDGE_RATE_HZ = 1e12 / PERIOD_PS
KICK_FC = 1.5
KICK_BASE_PS = 10.0
# kick instants, in 10-90% transition times of the kicked node from its own mid-swing crossing
KICK_OFFSETS = (-1.2, -0.8, -0.45, -0.15, 0.15, 0.5)
# A receiver node moves ck0 until ck0 itself crosses, so its kicks run evenly from this many transition
# times ahead of its own crossing, but not before ck0's edge of the other path, to just past ck0's.
RX_KICKS = 10
# the receiver's kicks share this many cycles, so a receiver with more nodes gets fewer instants, never under six
RX_KICK_CYCLES = 60
RX_LEAD_WIDTHS = 1.6
RX_PAST_PS = 20.0
# the loop corrects the whole line, so tap 3 sees three quarters of each correction
LOOP_GAIN = 0.06
UPDATE_HZ = EDGE_RATE_HZ / 4
LANE_TAP = 3
NOISE_DECADES = (4, 9)
# white level from the upper and flicker from the lower of these, A^2/Hz = white + flicker / f
WHITE_HZ = 1e9
FLICKER_HZ = 1e4
# front-end noise, points a decade and last decade
FRONT_END_POINTS = 10
FRONT_END_TOP_DECADE = 11
# a stage of the clean cycle after the kicks may differ from the reference by no more than this
DRIFT_LIMIT_PS = 0.05
# The kicks' breakpoints move edges near them by up to 0.3 ps either way, alike in every stage downstream, so
# sensitivities are taken stage by stage and the check waits this long after the last kick.
QUIET_PS = 1000.0
INDUCTOR_H = 1e6
# every noise analysis solves the whole deck, so the frozen states are run in groups
FROZEN_BATCH = 40
SOURCES = ("rx", "segment1", "segment2", "segment3", "segment4", "spine", "lane_load")


class NoiseError(Exception):
    pass


# netlist structure

class Netlist:
    """Subcircuit definitions of the simulated cells, for naming the devices on a node and the nodes of their
    terminals."""

    def __init__(self, paths):
        self.cells = {}
        for path in paths:
            text = re.sub(r"\n\+", " ", Path(path).read_text())
            current = None
            for raw in text.split("\n"):
                line = raw.split("$")[0].strip()
                if not line or line.startswith("*"):
                    continue
                words = line.split()
                if words[0].lower() == ".subckt":
                    current = words[1].lower()
                    self.cells[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "lines": []}
                elif words[0].lower() == ".ends":
                    current = None
                elif current and words[0][0].lower() == "x":
                    self.cells[current]["lines"].append(words)

    def instance(self, cell, name):
        for words in self.cells[cell]["lines"]:
            if words[0].lower() == name:
                return words
        raise NoiseError(f"no instance {name} in {cell}")

    @staticmethod
    def model(words):
        names = [w for w in words[1:] if "=" not in w]
        return names[-1].lower(), [w.lower() for w in names[:-1]]

    def scope(self, top_cell, path):
        """The cell that a hierarchical instance path (xline.xsegment1) names, and a function that turns one of
        its local node names into the deck's node name."""
        cell, chain = top_cell, []
        for name in path:
            words = self.instance(cell, name)
            sub, nodes = self.model(words)
            if sub not in self.cells:
                raise NoiseError(f"{name} is no subcircuit instance")
            chain.append((name, dict(zip(self.cells[sub]["ports"], nodes))))
            cell = sub

        def resolve(local):
            node = local.lower()
            for depth in range(len(chain) - 1, -1, -1):
                name, ports = chain[depth]
                if node in ports:
                    node = ports[node]
                else:
                    return ".".join([n for n, _ in chain[:depth + 1]] + [node])
            return node
        return cell, resolve

    def devices_on(self, top_cell, node):
        """Transistors and rppd whose channel or body ends on a hierarchical node, with their terminals as deck
        nodes."""
        parts = node.lower().split(".")
        cell, resolve = self.scope(top_cell, parts[:-1])
        found = []
        for words in self.cells[cell]["lines"]:
            model, terminals = self.model(words)
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                ends = (terminals[0], terminals[2])
            elif model == "rppd":
                ends = (terminals[0], terminals[1])
            else:
                continue
            if parts[-1] in ends:
                parameters = [w for w in words[1:] if "=" in w]
                found.append({"name": words[0].lower(), "model": model,
                              "terminals": [resolve(t) for t in terminals], "parameters": parameters})
        if not found:
            raise NoiseError(f"no device drives {node}")
        return found


# loop shaping

def loop_response(frequency, gain=LOOP_GAIN, update_hz=UPDATE_HZ):
    """First-order loop H(f) whose bandwidth is gain * update rate / 2 pi."""
    bandwidth = gain * update_hz / (2 * math.pi)
    return 1 / (1 + 1j * frequency / bandwidth)


def shaping(source, source_edge, lane_edge, frequency, tap=LANE_TAP):
    """Power gain from a source's edge-time noise to a lane edge at the given frequency.

    The loop compares the rising line end and moves every segment alike, so tap k takes k/4 of each correction.
    Rising-edge noise of a segment ahead of the tap is corrected in part, and segment 4 reaches the tap only
    through the loop. Falling-edge noise is not seen by the loop, but the corrections reach the falling lane edge
    too. Receiver, spine and lane load noise is outside the loop and passes whole."""
    if not source.startswith("segment"):
        return 1.0 if source_edge == lane_edge else 0.0
    correction = tap / 4 * loop_response(frequency)
    ahead = int(source[-1]) <= tap
    if source_edge == "rise":
        return abs(1 - correction) ** 2 if lane_edge == "rise" and ahead else abs(correction) ** 2
    return 1.0 if lane_edge == "fall" and ahead else 0.0


def frequency_grid(points_per_decade=40):
    low, high = (math.log10(f) for f in BAND_HZ)
    count = int(round((high - low) * points_per_decade))
    return [10 ** (low + (high - low) * k / count) for k in range(count + 1)]


def integrate(frequencies, density):
    """Trapezoid integral of a one-sided density over the grid."""
    return sum((f2 - f1) * (d1 + d2) / 2 for f1, f2, d1, d2 in zip(frequencies, frequencies[1:], density, density[1:]))


# noise of one edge from its sensitivity and its sources

def white_variance(offsets_s, isf_s_per_c, white_a2_hz):
    """Edge-time variance in s^2 from white current noise: half the one-sided density times the integral of the
    squared sensitivity, by trapezoids over the kick instants, taken to zero half a spacing beyond each end."""
    points = sorted(zip(offsets_s, isf_s_per_c, white_a2_hz))
    if len(points) < 2:
        raise NoiseError("a sensitivity needs at least two kick instants")
    weights = edge_weights([p[0] for p in points])
    return sum(w * g * g * s / 2 for w, (_, g, s) in zip(weights, points))


def flicker_root(offsets_s, isf_s_per_c, flicker_a2):
    """Square root of the edge-time flicker coefficient (s^2 Hz at 1 Hz): the sensitivity weighted by the flicker
    amplitude, summed coherently over the instants, because one slow source moves every instant of an edge alike."""
    points = sorted(zip(offsets_s, isf_s_per_c, flicker_a2))
    weights = edge_weights([p[0] for p in points])
    return sum(w * g * math.sqrt(max(s, 0.0)) for w, (_, g, s) in zip(weights, points))


def edge_weights(offsets):
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise NoiseError("kick instants repeat")
    weights = []
    for k, t in enumerate(offsets):
        left = (t - offsets[k - 1]) / 2 if k else (offsets[1] - t) / 2
        right = (offsets[k + 1] - t) / 2 if k + 1 < len(offsets) else (t - offsets[-2]) / 2
        weights.append(left + right)
    return weights


def split_density(frequencies, density):
    """White level and flicker coefficient of a current density in A^2/Hz, from its values at WHITE_HZ and
    FLICKER_HZ."""
    table = dict(zip(frequencies, density))
    try:
        high, low = table[WHITE_HZ], table[FLICKER_HZ]
    except KeyError:
        raise NoiseError(f"the noise run has no point at {WHITE_HZ:g} or {FLICKER_HZ:g} Hz") from None
    if not (math.isfinite(high) and math.isfinite(low)) or high <= 0 or low <= 0:
        raise NoiseError(f"noise density {low:.3g}, {high:.3g} A^2/Hz is not positive")
    flicker = max(low - high, 0.0) / (1 / FLICKER_HZ - 1 / WHITE_HZ)
    return max(high - flicker / WHITE_HZ, 0.0), flicker


def edge_density(white_s2, flicker_s2, frequency):
    """One-sided density in s^2/Hz of the edge-time sequence: white edges spread over the band up to half the
    edge rate, and the slow part at its own frequency."""
    return 2 * white_s2 / EDGE_RATE_HZ + flicker_s2 / frequency


def lane_budget(sources, frequencies=None):
    """Lane-end jitter in s rms over BAND_HZ for each lane edge, with each source's density in s^2/Hz.

    sources maps (source, edge) to (white variance in s^2, flicker coefficient in s^2 at 1 Hz), where edge is
    the tap edge that the source acts on: the rising lane edge follows the rising taps, the falling one (the
    complement phase) the falling taps."""
    frequencies = frequencies or frequency_grid()
    results = {}
    for lane_edge in ("rise", "fall"):
        densities = {}
        for (source, edge), (white, flicker) in sources.items():
            density = [shaping(source, edge, lane_edge, f) * edge_density(white, flicker, f) for f in frequencies]
            densities[source] = [a + b for a, b in zip(densities.get(source, [0.0] * len(frequencies)), density)]
        shares = {source: integrate(frequencies, density) for source, density in densities.items()}
        results[lane_edge] = {"rms_s": math.sqrt(sum(shares.values())), "densities": densities, "variances": shares}
    return frequencies, results


def worst_edge(results):
    return max(results, key=lambda edge: results[edge]["rms_s"])


# chains of measured edges

class Stage:
    """A kicked node (home is its name inside its cell, node its name in the deck), the edge that measures it,
    and the edge ahead of it, whose shift it inherits. A remote stage is measured downstream of its node."""

    def __init__(self, block, home, measured, previous, node=None, remote=False, receiver_nodes=0):
        self.block, self.home, self.measured, self.previous = block, home, measured, previous
        self.node, self.remote, self.receiver_nodes = node, remote, receiver_nodes

    def key(self, path):
        return f"{self.home}@{path}"

    def offsets(self, reference, path):
        """Kick instants in ps from the node's own transition."""
        middle, width = reference.transitions[self.key(path)]
        if not self.remote:
            return [offset * width for offset in KICK_OFFSETS]
        measured = reference.edges[(self.measured, path)][0]
        first = max(-RX_LEAD_WIDTHS * width, measured - PERIOD_PS / 2 + RX_PAST_PS - middle)
        last = max(measured - middle, 0.0) + RX_PAST_PS
        count = rx_kicks(self.receiver_nodes)
        return [first + (last - first) * k / (count - 1) for k in range(count)]


def line_chain():
    """Kicked stages of the line, the tap 3 splitter and lane 3 for each path: the rising taps lead to phase 3 of
    the lane, the falling taps to phase 7. The spine's wire is timed with its driver, at the lane's pin."""
    chains = {}
    for path, true, complement in (("rise", "first", "split_true"), ("fall", "pass", "split_comp")):
        phase = 3 if path == "rise" else 7
        stages, previous = [], "t0"
        for k in range(1, 5):
            middle = f"xline.xsegment{k}.middle"
            stages.append(Stage(f"segment{k}", middle, middle, previous))
            stages.append(Stage(f"segment{k}", f"xline.xsegment{k}.out", f"t{k}", middle))
            previous = f"t{k}"
        stages += [
            Stage("spine", "xsplit3.restored", "xsplit3.restored", "t3"),
            Stage("spine", f"xsplit3.{true}", f"xsplit3.{true}", "xsplit3.restored"),
            Stage("spine", f"xsplit3.{complement}", f"xsplit3.{complement}", f"xsplit3.{true}"),
            Stage("spine", f"xsplit3.{'phase' if path == 'rise' else 'antiphase'}", f"l3p{phase}",
                  f"xsplit3.{complement}"),
            Stage("lane_load", f"xlane3.clock{phase}", f"xlane3.clock{phase}", f"l3p{phase}"),
        ]
        chains[path] = stages
    return chains


RX_LEAD_CYCLES = 3
# Receivers whose nodes the bench knows: the differential output of the linear front end, taken by its noise
# voltage, and the nodes after it, kicked. The first whose nodes all exist in the rx cell is used.
RECEIVERS = (
    {"front_end": ("seconda", "secondb"), "kicked": ("converta", "convertb", "mida", "midb", "ck0", "ck0b")},
    {"front_end": ("y", "x"), "kicked": ("cd", "c0", "c1", "c2", "pclk", "clk", "clkb", "m", "mb", "s", "sb", "q",
                                         "qb", "ck0", "ck0b")},
)


def receiver(netlist):
    """The front end and kicked nodes of the receiver in circuits/, as deck nodes."""
    nodes = {word for words in netlist.cells["rx"]["lines"] for word in netlist.model(words)[1]}
    for known in RECEIVERS:
        if set(known["front_end"]) | set(known["kicked"]) <= nodes:
            return tuple(f"xrx.{n}" for n in known["front_end"]), [f"xrx.{n}" for n in known["kicked"]]
    raise NoiseError("the receiver has none of the node sets that the bench knows; list its front end and "
                     "stages in RECEIVERS")


def rx_kicks(nodes):
    return max(6, min(RX_KICKS, RX_KICK_CYCLES // max(nodes, 1)))


def rx_chain(kicked):
    return {path: [Stage("rx", node, "ck0", None, remote=True, receiver_nodes=len(kicked)) for node in kicked]
            for path in ("rise", "fall")}


# decks

CYCLE_START_PS = 400.0
# the receiver's input rises at CYCLE_START_PS and after a quarter-period high phase every period from here
RX_START_PS = CYCLE_START_PS + 3 * PERIOD_PS / 4
# the line's reference cycle is the second after the clock starts: at slow the first pulse can be lost in segment 4
# while the plates of its open caps leave their operating point, and the first edge after it came 100 ps late
LEAD_CYCLES = 2
# a run goes on this share of a period past the start of its last cycle, for the falling lane edges
STOP_MARGIN = 1.15


def code_sources(corner, coarse, fine):
    lines = [f"vc{bit} c{bit} 0 {corner.vdd * (coarse >> bit & 1)}" for bit in range(3)]
    lines += [f"vf{bit} f{bit} 0 {corner.vdd * (fine >> bit & 1)}" for bit in range(4)]
    return lines


# the timed edge of the code deck may take this many periods through the line
CODE_STOP_PERIODS = 1.9

# pins whose input load the line deck takes from the load deck
LOAD_PINS = ("mux_ck0b", "mux_t0", "mux_t1", "mux_t2", "mux_t3", "mux_t4", "divider_ck0", "divider_t2", "splitter",
             "lane")


def load_deck(corner):
    """The transistor tap mux, divider, one spine splitter into its wire and one lane, each input driven at its
    own phase from a source whose current is the charge that the pin takes."""
    delays = {"mux_ck0b": PERIOD_PS / 2, "mux_t0": 0, "mux_t1": PERIOD_PS / 8, "mux_t2": PERIOD_PS / 4,
              "mux_t3": 3 * PERIOD_PS / 8, "mux_t4": PERIOD_PS / 2, "divider_ck0": 0, "divider_t2": PERIOD_PS / 4,
              "splitter": 0, "lane": 0}
    half = PERIOD_PS / 2 - EDGE_PS
    lines = [f"vsupply vdd 0 {corner.vdd}"]
    for pin, delay in delays.items():
        lines.append(f"v{pin} {pin} 0 pulse(0 {corner.vdd} {CYCLE_START_PS + delay:.0f}p {EDGE_PS}p {EDGE_PS}p "
                     f"{half}p {PERIOD_PS}p)")
    lines += [
        spicerun.instance("xmux", "tap_mux", {"ck0b": "mux_ck0b", **{f"t{k}": f"mux_t{k}" for k in range(5)},
                                              "s0": "0", "s1": "0", "s2": "0", "start": "start", "stop": "stop",
                                              "vdd": "vdd", "vss": "0"}),
        *enable_inputs(),
        spicerun.instance("xdivider", "div4", {"ck0": "divider_ck0", "t2": "divider_t2", "rst": "0", "vdd": "vdd",
                                               "vss": "0"}),
        spicerun.instance("xsplit", "spine_splitter", {"in": "splitter", "phase": "phase", "antiphase": "antiphase",
                                                       "vdd": "vdd", "vss": "0"}),
        spicerun.instance("xwire_phase", "spine_line", {"near": "phase", "vss": "0"}),
        spicerun.instance("xwire_antiphase", "spine_line", {"near": "antiphase", "vss": "0"}),
        spicerun.instance("xlane", "lane_load", {"p3": "lane", **{f"p{k}": "0" for k in range(8) if k != 3},
                                                 "vdd": "vdd", "vss": "0"}),
    ]
    rise = CYCLE_START_PS + PERIOD_PS
    for pin, delay in delays.items():
        for name, edge in (("rise", rise + delay), ("fall", rise + delay + PERIOD_PS / 2)):
            lines.append(f".meas tran q_{pin}_{name} integ i(v{pin}) from={edge - 20:.0f}p to={edge + 600:.0f}p")
    stop = CYCLE_START_PS + 2 * PERIOD_PS + max(delays.values()) + 200
    return "\n".join(lines + [".control", "set num_threads=1", f"tran 2p {stop:.0f}p 0 10p", ".endc"])


def enable_inputs():
    """The enable generator's start and stop inputs, as the mux sees them."""
    return [
        "xstart_n start_in start 0 0 sg13_lv_nmos w=1.3u l=0.13u ad=0.377p as=0.377p pd=3.18u ps=3.18u",
        "xstart_p start_in start vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u",
        "xstop_n stop_in stop 0 0 sg13_lv_nmos w=1.3u l=0.13u ad=0.377p as=0.377p pd=3.18u ps=3.18u",
        "xstop_p stop_in stop vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u",
    ]


def input_loads(values, vdd):
    """Input capacitance in farads of each of LOAD_PINS, the charge of its two edges over twice the supply. A
    source's current flows into its positive node, so a pin that charges draws negative current."""
    loads = {}
    for pin in LOAD_PINS:
        try:
            rise, fall = values[f"q_{pin}_rise"], values[f"q_{pin}_fall"]
        except KeyError as missing:
            raise NoiseError(f"the load deck printed no {missing}") from None
        loads[pin] = (fall - rise) / (2 * vdd)
        if not 0 < loads[pin] < 1e-12:
            raise NoiseError(f"pin {pin} takes {loads[pin] * 1e15:.3g} fF")
    return loads


def line_instances():
    nodes = {"in": "t0", "upd": "upd", "vdd": "vdd", "vss": "0", **{f"t{k}": f"t{k}" for k in range(1, 5)},
             **{f"c{bit}": f"c{bit}" for bit in range(3)},
             **{f"f{segment}{bit}": f"f{bit}" for segment in range(4) for bit in range(4)}}
    lane3 = {"p3": "l3p3", "p7": "l3p7", **{f"p{k}": "0" for k in range(8) if k not in (3, 7)}, "vdd": "vdd",
             "vss": "0"}
    return [
        spicerun.instance("xline", "line", nodes),
        spicerun.instance("xsplit3", "spine_splitter", {"in": "t3", "phase": "drive3", "antiphase": "drive7",
                                                        "vdd": "vdd", "vss": "0"}),
        spicerun.instance("xwire3", "spine_line", {"near": "drive3", **{f"lane{k}": f"l{k}p3" for k in range(4)},
                                                   "vss": "0"}),
        spicerun.instance("xwire7", "spine_line", {"near": "drive7", **{f"lane{k}": f"l{k}p7" for k in range(4)},
                                                   "vss": "0"}),
        spicerun.instance("xlane3", "lane_load", lane3),
    ]


def stand_in_loads(loads, splitter_on_t3=False):
    """Input loads of the blocks off the lane path, as the load deck measured them. Without the tap 3 splitter
    in the deck, its load stands in too and the wires to lanes 0 to 2 are left out."""
    taps = {"t0": ["splitter", "mux_t0", "divider_ck0"], "t1": ["splitter", "mux_t1"],
            "t2": ["splitter", "mux_t2", "divider_t2"], "t3": ["mux_t3"] + (["splitter"] if splitter_on_t3 else []),
            "t4": ["splitter", "mux_t4"]}
    lines = [f"cload_{tap}_{pin} {tap} 0 {loads[pin]:.4g}" for tap, pins in taps.items() for pin in pins]
    if not splitter_on_t3:
        lines += [f"cload_l{lane}p{phase} l{lane}p{phase} 0 {loads['lane']:.4g}" for lane in range(3)
                  for phase in (3, 7)]
    return lines


DRIVER = [
    "xpredrive_n predrive clock 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u",
    "xpredrive_p predrive clock vdd vdd sg13_lv_pmos w=2.3u l=0.13u ad=0.667p as=0.667p pd=4.88u ps=4.88u",
    "xdrive_n drive predrive 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u",
    "xdrive_p drive predrive vdd vdd sg13_lv_pmos w=9.2u l=0.13u ad=2.668p as=2.668p pd=18.98u ps=18.98u",
]


def line_deck(corner, coarse, fine, loads, cycles, kicks, probes, name):
    """The line, the tap 3 splitter with its wires and lane 3 as transistors, the other blocks on the taps and
    wires by their measured input load, fed through an inverter pair sized like the receiver's driver. The
    ammeter on t0 gives the charge that the receiver's ck0 output drives."""
    half = PERIOD_PS / 2 - EDGE_PS
    stop = run_stop(cycles, CYCLE_START_PS)
    lines = [
        f'.include "{spicerun.ROOT / "circuits/line.spice"}"',
        f"vsupply vdd 0 {corner.vdd}",
        f"vclock clock 0 pulse(0 {corner.vdd} {CYCLE_START_PS - EDGE_PS}p {EDGE_PS}p {EDGE_PS}p {half}p "
        f"{PERIOD_PS}p)",
        *DRIVER,
        "vsense_ck0 drive t0 0",
        # codes are taken on the first falling middle node while upd is high
        f"vupd upd 0 pwl(0 {corner.vdd} {CYCLE_START_PS + 1500:.0f}p {corner.vdd} {CYCLE_START_PS + 1540:.0f}p 0)",
        *code_sources(corner, coarse, fine),
        *line_instances(),
        *stand_in_loads(loads),
        *kick_sources(kicks),
    ]
    rise = CYCLE_START_PS + LEAD_CYCLES * PERIOD_PS
    measures = [
        f".meas tran q_ck0_rise integ i(vsense_ck0) from={rise - 100:.0f}p to={rise + 600:.0f}p",
        f".meas tran q_ck0_fall integ i(vsense_ck0) from={rise + PERIOD_PS / 2 - 100:.0f}p "
        f"to={rise + PERIOD_PS / 2 + 600:.0f}p",
    ]
    return "\n".join(lines + measures + control(name, stop, probes))


def rx_deck(corner, loads, cycles, kicks, probes, name):
    """The receiver from a 400 mVppd source through 50 ohm a leg, its outputs loaded by the charge that the line
    deck's blocks took. The legs start at the common mode with a quarter-period first high phase, so the
    coupling capacitors start near their steady charge."""
    quarter = PERIOD_PS / 4
    points_p, points_n = ["0 0.6"], ["0 0.6"]
    edge = CYCLE_START_PS - 25
    points_p += [f"{edge:.0f}p 0.6", f"{edge + 25:.0f}p 0.7", f"{edge + 50:.0f}p 0.8"]
    points_n += [f"{edge:.0f}p 0.6", f"{edge + 25:.0f}p 0.5", f"{edge + 50:.0f}p 0.4"]
    moment, high = CYCLE_START_PS + quarter, True
    stop = run_stop(cycles, RX_START_PS)
    while moment < stop:
        low_p, high_p = (0.8, 0.4) if high else (0.4, 0.8)
        points_p += [f"{moment - 25:.0f}p {low_p}", f"{moment + 25:.0f}p {high_p}"]
        points_n += [f"{moment - 25:.0f}p {high_p}", f"{moment + 25:.0f}p {low_p}"]
        moment += PERIOD_PS / 2
        high = not high
    lines = [
        f"vsupply vdd 0 {corner.vdd}",
        f"vsource_p source_p 0 pwl({' '.join(points_p)})",
        f"vsource_n source_n 0 pwl({' '.join(points_n)})",
        "rsource_p source_p inp 50",
        "rsource_n source_n inn 50",
        spicerun.instance("xrx", "rx", {"inp": "inp", "inn": "inn", "ck0": "ck0", "ck0b": "ck0b", "vdd": "vdd",
                                        "vss": "0"}),
        # segment 1, spine t0, mux t0 leaf and divider on ck0; the mux ck0b leaves on ck0b
        f"cload_ck0 ck0 0 {loads['ck0']:.4g}",
        f"cload_ck0b ck0b 0 {loads['ck0b']:.4g}",
        *kick_sources(kicks),
    ]
    return "\n".join(lines + control(name, stop, probes))


def front_end_deck(corner, loads, front_end):
    """The receiver at its balanced point, both legs at the common mode, for the differential noise at the
    second stage's output. The source resistors are made noiseless, because the source is not the IP's."""
    lines = [
        ".option sparse",
        f"vsupply vdd 0 {corner.vdd}",
        "vsource_p source_p 0 dc 0.6 ac 1",
        "vsource_n source_n 0 0.6",
        "rsource_p source_p inp 50 noisy=0",
        "rsource_n source_n inn 50 noisy=0",
        spicerun.instance("xrx", "rx", {"inp": "inp", "inn": "inn", "ck0": "ck0", "ck0b": "ck0b", "vdd": "vdd",
                                        "vss": "0"}),
        f"cload_ck0 ck0 0 {loads['ck0']:.4g}",
        f"cload_ck0b ck0b 0 {loads['ck0b']:.4g}",
        ".control",
        "set num_threads=1",
        f"noise v({front_end[0]}, {front_end[1]}) vsource_p dec {FRONT_END_POINTS} 1e{NOISE_DECADES[0]} "
        f"1e{FRONT_END_TOP_DECADE}",
        "setplot noise1",
        'echo "front_frequency $&frequency"',
        'echo "front_noise $&onoise_spectrum"',
        ".endc",
    ]
    return "\n".join(lines)


def front_end_density(text):
    """Frequencies and differential output noise density in V^2/Hz of the receiver's front end."""
    rows = {}
    for name in ("front_frequency", "front_noise"):
        match = re.search(rf'^"?{name} ([^"\n]*)"?\s*$', text, re.M)
        if not match:
            raise NoiseError(f"the front-end run printed no {name}")
        try:
            rows[name] = [float(word) for word in match[1].split()]
        except ValueError:
            raise NoiseError(f"the front-end run printed an unreadable {name}") from None
    frequencies, noise = rows["front_frequency"], rows["front_noise"]
    if len(frequencies) != len(noise) or len(noise) < 10 or not all(math.isfinite(n) and n > 0 for n in noise):
        raise NoiseError("the front-end noise is garbled")
    return frequencies, [n * n for n in noise]


def front_end_edge(frequencies, density, slope_v_per_s):
    """White variance in s^2 and flicker coefficient in s^2 at 1 Hz of the front end's crossing: its noise
    voltage over its slope. The flicker coefficient comes from the first decade, and all the rest is sampled
    once an edge."""
    if len(frequencies) < 2 * FRONT_END_POINTS or slope_v_per_s <= 0:
        raise NoiseError("the front end needs a decade of noise and a rising slope")
    low, decade = frequencies[0], frequencies[FRONT_END_POINTS]
    flicker = max(density[0] - density[FRONT_END_POINTS], 0.0) / (1 / low - 1 / decade)
    rest = [max(d - flicker / f, 0.0) for f, d in zip(frequencies, density)]
    return integrate(frequencies, rest) / slope_v_per_s ** 2, flicker / slope_v_per_s ** 2


def front_end_slope(reference, front_end, path, cycle):
    """Slope in V/s of the front end's differential output at its crossing ahead of ck0's edge."""
    time = reference.time
    a, b = reference.wave(front_end[0]), reference.wave(front_end[1])
    difference = [x - y for x, y in zip(a, b)]
    edge, _ = reference.edge("ck0", path, cycle)
    found = [(moment, rising) for rising in (True, False) for moment in edges.crossings(time, difference, 0.0, rising)
             if edge - PERIOD_PS / 2 < moment < edge]
    if not found:
        raise NoiseError(f"the front end does not cross ahead of ck0's {path} at {edge:.0f} ps")
    moment, _ = max(found)
    index = next(k for k in range(1, len(time)) if time[k] >= moment)
    return abs(difference[index] - difference[index - 1]) / ((time[index] - time[index - 1]) * 1e-12)


def kick_sources(kicks):
    """A triangular current pulse of KICK_FC into a node at each instant, in ps."""
    peak = 2 * KICK_FC * 1e-15 / (KICK_BASE_PS * 1e-12)
    lines = []
    for index, (node, instants) in enumerate(sorted(kicks.items())):
        points = ["0 0"]
        for moment in sorted(instants):
            points += [f"{moment - KICK_BASE_PS / 2:.3f}p 0", f"{moment:.3f}p {peak:.6g}",
                       f"{moment + KICK_BASE_PS / 2:.3f}p 0"]
        lines.append(f"ikick{index} 0 {node} pwl({' '.join(points)})")
    return lines


def control(name, stop, probes):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.0f}p 0 10p",
        f"wrdata {name}.txt {' '.join(f'v({node})' for node in sorted(probes))}",
        ".endc",
    ]


# edges of the reference and kicked runs

def crossing_near(time_ps, values, level, target_ps, rising=None):
    """The crossing of level nearest target_ps, of either direction unless rising is given."""
    found = []
    for direction in ((True, False) if rising is None else (rising,)):
        found += [(moment, direction) for moment in edges.crossings(time_ps, values, level, direction)]
    if not found:
        raise NoiseError(f"no crossing of {level:.3g} V near {target_ps:.0f} ps")
    return min(found, key=lambda item: abs(item[0] - target_ps))


def value_at(time_ps, values, moment):
    for index in range(1, len(time_ps)):
        if time_ps[index] >= moment:
            share = (moment - time_ps[index - 1]) / (time_ps[index] - time_ps[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise NoiseError(f"the run ends before {moment:.0f} ps")


def path_start(path, cycle, start=CYCLE_START_PS):
    return start + cycle * PERIOD_PS + (PERIOD_PS / 2 if path == "fall" else 0)


class Reference:
    """Edges of a run without kicks: the measured edge of every stage in one cycle, each the first after the edge
    ahead of it, and the kicked node's own transition (mid-swing crossing and 10-90% time) that leads to it."""

    def __init__(self, table, vdd, chains, cycle, origin=CYCLE_START_PS):
        self.table, self.vdd, self.cycle = table, vdd, cycle
        self.time = [value * 1e12 for value in edges.column(table, "time")]
        self.edges, self.transitions, self.levels = {}, {}, {}
        for path, stages in chains.items():
            start = path_start(path, cycle, origin)
            for stage in stages:
                if stage.previous:
                    if (stage.previous, path) not in self.edges:
                        self.edges[(stage.previous, path)] = self.next_edge(stage.previous, start - 50, path == "rise")
                    after = self.edges[(stage.previous, path)][0]
                else:
                    after = start
                key = (stage.measured, path)
                if key not in self.edges:
                    self.edges[key] = self.next_edge(stage.measured, after,
                                                     None if stage.previous else path == "rise")
                # a remote node may switch in the half period ahead of the input edge, as a master latch does
                earliest = self.edges[key][0] - PERIOD_PS / 2 + RX_PAST_PS if stage.remote else after
                self.transitions[stage.key(path)], self.levels[stage.key(path)] = self.transition(
                    stage.node, earliest, self.edges[key][0])

    def wave(self, node):
        return edges.column(self.table, node)

    def edge(self, node, path, cycle):
        """The reference edge of a node in a cycle, found in the reference run."""
        moment, rising = self.edges[(node, path)]
        expected = moment + (cycle - self.cycle) * PERIOD_PS
        return shifted_edge(self.time, self.wave(node), self.vdd, expected, rising), rising

    def transition_at(self, stage, path, cycle):
        """The kicked node's mid-swing crossing in a cycle, found in the reference run, since the line's
        floating plates keep settling for many cycles after the codes are taken."""
        middle, _ = self.transitions[stage.key(path)]
        expected = middle + (cycle - self.cycle) * PERIOD_PS
        level, rising = self.levels[stage.key(path)]
        moment, _ = crossing_near(self.time, self.wave(stage.node), level, expected, rising=rising)
        if abs(moment - expected) > 100:
            raise NoiseError(f"{stage.node} moved {moment - expected:.0f} ps from cycle {self.cycle} to {cycle}")
        return moment

    def next_edge(self, node, after, rising):
        """The first mid-supply crossing of a node after a moment, of either direction unless rising is given."""
        values = self.wave(node)
        later = [(moment, direction) for direction in ((True, False) if rising is None else (rising,))
                 for moment in edges.crossings(self.time, values, self.vdd / 2, direction) if moment > after]
        if not later:
            raise NoiseError(f"{node} has no edge after {after:.0f} ps")
        return min(later)

    def transition(self, node, after, measured_ps):
        """Mid-swing crossing and 10-90% time of the kicked node's transition that leads to the measured edge."""
        values = self.wave(node)
        window = [v for t, v in zip(self.time, values) if after - PERIOD_PS / 2 <= t <= measured_ps + PERIOD_PS / 2]
        low, high = min(window), max(window)
        if high - low < 0.05:
            raise NoiseError(f"{node} swings only {1e3 * (high - low):.0f} mV")
        level = (low + high) / 2
        found = [(moment, rising) for rising in (True, False)
                 for moment in edges.crossings(self.time, values, level, rising)
                 if after - 100 < moment < measured_ps + 100]
        if not found:
            raise NoiseError(f"{node} has no transition between {after:.0f} and {measured_ps:.0f} ps")
        middle, rising = min(found, key=lambda item: abs(item[0] - measured_ps))
        ten = crossing_near(self.time, values, low + 0.1 * (high - low), middle, rising=rising)[0]
        ninety = crossing_near(self.time, values, low + 0.9 * (high - low), middle, rising=rising)[0]
        return (middle, abs(ninety - ten)), (level, rising)


def kick_plan(reference, chains, slots, first_cycle):
    """Kick instants by node, and for each kick its stage, path, offset index and cycle. slots lists, for each
    kicked cycle from first_cycle on, the (stage index, offset index) pairs kicked on each path."""
    kicks, plan = {}, []
    for number, slot in enumerate(slots):
        cycle = first_cycle + number
        for path, pairs in slot.items():
            for index, offset_index in pairs:
                stage = chains[path][index]
                offset = stage.offsets(reference, path)[offset_index]
                moment = reference.transition_at(stage, path, cycle) + offset
                kicks.setdefault(stage.node, []).append(moment)
                plan.append({"stage": stage, "path": path, "offset": offset_index, "cycle": cycle,
                             "moment": moment})
    return kicks, plan


def shifted_edge(time_ps, values, vdd, expected_ps, rising):
    moment, _ = crossing_near(time_ps, values, vdd / 2, expected_ps, rising=rising)
    if abs(moment - expected_ps) > 100:
        raise NoiseError(f"an edge expected at {expected_ps:.0f} ps came at {moment:.0f} ps")
    return moment


def sensitivities(reference, kicked_table, plan, check_cycle, vdd):
    """Sensitivity in s/C of each kick's stage: the shift of its measured edge less the shift of the edge ahead,
    per kick charge, at the kick's offset from the node's own transition as the kicked run had it. Every stage of
    the check cycle whose edge comes after the last kick must keep its reference delay."""
    time = [value * 1e12 for value in edges.column(kicked_table, "time")]
    waves = {}

    def shift(node, path, cycle):
        expected, rising = reference.edge(node, path, cycle)
        if node not in waves:
            waves[node] = edges.column(kicked_table, node)
        return shifted_edge(time, waves[node], vdd, expected, rising) - expected

    quiet = max(kick["moment"] for kick in plan) + QUIET_PS
    checked = 0
    for path in {kick["path"] for kick in plan}:
        for stage in {kick["stage"] for kick in plan if kick["path"] == path}:
            if reference.edge(stage.measured, path, check_cycle)[0] <= quiet:
                continue
            ahead = shift(stage.previous, path, check_cycle) if stage.previous else 0.0
            own = shift(stage.measured, path, check_cycle) - ahead
            if abs(own) > DRIFT_LIMIT_PS:
                raise NoiseError(f"{stage.home} moves {own:.3f} ps in clean cycle {check_cycle}")
            checked += 1
    if not checked:
        raise NoiseError(f"no edge of cycle {check_cycle} comes after the last kick")
    found = {}
    for kick in plan:
        stage, path, cycle = kick["stage"], kick["path"], kick["cycle"]
        ahead = shift(stage.previous, path, cycle) if stage.previous else 0.0
        own = shift(stage.measured, path, cycle) - ahead
        offset = kick["moment"] - (reference.transition_at(stage, path, cycle) + ahead)
        found.setdefault(stage.key(path), []).append((kick["offset"], offset * 1e-12, own * 1e-12 / (KICK_FC * 1e-15)))
    return found


# device noise at the frozen edges

def frozen_copies(netlist, top, reference, chains, paths_stages):
    """One frozen state for each stage, path and kick offset: the devices on the kicked node with every terminal
    at its voltage at that instant of the reference cycle."""
    copies = []
    for path, stage in paths_stages:
        devices = netlist.devices_on(top, stage.home)
        middle, width = reference.transitions[stage.key(path)]
        for offset_index, offset in enumerate(stage.offsets(reference, path)):
            moment = middle + offset
            nodes = {n for device in devices for n in device["terminals"]} - {"0", "vdd"}
            voltages = {n: value_at(reference.time, reference.wave(n), moment) for n in nodes | {stage.node}}
            copies.append({"key": stage.key(path), "offset": offset_index, "devices": devices, "node": stage.node,
                           "voltages": voltages})
    return copies


def terminal_nodes(netlist, top, stages):
    return {n for stage in stages for device in netlist.devices_on(top, stage.home)
            for n in device["terminals"]} - {"0", "vdd"}


def frozen_deck(corner, copies):
    """Each copy's kicked node is held at its voltage through an inductor that is open at every noise frequency,
    and its other terminals by sources, so only the copy's own devices make noise at that node. The input current
    source on the node refers the output noise to a current there."""
    lines = [".option sparse", f"vsupply vdd 0 {corner.vdd}"]
    control = [".control", "set num_threads=1"]
    for c, copy in enumerate(copies):
        names = {"0": "0", "vdd": "vdd", copy["node"]: f"k{c}"}
        for k, node in enumerate(sorted(set(copy["voltages"]) - {copy["node"]})):
            names[node] = f"h{c}_{k}"
            lines.append(f"vh{c}_{k} h{c}_{k} 0 {copy['voltages'][node]:.6f}")
        lines += [f"lk{c} k{c} kh{c} {INDUCTOR_H:g}", f"vk{c} kh{c} 0 {copy['voltages'][copy['node']]:.6f}",
                  f"ik{c} 0 k{c} dc 0 ac 1"]
        for device in copy["devices"]:
            terminals = " ".join(names[n] for n in device["terminals"])
            lines.append(f"{device['name']}_{c} {terminals} {device['model']} {' '.join(device['parameters'])}")
        control += [f"noise v(k{c}) ik{c} dec 1 1e{NOISE_DECADES[0]} 1e{NOISE_DECADES[1]}", "setplot noise1",
                    f'echo "frozen {c} $&inoise_spectrum"', "destroy all"]
    return "\n".join(lines + control + [".endc"])


FROZEN = re.compile(r'^"?frozen (\d+) ([^"\n]*)"?\s*$', re.M)


def frozen_densities(text, count):
    """Current density in A^2/Hz of each copy at each decade of NOISE_DECADES."""
    frequencies = [10.0 ** k for k in range(NOISE_DECADES[0], NOISE_DECADES[1] + 1)]
    found = {}
    for index, values in FROZEN.findall(text):
        try:
            numbers = [float(word) for word in values.split()]
        except ValueError:
            raise NoiseError(f"frozen state {index}: unreadable noise '{values[:60]}'") from None
        if len(numbers) != len(frequencies) or not all(math.isfinite(n) and n > 0 for n in numbers):
            raise NoiseError(f"frozen state {index}: {len(numbers)} noise values, or one not positive")
        found[int(index)] = [n * n for n in numbers]
    missing = sorted(set(range(count)) - set(found))
    if missing:
        raise NoiseError(f"no noise for frozen states {missing[:5]}")
    return frequencies, [found[k] for k in range(count)]


# the bench

def top_cell(netlist, name, instance_lines):
    netlist.cells[name] = {"ports": [], "lines": [line.split() for line in instance_lines]}
    return name


def resolve_nodes(netlist, top, chains):
    for stages in chains.values():
        for stage in stages:
            parts = stage.home.split(".")
            _, resolve = netlist.scope(top, parts[:-1])
            stage.node = resolve(parts[-1])


def line_slots(chains):
    return [{path: [(index, j) for index in range(len(stages))] for path, stages in chains.items()}
            for j in range(len(KICK_OFFSETS))]


def rx_slots(chains):
    count = len(chains["rise"])
    return [{path: [(index, j)] for path in chains} for index in range(count) for j in range(rx_kicks(count))]


def block_noise(found, densities_by_key, frequencies, chains):
    """White variance and flicker coefficient of each block on each path. Within a node the flicker adds
    coherently over the instants of its edge; different nodes are different devices and add in power."""
    sources = {}
    for path, stages in chains.items():
        for stage in stages:
            key = stage.key(path)
            if key not in found:
                raise NoiseError(f"no sensitivity for {key}")
            points = sorted(found[key])
            offsets = [p[1] for p in points]
            isf = [p[2] for p in points]
            split = [split_density(frequencies, densities_by_key[key][p[0]]) for p in points]
            white = white_variance(offsets, isf, [s[0] for s in split])
            flicker = flicker_root(offsets, isf, [s[1] for s in split]) ** 2
            old = sources.get((stage.block, path), (0.0, 0.0))
            sources[(stage.block, path)] = (old[0] + white, old[1] + flicker)
    return sources


def run_stop(cycles, origin):
    return origin + (cycles - 1) * PERIOD_PS + STOP_MARGIN * PERIOD_PS


def run_chain(corner, netlist, name, deck, chains, slots, reference_cycle, top, origin=CYCLE_START_PS,
              extra_probes=()):
    """Reference run, then the same deck with kicks and one clean cycle after them, compared cycle by cycle;
    returns the reference, the sensitivities, the reference run's figures and the CPU minutes."""
    stages = [s for path_stages in chains.values() for s in path_stages]
    probes = {s.measured for s in stages} | {s.previous for s in stages if s.previous} | {s.node for s in stages}
    probes |= terminal_nodes(netlist, top, stages) | set(extra_probes)
    check = reference_cycle + len(slots)
    text, cpu = spicerun.run(corner, f"{name}_reference", deck(check + 1, {}, probes, f"{name}_reference"))
    reference = Reference(edges.read_table(corner.folder / f"{name}_reference.txt"), corner.vdd, chains,
                          reference_cycle, origin)
    kicks, plan = kick_plan(reference, chains, slots, reference_cycle)
    _, kicked_cpu = spicerun.run(corner, f"{name}_kicked", deck(check + 1, kicks, probes, f"{name}_kicked"))
    found = sensitivities(reference, edges.read_table(corner.folder / f"{name}_kicked.txt"), plan, check,
                          corner.vdd)
    return reference, found, spicerun.figures(text), cpu + kicked_cpu


def measure(corner):
    netlist = Netlist([corner.netlist, spicerun.ROOT / "circuits/line.spice"])
    text, cpu = spicerun.run(corner, "loads", load_deck(corner))
    loads = input_loads(spicerun.figures(text), corner.vdd)
    parts = {"loads": cpu}
    text, parts["codes"] = spicerun.run(corner, "codes", code_deck(corner, loads))
    coarse, fine = lock_codes(spicerun.figures(text), fine_per_coarse(netlist))

    line_top = top_cell(netlist, "line_deck", line_instances())
    line_chains = line_chain()
    resolve_nodes(netlist, line_top, line_chains)

    def line(cycles, kicks, probes, name):
        return line_deck(corner, coarse, fine, loads, cycles, kicks, probes, name)
    line_reference, line_found, values, parts["line"] = run_chain(corner, netlist, "line", line, line_chains,
                                                                  line_slots(line_chains), LEAD_CYCLES, line_top)
    try:
        loads["ck0"] = (values["q_ck0_rise"] - values["q_ck0_fall"]) / (2 * corner.vdd)
    except KeyError as missing:
        raise NoiseError(f"the line run printed no {missing}") from None
    if not 1e-15 < loads["ck0"] < 1e-12:
        raise NoiseError(f"ck0 takes {loads['ck0'] * 1e15:.3g} fF")
    loads["ck0b"] = loads["mux_ck0b"]

    rx_top = top_cell(netlist, "rx_deck", [spicerun.instance("xrx", "rx", {"inp": "inp", "inn": "inn", "ck0": "ck0",
                                                                          "ck0b": "ck0b", "vdd": "vdd", "vss": "0"})])
    front_end, kicked = receiver(netlist)
    rx_chains = rx_chain(kicked)
    resolve_nodes(netlist, rx_top, rx_chains)

    def rx(cycles, kicks, probes, name):
        return rx_deck(corner, loads, cycles, kicks, probes, name)
    rx_reference, rx_found, _, parts["rx"] = run_chain(corner, netlist, "rx", rx, rx_chains, rx_slots(rx_chains),
                                                       RX_LEAD_CYCLES, rx_top, RX_START_PS, front_end)

    text, parts["front_end"] = spicerun.run(corner, "front_end", front_end_deck(corner, loads, front_end))
    frequencies, density = front_end_density(text)
    front = {("rx", path): front_end_edge(frequencies, density,
                                          front_end_slope(rx_reference, front_end, path, RX_LEAD_CYCLES))
             for path in ("rise", "fall")}

    copies = []
    for top, reference, chains in ((line_top, line_reference, line_chains), (rx_top, rx_reference, rx_chains)):
        copies += frozen_copies(netlist, top, reference, chains,
                                [(path, stage) for path, stages in chains.items() for stage in stages])
    densities, parts["frozen"] = [], 0.0
    for batch, first in enumerate(range(0, len(copies), FROZEN_BATCH)):
        group = copies[first:first + FROZEN_BATCH]
        text, minutes = spicerun.run(corner, f"frozen{batch}", frozen_deck(corner, group))
        frequencies, found = frozen_densities(text, len(group))
        densities += found
        parts["frozen"] += minutes
    by_key = {}
    for copy, density in zip(copies, densities):
        by_key.setdefault(copy["key"], {})[copy["offset"]] = density

    sources = block_noise(line_found, by_key, frequencies, line_chains)
    for key, (white, flicker) in block_noise(rx_found, by_key, frequencies, rx_chains).items():
        sources[key] = (white + front[key][0], flicker + front[key][1])
    line_ps = line_reference.edges[("t4", "rise")][0] - line_reference.edges[("t0", "rise")][0]
    settings = {"coarse": coarse, "fine": fine, "line_ps": line_ps, "load_ck0_ff": loads["ck0"] * 1e15,
                "load_ck0b_ff": loads["ck0b"] * 1e15, "cpu_min": sum(parts.values()),
                **{f"cpu_{part}_min": minutes for part, minutes in parts.items()}}
    return sources, settings


def report(sources, folder):
    frequencies, results = lane_budget(sources)
    worst = worst_edge(results)
    figures = {"rj_ps": results[worst]["rms_s"] * 1e12,
               "rj_rise_ps": results["rise"]["rms_s"] * 1e12, "rj_fall_ps": results["fall"]["rms_s"] * 1e12}
    total = sum(results[worst]["variances"].values())
    for source in SOURCES:
        figures[f"share_{source}_pct"] = 100 * results[worst]["variances"].get(source, 0.0) / total
    with open(Path(folder) / "phase_noise.csv", "w") as stream:
        names = [s for s in SOURCES if s in results[worst]["densities"]]
        stream.write("frequency_hz," + ",".join(f"{s}_s2_hz" for s in names) + "\n")
        for k, f in enumerate(frequencies):
            stream.write(f"{f:.6g}," + ",".join(f"{results[worst]['densities'][s][k]:.6g}" for s in names) + "\n")
    return figures


def code_deck(corner, loads):
    """The line at coarse codes 0 and 7 with fine code 8, fed and loaded as in the line deck. The input makes
    two rising edges, one for the codes to be taken and one to time, and the last rising edge of the line end
    is the timed one even where the line is longer than a period."""
    rise = CYCLE_START_PS + PERIOD_PS
    stop = rise + CODE_STOP_PERIODS * PERIOD_PS
    nodes = {"in": "t0", "upd": "upd", "vdd": "vdd", "vss": "0", **{f"t{k}": f"t{k}" for k in range(1, 5)},
             **{f"c{bit}": f"c{bit}" for bit in range(3)},
             **{f"f{segment}{bit}": f"f{bit}" for segment in range(4) for bit in range(4)}}
    lines = [
        f'.include "{spicerun.ROOT / "circuits/line.spice"}"',
        ".param coarse=0",
        f"vsupply vdd 0 {corner.vdd}",
        f"vclock clock 0 pwl(0 0 {CYCLE_START_PS - EDGE_PS:.0f}p 0 {CYCLE_START_PS:.0f}p {corner.vdd} "
        f"{CYCLE_START_PS + PERIOD_PS / 2 - EDGE_PS:.0f}p {corner.vdd} {CYCLE_START_PS + PERIOD_PS / 2:.0f}p 0 "
        f"{rise - EDGE_PS:.0f}p 0 {rise:.0f}p {corner.vdd})",
        *DRIVER,
        "vsense_ck0 drive t0 0",
        f"vupd upd 0 pwl(0 {corner.vdd} {CYCLE_START_PS + 1500:.0f}p {corner.vdd} {CYCLE_START_PS + 1540:.0f}p 0)",
        *[f"vc{bit} c{bit} 0 {{{corner.vdd}*(floor(coarse/{1 << bit})-2*floor(coarse/{2 << bit}))}}" for bit in range(3)],
        *[f"vf{bit} f{bit} 0 {corner.vdd * (8 >> bit & 1)}" for bit in range(4)],
        spicerun.instance("xline", "line", nodes),
        *stand_in_loads(loads, splitter_on_t3=True),
        ".control",
        "set num_threads=1",
    ]
    for coarse in (0, 7):
        lines += [f"alterparam coarse={coarse}", "reset", f"tran 2p {stop:.0f}p 0 20p",
                  f"meas tran start_{coarse} when v(t0)={corner.vdd / 2} rise=last",
                  f"meas tran end_{coarse} when v(t4)={corner.vdd / 2} rise=last",
                  f"let line_{coarse}_ps = 1e12*(end_{coarse}-start_{coarse})",
                  f'echo "line_{coarse}_ps = $&line_{coarse}_ps"', "destroy all"]
    return "\n".join(lines + [".endc"])


def lock_codes(values, fine_per_coarse):
    """Coarse and fine codes that bring the line nearest half a period, from its delay at coarse 0 and 7 with
    fine 8, taken as straight in the bank's capacitance."""
    try:
        low, high = values["line_0_ps"], values["line_7_ps"]
    except KeyError as missing:
        raise NoiseError(f"the code deck printed no {missing}") from None
    if not 0 < low < high:
        raise NoiseError(f"line delay {low:.4g} ps at coarse 0 and {high:.4g} ps at coarse 7 is not rising")
    per_coarse = (high - low) / 7
    steps = (PERIOD_PS / 2 - low) / per_coarse
    coarse = min(max(int(math.floor(steps + 0.5)), 0), 7)
    fine = 8 + (steps - coarse) * fine_per_coarse
    return coarse, min(max(int(round(fine)), 0), 15)


def fine_per_coarse(netlist):
    """Fine steps in a coarse step, from the areas of the banks' unit capacitors."""
    areas = {}
    for words in netlist.cells["segment"]["lines"]:
        name = words[0].lower()
        if name in ("xcap_c0", "xcap_f0"):
            sizes = dict(w.lower().split("=") for w in words if "=" in w)
            areas[name] = float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u"))
    if len(areas) != 2:
        raise NoiseError("segment has no xcap_c0 or xcap_f0 to size the code steps by")
    return areas["xcap_c0"] / areas["xcap_f0"]


def read_phase_noise(path):
    """Frequencies and each source's edge-time density from a run's phase_noise.csv."""
    try:
        rows = [line.strip().split(",") for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    if len(rows) < 3 or rows[0][0] != "frequency_hz":
        raise NoiseError(f"{path} is no phase-noise table")
    names = [name.removesuffix("_s2_hz") for name in rows[0][1:]]
    try:
        values = [[float(word) for word in row] for row in rows[1:]]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if any(len(row) != len(names) + 1 for row in values):
        raise NoiseError(f"{path}: a row has the wrong number of values")
    return [row[0] for row in values], {name: [row[k + 1] for row in values] for k, name in enumerate(names)}


def phase_noise_dbc(density_s2_hz):
    """Single-sideband phase noise of the 500 MHz clock for an edge-time density."""
    carrier = 2 * math.pi * EDGE_RATE_HZ
    return [10 * math.log10(max(carrier ** 2 * d / 2, 1e-30)) for d in density_s2_hz]


def run_name(table):
    """The signoff sim folder and corner of a phase_noise.csv, or the table's own path outside such a folder."""
    path = Path(table)
    parts = path.parts
    if len(parts) >= 5 and parts[-4:-2] == ("spec", "jitter"):
        return f"{Path(*parts[:-4])}, {parts[-2]}"
    return str(path)


def plot(table, picture):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    frequencies, densities = read_phase_noise(table)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, density in densities.items():
        axes.semilogx(frequencies, phase_noise_dbc(density), label=name.replace("_", " "))
    total = [sum(values) for values in zip(*densities.values())]
    axes.semilogx(frequencies, phase_noise_dbc(total), "k", linewidth=2, label="total")
    axes.set_title(f"{math.sqrt(integrate(frequencies, total)) * 1e12:.2f} ps rms, 10 kHz to 250 MHz "
                   f"({run_name(table)})", fontsize=10)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at a lane end (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(picture)


def main():
    try:
        corner = spicerun.Corner.from_signoff()
        sources, settings = measure(corner)
        figures = report(sources, corner.folder) | settings
    except (spicerun.SimulationError, edges.WaveformError, NoiseError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3])
        sys.exit(0)
    sys.exit(main())

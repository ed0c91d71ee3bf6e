"""Block fits at the corner, shared by the loop, ref10 and model benches: line delay against codes, the TDC step,
and the enable generator's toff, tail, path offsets and cap."""

import re

import edges
import spicerun

STEPS_PER_PERIOD = 42
FINE_CODES = 16
# past this the line bench has paired an edge with a later pulse
MAX_LINE_PS = 4000.0


class Line:
    """Line delay t0 -> t4 as d0 + coarse * dc + fine * df, each term for all four segments together."""

    def __init__(self, values):
        try:
            low = [values[f"d_c{code}_lo_ps"] for code in range(8)]
            high = [values[f"d_c{code}_hi_ps"] for code in range(8)]
        except KeyError as missing:
            raise spicerun.SimulationError(f"the line fit printed no {missing}") from None
        if max(low + high) > MAX_LINE_PS:
            raise spicerun.SimulationError(f"the line fit has a delay over {MAX_LINE_PS:.0f} ps, so the line lost an edge")
        self.low, self.high = low, high
        self.dc = (low[7] - low[0]) / 7
        self.df = sum(h - l for h, l in zip(high, low)) / (8 * 15)
        self.d0 = sum(l - code * self.dc for code, l in enumerate(low)) / 8
        if self.dc <= 0 or self.df <= 0:
            raise spicerun.SimulationError(f"line fit is not monotonic: dc {self.dc:.3g} ps, df {self.df:.3g} ps")

    def delay(self, coarse, fine):
        """Line delay in ps, fine being the mean segment fine code."""
        return self.low[coarse] + fine * (self.high[coarse] - self.low[coarse]) / 15

    def codes_for(self, target_ps):
        """The coarse code whose fine range holds target_ps nearest its middle, and the fine code (real) there."""
        best = min(range(8), key=lambda code: abs(self.delay(code, 7.5) - target_ps))
        fine = (target_ps - self.low[best]) * 15 / (self.high[best] - self.low[best])
        return best, fine

    def fine_shape(self, values):
        """Fraction of the full fine span at each fine code, from the bench's sweep of segment 1."""
        try:
            sweep = [values[f"seg1_f{code}_ps"] for code in range(FINE_CODES)]
        except KeyError as missing:
            raise spicerun.SimulationError(f"the line fit printed no {missing}") from None
        span = sweep[-1] - sweep[0]
        if span <= 0:
            raise spicerun.SimulationError(f"segment 1 is not longer at fine 15 than at fine 0 ({span:.3g} ps)")
        return [(delay - sweep[0]) / span for delay in sweep]

    @staticmethod
    def segment_edges(values):
        """Each segment's rise delay less the mean segment's, and its fall delay less its rise delay, in ps, averaged
        over the fine states that the line bench times segment by segment; empty lists where it times none."""
        timed = {}
        for name in values:
            match = re.fullmatch(r"f(\d+)_s([1-4])_(rise|fall)", name)
            if match:
                timed.setdefault(match[3], {}).setdefault(int(match[1]), set()).add(int(match[2]))
        for edge, states in timed.items():
            for state, segments in states.items():
                if segments != {1, 2, 3, 4}:
                    raise spicerun.SimulationError(f"the line fit timed the {edge} of fine state {state} in segments "
                                                   f"{sorted(segments)} only")

        def delays(edge, states):
            return [[values[f"f{state}_s{k}_{edge}"] * 1e12 for state in states] for k in range(1, 5)]

        offsets, falls = [], []
        rise_states = sorted(timed.get("rise", {}))
        if rise_states:
            rises = delays("rise", rise_states)
            mean = sum(map(sum, rises)) / (4 * len(rise_states))
            offsets = [sum(rise) / len(rise_states) - mean for rise in rises]
        fall_states = sorted(set(timed.get("fall", {})) & set(rise_states))
        if fall_states:
            pairs = zip(delays("fall", fall_states), delays("rise", fall_states))
            falls = [sum(f - r for f, r in zip(fall, rise)) / len(fall_states) for fall, rise in pairs]
        return offsets, falls

    @staticmethod
    def segment_tables(values):
        """Each segment's rise delay less the mean segment's at every coarse code, at fine 0 and at fine 15, in ps:
        two lists of four lists of eight, from the states that the line bench times segment by segment
        (c{code}_lo_s{k}_rise and c{code}_hi_s{k}_rise). A coarse code that the bench does not time takes the
        straight line between its timed neighbours, or the nearest one at an end. Empty lists where the bench
        times no coarse code segment by segment."""
        tables = []
        for end in ("lo", "hi"):
            timed = {}
            for code in range(8):
                names = [f"c{code}_{end}_s{k}_rise" for k in range(1, 5)]
                present = [name in values for name in names]
                if any(present) and not all(present):
                    raise spicerun.SimulationError(f"the line fit timed coarse {code} ({end}) in part of the segments")
                if all(present):
                    delays = [values[name] * 1e12 for name in names]
                    mean = sum(delays) / 4
                    timed[code] = [delay - mean for delay in delays]
            if not timed:
                return [], []
            table = []
            for k in range(4):
                row = []
                for code in range(8):
                    below = [c for c in timed if c <= code]
                    above = [c for c in timed if c >= code]
                    if below and above:
                        low, high = max(below), min(above)
                        share = 0 if high == low else (code - low) / (high - low)
                        row.append(timed[low][k] + share * (timed[high][k] - timed[low][k]))
                    else:
                        row.append(timed[(below or above)[-1 if below else 0]][k])
                table.append(row)
            tables.append(table)
        return tables[0], tables[1]

    def segment_params(self, coarse):
        """Parameters of one behavioural segment, fitted around the given coarse code."""
        df = (self.high[coarse] - self.low[coarse]) / 15 / 4
        return {"d0": (self.low[coarse] / 4 - coarse * self.dc / 4) * 1e-12, "dc": self.dc / 4 * 1e-12,
                "df": df * 1e-12}


def line(corner, with_values=False):
    text, cpu = spicerun.run(corner, "line_fit", spicerun.bench_body(spicerun.ROOT / "benches/line.sp"))
    values = spicerun.figures(text)
    return (Line(values), cpu, values) if with_values else (Line(values), cpu)


def tdc_step(corner):
    """TDC step in ps: the free-running ring period over the 42 states of a period."""
    text, cpu = spicerun.run(corner, "ring_fit", spicerun.bench_body(spicerun.ROOT / "benches/ring_fit.sp"))
    values = spicerun.figures(text)
    if "ring_period_ps" not in values:
        raise spicerun.SimulationError("the ring fit printed no ring_period_ps")
    return values["ring_period_ps"] / STEPS_PER_PERIOD, cpu


def zero_count(corner, step_ps):
    """Counts of an enable at zero time difference: (behavioural TDC, transistor TDC, enable width in ps, CPU).

    The behavioural TDC counts the enable width over the step. The transistor ring loses time while its
    enables turn on and off, so its count is taken from the taps: every state change toggles exactly one tap.
    """
    text, cpu = spicerun.run(corner, "detector_fit", spicerun.bench_body(spicerun.ROOT / "benches/detector_fit.sp"))
    values = spicerun.figures(text)
    if "en_zero_ps" not in values:
        raise spicerun.SimulationError("the detector fit printed no en_zero_ps")
    table = edges.read_table(corner.folder / "taps.txt")
    ps = [value * 1e12 for value in edges.column(table, "time")]
    enable = edges.crossings(ps, edges.column(table, "en"), corner.vdd / 2)
    if not enable:
        raise spicerun.SimulationError("the detector fit made no enable pulse")
    start, stop = enable[-1] - 50, enable[-1] + values["en_zero_ps"] + 300
    counted = tap_toggles(table, corner.vdd, start, stop)
    behavioural = max(0, min(63, round(values["en_zero_ps"] / step_ps)))
    return behavioural, max(0, min(63, counted)), values["en_zero_ps"], cpu


def tap_toggles(table, vdd, start_ps, stop_ps):
    """Crossings of half supply, either way, on the 21 ring taps between two times: one for each state change."""
    ps = [value * 1e12 for value in edges.column(table, "time")]
    total = 0
    for tap in range(21):
        wave = edges.column(table, f"xtdc.tap{tap}")
        for rising in (True, False):
            total += sum(1 for edge in edges.crossings(ps, wave, vdd / 2, rising) if start_ps < edge < stop_ps)
    return total


ENABLE_WIDTHS = ("en_zero_ps", "en_bypass_ps", "en_lock_ps", "en_swapped_ps", "en_cap_ps")
ENABLE_COUNTED = ("zero", "bypass", "lock", "swapped")
FIT_PERIOD_PS = 2000.0


def enable(corner):
    """Enable generator and ring figures in ps, from benches/enable_fit.sp, and the CPU minutes of the run."""
    text, cpu = spicerun.run(corner, "enable_fit", spicerun.bench_body(spicerun.ROOT / "benches/enable_fit.sp"))
    values = spicerun.figures(text)
    table = edges.read_table(corner.folder / "enable_taps.txt")
    return enable_figures(values, table, corner.vdd, FIT_PERIOD_PS), cpu


def enable_figures(values, table, vdd, period_ps):
    """Step, toff, tail, lock path offsets, cap and the ring's dead time from the enable fit's widths and taps.

    The zero mode sends one edge to start and stop, so its enable is toff plus the tail, and with toff bypassed the
    tail alone. The lock modes at zero difference differ from it by their stop-to-start path offset. The capped
    enable has no stop, so it ends at the fall of start plus the cap delay, and the ring runs long enough in it to
    time its step. The ring loses dead_ps of every enable: a count of n steps means the ring ran between n and
    n + 1 steps, so the middle is taken.
    """
    names = ENABLE_WIDTHS + tuple(f"{name}_start_ps" for name in ENABLE_COUNTED + ("cap",))
    missing = [name for name in names if name not in values]
    if missing:
        raise spicerun.SimulationError(f"the enable fit printed no {', '.join(missing)}")
    widths = {name: values[f"en_{name}_ps"] for name in ENABLE_COUNTED + ("cap",)}
    if not 0 < widths["bypass"] < widths["zero"] < period_ps / 2 < widths["cap"]:
        raise spicerun.SimulationError("enable widths out of order: " +
                                       ", ".join(f"{name} {width:.1f} ps" for name, width in widths.items()))
    cap_start = values["cap_start_ps"]
    step = running_step(table, vdd, cap_start, cap_start + widths["cap"])
    dead = []
    for name in ENABLE_COUNTED:
        start = values[f"{name}_start_ps"]
        count = tap_toggles(table, vdd, start - 50, start + widths[name] + 300)
        dead.append(widths[name] - (count + 0.5) * step)
    return {
        "step_ps": step,
        "toff_ps": widths["zero"] - widths["bypass"],
        "tail_ps": widths["bypass"],
        "lock_offset_ps": widths["lock"] - widths["zero"],
        "swapped_offset_ps": widths["swapped"] - widths["zero"],
        "cap_ps": widths["cap"] - period_ps / 2,
        "dead_ps": sum(dead) / len(dead),
    }


def running_step(table, vdd, start_ps, stop_ps):
    """Mean time between state changes of the ring while it runs between two times, from its 21 taps."""
    ps = [value * 1e12 for value in edges.column(table, "time")]
    changes = []
    for tap in range(21):
        wave = edges.column(table, f"xtdc.tap{tap}")
        for rising in (True, False):
            changes += [edge for edge in edges.crossings(ps, wave, vdd / 2, rising) if start_ps < edge < stop_ps]
    if len(changes) < 21:
        raise spicerun.SimulationError(f"the ring changed state only {len(changes)} times in the capped enable")
    changes.sort()
    return (changes[-1] - changes[0]) / (len(changes) - 1)

"""Block fits at the corner, shared by the loop and ref10 benches: line delay against codes, and the TDC step."""

import edges
import spicerun

STEPS_PER_PERIOD = 42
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

    def segment_params(self, coarse):
        """Parameters of one behavioural segment, fitted around the given coarse code."""
        df = (self.high[coarse] - self.low[coarse]) / 15 / 4
        return {"d0": (self.low[coarse] / 4 - coarse * self.dc / 4) * 1e-12, "dc": self.dc / 4 * 1e-12,
                "df": df * 1e-12}


def line(corner):
    text, cpu = spicerun.run(corner, "line_fit", spicerun.bench_body(spicerun.ROOT / "benches/line.sp"))
    return Line(spicerun.figures(text)), cpu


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

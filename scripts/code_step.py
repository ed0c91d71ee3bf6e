#!/usr/bin/env python3
"""Bad edges of the code-step bench, from the taps and code lines that benches/code_step.sp writes.

Each segment edge is paired with the first edge of the same direction at its output. An edge is bad when it has no
partner within half a period (lost), when an output edge has no input edge (extra), when it bounds a pulse narrower
than a quarter period (runt), when its delay leaves the band between the settled delays before and after a code
change, or when it comes a cycle or more after the delay first moved and is still not at the settled delay after
the change. A segment's delay may pass through values inside the band while the segment ahead of it has taken the
new code and it has not, because its input edge changes with that segment's load. A step whose delay moves the
wrong way, or first moves before upd could have carried the code or later than one logic cycle, counts as one more
bad edge for that segment and direction.
"""

import os
import statistics
import sys

import edges

TAPS = ("t0", "t1", "t2", "t3", "t4")
# code lines whose change marks a step; both are the top bit of their step, so a rising line is a longer delay
STEP_LINES = ("f3", "c0")
PERIOD_PS = 1000.0 / 0.6
CYCLES_PER_UPDATE = 4
# settled delays agree within this, plus a tenth of the step for the plates that settle after a large step
TOLERANCE_PS = 1.0


class Step:
    def __init__(self, time, sign):
        self.time, self.sign = time, sign


def steps_of(table, vdd):
    ps = [value * 1e12 for value in edges.column(table, "time")]
    found = []
    for name in STEP_LINES:
        wave = edges.column(table, name)
        found += [Step(time, 1) for time in edges.crossings(ps, wave, vdd / 2, True)]
        found += [Step(time, -1) for time in edges.crossings(ps, wave, vdd / 2, False)]
    if not found:
        raise edges.WaveformError("no code change in the run")
    return sorted(found, key=lambda step: step.time)


def pair(inputs, outputs, limit):
    """(input time, delay) for each input edge, and the counts of lost and extra edges."""
    paired, used, lost = [], set(), 0
    for index, start in enumerate(inputs):
        later = [(time, number) for number, time in enumerate(outputs) if time > start]
        if not later or later[0][0] - start > limit:
            lost += 1
            continue
        paired.append((start, later[0][0] - start))
        used.add(later[0][1])
    extra = 0
    if used:
        extra = sum(1 for number in range(min(used), max(used) + 1) if number not in used)
    return paired, lost, extra


def runts(ps, wave, vdd, start, stop, period):
    crossings = sorted(edges.crossings(ps, wave, vdd / 2, True) + edges.crossings(ps, wave, vdd / 2, False))
    crossings = [time for time in crossings if start <= time <= stop]
    return sum(1 for before, after in zip(crossings, crossings[1:]) if after - before < period / 4)


def check(table, vdd, period=PERIOD_PS):
    """Count of bad edges, and (change number, segment, rising, settled delay step in ps) for every step."""
    ps = [value * 1e12 for value in edges.column(table, "time")]
    steps = steps_of(table, vdd)
    start, stop = steps[0].time - period, ps[-1] - period
    if stop <= steps[-1].time + 2 * period:
        raise edges.WaveformError("the run ends before the last code change has settled")
    bad, moves = 0, []
    for segment in range(1, 5):
        before, after = edges.column(table, TAPS[segment - 1]), edges.column(table, TAPS[segment])
        bad += runts(ps, after, vdd, start, stop, period)
        for rising in (True, False):
            inputs = [time for time in edges.crossings(ps, before, vdd / 2, rising) if start <= time <= stop]
            paired, lost, extra = pair(inputs, edges.crossings(ps, after, vdd / 2, rising), period / 2)
            bad += lost + extra
            for index, step in enumerate(steps):
                following = steps[index + 1].time if index + 1 < len(steps) else stop
                old = [delay for time, delay in paired if step.time - period <= time < step.time]
                new = [delay for time, delay in paired if following - period <= time < following]
                if not old or not new:
                    bad += 1
                    continue
                old_delay, new_delay = statistics.median(old), statistics.median(new)
                move = new_delay - old_delay
                moves.append((index, segment, rising, move))
                tolerance = TOLERANCE_PS + 0.1 * abs(move)
                window = [(time, delay) for time, delay in paired if step.time <= time < following]
                low, high = min(old_delay, new_delay) - tolerance, max(old_delay, new_delay) + tolerance
                bad += sum(1 for _, delay in window if not low <= delay <= high)
                moved = [time for time, delay in window if abs(delay - old_delay) > tolerance]
                if moved:
                    bad += sum(1 for time, delay in window
                               if time >= moved[0] + period and abs(delay - new_delay) > tolerance)
                early = moved and moved[0] < step.time + period / 2
                late = not moved or moved[0] > step.time + CYCLES_PER_UPDATE * period
                if move * step.sign <= tolerance or early or late:
                    bad += 1
    return bad, moves


def smallest_step(moves, change):
    """The smallest settled step of one code change over the segments and both edges, in ps."""
    found = [abs(move) for number, _, _, move in moves if number == change]
    if not found:
        raise edges.WaveformError(f"no step for change {change + 1}")
    return min(found)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "code_step.txt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        bad, moves = check(edges.read_table(path), vdd)
    except edges.WaveformError as error:
        print(f"code_step: {error}", file=sys.stderr)
        return 1
    for change, segment, rising, move in moves:
        print(f"change {change + 1}, segment {segment}, {'rising' if rising else 'falling'} edge: {move:+.2f} ps")
    print(f"code_step_bad_edges = {bad}")
    print(f"code_step_fine_min_ps = {smallest_step(moves, 0):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Writes the detector decks: benches/tdc.sp, benches/detector_offset.sp and benches/tdc_fold.sp.

Every deck runs the lock pair of the mux, the enable generator, the ring and the readout from 50 ohm
sources, one reading every two input cycles. Each slot of two cycles has one mode and one time
difference dt (line end less ck0b, in ps); the readout is read at a quiet time near the end of the slot.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EDGE_PS = 40
CLOCK_START_PS = 300
READ_AT = 0.75
SELECT_AT = 0.3
REQUEST_DELAY_PS = 0

# mode: (select code, bypass, kind written to the readings file); a flush slot is read and not counted
MODES = {"flush": (7, 0, 0), "zero": (7, 0, 1), "flush tail": (7, 1, 0), "tail": (7, 1, 2), "flush lock": (0, 0, 0),
         "lock": (0, 0, 3)}

SIGNALS = [f"q{r}" for r in range(21)] + [f"n{b}" for b in range(4)] + [f"m{b}" for b in range(4)] + ["sign"]


class Slot:
    def __init__(self, mode, dt_ps, period_ps):
        if mode not in MODES:
            raise ValueError(f"unknown mode {mode}")
        self.mode, self.dt_ps, self.period_ps = mode, dt_ps, period_ps


def calibration(period_ps, zero=8, tail=8):
    """Zero-mode readings, then those with toff bypassed.

    The sub-delay lines settle over the first enables after reset, and the first enable after a change of
    mode reads up to three steps out, so those slots are flushed.
    """
    slots = [Slot("flush", 0, period_ps)] * 2 + [Slot("zero", 0, period_ps)] * zero
    if tail:
        slots += [Slot("flush tail", 0, period_ps)] + [Slot("tail", 0, period_ps)] * tail
    return slots


def sweep(values, period_ps):
    return [Slot("flush lock", values[0], period_ps)] + [Slot("lock", dt, period_ps) for dt in values]


def cycles(slots):
    """Start time, period and dt of every input cycle; two cycles a slot after one cycle in reset."""
    first = slots[0].period_ps
    result = [(CLOCK_START_PS, first, 0.0, None)]
    time = CLOCK_START_PS + first
    for index, slot in enumerate(slots):
        for _ in range(2):
            result.append((time, slot.period_ps, slot.dt_ps, index))
            time += slot.period_ps
    result.append((time, slots[-1].period_ps, slots[-1].dt_ps, None))
    return result, time + slots[-1].period_ps


def pwl(points):
    text = []
    for time, level in points:
        text.append(f"{time:.1f}p {level}")
    lines = []
    for k in range(0, len(text), 6):
        lines.append("+ " + " ".join(text[k:k + 6]))
    return "\n".join(lines)


def clock(edges, initial):
    """PWL points of a clock from (rise time, fall time) pairs, ramps of EDGE_PS centred on the times."""
    high, low = "{vdd}", "0"
    level = high if initial else low
    points = [(0.0, level)]
    for time, rising in sorted(edges):
        before, after = (low, high) if rising else (high, low)
        points.append((time - EDGE_PS / 2, before))
        points.append((time + EDGE_PS / 2, after))
    return points


def write_deck(title, slots):
    table, stop_ps = cycles(slots)
    taps = {"ck0": 0.0, "t1": 1 / 8, "t2": 1 / 4, "t3": 3 / 8}
    edges = {name: [] for name in ["ck0", "ck0b", "t1", "t2", "t3", "t4", "req"]}
    for start, period, dt, slot in table:
        for name, phase in taps.items():
            edges[name].append((start + phase * period, True))
            edges[name].append((start + (phase + 0.5) * period, False))
        edges["ck0b"].append((start, False))
        edges["ck0b"].append((start + period / 2, True))
        edges["t4"].append((start + period / 2 + dt, True))
        edges["t4"].append((start + period + dt, False))
    reads, selects = [], []
    for index, slot in enumerate(slots):
        begin = table[1 + 2 * index][0]
        period = slot.period_ps
        edges["req"].append((begin + period / 4 + REQUEST_DELAY_PS, True))
        edges["req"].append((begin + 5 * period / 4 + REQUEST_DELAY_PS, False))
        reads.append((begin + (2 + READ_AT) * period, index))
        selects.append((begin + SELECT_AT * period, MODES[slot.mode]))

    def stepped(bit):
        points, level = [(0.0, "0")], None
        for time, (code, bypass, _) in selects:
            value = "{vdd}" if (bypass if bit == "bypass" else code >> bit & 1) else "0"
            if value != level:
                points += [(time - EDGE_PS / 2, level or value), (time + EDGE_PS / 2, value)]
                level = value
        points[0] = (0.0, points[1][1])
        return points

    lines = [title, ".include circuits/tdc.spice", "",
             "* The default truncation-error tolerance moved edges in the enable path by up to 10 ps between",
             "* otherwise equal slots at slow, so it is tightened to the picosecond this bench resolves.",
             ".option trtol=1", "", "vsupply vdd 0 {vdd}", "",
             "* clocks, line end and request, 50 ohm sources with 40 ps edges",
             "* t1 to t3 reach only unselected leaves in the lock and zero modes, so they are held low."]
    for name in ["ck0", "ck0b", "t4", "req"]:
        node = "t0" if name == "ck0" else name
        lines.append(f"v{name} {name}_source 0 pwl(")
        lines.append(pwl(clock(edges[name], name == "ck0b")) + ")")
        lines.append(f"r{name} {name}_source {node} 50")
    for name in ["t1", "t2", "t3"]:
        lines.append(f"r{name} {name} 0 50")
    lines += ["", "* mode select and toff bypass from the logic"]
    for bit in range(3):
        lines.append(f"vs{bit} s{bit}_source 0 pwl(")
        lines.append(pwl(stepped(bit)) + ")")
        lines.append(f"rs{bit} s{bit}_source s{bit} 50")
    lines.append("vbypass bypass_source 0 pwl(")
    lines.append(pwl(stepped("bypass")) + ")")
    lines.append("rbypass bypass_source bypass 50")
    lines.append("vrst rst 0 pwl(0 {vdd} 600p {vdd} 640p 0)")
    lines += ["",
              "xmux ck0b t0 t1 t2 t3 t4 s0 s1 s2 start stop vdd 0 tap_mux",
              "cstart start 0 2f $ wire estimate, mux to enable generator",
              "cstop stop 0 2f $ wire estimate, mux to enable generator",
              "xenable start stop req rst bypass en enb sample sign vdd 0 enable_gen",
              "cen en 0 10f $ wire estimate, ring enable route",
              "cenb enb 0 10f $ wire estimate, ring enable route",
              "xtdc en enb rst sample rst " + " ".join(SIGNALS[:-1]) + " vdd 0 tdc",
              "",
              "* logic inputs on every readout output and the sign, a min-size gate and its wire"]
    for name in SIGNALS:
        lines.append(f"clogic{name} {name} 0 2f")
    times = " ".join(f"{time * 1e-12:.4e}" for time, _ in reads)
    kinds = " ".join(str(MODES[slot.mode][2]) for slot in slots)
    # a minus sign after a space would join two values into one difference
    dts = " ".join(f"({slot.dt_ps:g})" for slot in slots)
    periods = " ".join(f"{slot.period_ps:g}" for slot in slots)
    lines += ["", ".control",
              "* the supply comes up with every node at ground, as at power-up, and rst holds the blocks",
              f"tran 2p {stop_ps:.0f}p 0 50p uic",
              f"compose readtime values {times}",
              f"compose readkind values {kinds}",
              f"compose readdt values {dts}",
              f"compose readperiod values {periods}",
              'echo "time kind dt period ' + " ".join(SIGNALS) + '" > tdc_reads.txt',
              "let i = 0",
              "while i < length(readtime)",
              "  let t = readtime[i]",
              "  let k = readkind[i]",
              "  let d = readdt[i]",
              "  let p = readperiod[i]"]
    for name in SIGNALS:
        lines.append(f"  meas tran v{name} find v({name}) at=$&t")
    lines.append('  echo "$&t $&k $&d $&p ' + " ".join(f"$&v{name}" for name in SIGNALS) + '" >> tdc_reads.txt')
    lines += ["  let i = i + 1", "end", ".endc", "", ".end", ""]
    return "\n".join(lines)


def tdc_slots():
    """The INL sweep at 500 MHz, then the ends of the sign range at 600 MHz."""
    slots = calibration(2000) + sweep(list(range(-500, 501, 10)), 2000)
    slots += sweep([-450, -450, 600, 600], 1666.7)
    return slots


def offset_slots():
    # Z and the lock count each carry the ring's position error over their block, so the zero block is
    # as long as the sweep.
    return calibration(1666.7, zero=17, tail=0) + sweep(list(range(-40, 41, 5)), 1666.7)


def fold_slots():
    return calibration(2000) + sweep(list(range(-300, -99, 2)), 2000)


DECKS = {
    "benches/tdc.sp": ("tdc bench: lock pair, enable generator, ring and readout, -500 to +500 ps "
                       "(written by scripts/tdc_deck.py)", tdc_slots),
    "benches/detector_offset.sp": ("detector offset bench: lock pair from -40 to +40 ps with the zero count "
                                   "(written by scripts/tdc_deck.py)", offset_slots),
    "benches/tdc_fold.sp": ("tdc fold bench: lock pair from -300 to -100 ps in 2 ps steps "
                            "(written by scripts/tdc_deck.py)", fold_slots),
}


def main():
    for path, (title, slots) in DECKS.items():
        (ROOT / path).write_text(write_deck(title, slots()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Step and INL of the TDC bench from the readout values that benches/tdc.sp writes.

Each record holds q0..q20, n0..n3 and m0..m3 read at a quiet time. A reading is the
difference of successive ring positions. The coarse widths 0 to 500 ps are mirrored to
-500 ps (a negative width reads the same with the other sign), fitted by a straight line,
and the fine points are held to that line too.
"""
import os
import sys

STATE_MASK = 0x038E38
PERIOD = 42
SPAN = 16 * PERIOD
SIGNALS = [f"q{r}" for r in range(21)] + [f"n{b}" for b in range(4)] + [f"m{b}" for b in range(4)]
KIND_REFERENCE, KIND_FINE, KIND_COARSE = 0, 1, 2


class ReadError(Exception):
    pass


def position(q, n, m):
    """Ring position in steps modulo 672, the mapping of rtl/tdc_decode.sv."""
    code = q ^ STATE_MASK
    ones = bin(code).count("1")
    state = PERIOD - ones if code >> 20 & 1 else ones
    if 11 <= state <= 31:
        period = n
    elif state >= 32:
        period = m
    else:
        period = (m + 1) % 16
    return period * PERIOD + state


def signed(difference):
    return (difference + SPAN // 2) % SPAN - SPAN // 2


def bit(value, vdd):
    # read as the logic's input would; a latched tap or a counter next to its edge can sit between the rails
    if not -0.3 <= value <= vdd + 0.3:
        raise ReadError(f"level {value:.3f} V is outside the supply")
    return int(value > 0.5 * vdd)


def read_records(path, vdd):
    if not os.path.isfile(path):
        raise ReadError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0][:3] != ["time", "kind", "width"] or lines[0][3:] != SIGNALS:
        raise ReadError(f"{path} has no header of the expected signals")
    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3 + len(SIGNALS):
            raise ReadError(f"line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ReadError(f"line {number} is not numeric") from None
        bits = [bit(value, vdd) for value in values[3:]]
        q = sum(b << r for r, b in enumerate(bits[:21]))
        n = sum(b << k for k, b in enumerate(bits[21:25]))
        m = sum(b << k for k, b in enumerate(bits[25:29]))
        kind = int(round(values[1]))
        if kind not in (KIND_REFERENCE, KIND_FINE, KIND_COARSE):
            raise ReadError(f"line {number} has kind {values[1]}")
        records.append((kind, values[2], position(q, n, m), q))
    return records


def readings(records):
    """(kind, width_ps, reading_steps, stop_state) for every record after the first."""
    result = []
    for previous, record in zip(records, records[1:]):
        kind, width, place, _ = record
        if kind != KIND_REFERENCE:
            result.append((kind, width, signed(place - previous[2]), place % PERIOD))
    return result


def fit(points):
    """Least-squares line through (width, reading); returns slope, intercept."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    if sxx == 0:
        raise ReadError("widths do not vary")
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def analyse(records):
    taken = readings(records)
    coarse = [(w, r) for kind, w, r, _ in taken if kind == KIND_COARSE]
    fine = [(w, r, s) for kind, w, r, s in taken if kind == KIND_FINE]
    widths = sorted(round(w) for w, _ in coarse)
    if widths != list(range(0, 501, 10)):
        raise ReadError("coarse widths are not 0 to 500 ps in 10 ps steps")
    if len(fine) < 5:
        raise ReadError("fewer than five fine readings")
    stops = {s for _, _, s in fine}
    if not ({PERIOD - 1, 0} <= stops or {PERIOD - 1, 1} <= stops):
        raise ReadError(f"the fine sweep stops in states {sorted(stops)}, not on both sides of the counted edge")
    # a negative width reads the same with the other sign
    mirrored = coarse + [(-w, -r) for w, r in coarse if w > 0]
    slope, intercept = fit(mirrored)
    if slope <= 0:
        raise ReadError(f"readings fall with width (slope {slope:.4f} steps/ps)")
    held = mirrored + [(w, r) for w, r, _ in fine]
    inl = max(abs(r - (intercept + slope * w)) for w, r in held)
    return 1.0 / slope, inl


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "tdc_reads.txt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        step, inl = analyse(read_records(path, vdd))
    except ReadError as error:
        print(f"tdc_fit: {error}", file=sys.stderr)
        return 1
    print(f"step_ps = {step:.3f}")
    print(f"stage_ps = {3 * step:.2f}")
    print(f"inl_steps = {inl:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

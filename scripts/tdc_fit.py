#!/usr/bin/env python3
"""Step and INL of the TDC bench, read as the logic reads the detector.

benches/tdc.sp writes the readout levels (q, n, m, sign) of every slot. The positions come from the
logic's own decode (rtl/tdc_decode.sv in Icarus), a count is the difference of two positions, and the
zero counts Z (zero mode) and F (zero mode with toff bypassed) come from the same run. A count with the
sign low reads count - Z steps; with the sign high (the delayed stop came first) it folds to
2F - Z - count.
"""
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECODE = ROOT / "rtl" / "tdc_decode.sv"
PERIOD_STATES = 42
SPAN = 16 * PERIOD_STATES
SIGNALS = [f"q{r}" for r in range(21)] + [f"n{b}" for b in range(4)] + [f"m{b}" for b in range(4)] + ["sign"]
KIND_FLUSH, KIND_ZERO, KIND_TAIL, KIND_LOCK = 0, 1, 2, 3
MIN_CALIBRATION = 4
SWEEP_PERIOD_PS = 2000
SWEEP = list(range(-500, 501, 10))
SIGN_MARGIN_PS = 50
FOLD = list(range(-300, -99, 2))

READER = """`timescale 1ns/1ps
module tdc_decode_reader;
  logic [20:0] q;
  logic [3:0] n, m;
  logic [9:0] position;
  integer file, status;
  reg [1023:0] path;

  tdc_decode decode (.q(q), .n(n), .m(m), .position(position));

  initial begin
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "no codes file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "codes file missing");
    while (!$feof(file)) begin
      status = $fscanf(file, "%h %h %h\\n", q, n, m);
      if (status == 3) begin
        #1;
        $display("position %0d", position);
      end
    end
    $finish;
  end
endmodule
"""


class ReadError(Exception):
    pass


class Record:
    def __init__(self, kind, dt_ps, period_ps, q, n, m, sign):
        self.kind, self.dt_ps, self.period_ps = kind, dt_ps, period_ps
        self.q, self.n, self.m, self.sign = q, n, m, sign


def bit(value, vdd):
    # read as the logic's input would; a latched tap or a counter next to its edge can sit between the rails
    if not -0.3 <= value <= vdd + 0.3:
        raise ReadError(f"level {value:.3f} V is outside the supply")
    return int(value > 0.5 * vdd)


def read_records(path, vdd):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["time", "kind", "dt", "period"] + SIGNALS:
        raise ReadError(f"{path} has no header of the expected signals")
    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4 + len(SIGNALS):
            raise ReadError(f"line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ReadError(f"line {number} is not numeric") from None
        kind = int(round(values[1]))
        if kind not in (KIND_FLUSH, KIND_ZERO, KIND_TAIL, KIND_LOCK):
            raise ReadError(f"line {number} has kind {values[1]}")
        bits = [bit(value, vdd) for value in values[4:]]
        q = sum(b << r for r, b in enumerate(bits[:21]))
        n = sum(b << k for k, b in enumerate(bits[21:25]))
        m = sum(b << k for k, b in enumerate(bits[25:29]))
        records.append(Record(kind, values[2], values[3], q, n, m, bits[29]))
    if len(records) < 2:
        raise ReadError(f"{path} holds fewer than two readings")
    return records


def decode(records, folder=None):
    """Ring positions of the records from rtl/tdc_decode.sv, run in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ReadError(f"{tool} is not installed")
    if not DECODE.is_file():
        raise ReadError(f"{DECODE} is missing")
    with tempfile.TemporaryDirectory(dir=folder) as work:
        work = Path(work)
        (work / "reader.sv").write_text(READER)
        (work / "codes.txt").write_text("".join(f"{r.q:06x} {r.n:x} {r.m:x}\n" for r in records))
        built = subprocess.run(["iverilog", "-g2012", "-o", str(work / "reader.vvp"), str(DECODE),
                                str(work / "reader.sv")], capture_output=True, text=True)
        if built.returncode != 0:
            raise ReadError(f"iverilog failed: {built.stderr.strip()}")
        ran = subprocess.run(["vvp", "-n", str(work / "reader.vvp"), f"+codes={work / 'codes.txt'}"],
                             capture_output=True, text=True)
    if ran.returncode != 0:
        raise ReadError(f"vvp failed: {ran.stderr.strip()}")
    positions = [int(line.split()[1]) for line in ran.stdout.splitlines() if line.startswith("position ")]
    if len(positions) != len(records):
        raise ReadError(f"the decode gave {len(positions)} positions for {len(records)} records")
    return positions


def counts(records, positions):
    """(record, count) for every record after the first; the ring only runs forward.

    No enable runs the ring half the counter span, so a count that long is a misread position.
    """
    taken = []
    for number, (record, previous, place) in enumerate(zip(records[1:], positions, positions[1:]), start=2):
        count = (place - previous) % SPAN
        if count >= SPAN // 2:
            raise ReadError(f"reading {number} counts {count} steps, more than half the counter span")
        taken.append((record, count))
    return taken


def zero_counts(taken):
    """Mean zero-mode count Z and mean count of the tail alone F, in steps."""
    zero = [count for record, count in taken if record.kind == KIND_ZERO]
    tail = [count for record, count in taken if record.kind == KIND_TAIL]
    if len(zero) < MIN_CALIBRATION:
        raise ReadError(f"{len(zero)} zero-mode readings, fewer than {MIN_CALIBRATION}")
    if tail and len(tail) < MIN_CALIBRATION:
        raise ReadError(f"{len(tail)} bypassed zero-mode readings, fewer than {MIN_CALIBRATION}")
    return sum(zero) / len(zero), (sum(tail) / len(tail) if tail else None)


def reading(count, sign, zero, tail):
    """Signed reading in steps, as the logic forms it."""
    if not sign:
        return count - zero
    if tail is None:
        raise ReadError("a stop-first reading needs the tail count F")
    return 2 * tail - zero - count


def lock_readings(taken, zero, tail):
    """(dt_ps, period_ps, sign, steps) of the lock-mode readings, in run order."""
    return [(record.dt_ps, record.period_ps, record.sign, reading(count, record.sign, zero, tail))
            for record, count in taken if record.kind == KIND_LOCK]


def fit(points):
    """Least-squares line through (x, y); returns slope and intercept."""
    count = len(points)
    if count < 2:
        raise ReadError("fewer than two points to fit")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    if sxx == 0:
        raise ReadError("time differences do not vary")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sxx
    return slope, mean_y - slope * mean_x


def sweep(readings, period_ps, expected):
    points = [(dt, steps) for dt, period, _, steps in readings if abs(period - period_ps) < 1]
    found = sorted(round(dt) for dt, _ in points)
    if found != sorted(expected):
        raise ReadError(f"the {period_ps:g} ps sweep does not hold the expected time differences")
    return points


def sign_errors(readings):
    """Lock readings at least SIGN_MARGIN_PS from zero whose reading has the wrong sign."""
    return sum(1 for dt, _, _, steps in readings if abs(dt) >= SIGN_MARGIN_PS and steps * dt <= 0)


def analyse(records, positions):
    taken = counts(records, positions)
    zero, tail = zero_counts(taken)
    if tail is None:
        raise ReadError("no bypassed zero-mode readings")
    readings = lock_readings(taken, zero, tail)
    points = sweep(readings, SWEEP_PERIOD_PS, SWEEP)
    slope, intercept = fit(points)
    if slope <= 0:
        raise ReadError(f"readings fall with the time difference (slope {slope:.4f} steps/ps)")
    inl = max(abs(steps - (intercept + slope * dt)) for dt, steps in points)
    edges = [(dt, steps) for dt, period, _, steps in readings if abs(period - SWEEP_PERIOD_PS) >= 1]
    return {"step_ps": 1 / slope, "inl_steps": inl, "zero_steps": zero, "tail_steps": tail,
            "sign_errors": sign_errors(readings), "edges": edges}


def analyse_fold(records, positions):
    """Linearity across the fold at -toff: the sweep of FOLD read with the run's own Z and F."""
    taken = counts(records, positions)
    zero, tail = zero_counts(taken)
    if tail is None:
        raise ReadError("no bypassed zero-mode readings")
    points = sweep(lock_readings(taken, zero, tail), SWEEP_PERIOD_PS, FOLD)
    slope, intercept = fit(points)
    if slope <= 0:
        raise ReadError(f"readings fall with the time difference (slope {slope:.4f} steps/ps)")
    inl = max(abs(steps - (intercept + slope * dt)) for dt, steps in points)
    ordered = sorted(points)
    jump = max(abs(b[1] - a[1] - slope * (b[0] - a[0])) for a, b in zip(ordered, ordered[1:]))
    return {"fold_step_ps": 1 / slope, "fold_inl_steps": inl, "fold_jump_steps": jump, "zero_steps": zero,
            "tail_steps": tail}


def worst_edges(edges):
    """The reading nearest the wrong sign at each time difference of the sign-range check."""
    worst = {}
    for dt, steps in edges:
        key = round(dt)
        if key not in worst or (steps > worst[key] if key < 0 else steps < worst[key]):
            worst[key] = steps
    return worst


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fold = "--fold" in argv
    argv = [arg for arg in argv if arg != "--fold"]
    path = Path(argv[1]) if len(argv) > 1 else folder / "tdc_reads.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        records = read_records(path, vdd)
        positions = decode(records, folder)
        result = analyse_fold(records, positions) if fold else analyse(records, positions)
    except ReadError as error:
        print(f"tdc_fit: {error}", file=sys.stderr)
        return 1
    if fold:
        for name, value in result.items():
            print(f"{name} = {value:.3f}")
        return 0
    print(f"step_ps = {result['step_ps']:.3f}")
    print(f"inl_steps = {result['inl_steps']:.3f}")
    print(f"zero_steps = {result['zero_steps']:.3f}")
    print(f"tail_steps = {result['tail_steps']:.3f}")
    print(f"sign_errors = {result['sign_errors']}")
    for dt, steps in worst_edges(result["edges"]).items():
        label = f"m{-dt}" if dt < 0 else f"p{dt}"
        print(f"edge_{label}_steps = {steps:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

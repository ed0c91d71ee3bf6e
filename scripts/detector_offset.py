#!/usr/bin/env python3
"""Detector offset: the time difference at which the mean lock reading less the zero count crosses zero.

benches/detector_offset.sp takes zero-mode readings and then sweeps the lock pair from -40 to +40 ps in
5 ps steps. The positions come from the logic's decode, as in the TDC bench.

A reading is the difference of two ring positions, and each position carries the ring's own error of up
to a step or two, so a block mean is good only to about twice that over the block length. The mean count
is therefore fitted to the unwrapped positions of the whole block, which averages the position errors.
"""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tdc_fit  # noqa: E402

SWEEP = list(range(-40, 41, 5))
SWEEP_PERIOD_PS = 1666.7
MIN_ZERO = 17


def blocks(records, positions):
    """Unwrapped positions of the zero block and of the lock block, each from the position before its first
    reading, with the time differences of the lock readings."""
    zero, lock, dts = [], [], []
    place = positions[0]
    for record, count in tdc_fit.counts(records, positions):
        before = place
        place += count
        if record.kind == tdc_fit.KIND_ZERO:
            if lock:
                raise tdc_fit.ReadError("a zero-mode reading follows the lock sweep")
            zero = zero or [before]
            zero.append(place)
        elif record.kind == tdc_fit.KIND_LOCK:
            if abs(record.period_ps - SWEEP_PERIOD_PS) >= 1:
                raise tdc_fit.ReadError(f"a lock reading at a period of {record.period_ps:g} ps")
            lock = lock or [before]
            lock.append(place)
            dts.append(record.dt_ps)
        elif zero and not lock and record.kind != tdc_fit.KIND_FLUSH:
            raise tdc_fit.ReadError(f"a reading of kind {record.kind} in the zero block")
    if len(zero) - 1 < MIN_ZERO:
        raise tdc_fit.ReadError(f"{len(zero) - 1} zero-mode readings, fewer than {MIN_ZERO}")
    if sorted(round(dt) for dt in dts) != SWEEP:
        raise tdc_fit.ReadError("the lock sweep does not hold the expected time differences")
    return zero, lock, dts


def offset(records, positions):
    """(offset in ps, slope in steps per ps, zero count in steps)."""
    zero, lock, dts = blocks(records, positions)
    index = numpy.arange(len(zero))
    zero_count = numpy.polyfit(index, numpy.array(zero, dtype=float), 1)[0]
    steps = numpy.arange(len(lock))
    elapsed = numpy.concatenate([[0.0], numpy.cumsum(dts)])
    design = numpy.column_stack([numpy.ones(len(lock)), steps, elapsed])
    (_, count, slope), *_ = numpy.linalg.lstsq(design, numpy.array(lock, dtype=float), rcond=None)
    if slope <= 0:
        raise tdc_fit.ReadError(f"readings fall with the time difference (slope {slope:.4f} steps/ps)")
    return (zero_count - count) / slope, slope, zero_count


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "tdc_reads.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        records = tdc_fit.read_records(path, vdd)
        crossing, slope, zero = offset(records, tdc_fit.decode(records, folder))
    except tdc_fit.ReadError as error:
        print(f"detector_offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_ps = {abs(crossing):.2f}")
    print(f"crossing_ps = {crossing:.2f}")
    print(f"slope_steps_per_ps = {slope:.4f}")
    print(f"zero_steps = {zero:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

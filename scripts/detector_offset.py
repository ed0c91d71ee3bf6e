#!/usr/bin/env python3
"""Detector offset: the time difference at which the mean lock reading less the zero count crosses zero.

benches/detector_offset.sp sweeps the lock pair from -40 to +40 ps in 5 ps steps after the zero-mode
readings. The positions come from the logic's decode, as in the TDC bench.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tdc_fit  # noqa: E402

SWEEP = list(range(-40, 41, 5))
SWEEP_PERIOD_PS = 1666.7


def offset(records, positions):
    """(offset in ps, slope in steps per ps, zero count in steps)."""
    taken = tdc_fit.counts(records, positions)
    zero, _ = tdc_fit.zero_counts(taken)
    readings = tdc_fit.lock_readings(taken, zero, None)
    points = tdc_fit.sweep(readings, SWEEP_PERIOD_PS, SWEEP)
    slope, intercept = tdc_fit.fit(points)
    if slope <= 0:
        raise tdc_fit.ReadError(f"readings fall with the time difference (slope {slope:.4f} steps/ps)")
    return -intercept / slope, slope, zero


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

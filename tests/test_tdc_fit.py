import math
import shutil

import pytest

import tdc_fit

VDD = 1.2
STATE_MASK = 0x038E38


def pattern(state):
    code = 0
    for bit in range(21):
        if (bit < state) if state < 21 else (bit >= state - 21):
            code |= 1 << bit
    return code ^ STATE_MASK


def levels(place, sign):
    """Readout levels at ring position place, as the readout holds them."""
    state = place % 42
    period = place // 42
    n = period % 16
    m = period % 16 if state >= 18 else (period - 1) % 16
    q = pattern(state)
    bits = [q >> r & 1 for r in range(21)] + [n >> b & 1 for b in range(4)] + [m >> b & 1 for b in range(4)]
    return " ".join(f"{VDD * b:.3f}" for b in bits + [sign])


class Detector:
    """A detector with a ring that keeps its phase: width |dt + toff| + tail, read in whole steps."""

    def __init__(self, step=31.0, toff=200.0, tail=150.0, shift=0.0, phase=5.3):
        self.step, self.toff, self.tail, self.shift, self.phase = step, toff, tail, shift, phase
        self.lines = ["time kind dt period " + " ".join(tdc_fit.SIGNALS)]

    def slot(self, kind, dt, period=2000, flip=False):
        if kind in (tdc_fit.KIND_FLUSH, tdc_fit.KIND_ZERO):
            late = self.toff
        elif kind == tdc_fit.KIND_TAIL:
            late = 0.0
        else:
            late = dt - self.shift + self.toff
        sign = int(late < 0) ^ int(flip)
        self.phase += (abs(late) + self.tail) / self.step
        self.lines.append(f"0 {kind} {dt} {period} " + levels(math.floor(self.phase), sign))

    def calibrate(self, zero=8, tail=8):
        for _ in range(2):
            self.slot(tdc_fit.KIND_FLUSH, 0)
        for _ in range(zero):
            self.slot(tdc_fit.KIND_ZERO, 0)
        for _ in range(tail):
            self.slot(tdc_fit.KIND_TAIL, 0)

    def write(self, folder, name="tdc_reads.txt"):
        path = folder / name
        path.write_text("\n".join(self.lines) + "\n")
        return path


def tdc_run(folder, flip_below=None, bump=None, **kwargs):
    detector = Detector(**kwargs)
    detector.calibrate()
    for dt in tdc_fit.SWEEP:
        if bump and dt == bump[0]:
            detector.phase += bump[1]
        detector.slot(tdc_fit.KIND_LOCK, dt, flip=flip_below is not None and dt < flip_below)
        if bump and dt == bump[0]:
            detector.phase -= bump[1]
    for dt in (-450, -450, 600, 600):
        detector.slot(tdc_fit.KIND_LOCK, dt, period=1666.7)
    return detector.write(folder)


def analyse(path):
    records = tdc_fit.read_records(path, VDD)
    return tdc_fit.analyse(records, tdc_fit.decode(records, path.parent))


def test_icarus_is_there():
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_decode_known_positions(tmp_path):
    detector = Detector()
    for place in (0, 17, 41, 42, 136, 231, 671):
        detector.lines.append("0 1 0 2000 " + levels(place, 0))
    path = detector.write(tmp_path)
    records = tdc_fit.read_records(path, VDD)
    assert tdc_fit.decode(records, tmp_path) == [0, 17, 41, 42, 136, 231, 671]


def test_step_and_zero_counts_of_a_known_detector(tmp_path):
    result = analyse(tdc_run(tmp_path, step=31.0, toff=200.0, tail=150.0))
    assert result["step_ps"] == pytest.approx(31.0, rel=0.02)
    assert result["zero_steps"] == pytest.approx(350 / 31, abs=0.2)
    assert result["tail_steps"] == pytest.approx(150 / 31, abs=0.2)
    assert result["inl_steps"] < 1.1
    assert result["sign_errors"] == 0


def test_half_the_step_reads_half(tmp_path):
    result = analyse(tdc_run(tmp_path, step=15.5, toff=200.0, tail=150.0))
    assert result["step_ps"] == pytest.approx(15.5, rel=0.02)


def test_edges_read_with_their_sign(tmp_path):
    result = analyse(tdc_run(tmp_path))
    edges = dict()
    for dt, steps in result["edges"]:
        edges.setdefault(round(dt), []).append(steps)
    assert max(edges[-450]) < -10
    assert min(edges[600]) > 10


def test_a_wrong_fold_shows_in_the_inl(tmp_path):
    result = analyse(tdc_run(tmp_path, flip_below=-200))
    assert result["inl_steps"] > 3


def test_a_swapped_sign_everywhere_fails(tmp_path):
    with pytest.raises(tdc_fit.ReadError):
        analyse(tdc_run(tmp_path, flip_below=1000))


@pytest.mark.parametrize("where", [-480, 470])
def test_one_bad_reading_is_found_at_either_end(tmp_path, where):
    result = analyse(tdc_run(tmp_path, bump=(where, 4.0)))
    assert result["inl_steps"] > 3.5


def test_missing_file_fails(tmp_path):
    with pytest.raises(tdc_fit.ReadError):
        tdc_fit.read_records(tmp_path / "none.txt", VDD)


def test_garbled_lines_fail(tmp_path):
    path = tdc_run(tmp_path)
    lines = path.read_text().splitlines()
    for bad in (lines[:1] + [lines[1].replace("1.200", "x", 1)] + lines[2:],
                lines[:1] + [lines[1] + " 0.0"] + lines[2:],
                [lines[0].replace("sign", "sgn")] + lines[1:],
                lines[:1] + [lines[1].replace("1.200", "2.500", 1)] + lines[2:]):
        path.write_text("\n".join(bad) + "\n")
        with pytest.raises(tdc_fit.ReadError):
            tdc_fit.read_records(path, VDD)


def test_a_short_sweep_fails(tmp_path):
    path = tdc_run(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(tdc_fit.ReadError):
        analyse(path)


def test_no_zero_readings_fails(tmp_path):
    detector = Detector()
    for dt in tdc_fit.SWEEP:
        detector.slot(tdc_fit.KIND_LOCK, dt)
    with pytest.raises(tdc_fit.ReadError):
        analyse(detector.write(tmp_path))


@pytest.mark.parametrize("order", [(-3.0, -12.0), (-12.0, -3.0)])
def test_worst_edge_is_nearest_the_wrong_sign(order):
    edges = [(-450.0, order[0]), (-450.0, order[1]), (600.0, 9.0), (600.0, 4.0)]
    assert tdc_fit.worst_edges(edges) == {-450: -3.0, 600: 4.0}


def fold_run(folder, flip_below=None):
    detector = Detector(step=31.0, toff=200.0, tail=150.0)
    detector.calibrate()
    for dt in tdc_fit.FOLD:
        detector.slot(tdc_fit.KIND_LOCK, dt, flip=flip_below is not None and dt < flip_below)
    return detector.write(folder)


def test_fold_of_a_known_detector(tmp_path):
    path = fold_run(tmp_path)
    records = tdc_fit.read_records(path, VDD)
    result = tdc_fit.analyse_fold(records, tdc_fit.decode(records, tmp_path))
    assert result["fold_step_ps"] == pytest.approx(31.0, rel=0.05)
    assert result["fold_inl_steps"] < 1.1
    assert result["fold_jump_steps"] < 2.1


def test_a_wrong_tail_count_shows_as_a_jump(tmp_path):
    path = fold_run(tmp_path, flip_below=-250)
    records = tdc_fit.read_records(path, VDD)
    result = tdc_fit.analyse_fold(records, tdc_fit.decode(records, tmp_path))
    assert result["fold_jump_steps"] > 2.5


def test_a_misread_period_fails(tmp_path):
    path = tdc_run(tmp_path, bump=(480, 8 * 42))
    with pytest.raises(tdc_fit.ReadError):
        analyse(path)

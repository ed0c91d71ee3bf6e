import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import tdc_fit

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
STEP = 31.0


def pattern(state):
    code = 0
    for bit in range(21):
        if (bit < state) if state < 21 else (bit >= state - 21):
            code |= 1 << bit
    return code ^ tdc_fit.STATE_MASK


def row(kind, width, place):
    """Readout levels at ring position place, as the readout holds them."""
    state = place % 42
    period = place // 42
    n = period % 16
    m = period % 16 if state >= 18 else (period - 1) % 16
    q = pattern(state)
    bits = [q >> r & 1 for r in range(21)] + [n >> b & 1 for b in range(4)] + [m >> b & 1 for b in range(4)]
    return f"0 {kind} {width} " + " ".join(f"{VDD * b:.3f}" for b in bits)


def schedule(step=STEP, sign=1, start=35.3, planted=None):
    """Fine slots from one reset phase across state 0, then the coarse widths, phase held.

    planted maps a coarse width to a position shift applied from that reading on, so that
    one reading alone moves by that many steps.
    """
    planted = planted or {}
    lines = ["time kind width " + " ".join(tdc_fit.SIGNALS)]
    crossing = (42 - start) * step
    for k in range(-6, 7):
        lines.append(row(0, 0, math.floor(start)))
        width = round(crossing + 2 * k)
        lines.append(row(1, width, math.floor(start + width / step)))
    phase = start + width / step
    shift = 0
    for width in range(0, 501, 10):
        phase += sign * width / step
        shift += planted.get(width, 0)
        lines.append(row(2, width, math.floor(phase) + shift))
    return lines


def write(tmp_path, lines, name="tdc_reads.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_position_known_answers():
    assert tdc_fit.position(0x038E38, 0, 15) == 0
    assert tdc_fit.position(0x038DC7, 3, 2) == 136
    assert tdc_fit.position(0x0C71C7, 3, 9) == 146
    assert tdc_fit.position(0x1C71C7, 5, 0) == 231
    assert tdc_fit.position(0x138E38, 15, 15) == 671


def test_position_ignores_the_counter_near_its_edge():
    for n in range(16):
        assert tdc_fit.position(pattern(0), n, 4) == 5 * 42
        assert tdc_fit.position(pattern(41), n, 4) == 4 * 42 + 41
        assert tdc_fit.position(pattern(20), 7, n) == 7 * 42 + 20


def test_step_of_a_known_signal(tmp_path):
    step, inl = tdc_fit.analyse(tdc_fit.read_records(write(tmp_path, schedule()), VDD))
    assert step == pytest.approx(STEP, rel=0.01)
    assert inl < 1.0


def test_step_scales_with_the_signal(tmp_path):
    step, _ = tdc_fit.analyse(tdc_fit.read_records(write(tmp_path, schedule(step=15.5)), VDD))
    assert step == pytest.approx(15.5, rel=0.01)


def test_falling_readings_fail(tmp_path):
    with pytest.raises(tdc_fit.ReadError):
        tdc_fit.analyse(tdc_fit.read_records(write(tmp_path, schedule(sign=-1)), VDD))


@pytest.mark.parametrize("first, second", [(2, -3), (3, -2), (-3, 2)])
def test_inl_is_the_worst_deviation(tmp_path, first, second):
    # a 10 ps step from the middle of a state reads every width exactly, so only the planted errors remain
    lines = schedule(step=10.0, start=35.5, planted={200: first, 400: second})
    _, inl = tdc_fit.analyse(tdc_fit.read_records(write(tmp_path, lines), VDD))
    assert inl == pytest.approx(max(abs(first), abs(second)), abs=0.2)


def test_missing_input_fails(tmp_path):
    with pytest.raises(tdc_fit.ReadError):
        tdc_fit.read_records(str(tmp_path / "absent.txt"), VDD)
    assert tdc_fit.main(["tdc_fit.py", str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("damage", ["outside supply", "short line", "text", "no header", "bad kind"])
def test_garbled_input_fails(tmp_path, damage):
    lines = schedule()
    fields = lines[5].split()
    if damage == "outside supply":
        fields[3 + 22] = "5.000"
        lines[5] = " ".join(fields)
    elif damage == "short line":
        lines[5] = " ".join(fields[:20])
    elif damage == "text":
        fields[8] = "nan?"
        lines[5] = " ".join(fields)
    elif damage == "no header":
        lines = lines[1:]
    else:
        fields[1] = "7"
        lines[5] = " ".join(fields)
    path = write(tmp_path, lines)
    assert tdc_fit.main(["tdc_fit.py", path]) == 1


def test_fine_sweep_must_straddle_the_counted_edge(tmp_path):
    # the same fine widths from a reset phase 14 states earlier stop far from state 0
    lines = schedule()
    moved = [lines[0]]
    for line in lines[1:]:
        kind, width = line.split()[1], int(line.split()[2])
        if kind == "0":
            moved.append(row(0, 0, math.floor(35.3 - 14)))
        elif kind == "1":
            moved.append(row(1, width, math.floor(35.3 - 14 + width / STEP)))
        else:
            moved.append(line)
    with pytest.raises(tdc_fit.ReadError):
        tdc_fit.analyse(tdc_fit.read_records(write(tmp_path, moved), VDD))


def test_command_prints_figures(tmp_path):
    write(tmp_path, schedule())
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "tdc_fit.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_ps"]) == pytest.approx(STEP, rel=0.01)
    assert float(figures["inl_steps"]) < 1.0


def test_level_between_rails_reads_by_half_supply(tmp_path):
    # the ring can stop mid-edge, so a level between the rails is read as the logic would read it
    lines = schedule()
    fields = lines[5].split()
    fields[3 + 4] = "0.700" if float(fields[3 + 4]) > 0.6 else "0.500"
    lines[5] = " ".join(fields)
    step, _ = tdc_fit.analyse(tdc_fit.read_records(write(tmp_path, lines), VDD))
    assert step == pytest.approx(STEP, rel=0.01)

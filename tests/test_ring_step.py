import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import ring_step  # noqa: E402
from ring_step import ReadError  # noqa: E402

VDD = 1.14
STATE_MASK = 0x038E38


def levels_of(position):
    """Readout levels (q0..q20, n0..n3, m0..m3) of a ring position, as the decode reads them."""
    period, state = divmod(position, 42)
    if state < 21:
        code = (1 << state) - 1
    else:
        code = ((1 << 21) - 1) ^ ((1 << (state - 21)) - 1)
    q = code ^ STATE_MASK
    n = period % 16
    m = (period if state >= 18 else period - 1) % 16
    bits = [(q >> r) & 1 for r in range(21)] + [(n >> k) & 1 for k in range(4)] + [(m >> k) & 1 for k in range(4)]
    return [VDD * b for b in bits]


def write_run(path, widths_ps, step_ps, lost_ps, start=100):
    """en pulses of the given widths (a flush first) with the readout moving at each fall."""
    rows = []
    time_ps = 0.0
    position = start
    for width in [500.0] + list(widths_ps):
        rise = time_ps + 1000.0
        fall = rise + width
        rows.append((time_ps, 0.0, levels_of(position)))
        rows.append((rise - 10.0, 0.0, levels_of(position)))
        rows.append((rise + 10.0, VDD, levels_of(position)))
        rows.append((fall - 10.0, VDD, levels_of(position)))
        position += max(0, round((width - lost_ps) / step_ps))
        rows.append((fall + 10.0, 0.0, levels_of(position)))
        time_ps = fall + 20.0
    rows.append((time_ps + 1000.0, 0.0, levels_of(position)))
    header = ["time"] + ring_step.SIGNALS
    lines = [" ".join(header)]
    for time_ps, en, levels in rows:
        lines.append(" ".join(f"{value:.6e}" for value in [time_ps * 1e-12, en] + levels))
    path.write_text("\n".join(lines) + "\n")


def test_fit_exact_line():
    widths = [400, 600, 800, 1000, 1200, 1400, 1600]
    counts = [(w - 60) / 32 for w in widths]
    step, lost = ring_step.fit_step(widths, counts)
    assert step == pytest.approx(32, rel=1e-9)
    assert lost == pytest.approx(60, abs=1e-6)


def test_fit_ignores_order():
    widths = [1000, 400, 1600, 800, 1200, 600, 1400]
    counts = [round((w - 40) / 50) for w in widths]
    forward = ring_step.fit_step(widths, counts)
    backward = ring_step.fit_step(widths[::-1], counts[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(50, rel=0.03)


def test_fit_refuses_falling_counts():
    with pytest.raises(ReadError):
        ring_step.fit_step([400, 800, 1200, 1600], [40, 30, 20, 10])


def test_fit_refuses_too_few():
    with pytest.raises(ReadError):
        ring_step.fit_step([400, 800, 1200], [10, 20, 30])


def test_counts_wrap_and_refuse_half_span():
    assert ring_step.counts([660, 10, 40]) == [22, 30]
    with pytest.raises(ReadError):
        ring_step.counts([0, ring_step.SPAN // 2])


def test_pulses_widths_and_edges(tmp_path):
    path = tmp_path / "ring_levels.txt"
    write_run(path, [400, 900], 30, 50)
    rows = ring_step.read_levels(path)
    found = ring_step.pulses(rows, VDD)
    widths = [(fall - rise) * 1e12 for rise, fall in found]
    assert widths == pytest.approx([500, 400, 900], abs=0.5)
    assert all(rise < fall for rise, fall in found)


def test_pulses_refuse_en_high_at_end():
    rows = [[0.0, 0.0] + [0.0] * 29, [1e-9, VDD] + [0.0] * 29]
    with pytest.raises(ReadError):
        ring_step.pulses(rows, VDD)


def test_read_levels_missing_and_garbled(tmp_path):
    with pytest.raises(ReadError):
        ring_step.read_levels(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text("time v(en)\n0 0\n")
    with pytest.raises(ReadError):
        ring_step.read_levels(path)
    write_run(path, [400, 900, 1200, 1600], 30, 50)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split()[5], "nan?", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReadError):
        ring_step.read_levels(path)


def test_main_recovers_the_step(tmp_path):
    widths = [1000, 400, 1600, 800, 1200, 600, 1400]
    write_run(tmp_path / "ring_levels.txt", widths, 31.0, 70.0)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    ran = subprocess.run([sys.executable, str(ROOT / "layout" / "ring_step.py")], env=env, cwd=ROOT,
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    figures = dict(line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)
    assert float(figures["step_ps"]) == pytest.approx(31.0, rel=0.03)
    assert float(figures["lost_ps"]) == pytest.approx(70.0, abs=20)


def test_main_fails_without_its_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    ran = subprocess.run([sys.executable, str(ROOT / "layout" / "ring_step.py")], env=env, cwd=ROOT,
                         capture_output=True, text=True)
    assert ran.returncode != 0
    assert "step_ps" not in ran.stdout


def test_main_fails_without_supply(tmp_path):
    write_run(tmp_path / "ring_levels.txt", [400, 900, 1200, 1600], 30, 50)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_VDD", None)
    ran = subprocess.run([sys.executable, str(ROOT / "layout" / "ring_step.py")], env=env, cwd=ROOT,
                         capture_output=True, text=True)
    assert ran.returncode != 0


def test_readings_refuse_a_read_inside_an_enable(tmp_path):
    path = tmp_path / "ring_levels.txt"
    write_run(path, [400, 900], 30, 50)
    rows = ring_step.read_levels(path)
    found = ring_step.pulses(rows, VDD)
    overlapping = [found[0], (found[1][0], found[2][0] + 1e-12), found[2]]
    with pytest.raises(ReadError):
        ring_step.readings(rows, overlapping, VDD)

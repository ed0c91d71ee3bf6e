import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import code_step  # noqa: E402
import edges  # noqa: E402

VDD = 1.2
PERIOD = code_step.PERIOD_PS
CHANGES = (11600.0, 18300.0, 25000.0, 31600.0)
SIGNS = (1, 1, -1, -1)
BASE = 300.0
RAMP = 20.0


def settled(change_number, step):
    """Delay of a segment after the given number of changes, each moving it by step in its direction."""
    return BASE + step * sum(SIGNS[:change_number]) if change_number else BASE


def normal_delay(step):
    def delay(segment, start, rising):
        taken = [time for time in CHANGES if start >= time + 2 * PERIOD]
        return settled(len(taken), step)
    return delay


def level(edge_list, time):
    """Square wave from (time, rising) edges with linear ramps, starting low."""
    value = 0.0
    for edge, rising in edge_list:
        if time <= edge - RAMP / 2:
            break
        share = min(1.0, (time - edge + RAMP / 2) / RAMP)
        value = share if rising else 1 - share
    return value * VDD


def table(delay, drop=None, runt=None, stop=42000.0):
    starts = []
    time = 1000.0
    while time < stop - PERIOD:
        starts += [(time, True), (time + PERIOD / 2, False)]
        time += PERIOD
    taps = [starts]
    for segment in range(1, 5):
        taps.append([(start + delay(segment, start, rising), rising) for start, rising in taps[-1]])
    if drop:
        tap, index = drop
        del taps[tap][index:index + 2]
    if runt:
        tap, at = runt
        taps[tap] = sorted(taps[tap] + [(at, True), (at + 100.0, False)])
    times = [step * 5.0 for step in range(int(stop / 5.0))]
    result = {"time": [value * 1e-12 for value in times]}
    for number, edge_list in enumerate(taps):
        result[f"v(t{number})"] = [level(edge_list, value) for value in times]
    fine = [(CHANGES[0], True), (CHANGES[3], False)]
    coarse = [(CHANGES[1], True), (CHANGES[2], False)]
    result["v(f3)"] = [level(fine, value) for value in times]
    result["v(c0)"] = [level(coarse, value) for value in times]
    return result


@pytest.fixture(scope="module")
def clean():
    return table(normal_delay(8.0))


def test_clean_steps_have_no_bad_edge_and_the_known_step(clean):
    bad, moves = code_step.check(clean, VDD)
    assert bad == 0
    assert code_step.smallest_step(moves, 0) == pytest.approx(8.0, abs=0.2)
    by_change = {change: [move for number, _, _, move in moves if number == change] for change in range(4)}
    assert all(move == pytest.approx(8.0, abs=0.2) for move in by_change[0] + by_change[1])
    assert all(move == pytest.approx(-8.0, abs=0.2) for move in by_change[2] + by_change[3])


def test_lost_pulse_is_counted():
    bad, _ = code_step.check(table(normal_delay(8.0), drop=(3, 14)), VDD)
    assert bad >= 1


def test_runt_pulse_is_counted():
    bad, _ = code_step.check(table(normal_delay(8.0), runt=(2, 20000.0)), VDD)
    assert bad >= 1


def test_step_the_wrong_way_is_counted_for_its_segment_only():
    def delay(segment, start, rising):
        value = normal_delay(8.0)(segment, start, rising)
        if segment == 2 and start >= CHANGES[0] + 2 * PERIOD:
            return value - 16.0
        return value
    bad, _ = code_step.check(table(delay), VDD)
    assert bad == 2


def test_edge_between_old_and_new_delay_passes():
    def delay(segment, start, rising):
        value = normal_delay(8.0)(segment, start, rising)
        if segment == 3 and rising and CHANGES[0] + 1.5 * PERIOD <= start < CHANGES[0] + 2 * PERIOD:
            return BASE + 4.0
        return value
    bad, _ = code_step.check(table(delay), VDD)
    assert bad == 0


def test_edge_beyond_the_step_is_counted_once():
    def delay(segment, start, rising):
        value = normal_delay(8.0)(segment, start, rising)
        if segment == 3 and rising and CHANGES[1] + 2 * PERIOD <= start < CHANGES[1] + 3 * PERIOD:
            return value - 20.0
        return value
    bad, _ = code_step.check(table(delay), VDD)
    assert bad == 1


def test_delay_still_moving_after_a_cycle_is_counted():
    def delay(segment, start, rising):
        value = normal_delay(8.0)(segment, start, rising)
        if segment == 4 and not rising and CHANGES[0] + 2 * PERIOD <= start < CHANGES[0] + 4 * PERIOD:
            return BASE + 4.0
        return value
    bad, _ = code_step.check(table(delay), VDD)
    assert bad == 1


def test_code_taken_without_upd_is_counted():
    def delay(segment, start, rising):
        taken = [time for time in CHANGES if start >= time]
        return settled(len(taken), 8.0)
    bad, _ = code_step.check(table(delay), VDD)
    assert bad == 4 * 4


def test_smallest_step_picks_the_least_in_either_order():
    first = [(0, 1, True, 6.0), (0, 3, True, 9.0), (1, 1, True, 70.0)]
    second = [(0, 1, True, 9.0), (0, 3, True, 6.0), (1, 1, True, 70.0)]
    assert code_step.smallest_step(first, 0) == 6.0
    assert code_step.smallest_step(second, 0) == 6.0


def test_missing_code_line_fails(clean):
    broken = {name: values for name, values in clean.items() if name not in ("v(f3)", "v(c0)")}
    broken["v(f3)"] = [0.0] * len(clean["time"])
    broken["v(c0)"] = [0.0] * len(clean["time"])
    with pytest.raises(edges.WaveformError):
        code_step.check(broken, VDD)


def test_missing_tap_fails(clean):
    broken = {name: values for name, values in clean.items() if name != "v(t4)"}
    with pytest.raises(edges.WaveformError):
        code_step.check(broken, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "code_step.txt"
    path.write_text("time v(t0)\n0 0.1\n1e-12 nonsense\n2e-12 0.3\n")
    with pytest.raises(edges.WaveformError):
        edges.read_table(path)
    assert code_step.main(["code_step", str(path)]) == 1


def test_short_run_fails():
    with pytest.raises(edges.WaveformError):
        code_step.check(table(normal_delay(8.0), stop=33000.0), VDD)

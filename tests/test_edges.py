import math

import pytest

import edges


def square(period, delay, stop, vdd=1.2, edge=40.0, step=5.0):
    """A clock of the given period, rising at delay + k * period, with linear edges."""
    time, values = [], []
    t = 0.0
    while t < stop:
        phase = (t - delay) % period
        if phase < edge:
            level = phase / edge
        elif phase < period / 2:
            level = 1.0
        elif phase < period / 2 + edge:
            level = 1.0 - (phase - period / 2) / edge
        else:
            level = 0.0
        time.append(t)
        values.append(level * vdd)
        t += step
    return time, values


def test_crossings_interpolate_mid_edge():
    time, values = square(2000, 300, 7000)
    rises = edges.crossings(time, values, 0.6)
    assert rises == pytest.approx([320, 2320, 4320, 6320], abs=0.01)


def test_crossings_falling_edges_differ_from_rising():
    time, values = square(2000, 300, 7000)
    falls = edges.crossings(time, values, 0.6, rising=False)
    assert falls == pytest.approx([1320, 3320, 5320], abs=0.01)


def test_delays_pair_nearest_edge():
    time, reference = square(2000, 0, 9000)
    _, late = square(2000, 1030, 9000)
    pairs = edges.delays(edges.crossings(time, reference, 0.6), edges.crossings(time, late, 0.6), 1000)
    assert [delay for _, delay in pairs] == pytest.approx([1030] * 4, abs=0.01)


def test_delays_sign_of_early_and_late_ends():
    time, reference = square(2000, 0, 9000)
    _, early = square(2000, 960, 9000)
    _, late = square(2000, 1040, 9000)
    rises = edges.crossings(time, reference, 0.6)
    assert edges.mean(d - 1000 for _, d in edges.delays(rises, edges.crossings(time, early, 0.6), 1000)) == pytest.approx(-40, abs=0.01)
    assert edges.mean(d - 1000 for _, d in edges.delays(rises, edges.crossings(time, late, 0.6), 1000)) == pytest.approx(40, abs=0.01)


def test_mean_of_nothing_fails():
    with pytest.raises(edges.WaveformError):
        edges.mean([])


def write(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    table = edges.read_table(write(tmp_path / "w.txt", "time v(a)\n0 0\n1e-12 0.5\n2e-12 1.2\n"))
    assert edges.column(table, "a") == [0, 0.5, 1.2]


def test_missing_table_fails(tmp_path):
    with pytest.raises(edges.WaveformError):
        edges.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["time v(a)\n0 0\n1e-12\n2e-12 1\n", "time v(a)\n0 0\n1e-12 x\n2e-12 1\n",
                                  "time v(a)\n0 0\n2e-12 0.5\n1e-12 1\n", "time v(a)\n0 nan\n1e-12 1\n2e-12 1\n", ""])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(edges.WaveformError):
        edges.read_table(write(tmp_path / "w.txt", text))


def test_repeated_time_stamps_are_read(tmp_path):
    table = edges.read_table(write(tmp_path / "w.txt", "time v(a)\n0 0\n1e-12 0\n1e-12 1.2\n2e-12 1.2\n"))
    assert edges.column(table, "a") == [0, 0, 1.2, 1.2]
    assert edges.crossings([t * 1e12 for t in table["time"]], edges.column(table, "a"), 0.6) == pytest.approx([1])


def test_missing_column_fails(tmp_path):
    table = edges.read_table(write(tmp_path / "w.txt", "time v(a)\n0 0\n1e-12 0.5\n2e-12 1.2\n"))
    with pytest.raises(edges.WaveformError):
        edges.column(table, "b")


def decay(tau, start, settled, cycles=400, period=2.0):
    times = [period * k for k in range(cycles)]
    return times, [settled + start * math.exp(-t / tau) for t in times]


@pytest.mark.parametrize("tau", [65.0, 130.0, 260.0])
def test_settling_time_of_an_exponential(tau):
    times, errors = decay(tau, 80.0, 3.0)
    assert edges.settling_time(times, errors, 3.0) == pytest.approx(tau, rel=0.01)


def test_settling_time_of_an_early_start():
    times, errors = decay(130.0, -70.0, -2.0)
    assert edges.settling_time(times, errors, -2.0) == pytest.approx(130.0, rel=0.01)


def test_settling_time_counts_from_the_first_sample():
    times, errors = decay(130.0, 80.0, 0.0)
    shifted = [t + 500.0 for t in times]
    assert edges.settling_time(shifted, errors, 0.0) == pytest.approx(130.0, rel=0.01)


def test_run_that_never_settles_fails():
    times, errors = decay(1e6, 80.0, 0.0)
    with pytest.raises(edges.WaveformError):
        edges.settling_time(times, errors, 0.0)


@pytest.mark.parametrize("times, errors", [([], []), ([0.0], [5.0]), ([0.0, 2.0], [5.0])])
def test_settling_time_of_too_few_samples_fails(times, errors):
    with pytest.raises(edges.WaveformError):
        edges.settling_time(times, errors, 0.0)

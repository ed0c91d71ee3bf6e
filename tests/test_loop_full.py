import pytest

import loop_full
import spicerun


def reading(time_ns, value, mode=0):
    return (time_ns * 1000, mode, 0, value, 0.0, 0, 0)


def test_spread_of_known_readings():
    readings = [reading(100, 9.0), reading(600, 1.0), reading(700, -2.0), reading(800, 0.5), reading(900, 0.5),
                reading(950, 3.0, mode=7)]
    spread = loop_full.reading_spread(readings, 500)
    assert spread["readings"] == 4
    assert spread["reading_mean_steps"] == pytest.approx(0.0)
    assert spread["reading_rms_steps"] == pytest.approx((5.5 / 4) ** 0.5)
    assert spread["reading_min_steps"] == -2.0 and spread["reading_max_steps"] == 1.0
    assert spread["outside_window_share"] == pytest.approx(0.25)
    assert spread["longest_run_in_window"] == 2


def test_longest_run_either_order():
    inside, outside = 0.2, 2.0
    first = [reading(600 + k, value) for k, value in enumerate([inside] * 3 + [outside] + [inside])]
    second = [reading(600 + k, value) for k, value in enumerate([inside] + [outside] + [inside] * 3)]
    assert loop_full.reading_spread(first, 500)["longest_run_in_window"] == 3
    assert loop_full.reading_spread(second, 500)["longest_run_in_window"] == 3


def test_too_few_readings_fail():
    with pytest.raises(spicerun.SimulationError):
        loop_full.reading_spread([reading(600, 0.0), reading(100, 0.0), reading(700, 0.0, mode=7)], 500)


def test_approach_ends_within_one_lsb_of_the_settled_mean():
    record = [(float(time), -60.0 * 0.5 ** time + (2.0 if time % 2 else -2.0)) for time in range(40)]
    assert loop_full.approach_end(record, 5.0) == 5.0
    assert loop_full.approach_end(record, 40.0) == 1.0


def test_short_record_fails():
    with pytest.raises(spicerun.SimulationError):
        loop_full.approach_end([(0.0, 1.0)] * 7, 5.0)

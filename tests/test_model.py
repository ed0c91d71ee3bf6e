import math

import pytest

import fits
import model


def decay(tau_ns, start_ps, settled_ps=3.0, spacing_ns=8.0, count=120):
    times = [k * spacing_ns for k in range(count)]
    return times, [settled_ps + (start_ps - settled_ps) * math.exp(-time / tau_ns) for time in times]


@pytest.mark.parametrize("tau_ns", [130.0, 65.0])
def test_time_constant_of_a_decay(tau_ns):
    times, errors = decay(tau_ns, 80.0)
    assert model.settling_time_constant(times, errors) == pytest.approx(tau_ns, rel=0.01)


def test_time_constant_of_an_early_start():
    times, errors = decay(130.0, -90.0)
    assert model.settling_time_constant(times, errors) == pytest.approx(130.0, rel=0.01)


def test_time_constant_refuses_a_record_that_does_not_settle():
    times = [8.0 * k for k in range(100)]
    with pytest.raises(model.ModelError):
        model.settling_time_constant(times, [80.0 - 0.5 * k for k in range(100)])


def test_time_constant_refuses_garbled_records():
    times, errors = decay(130.0, 80.0)
    with pytest.raises(model.ModelError):
        model.settling_time_constant(times[:-1], errors)
    with pytest.raises(model.ModelError):
        model.settling_time_constant(list(reversed(times)), errors)
    with pytest.raises(model.ModelError):
        model.settling_time_constant(times, errors[:5] + [math.nan] + errors[6:])
    with pytest.raises(model.ModelError):
        model.settling_time_constant([], [])


def test_plateau_move_keeps_the_sample_before_it():
    record = [(0.0, -30.0), (8.0, 80.0), (16.0, 80.5), (24.0, 79.8), (32.0, 70.0), (40.0, 60.0)]
    assert model.from_plateau_move(record, 2.0) == record[3:]


def test_plateau_move_refuses_a_record_that_never_moves():
    with pytest.raises(model.ModelError):
        model.from_plateau_move([(0.0, 80.0), (8.0, 80.5), (16.0, 80.2)], 2.0)
    with pytest.raises(model.ModelError):
        model.from_plateau_move([(0.0, 80.0), (8.0, 60.0), (16.0, 40.0)], 2.0)


def result(lock_us, assertions=0):
    return {"lock_time_us": lock_us, "assertion_failures": assertions, "search_failed": 0}


@pytest.mark.parametrize("order", [(400, 405), (405, 400)])
def test_summary_takes_the_worst_lock_time(order):
    times = {400: 5.0, 405: 7.5}
    totals, failed = model.summary({mhz: result(times[mhz]) for mhz in order})
    assert totals["lock_time_us"] == 7.5
    assert totals["worst_frequency_mhz"] == 405
    assert failed == []


def test_summary_counts_a_frequency_without_lock_at_the_limit():
    totals, failed = model.summary({400: result(5.0), 405: result(-1.0), 410: result(6.0, assertions=2)})
    assert totals["lock_time_us"] == model.LIMIT_US
    assert totals["worst_frequency_mhz"] == 405
    assert totals["assertion_failures"] == 2
    assert sorted(failed) == [405, 410]


def test_summary_counts_a_failed_trim():
    failing = result(6.0) | {"trim_failed": 1}
    totals, failed = model.summary({400: result(5.0), 405: failing})
    assert totals["lock_time_us"] == model.LIMIT_US
    assert totals["trim_failed_frequencies"] == 1 and failed == [405]


def test_summary_refuses_an_empty_sweep():
    with pytest.raises(model.ModelError):
        model.summary({})


def test_parse_reads_the_results_and_trace():
    text = ("update 50.000 -508.000 0 0 7 0 8 8 8 8\nupdate 58.000 -328.800 1 0 7 0 8 8 8 8\n"
            "lock_time_us = 5.0960\nassertion_failures = 3\nsearch_failed = 0\nupdates = 669\n")
    parsed = model.parse(text, trace=True)
    assert parsed["lock_time_us"] == pytest.approx(5.096)
    assert parsed["assertion_failures"] == 3
    assert parsed["trace"] == [(50.0, -508.0, 0, 0), (58.0, -328.8, 1, 0)]


def test_parse_refuses_a_missing_result():
    with pytest.raises(model.ModelError):
        model.parse("lock_time_us = 5.0960\n")


def test_parse_refuses_a_refused_plant():
    with pytest.raises(model.ModelError):
        model.parse("plant: toff_ps, tail_ps and step_ps are required\nlock_time_us = -1\nassertion_failures = 0\n")


def test_plant_figures_split_the_line_into_four_segments():
    values = {f"d_c{code}_lo_ps": 480.0 + 180 * code for code in range(8)}
    values |= {f"d_c{code}_hi_ps": 780.0 + 180 * code for code in range(8)}
    enable = {"step_ps": 20.0, "toff_ps": 240.0, "tail_ps": 160.0, "cap_ps": 100.0, "dead_ps": 10.0,
              "lock_offset_ps": 4.0, "swapped_offset_ps": -3.0}
    figures = model.plant_figures(fits.Line(values), enable, [code / 15 for code in range(16)])
    assert figures["coarse_ps[0]"] == pytest.approx(120.0)
    assert figures["coarse_ps[7]"] == pytest.approx(435.0)
    assert figures["fine_span_ps[3]"] == pytest.approx(75.0)
    assert figures["fine_shape[15]"] == pytest.approx(1.0)
    assert figures["stop_ps[0]"] == 4.0 and figures["stop_ps[1]"] == -3.0
    assert figures["toff_ps"] == 240.0


def test_plant_figures_carry_segment_tables_and_falls():
    values = {f"d_c{code}_lo_ps": 480.0 + 180 * code for code in range(8)}
    values |= {f"d_c{code}_hi_ps": 780.0 + 180 * code for code in range(8)}
    enable = {"step_ps": 20.0, "toff_ps": 240.0, "tail_ps": 160.0, "cap_ps": 100.0, "dead_ps": 10.0,
              "lock_offset_ps": 4.0, "swapped_offset_ps": -3.0}
    lows = [[float(k + code) for code in range(8)] for k in range(4)]
    figures = model.plant_figures(fits.Line(values), enable, None, [2.0, -1.0, 0.0, -1.0], lows, lows)
    assert figures["fall_ps[0]"] == 2.0
    assert figures["low_offset_ps[3][5]"] == 8.0 and figures["high_offset_ps[1][0]"] == 1.0
    assert "fine_shape[0]" not in figures

import math

import pytest

import loop
import model

UPDATE_NS = 8.0
CYCLE_NS = 2.0


def dithering_loop(tau_ns, start_ps, lsb_ps=6.0, settled_ps=4.0, updates=120):
    """A line end that moves in whole fine LSBs once an update along a decay of the given time constant, and then
    dithers between the two codes on either side of its settled value."""
    times, errors = [], []
    for update in range(updates):
        ideal = (start_ps - settled_ps) * math.exp(-update * UPDATE_NS / tau_ns)
        codes = round(ideal / lsb_ps)
        error = settled_ps + codes * lsb_ps if codes else settled_ps + (lsb_ps / 2 if update % 2 else -lsb_ps / 2)
        for cycle in range(4):
            times.append(update * UPDATE_NS + cycle * CYCLE_NS)
            errors.append(error)
    return times, errors


@pytest.mark.parametrize("tau_ns, start_ps", [(130.0, -60.0), (65.0, -60.0), (130.0, 80.0), (90.0, 45.0)])
def test_time_constant_of_a_dithering_loop(tau_ns, start_ps):
    times, errors = dithering_loop(tau_ns, start_ps)
    assert model.settling_time_constant(times, errors, 6.0) == pytest.approx(tau_ns, rel=0.1)


def test_time_constant_of_a_smooth_decay():
    times = [CYCLE_NS * k for k in range(400)]
    errors = [2.0 + 70.0 * math.exp(-time / 110.0) for time in times]
    assert model.settling_time_constant(times, errors, 5.0) == pytest.approx(110.0, rel=0.01)


def test_dither_with_uneven_halves_is_compared():
    times, errors = dithering_loop(130.0, -60.0)
    tail = len(errors) // 4
    for index in range(len(errors) - tail, len(errors) - tail // 2):
        errors[index] = 1.0
    assert model.settling_time_constant(times, errors, 6.0) == pytest.approx(130.0, rel=0.1)


def test_garbled_records_are_refused():
    times, errors = dithering_loop(130.0, -60.0)
    garbled = [
        (times[:5], errors[:5], 6.0),
        (times[:-1], errors, 6.0),
        (list(reversed(times)), errors, 6.0),
        (times[:10] + [times[9]] + times[11:], errors, 6.0),
        (times, errors[:20] + [math.nan] + errors[21:], 6.0),
        (times, errors[:20] + [math.inf] + errors[21:], 6.0),
        (times, errors, 0.0),
        (times, errors, -6.0),
        (times, errors, math.nan),
        ([], [], 6.0),
    ]
    for garbled_times, garbled_errors, lsb in garbled:
        with pytest.raises(model.RecordError):
            model.settling_time_constant(garbled_times, garbled_errors, lsb)


def test_a_record_that_never_approaches_is_refused():
    times = [CYCLE_NS * k for k in range(100)]
    with pytest.raises(model.RecordError, match="never came within"):
        model.settling_time_constant(times, [20.0 if k % 2 else -20.0 for k in range(100)], 6.0)
    with pytest.raises(model.RecordError, match="after 0 samples"):
        model.settling_time_constant(times, [3.0 + 0.01 * (k % 3) for k in range(100)], 6.0)


def test_a_record_that_still_drifts_is_refused():
    times = [UPDATE_NS * k for k in range(100)]
    with pytest.raises(model.RecordError, match="drifts"):
        model.settling_time_constant(times, [80.0 - 0.5 * k for k in range(100)], 4.0)


def traced_loop(move_per_step=-16, lsb_ps=6.0, step_ps=20.0, start_ps=-60.0, latency=2, updates=90):
    """Reading trace and line-end record of a loop whose integrator moves move_per_step LSBs a step of reading,
    whose line takes the integrator's code of the update before and moves lsb_ps for every 64 integrator LSBs,
    and whose reading of step_ps steps is latency updates old."""
    acc = applied = 1000
    readings, record, history = [], [], []
    for update in range(updates):
        error = start_ps + lsb_ps * ((applied >> 6) - (1000 >> 6))
        applied = acc
        history.append(error)
        for cycle in range(4):
            record.append((update * UPDATE_NS + cycle * CYCLE_NS, error))
        measured = history[max(0, update - latency)]
        raw = math.floor(measured / step_ps * 4) / 4
        readings.append((update * UPDATE_NS * 1000 + 4000, loop.MODE_LOCK, 0, raw, 0.0, acc, 0))
        acc += round(move_per_step * raw)
    return readings, record


def test_loop_gain_of_a_known_loop():
    readings, record = traced_loop()
    gain = loop.loop_gain(readings, record, 20.0)
    assert gain["integrator_lsb_per_step"] == pytest.approx(-16.0, rel=0.02)
    assert gain["line_ps_per_lsb"] == pytest.approx(6.0 / 64, rel=0.02)
    assert gain["reading_steps_per_ps"] == pytest.approx(1 / 20.0, rel=0.1)
    assert gain["loop_gain"] == pytest.approx(16 * 6.0 / 64 / 20.0, rel=0.1)


def test_loop_gain_leaves_out_readings_before_the_first_move():
    readings, record = traced_loop()
    held = [(time - 16000, loop.MODE_LOCK, 0, 2.5, 0.0, readings[0][5], 0) for time in (0, 8000)]
    gain = loop.loop_gain(held + readings, [(time - 16.0, error) for time, error in record[:8]] + record, 20.0)
    assert gain["integrator_lsb_per_step"] == pytest.approx(-16.0, rel=0.02)


def test_loop_gain_keeps_the_sign_of_a_swapped_integrator():
    readings, record = traced_loop(move_per_step=16, start_ps=-20.0, updates=12)
    gain = loop.loop_gain(readings, record, 20.0)
    assert gain["integrator_lsb_per_step"] > 0 and gain["loop_gain"] < 0


def test_loop_gain_sees_a_line_of_twice_the_step():
    small, large = (loop.loop_gain(*traced_loop(lsb_ps=lsb), 20.0) for lsb in (4.0, 8.0))
    assert large["line_ps_per_lsb"] / small["line_ps_per_lsb"] == pytest.approx(2.0, rel=0.05)


def test_loop_gain_refuses_a_missing_trace():
    readings, record = traced_loop()
    with pytest.raises(model.RecordError):
        loop.loop_gain([], record, 20.0)
    with pytest.raises(model.RecordError):
        loop.loop_gain([reading[:1] + (7,) + reading[2:] for reading in readings], record, 20.0)
    with pytest.raises(model.RecordError):
        loop.loop_gain(readings, [(time, 5.0) for time, _ in record], 20.0)


@pytest.mark.parametrize("order", [("line_ps_per_lsb", "reading_steps_per_ps"),
                                   ("reading_steps_per_ps", "line_ps_per_lsb")])
def test_the_factor_that_differs_most_is_named(order):
    ratios = dict(zip(order, (0.7, 1.3) if order[0] == "line_ps_per_lsb" else (1.3, 0.7)))
    assert loop.furthest_factor(ratios | {"integrator_lsb_per_step": 1.0}) == "line_ps_per_lsb"


def test_a_failed_comparison_prints_a_note_and_no_error(tmp_path, monkeypatch, capsys):
    def refused(*_):
        raise model.RecordError("the error never came within one fine LSB (5.75 ps) of its settled value")

    def broken(*_):
        raise RuntimeError("Error: the model stopped\nsecond line")

    for failing in (refused, broken):
        monkeypatch.setattr(loop, "compare", failing)
        loop.guarded_comparison(tmp_path)
        printed = capsys.readouterr()
        lines = (printed.out + printed.err).splitlines()
        assert len(lines) == 1 and lines[0].startswith("note: no model_ratio")
        assert "=" not in lines[0]
    assert "second line" in (tmp_path / "comparison.txt").read_text()

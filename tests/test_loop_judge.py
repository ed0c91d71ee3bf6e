import pytest

import edges
import fits
import loop
import ref10
import spicerun
from test_edges import square

VDD = 1.2


def table(end_delay, lock_at, unlock_at=None, stop=400000.0, step=10.0):
    time, ck0 = square(2000, 0, stop, step=step)
    _, t4 = square(2000, end_delay, stop, step=step)
    locked = [VDD if lock_at <= t and (unlock_at is None or t < unlock_at) else 0.0 for t in time]
    return {"time": [t * 1e-12 for t in time], "v(ck0)": ck0, "v(t4)": t4, "v(locked)": locked}


@pytest.mark.parametrize("end_delay, error", [(1012, 12), (985, -15)])
def test_static_error_is_magnitude_of_signed_mean(end_delay, error):
    figures = loop.judge(table(end_delay, 100000), VDD)
    assert figures["locked"] == 1
    assert figures["static_error_signed_ps"] == pytest.approx(error, abs=0.05)
    assert figures["static_error_ps"] == pytest.approx(abs(error), abs=0.05)


def test_lock_that_drops_is_not_held():
    assert loop.judge(table(1000, 100000, unlock_at=300000), VDD)["locked"] == 0


def test_no_lock():
    assert loop.judge(table(1000, 10 ** 9), VDD) == {"locked": 0}


def test_too_few_updates_after_lock():
    assert loop.judge(table(1000, 380000), VDD)["locked"] == 0


def line_values(low, high):
    values = {f"d_c{code}_lo_ps": low + 180 * code for code in range(8)}
    values |= {f"d_c{code}_hi_ps": high + 180 * code for code in range(8)}
    return values


def test_line_fit_slopes():
    line = fits.Line(line_values(700, 1000))
    assert line.dc == pytest.approx(180)
    assert line.df == pytest.approx(20)
    assert line.delay(2, 15) == pytest.approx(1360)


def test_codes_for_centre_the_fine_code():
    line = fits.Line(line_values(700, 1000))
    coarse, fine = line.codes_for(1000)
    assert coarse == 1
    assert fine == pytest.approx(6)


def test_line_fit_refuses_reversed_codes():
    with pytest.raises(spicerun.SimulationError):
        fits.Line(line_values(1000, 700))


def test_line_fit_refuses_missing_points():
    values = line_values(700, 1000)
    del values["d_c5_hi_ps"]
    with pytest.raises(spicerun.SimulationError):
        fits.Line(values)


def test_line_fit_refuses_lost_edges():
    values = line_values(700, 1000)
    values["d_c7_hi_ps"] = 43650
    with pytest.raises(spicerun.SimulationError):
        fits.Line(values)


def tap_table(rises, falls, stop=1000.0, step=5.0):
    """21 taps held low, except tap 3 with rising edges at rises and falling edges at falls (ps)."""
    time = [t * step for t in range(int(stop / step))]
    table = {"time": [t * 1e-12 for t in time]}
    for tap in range(21):
        table[f"v(xtdc.tap{tap})"] = [0.0] * len(time)
    wave = table["v(xtdc.tap3)"]
    for index, t in enumerate(time):
        level = sum(1 for edge in rises if edge <= t) - sum(1 for edge in falls if edge <= t)
        wave[index] = VDD if level > 0 else 0.0
    return table


def test_tap_toggles_count_both_edges_inside_the_window():
    table = tap_table([102.5, 402.5], [252.5, 902.5])
    assert fits.tap_toggles(table, VDD, 50, 500) == 3
    assert fits.tap_toggles(table, VDD, 300, 950) == 2


def test_tap_toggles_need_every_tap():
    table = tap_table([102.5], [252.5])
    del table["v(xtdc.tap20)"]
    with pytest.raises(edges.WaveformError):
        fits.tap_toggles(table, VDD, 0, 500)


def acc_table(end_delay, preset, load_at, stop=60000.0, step=10.0):
    base = table(end_delay, 10 ** 9, stop=stop, step=step)
    for bit in range(ref10.ACC_BITS):
        base[f"v(acc{bit})"] = [VDD * ((preset if t * 1e12 >= load_at else 2048) >> bit & 1) for t in base["time"]]
    return base


@pytest.mark.parametrize("end_delay", [1080.0, 930.0])
def test_tracking_record_starts_a_logic_cycle_after_the_preset(end_delay):
    record = loop.tracking_record(acc_table(end_delay, 2810, 20000.0), VDD, 2810)
    assert record[0][0] == pytest.approx(28.02, abs=0.01)
    assert all(error == pytest.approx(end_delay - 1000, abs=0.05) for _, error in record)


def test_tracking_record_without_the_preset_fails():
    with pytest.raises(spicerun.SimulationError):
        loop.tracking_record(acc_table(1080.0, 2810, 20000.0), VDD, 2811)


def test_start_acc_puts_the_line_end_late():
    line = fits.Line(line_values(700, 1000))
    coarse, fine = line.codes_for(1000)
    acc = loop.start_acc(line, coarse, fine)
    assert line.delay(coarse, acc / 256) - 1000 == pytest.approx(loop.START_ERROR_PS, abs=0.1)


def test_start_acc_avoids_the_reset_value():
    line = fits.Line(line_values(700, 1000))
    late = 8 - loop.START_ERROR_PS / 20
    assert loop.start_acc(line, 1, late) == 2049

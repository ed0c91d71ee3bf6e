import pytest

import edges
import fits
import spicerun

VDD = 1.2


def ring_table(runs, stop=4500.0, step=1.0):
    """21 taps of a ring that changes state every run[2] ps from run[0] to run[1], one tap a change in turn."""
    time = [t * step for t in range(int(stop / step))]
    changes = sorted(start + k * interval for start, end, interval in runs
                     for k in range(int((end - start) / interval) + 1))
    table = {"time": [t * 1e-12 for t in time]}
    for tap in range(21):
        moments = changes[tap::21]
        table[f"v(xtdc.tap{tap})"] = [VDD * (sum(1 for moment in moments if moment <= t) % 2) for t in time]
    return table


def enable_values(zero=400.0, bypass=160.0, lock=410.0, swapped=395.0, cap=1100.0):
    starts = {"zero": 200.0, "bypass": 1000.0, "lock": 1600.0, "swapped": 2400.0, "cap": 3200.0}
    values = {f"{name}_start_ps": start for name, start in starts.items()}
    values |= {"en_zero_ps": zero, "en_bypass_ps": bypass, "en_lock_ps": lock, "en_swapped_ps": swapped,
               "en_cap_ps": cap}
    return values, starts


def test_running_step_of_a_ring():
    table = ring_table([(100.5, 1300.5, 20.0)])
    assert fits.running_step(table, VDD, 50, 1400) == pytest.approx(20.0, rel=1e-3)


def test_running_step_needs_a_long_run():
    table = ring_table([(100.5, 400.5, 20.0)])
    with pytest.raises(spicerun.SimulationError):
        fits.running_step(table, VDD, 50, 1400)


def test_enable_figures_known_answer():
    values, starts = enable_values()
    # the ring starts 10 ps into every enable and runs at 20 ps a step, so it counts 19, 7, 19 and 19
    runs = [(starts[name] + 30.5, starts[name] + width - 0.5, 20.0)
            for name, width in (("zero", 400), ("bypass", 160), ("lock", 410), ("swapped", 395))]
    runs.append((starts["cap"] + 30.5, starts["cap"] + 1100 - 0.5, 20.0))
    figures = fits.enable_figures(values, ring_table(runs), VDD, 2000.0)
    assert figures["step_ps"] == pytest.approx(20.0, rel=1e-3)
    assert figures["toff_ps"] == pytest.approx(240.0)
    assert figures["tail_ps"] == pytest.approx(160.0)
    assert figures["lock_offset_ps"] == pytest.approx(10.0)
    assert figures["swapped_offset_ps"] == pytest.approx(-5.0)
    assert figures["cap_ps"] == pytest.approx(100.0)
    assert figures["dead_ps"] == pytest.approx((10 + 10 + 20 + 5) / 4, abs=0.01)


def test_enable_figures_refuse_widths_out_of_order():
    values, starts = enable_values(zero=160.0, bypass=400.0)
    runs = [(starts["cap"] + 10.5, starts["cap"] + 1090, 20.0)]
    with pytest.raises(spicerun.SimulationError):
        fits.enable_figures(values, ring_table(runs), VDD, 2000.0)


def test_enable_figures_refuse_an_uncapped_enable():
    values, starts = enable_values(cap=900.0)
    runs = [(starts["cap"] + 10.5, starts["cap"] + 890, 20.0)]
    with pytest.raises(spicerun.SimulationError):
        fits.enable_figures(values, ring_table(runs), VDD, 2000.0)


def test_enable_figures_refuse_a_missing_width():
    values, starts = enable_values()
    del values["en_lock_ps"]
    with pytest.raises(spicerun.SimulationError):
        fits.enable_figures(values, ring_table([(starts["cap"] + 10.5, starts["cap"] + 1090, 20.0)]), VDD, 2000.0)


def test_enable_figures_need_every_tap():
    values, starts = enable_values()
    table = ring_table([(starts["cap"] + 10.5, starts["cap"] + 1090, 20.0)])
    del table["v(xtdc.tap7)"]
    with pytest.raises(edges.WaveformError):
        fits.enable_figures(values, table, VDD, 2000.0)


def line_values(low=120.0, step=180.0, span=300.0):
    values = {f"d_c{code}_lo_ps": 4 * low + step * code for code in range(8)}
    values |= {f"d_c{code}_hi_ps": 4 * low + step * code + span for code in range(8)}
    return values


def test_fine_shape_of_a_bank():
    values = line_values()
    sweep = [250.0 + 5 * code + (2 if code >= 8 else 0) for code in range(16)]
    values |= {f"seg1_f{code}_ps": delay for code, delay in enumerate(sweep)}
    shape = fits.Line(values).fine_shape(values)
    assert shape[0] == 0 and shape[15] == pytest.approx(1.0)
    assert shape[7] == pytest.approx(35 / 77)
    assert shape[8] == pytest.approx(42 / 77)


def test_fine_shape_keeps_a_reversed_step():
    values = line_values()
    sweep = [250.0 + 5 * code for code in range(16)]
    sweep[1], sweep[2] = sweep[2], sweep[1]
    values |= {f"seg1_f{code}_ps": delay for code, delay in enumerate(sweep)}
    shape = fits.Line(values).fine_shape(values)
    assert shape[2] < shape[1]


def test_fine_shape_refuses_a_missing_code():
    values = line_values()
    values |= {f"seg1_f{code}_ps": 250.0 + 5 * code for code in range(15)}
    with pytest.raises(spicerun.SimulationError):
        fits.Line(values).fine_shape(values)


def test_fine_shape_refuses_a_shorter_top_code():
    values = line_values()
    values |= {f"seg1_f{code}_ps": 250.0 - 5 * code for code in range(16)}
    with pytest.raises(spicerun.SimulationError):
        fits.Line(values).fine_shape(values)


def test_segment_edges_known_answer():
    values = {}
    for state in (0, 5, 15):
        for k, (rise, fall) in enumerate([(250, 252), (248, 247), (251, 251), (255, 254)], start=1):
            values[f"f{state}_s{k}_rise"] = (rise + state) * 1e-12
            values[f"f{state}_s{k}_fall"] = (fall + state) * 1e-12
    offsets, falls = fits.Line.segment_edges(values)
    assert offsets == pytest.approx([-1.0, -3.0, 0.0, 4.0])
    assert falls == pytest.approx([2.0, -1.0, 0.0, -1.0])


def test_segment_edges_of_a_bench_without_them():
    assert fits.Line.segment_edges(line_values()) == ([], [])


def test_segment_edges_refuse_a_state_timed_in_part():
    values = {f"f0_s{k}_rise": 250e-12 for k in range(1, 5)} | {f"f0_s{k}_fall": 250e-12 for k in range(1, 4)}
    with pytest.raises(spicerun.SimulationError):
        fits.Line.segment_edges(values)


def test_segment_edges_take_falls_where_the_bench_times_them():
    values = {f"f{state}_s{k}_rise": (250 + k) * 1e-12 for state in (0, 1) for k in range(1, 5)}
    values |= {f"f0_s{k}_fall": (252 + k) * 1e-12 for k in range(1, 5)}
    offsets, falls = fits.Line.segment_edges(values)
    assert offsets == pytest.approx([-1.5, -0.5, 0.5, 1.5])
    assert falls == pytest.approx([2.0, 2.0, 2.0, 2.0])


def test_segment_tables_fill_untimed_codes():
    values = {}
    for code in (0, 1, 3):
        for end, extra in (("lo", 0), ("hi", 60)):
            for k, departure in enumerate([-4.0 * (code + 1), 1.0 * (code + 1), 1.0 * (code + 1), 2.0 * (code + 1)]):
                values[f"c{code}_{end}_s{k + 1}_rise"] = (200 + 50 * code + extra + departure) * 1e-12
    lows, highs = fits.Line.segment_tables(values)
    assert lows[0][:4] == pytest.approx([-4.0, -8.0, -12.0, -16.0])
    assert lows[3][2] == pytest.approx(6.0)
    assert lows[0][7] == pytest.approx(-16.0)
    assert [value for row in highs for value in row] == pytest.approx([value for row in lows for value in row])


def test_segment_tables_of_a_bench_without_them():
    assert fits.Line.segment_tables(line_values()) == ([], [])


def test_segment_tables_refuse_a_code_timed_in_part():
    values = {f"c0_lo_s{k}_rise": 200e-12 for k in range(1, 4)}
    with pytest.raises(spicerun.SimulationError):
        fits.Line.segment_tables(values)

import pytest

import fits
import model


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


def segment_ps(segment, coarse, fine):
    """A line whose segments differ: segment 1 runs 6 ps short at fine 0 and 10 ps short at fine 15, and the fine
    codes bend (each code adds a little less than the one before)."""
    short = -6.0 - 4.0 * fine / 15 if segment == 0 else (6.0 + 4.0 * fine / 15) / 3
    return 100.0 + 40.0 * coarse + (60.0 - 2.0 * coarse) * (fine / 15) ** 0.9 + short + 0.5 * segment


def fit_values(states, fall_ps=(3.0, -2.0, 1.0, 0.0), drop=None):
    values = {}
    for name, coarse, codes, _, falls in states:
        for k in range(4):
            rise = segment_ps(k, coarse, codes[k])
            values[f"{name}_s{k + 1}_rise"] = rise * 1e-12
            if falls:
                values[f"{name}_s{k + 1}_fall"] = (rise + fall_ps[k]) * 1e-12
    values.pop(drop, None)
    return values


def test_line_fit_states_time_every_fine_code_once():
    owners = {}
    for name, coarse, codes, _, _ in model.line_states():
        if name.startswith("m"):
            assert coarse == model.SWEEP_COARSE
            for k, code in enumerate(codes):
                owners.setdefault(code, (k, int(name[1:])))
    assert [model.sweep_owner(code) for code in range(1, 15)] == [owners[code] for code in range(1, 15)]


def test_line_fit_figures_of_a_known_line():
    states = model.line_states()
    line, shape, falls, lows, highs = model.line_figures(fit_values(states), states)
    for coarse in range(8):
        low = sum(segment_ps(k, coarse, 0) for k in range(4))
        assert line.low[coarse] == pytest.approx(low)
        assert line.high[coarse] - line.low[coarse] == pytest.approx(4 * (60.0 - 2.0 * coarse), abs=0.01)
    expected = [0.0]
    for code in range(1, 15):
        owner = model.sweep_owner(code)[0]
        sweep = [segment_ps(owner, model.SWEEP_COARSE, fine) for fine in (0, code, 15)]
        expected.append((sweep[1] - sweep[0]) / (sweep[2] - sweep[0]))
    assert shape == pytest.approx(expected + [1.0], abs=1e-6)
    assert shape[1] > 1 / 15 and shape[14] > 14 / 15
    assert falls == pytest.approx([3.0, -2.0, 1.0, 0.0])
    assert lows[0][3] == pytest.approx(segment_ps(0, 3, 0) - sum(segment_ps(k, 3, 0) for k in range(4)) / 4)
    assert highs[0][5] == pytest.approx(segment_ps(0, 5, 15) - sum(segment_ps(k, 5, 15) for k in range(4)) / 4,
                                        abs=0.01)
    assert highs[3][5] > highs[0][5]


def test_line_fit_keeps_the_sign_of_a_fall():
    states = model.line_states()
    _, _, early, _, _ = model.line_figures(fit_values(states, (-3.0, -3.0, -3.0, -3.0)), states)
    _, _, late, _, _ = model.line_figures(fit_values(states, (3.0, 3.0, 3.0, 3.0)), states)
    assert early == pytest.approx([-3.0] * 4) and late == pytest.approx([3.0] * 4)


def test_line_fit_refuses_a_missing_or_lost_edge():
    states = model.line_states()
    with pytest.raises(model.ModelError):
        model.line_figures(fit_values(states, drop="m3_s2_rise"), states)
    with pytest.raises(model.ModelError):
        model.line_figures(fit_values(states, drop="c2_lo_s4_fall"), states)
    values = fit_values(states)
    values["c5_lo_s3_rise"] = -40e-12
    with pytest.raises(model.ModelError):
        model.line_figures(values, states)
    values = fit_values(states)
    values["c7_hi_s1_rise"] = 2.6e-9
    with pytest.raises(model.ModelError):
        model.line_figures(values, states)


def test_line_fit_takes_its_loads_from_the_line_bench(tmp_path, monkeypatch):
    loads = model.line_loads()
    assert any(line.startswith("xspine") for line in loads) and any("l3p7 vdd 0 spine" in line for line in loads)
    assert not any(line.startswith((".meas", "vclock", "xline")) for line in loads)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/line.sp").write_text("line bench\nxline t0 line\n.end\n")
    monkeypatch.setattr(model.spicerun, "ROOT", tmp_path)
    with pytest.raises(model.ModelError):
        model.line_loads()

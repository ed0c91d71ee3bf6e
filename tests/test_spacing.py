import pytest

import edges
import spacing
import spicerun

VDD = 1.2


def lanes_at(period, shifts=None, lanes=4, cycles=3):
    """Rising edges of every lane phase, 250 ps apart from phase 0, with per (lane, phase) shifts in ps."""
    shifts = shifts or {}
    return {lane: [[1000 + cycle * period + phase * 250 + shifts.get((lane, phase), 0.0) for cycle in range(cycles)]
                   for phase in range(8)] for lane in range(lanes)}


def test_spacing_error_of_one_late_phase():
    lanes = lanes_at(2000, {(2, 3): 12.0})
    assert spacing.spacing_error(lanes, 900, 5000) == pytest.approx(12.0)


def test_spacing_error_includes_the_wrap_to_the_next_cycle():
    lanes = lanes_at(2016)
    assert spacing.spacing_error(lanes, 900, 5000) == pytest.approx(16.0)


def test_spacing_error_of_swapped_phases_is_large():
    lanes = lanes_at(2000)
    lanes[1][1], lanes[1][2] = lanes[1][2], lanes[1][1]
    assert spacing.spacing_error(lanes, 900, 5000) >= 250


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spacing_error_takes_the_worst_lane_in_either_order(order):
    shifts = {(0, 5): -8.0, (1, 2): 12.0}
    lanes = lanes_at(2000, shifts, lanes=2)
    ordered = {lane: lanes[lane] for lane in order}
    assert spacing.spacing_error(ordered, 900, 5000) == pytest.approx(12.0)


def test_spacing_error_needs_every_phase():
    lanes = lanes_at(2000)
    lanes[3][6] = []
    with pytest.raises(edges.WaveformError):
        spacing.spacing_error(lanes, 900, 5000)
    lanes[3] = lanes[3][:7]
    with pytest.raises(edges.WaveformError):
        spacing.spacing_error(lanes, 900, 5000)


def test_spacing_error_needs_a_cycle_in_the_window():
    with pytest.raises(edges.WaveformError):
        spacing.spacing_error(lanes_at(2000), 9000, 12000)


def pulse_table(pulses, stop=6000.0, step=5.0):
    """A table with an en column holding the given (rise, fall) pulses in ps, with 20 ps edges."""
    time, values = [], []
    t = 0.0
    while t < stop:
        level = 0.0
        for rise, fall in pulses:
            if rise - 10 <= t <= fall + 10:
                level = min(1.0, (t - rise + 10) / 20, (fall + 10 - t) / 20)
                level = max(level, 0.0)
        time.append(t * 1e-12)
        values.append(level * VDD)
        t += step
    return {"time": time, "en": values}


def test_enable_width_of_one_pulse():
    table = pulse_table([(1000, 1420)])
    assert spacing.enable_width(table, VDD, 800, 2000) == pytest.approx(420.0, abs=0.5)


def test_enable_width_needs_exactly_one_pulse():
    with pytest.raises(edges.WaveformError):
        spacing.enable_width(pulse_table([]), VDD, 800, 2000)
    with pytest.raises(edges.WaveformError):
        spacing.enable_width(pulse_table([(900, 1100), (1300, 1500)]), VDD, 800, 2000)
    with pytest.raises(edges.WaveformError):
        spacing.enable_width(pulse_table([(1900, 2300)]), VDD, 800, 2000)


def clock_column(time_ps, rises, high):
    values = []
    for t in time_ps:
        level = 0.0
        for rise in rises:
            if rise - 10 <= t <= rise + high + 10:
                level = max(0.0, min(1.0, (t - rise + 10) / 20, (rise + high + 10 - t) / 20))
        values.append(level * VDD)
    return values


def line_table(delays, cycles, rx_delay=300.0, high=1000.0, skew=0.0, step=4.0):
    """Taps of a line with the given segment delays (ps), and ck0b rising skew ps after ck0 falls."""
    stop = spacing.INPUT_RISE_PS + (cycles + 1) * spacing.PERIOD_PS
    time_ps = [index * step for index in range(int(stop / step))]
    ck0 = [spacing.ck0_rise(cycle, rx_delay) for cycle in range(cycles + 1)]
    table = {"time": [t * 1e-12 for t in time_ps]}
    offset = 0.0
    for tap, delay in zip(spacing.TAPS, [0.0, *delays]):
        offset += delay
        table[tap] = clock_column(time_ps, [edge + offset for edge in ck0], high)
    table["ck0b"] = clock_column(time_ps, [edge + high + skew - spacing.PERIOD_PS for edge in ck0] +
                                 [ck0[-1] + high + skew], spacing.PERIOD_PS - high)
    return table


def test_wavefronts_time_each_segment_and_the_complement():
    table = line_table([240.0, 255.0, 250.0, 262.0], 3, skew=-3.0)
    fronts = spacing.wavefronts(table, VDD, 300.0, [1, 2])
    assert sorted(fronts) == [1, 2]
    assert spacing.segment_delays(fronts[1]) == pytest.approx([240.0, 255.0, 250.0, 262.0], abs=0.1)
    assert fronts[2]["ck0b"][0] - fronts[2]["ck0"][1] == pytest.approx(-3.0, abs=0.1)


def test_wavefronts_leave_out_a_cycle_without_a_line_end():
    table = line_table([240.0, 255.0, 250.0, 262.0], 3)
    ps = [t * 1e12 for t in table["time"]]
    cut = spacing.ck0_rise(2, 300.0)
    table["t4"] = [0.0 if cut - 100 < t < cut + 2100 else value for t, value in zip(ps, table["t4"])]
    assert sorted(spacing.wavefronts(table, VDD, 300.0, [1, 2])) == [1]


def test_lock_estimate_picks_the_coarse_code_around_an_eighth_period():
    probe = {(0, 7): 180.0, (2, 7): 240.0, (4, 7): 300.0, (2, 11): 260.0}
    coarse, fine, along, span = spacing.lock_estimate(probe)
    assert span == pytest.approx(75.0)
    assert along[1] == pytest.approx(210.0)
    assert along[7] == pytest.approx(390.0)
    assert coarse == 2
    assert fine == 9


def test_lock_estimate_works_from_two_coarse_codes():
    probe = {(0, 7): 180.0, (2, 7): 240.0, (2, 11): 260.0}
    coarse, fine, along, _ = spacing.lock_estimate(probe)
    assert along[4] == pytest.approx(300.0)
    assert (coarse, fine) == (2, 9)


def test_lock_estimate_refuses_a_line_that_does_not_grow():
    with pytest.raises(spicerun.SimulationError):
        spacing.lock_estimate({(0, 7): 180.0, (2, 7): 170.0, (4, 7): 300.0, (2, 11): 190.0})
    with pytest.raises(spicerun.SimulationError):
        spacing.lock_estimate({(0, 7): 180.0, (2, 7): 240.0, (4, 7): 300.0, (2, 11): 230.0})
    with pytest.raises(spicerun.SimulationError):
        spacing.lock_estimate({(2, 7): 240.0, (2, 11): 260.0})


def reading_fronts(at_a, at_b, high=1000.0, skew=2.0):
    fronts = {}
    for cycle in (1, *spacing.CYCLES_AT_B, *spacing.CYCLES_AT_A):
        delays = at_a if cycle in spacing.CYCLES_AT_A else at_b
        start = spacing.ck0_rise(cycle, 300.0)
        rises = [start]
        for delay in delays:
            rises.append(rises[-1] + delay)
        front = {tap: (rise, rise + high + 1.0 * index) for index, (tap, rise) in enumerate(zip(spacing.TAPS, rises))}
        front["ck0b"] = (start + high + skew, None)
        fronts[cycle] = front
    return fronts


def test_plant_parameters_reproduce_the_transistor_figures():
    at_a, at_b = [251.0, 247.0, 250.0, 253.0], [271.0, 268.0, 270.0, 272.0]
    fronts = reading_fronts(at_a, at_b)
    toff, tail, mode_offsets = 180.0, 140.0, {spacing.LOCK: 3.0, spacing.GAP: -2.0, spacing.SEGMENT3: 1.5}
    readings = []
    for cycle, mode, bypass in spacing.PROBE_READINGS[1:] + spacing.READINGS:
        start, stop = spacing.MODE_TAPS[mode]
        dt = 0.0 if mode == spacing.ZERO else fronts[cycle][stop][0] - fronts[cycle][start][0]
        width = dt + tail + (0.0 if bypass else toff) + mode_offsets.get(mode, 0.0)
        readings.append((mode, bypass, width, dt))
    last = spacing.CYCLES_AT_A[-1]
    fronts[last] = {tap: (rise, None) for tap, (rise, _) in fronts[last].items()}
    along = {code: 150.0 + 40.0 * code for code in range(8)}
    values = spacing.plant_parameters(fronts, readings, along, (3, 7, 11), 22.0)

    assert values["toff_ps"] == pytest.approx(toff)
    assert values["tail_ps"] == pytest.approx(tail)
    assert values[f"stop_ps[{spacing.LOCK}]"] == pytest.approx(3.0)
    assert values[f"stop_ps[{spacing.GAP}]"] == pytest.approx(-2.0)
    assert values[f"stop_ps[{spacing.SEGMENT3}]"] == pytest.approx(1.5)
    assert values[f"stop_ps[{spacing.SEGMENT1}]"] == pytest.approx(0.0)
    assert values["ck0b_skew_ps"] == pytest.approx(2.0)
    assert values["duty_ps"] == pytest.approx(0.0)
    assert values["fall_ps[2]"] == pytest.approx(1.0)

    for segment in range(4):
        for fine, expected in ((7, at_a[segment]), (11, at_b[segment])):
            base = values["coarse_ps[3]"] + values["fine_span_ps[3]"] * fine / 15
            model = values[f"gain[{segment}]"] * base + values[f"offset_ps[{segment}]"]
            assert model == pytest.approx(expected)
    steps = [values[f"coarse_ps[{code + 1}]"] - values[f"coarse_ps[{code}]"] for code in range(7)]
    assert steps == pytest.approx([40.0] * 7)


def test_plant_parameters_refuse_zero_modes_out_of_order():
    fronts = reading_fronts([250.0] * 4, [270.0] * 4)
    readings = [(mode, bypass, 400.0 if bypass else 300.0, 0.0)
                for _, mode, bypass in spacing.PROBE_READINGS[1:] + spacing.READINGS]
    with pytest.raises(spicerun.SimulationError):
        spacing.plant_parameters(fronts, readings, {code: 150.0 + 40.0 * code for code in range(8)}, (3, 7, 11), 22.0)


MODEL_OUTPUT = """trim_locked = 1
trim_coarse = 3
trim_fine0 = 7
trim_fine1 = 8
trim_fine2 = 7
trim_fine3 = 9
trim_setpoint_steps = -0.0781
"""


def test_model_figures_read_codes_and_set_point():
    figures = spacing.model_figures(MODEL_OUTPUT)
    assert [figures[f"fine{segment}"] for segment in range(4)] == [7, 8, 7, 9]
    assert figures["setpoint_steps"] == pytest.approx(-5 / 64, abs=1e-4)


def test_model_figures_refuse_a_run_that_did_not_lock_or_is_cut():
    with pytest.raises(spicerun.SimulationError):
        spacing.model_figures(MODEL_OUTPUT.replace("trim_locked = 1", "trim_locked = 0"))
    with pytest.raises(spicerun.SimulationError):
        spacing.model_figures(MODEL_OUTPUT.replace("trim_fine2 = 7", "trim_fine2 = x"))
    with pytest.raises(spicerun.SimulationError):
        spacing.model_figures("")


def test_place_joins_ports_by_name(monkeypatch):
    monkeypatch.setattr(spicerun, "ports", lambda cell: ["start", "stop", "vdd", "vss"])
    line = spacing.place("xgate", "gate", {"vss": "0", "stop": "b", "start": "a", "vdd": "vdd", "extra": "x"})
    assert line == "xgate a b vdd 0 gate"


def test_place_refuses_a_port_that_the_deck_does_not_drive(monkeypatch):
    monkeypatch.setattr(spicerun, "ports", lambda cell: ["start", "stop", "arm", "vdd", "vss"])
    with pytest.raises(spicerun.SimulationError):
        spacing.place("xgate", "gate", {"start": "a", "stop": "b", "vdd": "vdd", "vss": "0"})


LOADS = {"load_en_ff": 51.6, "load_enb_ff": 55.4, "load_sample_ff": 12.1, "load_ck0_ff": 14.9, "load_t2_ff": 6.0}


@pytest.mark.parametrize("lanes", [False, True])
def test_deck_keeps_only_the_vectors_it_writes(lanes):
    if lanes:
        waves, readings = ["ck0", "t4", "l0p0", "l3p7"], ()
        states = [spacing.State(0, [0] * 4, spacing.LOCK)] * 3
    else:
        waves, readings = ["ck0", "t4", "en"], spacing.PROBE_READINGS
        states = spacing.with_readings([spacing.State(0, [0] * 4)] * 5, readings)
    lines = spacing.deck(VDD, states, readings, 300.0, LOADS, waves, "run", lanes=lanes).split("\n")
    assert [line.split()[1:] for line in lines if line.startswith("save ")] == [waves]
    assert [line.split()[2:] for line in lines if line.startswith("wrdata ")] == [[f"v({wave})" for wave in waves]]
    assert spacing.SKIP_NEWTON not in lines


def test_deck_places_its_options_ahead_of_the_control_section():
    states = spacing.with_readings([spacing.State(0, [0] * 4)] * 5, spacing.PROBE_READINGS)
    lines = spacing.deck(VDD, states, spacing.PROBE_READINGS, 300.0, LOADS, ["ck0"], "run",
                         options=[spacing.SKIP_NEWTON]).split("\n")
    assert lines.count(spacing.SKIP_NEWTON) == 1
    assert lines.index(spacing.SKIP_NEWTON) < lines.index(".control")


def test_detector_readings_pair_each_enable_with_its_taps():
    fronts = reading_fronts([251.0, 247.0, 250.0, 253.0], [271.0, 268.0, 270.0, 272.0])
    readings = [(2, spacing.SEGMENT1, 0), (12, spacing.LOCK, 0)]
    pulses = []
    for cycle, width in ((2, 610.0), (12, 335.0)):
        start = spacing.ck0_rise(cycle, 300.0) + (1000.0 if cycle == 12 else 0.0) + 180.0
        pulses.append((start, start + width))
    table = pulse_table(pulses, stop=spacing.ck0_rise(14, 300.0), step=5.0)
    found = spacing.detector_readings(table, VDD, fronts, 300.0, readings)
    assert [(mode, bypass) for mode, bypass, _, _ in found] == [(spacing.SEGMENT1, 0), (spacing.LOCK, 0)]
    assert [width for _, _, width, _ in found] == pytest.approx([610.0, 335.0], abs=0.5)
    lock_dt = fronts[12]["t4"][0] - fronts[12]["ck0b"][0]
    assert [dt for _, _, _, dt in found] == pytest.approx([271.0, lock_dt])


def test_detector_readings_need_an_enable_in_each_reading_cycle():
    fronts = reading_fronts([251.0, 247.0, 250.0, 253.0], [271.0, 268.0, 270.0, 272.0])
    start = spacing.ck0_rise(2, 300.0) + 180.0
    table = pulse_table([(start, start + 610.0)], stop=spacing.ck0_rise(14, 300.0), step=5.0)
    with pytest.raises(edges.WaveformError):
        spacing.detector_readings(table, VDD, fronts, 300.0, [(2, spacing.SEGMENT1, 0), (4, spacing.SEGMENT2, 0)])


def test_plant_parameters_need_a_falling_wavefront():
    fronts = reading_fronts([250.0] * 4, [270.0] * 4)
    for cycle in spacing.CYCLES_AT_A:
        fronts[cycle] = {tap: (rise, None) for tap, (rise, _) in fronts[cycle].items()}
    readings = [(mode, bypass, 200.0 if bypass else 400.0, 0.0)
                for _, mode, bypass in spacing.PROBE_READINGS[1:] + spacing.READINGS]
    with pytest.raises(edges.WaveformError):
        spacing.plant_parameters(fronts, readings, {code: 150.0 + 40.0 * code for code in range(8)}, (3, 7, 11), 22.0)

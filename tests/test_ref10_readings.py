import pytest

import ref10
import spicerun

VDD = 1.2
STEP = 20.0
PRESET = 1500
LOAD_EDGE = 20
FIRST_UPDATE = 23


def level(high):
    return VDD if high else 0.0


def table(error_ps, reading, updates=12, missing_enable=None, preset=PRESET, reading_from=FIRST_UPDATE):
    """Synthetic run: logic edges every 8 ns, one enable pulse a logic cycle, the integrator at its reset value
    until it takes the preset after LOAD_EDGE, then moving by reading at every edge from reading_from."""
    first_clock = ref10.RESET_NS * 1000 + 3000
    clocks = [first_clock + 8000 * number for number in range(FIRST_UPDATE + updates + 1)]
    stop = clocks[-1] + 6000
    enables = [clock + 4500 for number, clock in enumerate(clocks) if number != missing_enable]
    rows = {"time": [], "v(xdut.ck0b)": [], "v(xdut.t4)": [], "v(xdut.en)": [], "v(clk_logic)": []}
    rows |= {f"v(acc{bit})": [] for bit in range(ref10.ACC_BITS)}
    t = 0.0
    while t < stop:
        ck0b = (t % 2000) >= 1000
        t4 = ((t + error_ps) % 2000) >= 1000
        en = any(edge <= t < edge + 300 for edge in enables)
        clk = any(edge <= t < edge + 4000 for edge in clocks)
        passed = sum(1 for edge in clocks if edge + 50 <= t)
        acc = 2048 if passed <= LOAD_EDGE else preset
        acc += round(ref10.ACC_PER_STEP * reading) * max(0, passed - reading_from)
        rows["time"].append(t * 1e-12)
        for name, value in (("xdut.ck0b", ck0b), ("xdut.t4", t4), ("xdut.en", en), ("clk_logic", clk)):
            rows[f"v({name})"].append(level(value))
        for bit in range(ref10.ACC_BITS):
            rows[f"v(acc{bit})"].append(level(acc >> bit & 1))
        t += 10.0
    return rows


@pytest.mark.parametrize("error_ps, reading", [(100.0, 5.0), (-60.0, -3.0)])
def test_readings_pair_each_update_with_its_error(error_ps, reading):
    pairs = ref10.readings(table(error_ps, reading), VDD, STEP, PRESET)
    assert len(pairs) >= ref10.UPDATES
    for read, measured in pairs[:ref10.UPDATES]:
        assert read == pytest.approx(reading)
        assert measured == pytest.approx(error_ps / STEP, abs=0.01)


def test_readings_start_at_the_first_move_after_the_preset():
    assert len(ref10.readings(table(100.0, 5.0), VDD, STEP, PRESET)) == 13
    assert len(ref10.readings(table(100.0, 5.0, reading_from=FIRST_UPDATE + 2), VDD, STEP, PRESET)) == 11


def test_missing_enable_pulse_fails():
    with pytest.raises(spicerun.SimulationError):
        ref10.readings(table(100.0, 5.0, missing_enable=FIRST_UPDATE + 3), VDD, STEP, PRESET)


def test_preset_never_taken_fails():
    with pytest.raises(spicerun.SimulationError):
        ref10.readings(table(100.0, 5.0, preset=1400), VDD, STEP, PRESET)


def test_integrator_that_never_moves_fails():
    with pytest.raises(spicerun.SimulationError):
        ref10.readings(table(100.0, 0.0), VDD, STEP, PRESET)


def test_start_settings_take_the_short_calibration_and_no_trim():
    settings = ref10.start_settings(3, 1500)
    assert settings == {"track": 1, "coarse": 3, "acc": 1500, "orientation": 0, "trim": 0, "background": 0,
                        "cal": ref10.CALIBRATION_LOG2}
    assert ref10.plusargs({"track": 1, "acc": 1500}) == '"+track=1" "+acc=1500"'

import pytest

import ref10
import spicerun

VDD = 1.2
STEP = 20.0


def level(high):
    return VDD if high else 0.0


def table(error_ps, reading, updates=12, missing_enable=None):
    """Synthetic run: logic edges every 8 ns, one enable pulse a logic cycle, the integrator moving by reading."""
    first_clock = ref10.RESET_NS * 1000 + 3000
    clocks = [first_clock + 8000 * number for number in range(ref10.FIRST_UPDATE_EDGE + updates + 1)]
    stop = clocks[-1] + 6000
    enables = [clock + 4500 for number, clock in enumerate(clocks) if number != missing_enable]
    rows = {"time": [], "v(xdut.ck0b)": [], "v(xdut.t4)": [], "v(xdut.en)": [], "v(clk_logic)": []}
    rows |= {f"v(acc{bit})": [] for bit in range(ref10.ACC_BITS)}
    start_acc = 400
    t = 0.0
    while t < stop:
        ck0b = (t % 2000) >= 1000
        t4 = ((t + error_ps) % 2000) >= 1000
        en = any(edge <= t < edge + 300 for edge in enables)
        clk = any(edge <= t < edge + 4000 for edge in clocks)
        done = sum(1 for number, edge in enumerate(clocks) if number >= ref10.FIRST_UPDATE_EDGE and edge <= t)
        acc = start_acc + round(4 * reading) * done
        rows["time"].append(t * 1e-12)
        for name, value in (("xdut.ck0b", ck0b), ("xdut.t4", t4), ("xdut.en", en), ("clk_logic", clk)):
            rows[f"v({name})"].append(level(value))
        for bit in range(ref10.ACC_BITS):
            rows[f"v(acc{bit})"].append(level(acc >> bit & 1))
        t += 10.0
    return rows


@pytest.mark.parametrize("error_ps, reading", [(100.0, 5.0), (-60.0, -3.0)])
def test_readings_pair_each_update_with_its_error(error_ps, reading):
    pairs = ref10.readings(table(error_ps, reading), VDD, STEP)
    assert len(pairs) >= ref10.UPDATES
    for read, measured in pairs[:ref10.UPDATES]:
        assert read == pytest.approx(reading)
        assert measured == pytest.approx(error_ps / STEP, abs=0.01)


def test_missing_enable_pulse_fails():
    with pytest.raises(spicerun.SimulationError):
        ref10.readings(table(100.0, 5.0, missing_enable=6), VDD, STEP)

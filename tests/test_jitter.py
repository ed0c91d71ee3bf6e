import math

import pytest

import edges
import jitter

VDD = 1.2
BOLTZMANN_T = 1.380649e-23 * 300.15
FULL_BAND = (jitter.BAND_HZ[1] - jitter.BAND_HZ[0]) / (jitter.EDGE_RATE_HZ / 2)


def test_white_noise_through_a_flat_sensitivity():
    # 1 ps/fC over instants 10 ps apart from 0 to 50 ps spans 60 ps with the half spacing at each end
    offsets = [k * 10e-12 for k in range(6)]
    sensitivity = [1e3] * 6
    density = 4 * BOLTZMANN_T * 1e-3
    variance = jitter.white_variance(offsets, sensitivity, [density] * 6)
    assert variance == pytest.approx(density / 2 * 1e6 * 60e-12, rel=1e-9)


def test_white_edges_integrate_to_their_variance_over_the_band():
    sigma = 0.5e-12
    _, results = jitter.lane_budget({("rx", "rise"): (sigma ** 2, 0.0)})
    assert results["rise"]["rms_s"] == pytest.approx(sigma * math.sqrt(FULL_BAND), rel=1e-3)
    assert results["fall"]["rms_s"] == 0


def test_flicker_adds_coherently_and_integrates_logarithmically():
    offsets = [0.0, 10e-12, 20e-12]
    root = jitter.flicker_root(offsets, [2e3, 2e3, 2e3], [1e-16] * 3)
    assert root == pytest.approx(2e3 * 1e-8 * 30e-12, rel=1e-9)
    coefficient = root ** 2
    _, results = jitter.lane_budget({("spine", "fall"): (0.0, coefficient)})
    expected = coefficient * math.log(jitter.BAND_HZ[1] / jitter.BAND_HZ[0])
    assert results["fall"]["rms_s"] ** 2 == pytest.approx(expected, rel=1e-3)


def test_loop_bandwidth_and_high_pass_at_one_frequency():
    bandwidth = jitter.LOOP_GAIN * jitter.UPDATE_HZ / (2 * math.pi)
    assert bandwidth == pytest.approx(1.194e6, rel=1e-3)
    assert abs(jitter.loop_response(bandwidth)) ** 2 == pytest.approx(0.5)
    # tap 3 takes three quarters of the correction: |1 - 0.75 / (1 + j)|^2 and |0.75 / (1 + j)|^2
    assert jitter.shaping("segment1", "rise", "rise", bandwidth) == pytest.approx(0.53125)
    assert jitter.shaping("segment4", "rise", "rise", bandwidth) == pytest.approx(0.28125)
    assert jitter.shaping("segment2", "rise", "fall", bandwidth) == pytest.approx(0.28125)
    assert jitter.shaping("segment2", "fall", "fall", bandwidth) == 1.0
    assert jitter.shaping("segment4", "fall", "fall", bandwidth) == 0.0
    assert jitter.shaping("segment3", "fall", "rise", bandwidth) == 0.0
    assert jitter.shaping("rx", "rise", "rise", 1e4) == 1.0
    assert jitter.shaping("rx", "fall", "rise", 1e4) == 0.0
    assert jitter.shaping("segment1", "rise", "rise", 1e4) == pytest.approx(0.0625, rel=2e-3)
    assert jitter.shaping("segment1", "rise", "rise", 2.5e8) == pytest.approx(1.0, abs=0.01)


def test_shaped_flicker_of_a_segment_against_the_closed_form():
    # with x = f / bandwidth, |1 - a H|^2 = 1 - (1 - (1 - a)^2) / (1 + x^2) and |a H|^2 = a^2 / (1 + x^2),
    # and the integral of dx / (x (1 + x^2)) is half the log of x^2 / (1 + x^2)
    coefficient, share = 1e-30, 0.75
    bandwidth = jitter.LOOP_GAIN * jitter.UPDATE_HZ / (2 * math.pi)
    low, high = (f / bandwidth for f in jitter.BAND_HZ)
    pole = 0.5 * math.log(high ** 2 * (1 + low ** 2) / (low ** 2 * (1 + high ** 2)))
    rise = coefficient * (math.log(high / low) - (1 - (1 - share) ** 2) * pole)
    fall = coefficient * share ** 2 * pole
    grid = jitter.frequency_grid(400)
    _, results = jitter.lane_budget({("segment1", "rise"): (0.0, coefficient)}, grid)
    assert results["rise"]["rms_s"] ** 2 == pytest.approx(rise, rel=2e-3)
    assert results["fall"]["rms_s"] ** 2 == pytest.approx(fall, rel=2e-3)


def test_worst_edge_in_both_orders():
    first = {"rise": {"rms_s": 2e-13}, "fall": {"rms_s": 3e-13}}
    second = {"rise": {"rms_s": 3e-13}, "fall": {"rms_s": 2e-13}}
    assert jitter.worst_edge(first) == "fall"
    assert jitter.worst_edge(second) == "rise"


def test_density_split_into_white_and_flicker():
    frequencies = [10.0 ** k for k in range(4, 10)]
    density = [3e-23 + 2e-16 / f for f in frequencies]
    white, flicker = jitter.split_density(frequencies, density)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-16, rel=1e-6)


def test_frozen_noise_is_read_and_squared():
    line = " ".join(["2e-12"] * 6)
    frequencies, densities = jitter.frozen_densities(f'"frozen 0 {line}"\n"frozen 1 {line}"\n', 2)
    assert frequencies[0] == 1e4 and frequencies[-1] == 1e9
    assert densities[1][3] == pytest.approx(4e-24)


@pytest.mark.parametrize("text", [
    "frozen 0 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12\n",
    "frozen 0 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12\nfrozen 1 1e-12 1e-12 nan 1e-12 1e-12 1e-12\n",
    "frozen 0 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12\nfrozen 1 1e-12 1e-12 1e-12\n",
    "frozen 0 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12\nfrozen 1 1e-12 x 1e-12 1e-12 1e-12 1e-12\n",
])
def test_missing_or_garbled_noise_fails(text):
    with pytest.raises(jitter.NoiseError):
        jitter.frozen_densities(text, 2)


def test_input_loads_from_charges():
    values = {f"q_{pin}_{edge}": (-2.4e-15 if edge == "rise" else 2.4e-15) for pin in jitter.LOAD_PINS
              for edge in ("rise", "fall")}
    loads = jitter.input_loads(values, VDD)
    assert loads["lane"] == pytest.approx(2e-15)
    del values["q_splitter_fall"]
    with pytest.raises(jitter.NoiseError):
        jitter.input_loads(values, VDD)


def ramp_wave(time, edges_ps, rising_first, width=40.0):
    """A full-swing wave that toggles at each listed crossing with a linear edge of the given width."""
    values = []
    for t in time:
        level = 0.0 if rising_first else VDD
        for k, edge in enumerate(edges_ps):
            up = (k % 2 == 0) == rising_first
            share = min(max((t - edge + width / 2) / width, 0.0), 1.0)
            if share > 0:
                level = VDD * share if up else VDD * (1 - share)
        values.append(level)
    return values


def chain_tables(in_shift, out_shift, kicked_cycle):
    """An input edge and a stage output 100 ps later in each half period, with the kicked run's edges of one
    cycle moved by the given shifts."""
    time = [float(t) for t in range(0, 9000)]
    tables = []
    for shifted in (False, True):
        ins, outs = [], []
        for cycle in range(4):
            for half in range(2):
                base = jitter.CYCLE_START_PS + cycle * jitter.PERIOD_PS + half * jitter.PERIOD_PS / 2
                move = shifted and cycle == kicked_cycle and half == 0
                ins.append(base + (in_shift if move else 0))
                outs.append(base + 100 + (out_shift if move else 0))
        tables.append({"time": [t * 1e-12 for t in time], "v(in)": ramp_wave(time, ins, True),
                       "v(out)": ramp_wave(time, outs, False)})
    return tables


def test_sensitivity_is_the_stage_shift_per_charge():
    reference_table, kicked_table = chain_tables(0.25, -0.5, kicked_cycle=2)
    stage = jitter.Stage("spine", "x.out", "out", "in", node="out")
    chains = {"rise": [stage]}
    reference = jitter.Reference(reference_table, VDD, chains, cycle=1)
    kicks, plan = jitter.kick_plan(reference, chains, [{"rise": [(0, 2)]}, {"rise": [(0, 3)]}], 1)
    found = jitter.sensitivities(reference, kicked_table, plan, 3, VDD)
    by_cycle = {kick["cycle"]: value for kick, value in zip(plan, sorted(found[stage.key("rise")]))}
    # the output falls, so a later edge is a positive shift; it moved 0.5 ps early under a 0.25 ps late input
    assert by_cycle[2][2] == pytest.approx(-0.75e-12 / (jitter.KICK_FC * 1e-15), rel=0.02)
    assert by_cycle[1][2] == pytest.approx(0.0, abs=1e-3 / (jitter.KICK_FC * 1e-15) * 1e-12)


def test_a_kick_that_lasts_past_the_clean_cycle_fails():
    reference_table, kicked_table = chain_tables(0.0, 0.5, kicked_cycle=3)
    stage = jitter.Stage("spine", "x.out", "out", "in", node="out")
    chains = {"rise": [stage]}
    reference = jitter.Reference(reference_table, VDD, chains, cycle=1)
    kicks, plan = jitter.kick_plan(reference, chains, [{"rise": [(0, 0)]}], 1)
    with pytest.raises(jitter.NoiseError):
        jitter.sensitivities(reference, kicked_table, plan, 3, VDD)


def test_missing_kick_table_fails():
    stage = jitter.Stage("rx", "xrx.firsta", "ck0", None, node="xrx.firsta")
    with pytest.raises(jitter.NoiseError):
        jitter.block_noise({}, {}, [1e4, 1e9], {"rise": [stage]})


def test_garbled_waveform_table_fails(tmp_path):
    path = tmp_path / "line_kicked.txt"
    path.write_text("time v(t1)\n0 0.1\n1e-12 oops\n2e-12 0.3\n")
    with pytest.raises(edges.WaveformError):
        edges.read_table(path)


def test_sensitivity_needs_two_distinct_instants():
    with pytest.raises(jitter.NoiseError):
        jitter.white_variance([1e-12], [1e3], [1e-23])
    with pytest.raises(jitter.NoiseError):
        jitter.white_variance([1e-12, 1e-12], [1e3, 1e3], [1e-23, 1e-23])


def front_end_grid():
    points = jitter.FRONT_END_POINTS
    return [10 ** (4 + k / points) for k in range((jitter.FRONT_END_TOP_DECADE - 4) * points + 1)]


def test_front_end_noise_over_its_slope():
    # 1e-14 V^2/Hz flat to 100 GHz is 31.6 mV rms; over 2 mV/ps that is 15.8 ps, and the flicker scales alike
    frequencies = front_end_grid()
    density = [1e-14 + 1e-9 / f for f in frequencies]
    white, flicker = jitter.front_end_edge(frequencies, density, 2e9)
    assert math.sqrt(white) == pytest.approx(math.sqrt(1e-14 * (1e11 - 1e4)) / 2e9, rel=1e-6)
    assert flicker == pytest.approx(1e-9 / 4e18, rel=1e-6)


def test_front_end_text_is_read_and_garbled_text_fails():
    frequencies = front_end_grid()
    text = ('"front_frequency ' + " ".join(f"{f:g}" for f in frequencies) + '"\n'
            '"front_noise ' + " ".join("1e-7" for _ in frequencies) + '"\n')
    read, density = jitter.front_end_density(text)
    assert len(read) == len(frequencies) and density[5] == pytest.approx(1e-14)
    with pytest.raises(jitter.NoiseError):
        jitter.front_end_density(text.replace("1e-7 1e-7", "1e-7 nan", 1))
    with pytest.raises(jitter.NoiseError):
        jitter.front_end_density(text.split("\n")[0])
    with pytest.raises(jitter.NoiseError):
        jitter.front_end_edge(frequencies, [1e-14] * len(frequencies), -2e9)


def test_lock_codes_from_two_line_delays():
    # 680 to 1880 ps over seven coarse steps puts 1000 ps at 1.87 coarse steps, coarse 2 less 1.1 fine steps
    assert jitter.lock_codes({"line_0_ps": 680.0, "line_7_ps": 1880.0}, 8.57) == (2, 7)
    assert jitter.lock_codes({"line_0_ps": 1100.0, "line_7_ps": 2500.0}, 8.57) == (0, 4)
    with pytest.raises(jitter.NoiseError):
        jitter.lock_codes({"line_0_ps": 1880.0, "line_7_ps": 680.0}, 8.57)
    with pytest.raises(jitter.NoiseError):
        jitter.lock_codes({"line_0_ps": 680.0}, 8.57)


def test_receiver_nodes_are_found_or_the_bench_stops(tmp_path):
    cell = tmp_path / "rx.spice"
    devices = " ".join(["seconda", "secondb", "converta", "convertb", "mida", "midb", "ck0", "ck0b"])
    cell.write_text(".subckt rx inp inn ck0 ck0b vdd vss\n"
                    + "".join(f"x{k} {node} inp vss vss sg13_lv_nmos w=1u l=0.13u\n"
                              for k, node in enumerate(devices.split()))
                    + ".ends\n")
    front_end, kicked = jitter.receiver(jitter.Netlist([cell]))
    assert front_end == ("xrx.seconda", "xrx.secondb")
    assert kicked[0] == "xrx.converta" and len(kicked) == 6
    cell.write_text(cell.read_text().replace("mida", "middle"))
    with pytest.raises(jitter.NoiseError):
        jitter.receiver(jitter.Netlist([cell]))


def test_receiver_kicks_share_their_cycles():
    assert jitter.rx_kicks(6) == 10
    assert jitter.rx_kicks(8) == 7
    assert jitter.rx_kicks(15) == 6


def test_plot_names_its_run():
    assert jitter.run_name("build/cpu_jitter/typ/spec/jitter/typ/phase_noise.csv") == "build/cpu_jitter/typ, typ"
    assert jitter.run_name("build/a/spec/jitter/slow/phase_noise.csv") == "build/a, slow"
    assert jitter.run_name("elsewhere/phase_noise.csv") == "elsewhere/phase_noise.csv"


def test_run_stop_ends_past_the_last_cycle():
    assert jitter.run_stop(3, 400.0) == pytest.approx(400.0 + 2 * jitter.PERIOD_PS + jitter.STOP_MARGIN * jitter.PERIOD_PS)

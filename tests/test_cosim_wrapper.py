import re
import subprocess

import pytest

import spicerun

ROOT = spicerun.ROOT
MODELS = ("model/tdc_behav.sv", "model/div4_behav.sv", "model/loop_behav_cosim.sv")
STATE_WAIT, STATE_ZERO, STATE_FINE = 0, 1, 4


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("wrapper") / "wrapper_tb.vvp"
    sources = [*spicerun.rtl_sources(), "rtl/cosim/dll_ctrl_cosim.sv", *MODELS, "tests/cosim/wrapper_tb.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-s", "wrapper_tb", "-o", str(path), *sources], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return path


def run(program, **settings):
    done = subprocess.run(["vvp", "-n", str(program), *(f"+{name}={value}" for name, value in settings.items())],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = done.stdout
    registers = re.search(r"^registers cal (\d+) control ([01]{4}) coarse (\d+) acc (\d+)$", text, re.M)
    assert registers, text
    return {
        "cal": int(registers[1]), "control": registers[2], "coarse": int(registers[3]), "acc": int(registers[4]),
        "proceed": [int(edge) for edge in re.findall(r"^proceed (\d+)$", text, re.M)],
        "states": [tuple(map(int, found)) for found in re.findall(r"^state (\d+) (\d+) coarse (\d+)$", text, re.M)],
        "accs": [tuple(map(int, found)) for found in re.findall(r"^acc (\d+) (\d+)$", text, re.M)],
        "done": [int(edge) for edge in re.findall(r"^done (\d+)$", text, re.M)],
    }


START = {"track": 1, "coarse": 3, "acc": 1234, "orientation": 0, "trim": 1, "background": 0, "cal": 2, "updates": 3}


def test_registers_hold_the_settings_as_reset_ends(program):
    found = run(program, **START)
    assert (found["cal"], found["control"], found["coarse"], found["acc"]) == (2, "0101", 3, 1234)


def test_control_bits_in_their_places(program):
    found = run(program, **(START | {"track": 1, "orientation": 1, "trim": 0, "background": 1, "cal": 7}))
    assert (found["cal"], found["control"]) == (6, "1011")


def test_presets_keep_their_reset_values_unless_given(program):
    found = run(program, track=1, cal=1, updates=2)
    assert (found["coarse"], found["acc"]) == (0, 2048)


def test_proceed_ends_the_wait_on_the_next_edge(program):
    found = run(program, **START)
    assert found["proceed"] == [2]
    assert found["states"][:2] == [(1, STATE_WAIT, 0), (2, STATE_ZERO, 0)]


def test_preset_taken_when_calibration_ends(program):
    found = run(program, **START)
    fine = next(edge for edge, state, coarse in found["states"] if state == STATE_FINE)
    assert [coarse for edge, state, coarse in found["states"] if edge == fine] == [3]
    assert [acc for edge, acc in found["accs"] if edge > 1][0] == 1234
    assert next(edge for edge, acc in found["accs"] if acc == 1234) > fine


def test_done_after_the_given_updates(program):
    for updates in (2, 5):
        found = run(program, **(START | {"updates": updates}))
        loaded = next(index for index, (_, acc) in enumerate(found["accs"]) if acc == START["acc"])
        first_move = found["accs"][loaded + 1][0]
        assert found["done"] == [first_move + updates - 1]

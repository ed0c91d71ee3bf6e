import re
import subprocess

import pytest

import spicerun

SOURCES = ("model/plant_parameters.sv", "model/line_model.sv", "model/ring_model.sv", "model/detector_model.sv",
           "model/dll_plant.sv", "model/plant_check.sv")
STATE_MASK = 0x038E38
SPAN = 16 * 42
READ = re.compile(r"^read ([01]{21}) (\d+) (\d+) ([01]) ([-\d.]+) ([-\d.]+)$", re.M)


def plant_file(folder, coarse=(235, 285, 335, 385, 435, 485, 535, 585)):
    lines = [f"coarse_ps[{code}] {delay}" for code, delay in enumerate(coarse)]
    lines += [f"fine_span_ps[{code}] 60" for code in range(8)]
    lines += ["toff_ps 200", "tail_ps 100", "step_ps 20", "dead_ps 20"]
    path = folder / "plant.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plant")
    vvp = folder / "plant_check.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "plant_check", "-o", str(vvp),
                           *(str(spicerun.ROOT / source) for source in SOURCES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return vvp


def run(program, plant, *options):
    done = subprocess.run(["vvp", "-n", str(program), f"+plant={plant}", *options], capture_output=True, text=True)
    return done.returncode, done.stdout


def position(q, n, m):
    """Ring position in steps, decoded as rtl/tdc_decode.sv does."""
    code = q ^ STATE_MASK
    ones = bin(code).count("1")
    state = 42 - ones if code >> 20 & 1 else ones
    period = n if 11 <= state <= 31 else m if state >= 32 else (m + 1) % 16
    return period * 42 + state


def readings(text):
    """(count, sign, width) of every update after the first, the count from the readout as the logic decodes it."""
    reads = [(position(int(q, 2), int(n), int(m)), int(sign), float(width))
             for q, n, m, sign, width, _ in READ.findall(text)]
    assert len(reads) >= 4, text
    return [((place - before) % SPAN, sign, width) for (before, _, _), (place, sign, width)
            in zip(reads, reads[1:])][1:]


@pytest.mark.parametrize("options, count, sign, width", [
    (("+sel=0",), 11, 0, 240.0),
    (("+sel=0", "+fine=15"), 23, 0, 480.0),
    (("+sel=0", "+period_ps=3000"), 22, 1, 460.0),
    (("+sel=7",), 14, 0, 300.0),
    (("+sel=7", "+bypass=1"), 4, 0, 100.0),
])
def test_plant_reads_its_enable(program, tmp_path, options, count, sign, width):
    status, text = run(program, plant_file(tmp_path), *options)
    assert status == 0
    assert readings(text) == [(count, sign, width)] * len(readings(text))
    assert "assertion_failures = 0" in text


def test_plant_asserts_a_shorter_coarse_code(program, tmp_path):
    status, text = run(program, plant_file(tmp_path, coarse=(235, 150, 335, 385, 435, 485, 535, 585)))
    assert status == 0
    assert "assertion_failures = 64" in text


def test_plant_refuses_a_garbled_file(program, tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(plant_file(tmp_path).read_text().replace("toff_ps 200", "toff_ps two hundred"))
    status, text = run(program, path)
    assert "FATAL" in text and "read " not in text


def test_plant_asserts_an_enable_over_half_a_period(program, tmp_path):
    # the line end comes 20 ps after arming, so the stop-first enable runs 1080 ps
    status, text = run(program, plant_file(tmp_path), "+sel=0", "+coarse=4", "+fine=5")
    assert status == 0
    assert all(width == 1080.0 and sign == 1 for _, sign, width in readings(text))
    assert "enable of 1080.0 ps is over half a period" in text
    assert "assertion_failures = 0" not in text

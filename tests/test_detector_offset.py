import pytest

import detector_offset
import tdc_fit
from test_tdc_fit import VDD, Detector


def offset_run(folder, shift, step=2.0, zero=17):
    detector = Detector(step=step, toff=200.0, tail=150.0, shift=shift)
    detector.calibrate(zero=zero, tail=0)
    detector.slot(tdc_fit.KIND_FLUSH, -40, period=detector_offset.SWEEP_PERIOD_PS)
    for dt in detector_offset.SWEEP:
        detector.slot(tdc_fit.KIND_LOCK, dt, period=detector_offset.SWEEP_PERIOD_PS)
    return detector.write(folder)


def crossing(path):
    records = tdc_fit.read_records(path, VDD)
    return detector_offset.offset(records, tdc_fit.decode(records, path.parent))


@pytest.mark.parametrize("shift", [3.0, -3.0, 0.0])
def test_known_offset_with_its_sign(tmp_path, shift):
    found, slope, zero = crossing(offset_run(tmp_path, shift))
    assert found == pytest.approx(shift, abs=0.4)
    assert slope == pytest.approx(0.5, rel=0.05)
    assert zero == pytest.approx(175, abs=0.2)


@pytest.mark.parametrize("phase", [0.05, 0.35, 0.65, 0.95])
def test_coarse_step_stays_within_its_resolution(tmp_path, phase):
    detector = Detector(step=30.0, toff=200.0, tail=150.0, shift=4.0, phase=5 + phase)
    detector.calibrate(zero=17, tail=0)
    detector.slot(tdc_fit.KIND_FLUSH, -40, period=detector_offset.SWEEP_PERIOD_PS)
    for dt in detector_offset.SWEEP:
        detector.slot(tdc_fit.KIND_LOCK, dt, period=detector_offset.SWEEP_PERIOD_PS)
    found, slope, _ = crossing(detector.write(tmp_path))
    assert slope == pytest.approx(1 / 30, rel=0.2)
    assert found == pytest.approx(4.0, abs=3.0)


def test_a_factor_of_two_in_the_step_shows_in_the_slope(tmp_path):
    _, slope, _ = crossing(offset_run(tmp_path, 0.0, step=4.0))
    assert slope == pytest.approx(0.25, rel=0.05)


def test_no_zero_readings_fails(tmp_path):
    with pytest.raises(tdc_fit.ReadError):
        crossing(offset_run(tmp_path, 0.0, zero=0))


def test_missing_sweep_point_fails(tmp_path):
    path = offset_run(tmp_path, 0.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(tdc_fit.ReadError):
        crossing(path)


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert detector_offset.main(["detector_offset", str(tmp_path / "none.txt")]) == 1
    assert "missing" in capsys.readouterr().err

import pytest

import logic


def test_tally_counts_one_run():
    text = "locked at update 5\nFAIL cold: lock time: 12.0 us\ncold: 7 passed, 1 failed\n"
    assert logic.tally(text, "cold") == (7, 1, ["FAIL cold: lock time: 12.0 us"])


def test_tally_takes_the_named_run_only():
    text = "other: 3 passed, 0 failed\ncold: 2 passed, 0 failed\n"
    assert logic.tally(text, "cold")[:2] == (2, 0)
    assert logic.tally(text, "other")[:2] == (3, 0)


@pytest.mark.parametrize("text", [
    "",
    "cold: 2 passed, 0 failed\ncold: 2 passed, 0 failed\n",
    "cold: 0 passed, 0 failed\n",
    "cold: 5 passed, 2 failed\nFAIL cold: one\n",
    "cold: two passed, 0 failed\n",
])
def test_tally_refuses_a_missing_or_garbled_verdict(text):
    with pytest.raises(logic.BenchError):
        logic.tally(text, "cold")


def test_zero_steps_of_a_plant():
    figures = {"toff_ps": 200.0, "tail_ps": 150.0, "step_ps": 25.0, "dead_ps": 50.0, "stop_ps[7]": 5.0,
               "start_ps[7]": -5.0}
    assert logic.zero_steps(figures) == pytest.approx(12.4)
    assert logic.zero_steps({"toff_ps": 100.0, "tail_ps": 60.0, "step_ps": 20.0}) == pytest.approx(8.0)


def test_plant_file_garbled_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "CASES", tmp_path)
    (tmp_path / "typ.txt").write_text("# run\nstep_ps 20\ntoff_ps 150 ps\ntail_ps 40\n")
    with pytest.raises(logic.BenchError):
        logic.plant_figures("typ")
    (tmp_path / "typ.txt").write_text("step_ps 20\ntail_ps 40\n")
    with pytest.raises(logic.BenchError):
        logic.plant_figures("typ")
    (tmp_path / "typ.txt").write_text("# run\nstep_ps 20\ntoff_ps 150\ntail_ps 40\n")
    assert logic.plant_figures("typ") == {"step_ps": 20.0, "toff_ps": 150.0, "tail_ps": 40.0}

import pytest

import spicerun


def test_small_time_reversal_is_no_failure():
    assert spicerun._small_reversal("Error: time reversal (3.6282193e-08->3.62813586e-08) in Icarus Shim VPI!")


def test_large_time_reversal_fails():
    assert not spicerun._small_reversal("Error: time reversal (3.6282193e-08->3.61e-08) in Icarus Shim VPI!")


def test_other_errors_are_not_reversals():
    assert not spicerun._small_reversal("Error: no such vector xdut.sign")


def test_figures_parse_names_and_numbers():
    assert spicerun.figures("power_mw = 2.77411\nstep_ps = 2.2e+01 extra\nnot a figure\n") == {"power_mw": 2.77411,
                                                                                              "step_ps": 22.0}


def test_stop_on_the_decks_own_condition_is_no_failure():
    text = "1 : condition met: stop  when v(lock_time) > 0.136\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
    assert spicerun.problems(text) == []


def test_interruption_without_a_stop_condition_fails():
    assert spicerun.problems("tran simulation interrupted\n") == ["tran simulation interrupted"]


def test_errors_and_failed_measures_fail():
    text = "Error: no such vector v(xdut.t4)\nmeas tran ton failed!\ntimestep too small\nall fine\n"
    assert len(spicerun.problems(text)) == 3


def test_ports_of_a_subcircuit_and_an_instance_joined_by_name():
    ports = spicerun.ports("lane_load")
    assert ports == ["p0", "p1", "p2", "p3", "p4", "p5", "p6", "p7", "vdd", "vss"]
    line = spicerun.instance("xlane", "lane_load", {"p0": "a", "vdd": "vdd", "vss": "0"})
    assert line.split() == ["xlane", "a", *[f"xlane_p{k}" for k in range(1, 8)], "vdd", "0", "lane_load"]


def test_missing_subcircuit_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.ports("no_such_block")


def finished_run(tmp_path, log_text):
    corner = spicerun.Corner("typ", 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    (tmp_path / "whole.sp").write_text(spicerun.deck_text(corner, "whole", "v1 a 0 1"))
    if log_text is not None:
        (tmp_path / "whole.log").write_text(log_text)
    return corner


def test_finished_run_of_the_same_deck_is_read_again(tmp_path):
    corner = finished_run(tmp_path, "power_mw = 4.3\n")
    assert spicerun.finished(corner, "whole", "v1 a 0 1") == "power_mw = 4.3\n"


def test_finished_run_of_another_deck_fails(tmp_path):
    corner = finished_run(tmp_path, "power_mw = 4.3\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.finished(corner, "whole", "v1 a 0 2")


def test_finished_run_without_a_log_or_with_an_error_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.finished(finished_run(tmp_path, None), "whole", "v1 a 0 1")
    with pytest.raises(spicerun.SimulationError):
        spicerun.finished(finished_run(tmp_path, "Error: singular matrix\n"), "whole", "v1 a 0 1")

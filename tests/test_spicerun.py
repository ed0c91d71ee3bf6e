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

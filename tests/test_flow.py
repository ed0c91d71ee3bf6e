import json
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reports(order=("slow", "fast")):
    return {corner: case(f"timing_{corner}.log") for corner in order}


def known_figures(order=("slow", "fast")):
    return flow.figures(reports(order), case("power_typ.log"), case("route_drc.rpt"), case("route.log"),
                        case("route_check.log"), json.loads(case("metrics.json")))


def test_known_answer():
    result = known_figures()
    assert result["setup_slack_slow_ns"] == pytest.approx(-1.2345, abs=1e-9)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.0712, abs=1e-9)
    assert result["setup_slack_fast_ns"] == pytest.approx(2.5, abs=1e-9)
    assert result["hold_slack_fast_ns"] == pytest.approx(-0.03, abs=1e-9)
    assert result["drc_violations"] == 2
    assert result["antenna_violations"] == 1
    assert result["unrouted_nets"] == 0
    assert result["violations"] == 3
    assert result["area_um2"] == pytest.approx(118512.3)
    assert result["cells"] == 9811
    assert result["power_mw"] == pytest.approx(0.4336, rel=1e-6)


def test_negative_slack_stays_negative():
    slacks = flow.worst_slacks("worst slack max -0.0040\nworst slack min -1.5000\n")
    assert slacks == {"setup": pytest.approx(-0.004), "hold": pytest.approx(-1.5)}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_each_corner_keeps_its_own_report(order):
    result = known_figures(order)
    assert result["setup_slack_slow_ns"] == pytest.approx(-1.2345)
    assert result["hold_slack_fast_ns"] == pytest.approx(-0.03)


@pytest.mark.parametrize("lines", [("worst slack max 0.3000", "worst slack max -0.2000"),
                                   ("worst slack max -0.2000", "worst slack max 0.3000")])
def test_worst_of_repeated_slacks(lines):
    text = "\n".join(lines + ("worst slack min 0.1000",)) + "\n"
    assert flow.worst_slacks(text)["setup"] == pytest.approx(-0.2)


def test_power_in_milliwatts():
    text = "Total                  1.00e-03   5.00e-04   1.00e-06   1.501e-03 100.0%\n"
    assert flow.total_power_mw(text) == pytest.approx(1.501)


def test_rtl_list_from_the_makefile():
    text = "CONFIG := signoff/ottaro.toml\nSV := rtl/a.sv rtl/dll_ctrl.sv\n\nall: test\n"
    assert flow.rtl_files(text) == ["rtl/a.sv", "rtl/dll_ctrl.sv"]


def test_empty_drc_report_is_clean():
    assert flow.drc_count("") == 0


@pytest.mark.parametrize("drop", ["slow", "fast"])
def test_missing_corner_fails(drop):
    timing = reports()
    del timing[drop]
    with pytest.raises(flow.FlowError):
        flow.figures(timing, case("power_typ.log"), case("route_drc.rpt"), case("route.log"),
                     case("route_check.log"), json.loads(case("metrics.json")))


@pytest.mark.parametrize("check, text", [
    (flow.worst_slacks, "worst slack max -1.2\n"),
    (flow.worst_slacks, "worst slack max INF\nworst slack min INF\n"),
    (flow.worst_slacks, "Error: no design linked\n"),
    (flow.drc_count, "[ERROR DRT-0001] detailed routing aborted\n"),
    (flow.antenna_count, "[INFO DRT-0198] Complete detail routing.\n"),
    (flow.unrouted_count, "Error: read_db failed\n"),
    (flow.unrouted_count, "unrouted nets 0 of 0\n"),
    (flow.total_power_mw, "Group  Internal  Switching\n"),
    (flow.total_power_mw, "Total  1.0e-03  1.0e-03  0.0e+00  5.0e-03 100.0%\n"),
    (flow.rtl_files, "CONFIG := signoff/ottaro.toml\n"),
])
def test_garbled_input_fails(check, text):
    with pytest.raises(flow.FlowError):
        check(text)


def test_metrics_without_size_fail():
    with pytest.raises(flow.FlowError):
        flow.design_size({"finish__timing__setup__ws": -1.0})


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    with pytest.raises(flow.FlowError):
        flow.run_flow(tmp_path / "work", ["rtl/dll_ctrl.sv"], 1)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(flow.FlowError):
        flow.corner_session(tmp_path, tmp_path, tmp_path, "slow")


def test_step_minutes(tmp_path):
    (tmp_path / "5_2_route.log").write_text(
        "Elapsed time: 17:40.29[h:]min:sec. CPU time: user 1194.00 sys 6.00 (188%). Peak memory: 915808KB.\n")
    (tmp_path / "1_2_yosys.log").write_text(
        "Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.00 sys 0.00 (99%). Peak memory: 1KB.\n"
        "Elapsed time: 0:14.78[h:]min:sec. CPU time: user 14.40 sys 0.60 (100%). Peak memory: 113388KB.\n")
    (tmp_path / "notes.log").write_text("not a step\n")
    steps = flow.step_minutes(tmp_path)
    assert list(steps) == ["1_2_yosys", "5_2_route"]
    assert steps["5_2_route"] == pytest.approx(20.0)
    assert steps["1_2_yosys"] == pytest.approx(0.25)


def test_step_without_cpu_time_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.step_minutes(tmp_path)


def test_no_step_logs_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.step_minutes(tmp_path)

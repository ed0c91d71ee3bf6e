#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "dll_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIMED_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"


class FlowError(Exception):
    pass


def rtl_files(makefile_text):
    match = re.search(r"^SV\s*:?=\s*(.+)$", makefile_text, re.MULTILINE)
    if not match or not match.group(1).split():
        raise FlowError("no SV list in the Makefile")
    return match.group(1).split()


def drc_count(text):
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError("routing DRC report holds text but no violation entries")
    return count


def antenna_count(log_text):
    found = re.findall(r"Found (\d+) net violations", log_text)
    if not found:
        raise FlowError("no antenna check in the routing log")
    return int(found[-1])


def unrouted_count(text):
    match = re.search(r"^unrouted nets (\d+) of (\d+)$", text, re.MULTILINE)
    if not match:
        raise FlowError("no unrouted-net count in the route check")
    if int(match.group(2)) == 0:
        raise FlowError("route check saw no signal nets")
    return int(match.group(1))


def worst_slacks(text):
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)$", text, re.MULTILINE):
        slack = float(value)
        if not math.isfinite(slack):
            raise FlowError(f"worst {kind} slack is {value}: nothing is constrained")
        slacks[kind] = min(slack, slacks.get(kind, slack))
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"no worst {kind} slack in the timing report")
    return {"setup": slacks["max"], "hold": slacks["min"]}


def total_power_mw(text):
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+", text, re.MULTILINE)
    if not match:
        raise FlowError("no total in the power report")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3, abs_tol=1e-12) or total <= 0:
        raise FlowError("power report total does not add up")
    return total * 1e3


def design_size(metrics):
    try:
        area = float(metrics["finish__design__instance__area__stdcell"])
        cells = int(metrics["finish__design__instance__count__stdcell"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"final metrics lack the design size: {error}") from None
    if area <= 0 or cells <= 0:
        raise FlowError("final metrics give an empty design")
    return area, cells


def figures(corner_reports, power_report, drc_report, route_log, route_check, metrics):
    result = {}
    for corner in TIMED_CORNERS:
        if corner not in corner_reports:
            raise FlowError(f"no timing report at the {corner} corner")
        slacks = worst_slacks(corner_reports[corner])
        result[f"setup_slack_{corner}_ns"] = slacks["setup"]
        result[f"hold_slack_{corner}_ns"] = slacks["hold"]
    result["drc_violations"] = drc_count(drc_report)
    result["antenna_violations"] = antenna_count(route_log)
    result["unrouted_nets"] = unrouted_count(route_check)
    result["violations"] = result["drc_violations"] + result["antenna_violations"] + result["unrouted_nets"]
    result["area_um2"], result["cells"] = design_size(metrics)
    result["power_mw"] = total_power_mw(power_report)
    return result


def step_minutes(logs):
    steps = {}
    for log in sorted(logs.glob("[0-9]*.log")):
        found = re.findall(r"CPU time: user (\S+) sys (\S+)", log.read_text())
        if not found:
            raise FlowError(f"no CPU time in {log.name}")
        user, system = found[-1]
        steps[log.stem] = (float(user) + float(system)) / 60
    if not steps:
        raise FlowError(f"no step logs in {logs}")
    return steps


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run(command, log, cwd, environment=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=cwd, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed with code {done.returncode}, see {log}")


def run_flow(work, sources, threads):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no flow at {flow_home}")

    # private copy of the design and the rtl
    if work.exists():
        shutil.rmtree(work)
    design = work / "design"
    shutil.copytree(ROOT / "flow", design)
    copies = []
    for source in sources:
        path = ROOT / source
        if not path.is_file():
            raise FlowError(f"missing rtl file {source}")
        copies.append(str(shutil.copy(path, design / path.name)))

    orfs = work / "orfs"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    run(["make", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={design / 'config.mk'}", f"WORK_HOME={orfs}", f"NUM_CORES={threads}",
         f"VERILOG_FILES={' '.join(copies)}", str(logs / "6_report.log")],
        work / "make.log", work)
    return design, orfs


def route_check(work, orfs):
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    script = work / "route_check.tcl"
    script.write_text(
        f"read_db {results / '6_final.odb'}\n"
        "set total 0\n"
        "set open 0\n"
        "foreach net [[ord::get_db_block] getNets] {\n"
        "    if {[$net isSpecial] || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue\n"
        "    incr total\n"
        "    if {[$net getWire] eq \"NULL\"} { incr open }\n"
        "}\n"
        "puts \"unrouted nets $open of $total\"\n")
    log = work / "route_check.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)], log, work)
    return read(log)


def corner_session(work, design, orfs, corner):
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY[corner]
    if not library.is_file():
        raise FlowError(f"missing {library}")
    environment = dict(os.environ, FLOW_LIBERTY=str(library), FLOW_NETLIST=str(results / "6_final.v"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(design / f"{DESIGN}.sdc"))
    log = work / f"timing_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(design / "corner_timing.tcl")], log, work, environment)
    return read(log)


def main():
    parser = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path, help="run folder, build/flow by default")
    parser.add_argument("--threads", type=int, default=2)
    arguments = parser.parse_args()
    work = arguments.work or (Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ
                              else ROOT / "build" / "flow")
    work = work.resolve()

    try:
        sources = rtl_files(read(ROOT / "Makefile"))
        design, orfs = run_flow(work, sources, arguments.threads)

        # each corner timed alone on the routed netlist
        reports = {corner: corner_session(work, design, orfs, corner) for corner in TIMED_CORNERS}
        power = corner_session(work, design, orfs, POWER_CORNER)

        reports_dir = orfs / "reports" / PLATFORM / DESIGN / "base"
        logs = orfs / "logs" / PLATFORM / DESIGN / "base"
        metrics = json.loads(read(logs / "6_report.json"))
        for step, minutes in step_minutes(logs).items():
            print(f"step {step}: {minutes:.2f} CPU minutes")
        result = figures(reports, power, read(reports_dir / "5_route_drc.rpt"), read(logs / "5_2_route.log"),
                         route_check(work, orfs), metrics)
    except (FlowError, json.JSONDecodeError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")

    for name in ("violations", "drc_violations", "antenna_violations", "unrouted_nets"):
        print(f"{name} = {result[name]}")
    for corner in TIMED_CORNERS:
        print(f"setup_slack_{corner}_ns = {result[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {result[f'hold_slack_{corner}_ns']:.4f}")
    print(f"area_um2 = {result['area_um2']:.1f}")
    print(f"cells = {result['cells']}")
    print(f"power_mw = {result['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

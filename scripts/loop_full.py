"""The whole transistor loop at typ, started about 80 ps from lock and run until settled (make loop-full).

Every analog block is transistors and the logic is co-simulated, with its own zero calibration first. It takes
over an hour, so it runs outside CI and writes its result, or its failure, to runs/loop_full.md. Its block fits
and start codes come from the same decks as the loop bench.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

import edges
import fits
import loop
import loop_fits
import model
import ref10
import spicerun

ROOT = spicerun.ROOT
FOLDER = ROOT / "build/loop_full"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["rx", "segment", "tap_mux", "enable_gen", "vernier_ring", "tdc_readout", "div4", "spine", "lane_load"]
STOP_NS = 1500.0
# the lock rule's window on single lock readings, in steps
LOCK_WINDOW_STEPS = 1.25
# share of the record whose mean is taken as the settled line end
SETTLED_SHARE = 0.25
# takes the figures again from a finished run of the same deck, after a change to this script
REUSE = "--reuse"
NODES = loop.NODES | {name: f"xdut.{name}" for name in ("ck0", "ck0b", "t4", "en")}


def typical_corner():
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = FOLDER / "header.spice"
    header.write_text("\n".join([
        *(f".lib {MODELS}/corner{file}.lib {section}" for file, section in
          (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"),
           ("DIO", "dio_tt"))),
        ".option reltol=1e-3 method=trap rshunt=1e12", ".temp 27", ".param vdd=1.2", ""]))
    # ngspice reads the kit's compiled device models from the run folder's start-up file
    osdi = sorted((MODELS.parent / "osdi").glob("*.osdi"))
    (FOLDER / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck",
                                                  *(f"osdi {path}" for path in osdi), ""]))
    netlist = FOLDER / "cells.spice"
    netlist.write_text("\n".join((ROOT / f"circuits/{cell}.spice").read_text() for cell in CELLS))
    return spicerun.Corner("typ", 1.2, header, netlist, FOLDER)


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def approach_end(record, lsb_ps, settled_share=SETTLED_SHARE):
    """Time in ns at which the line end [(time_ns, error_ps)] first comes within lsb_ps of the mean of the last
    settled_share of the record, where the approach ends and the settled readings begin."""
    if len(record) < 8:
        raise spicerun.SimulationError(f"a line-end record of {len(record)} cycles")
    tail = [error for _, error in record[-max(2, int(len(record) * settled_share)):]]
    settled = sum(tail) / len(tail)
    return next(time for time, error in record if abs(error - settled) <= lsb_ps)


def reading_spread(readings, from_ns, window=LOCK_WINDOW_STEPS):
    """Lock-mode readings (count less Z, in steps) after from_ns: how many, their mean, rms about zero, extremes, the
    share outside the lock window, and the longest run inside it."""
    values = [raw for time_ps, mode, _, raw, _, _, _ in readings
              if mode == loop.MODE_LOCK and time_ps / 1000 >= from_ns]
    if len(values) < 2:
        raise spicerun.SimulationError(f"only {len(values)} lock readings after {from_ns:.0f} ns")
    longest = run = 0
    for value in values:
        run = run + 1 if abs(value) <= window else 0
        longest = max(longest, run)
    return {"readings": len(values), "reading_mean_steps": sum(values) / len(values),
            "reading_rms_steps": (sum(value * value for value in values) / len(values)) ** 0.5,
            "reading_min_steps": min(values), "reading_max_steps": max(values),
            "outside_window_share": sum(1 for value in values if abs(value) > window) / len(values),
            "longest_run_in_window": longest}


def main():
    corner = typical_corner()
    record = ROOT / "runs/loop_full.md"
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    source = commit()
    loads, _ = loop_fits.input_loads(corner)
    line, _, _ = loop_fits.line_fit(corner, loads)
    coarse, fine = line.codes_for(loop.PERIOD_PS / 2)
    settings = ref10.start_settings(coarse, loop.start_acc(line, coarse, fine), loop.CALIBRATION_LOG2)
    step, _ = fits.tdc_step(corner)
    vvp = ref10.build_logic(corner)
    deck = ref10.whole_deck(corner, settings, vvp, stop_ns=STOP_NS, until_settled=True,
                            waves=(*NODES.values(), "locked", *(f"acc{bit}" for bit in range(ref10.ACC_BITS))))
    if REUSE in sys.argv and (corner.folder / "loop_full.sp").exists():
        started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((corner.folder / "loop_full.sp").stat().st_mtime))
    heading = (f"Whole transistor loop at typ, schematic, started {started} from commit {source}, coarse {coarse}, "
               f"start integrator {settings['acc']} (line end about {loop.START_ERROR_PS:+.0f} ps from half a period), "
               f"run until {ref10.SETTLED_NS:.0f} ns after lock or {STOP_NS:.0f} ns")
    try:
        if REUSE in sys.argv:
            text, cpu = spicerun.finished(corner, "loop_full", deck), None
        else:
            text, cpu = spicerun.run(corner, "loop_full", deck)
        table = edges.read_table(corner.folder / "waves.txt")
        figures = loop.judge(table, corner.vdd, NODES["ck0"], NODES["t4"])
        tracking = loop.tracking_record(table, corner.vdd, settings["acc"], NODES["ck0"], NODES["t4"])
        figures["rested_from_ns"] = approach_end(tracking, loop.fine_lsb(line, coarse))
        figures |= reading_spread(loop.logic_readings(text), figures["rested_from_ns"])
        if figures["locked"]:
            figures |= loop.lock_split(table, corner.vdd, loop.logic_readings(text), figures["lock_time_ns"] * 1000,
                                       step, NODES)
        note = ""
        try:
            figures["settling_ns"], _ = loop.settling(tracking, loop.fine_lsb(line, coarse))
        except model.ModelError as error:
            note = f"\nNo settling time constant: {error}.\n"
        result = "\n".join(f"| {name} | {value:.6g} |" for name, value in figures.items())
        cost = f" in {cpu:.0f} CPU minutes" if cpu is not None else ", read again from the finished run's log and waves"
        text = f"{heading}{cost}.\n\n| figure | value |\n|---|---|\n{result}\n{note}"
    except (spicerun.SimulationError, edges.WaveformError, model.ModelError) as error:
        text = f"{heading}. The run failed: {error}\n"
    record.write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

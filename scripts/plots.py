"""Plots for the datasheet, from the typical-corner runs that `make line loop` leaves in build/.

Writes doc/plots/line_tuning.png and doc/plots/lock_transient.png, or only the latter from the loop run whose
output folder is given.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import edges  # noqa: E402
import ref10  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff"
OUT = ROOT / "doc/plots"


def line_figures():
    logs = sorted(RUNS.glob("ottaro.sim.line/spec/line/typ/run.log"))
    if not logs:
        raise SystemExit("no line run at typ: run `make line` first")
    text = logs[0].read_text()
    return {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+.\deE]+)", text, re.M)}


def line_tuning():
    values = line_figures()
    figure, (coarse_axis, fine_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    codes = range(8)
    coarse_axis.plot(codes, [values[f"d_c{code}_lo_ps"] for code in codes], "o-", label="fine 0")
    coarse_axis.plot(codes, [values[f"d_c{code}_hi_ps"] for code in codes], "s-", label="fine 15")
    coarse_axis.axhspan(833, 1250, color="0.9", label="400-600 MHz half cycle")
    coarse_axis.set_xlabel("coarse code")
    coarse_axis.set_ylabel("line delay (ps)")
    coarse_axis.legend(fontsize=7)
    fine = sorted(int(name[6:-3]) for name in values if re.fullmatch(r"seg1_f\d+_ps", name))
    fine_axis.plot(fine, [values[f"seg1_f{code}_ps"] for code in fine], "o-")
    fine_axis.set_xlabel("fine code, segment 1")
    fine_axis.set_ylabel("segment delay (ps)")
    figure.suptitle("Line tuning, schematic, typ (line bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "line_tuning.png")


def lock_transient(run=RUNS / "ottaro.sim.loop"):
    table = edges.read_table(Path(run) / "spec/loop/typ/waves.txt")
    time = [value * 1e9 for value in edges.column(table, "time")]
    vdd = max(edges.column(table, "ck0"))
    code = [sum((edges.column(table, f"acc{bit}")[index] > vdd / 2) << bit for bit in range(ref10.ACC_BITS)) / 256
            for index in range(len(time))]
    ps = [value * 1e3 for value in time]
    pairs = edges.delays(edges.crossings(ps, edges.column(table, "ck0"), vdd / 2),
                         edges.crossings(ps, edges.column(table, "t4"), vdd / 2), 1000)
    figure, (code_axis, error_axis) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    code_axis.plot(time, code)
    code_axis.set_ylabel("fine code")
    error_axis.plot([start / 1e3 for start, _ in pairs], [delay - 1000 for _, delay in pairs], ".", markersize=2)
    error_axis.set_ylabel("line end error (ps)")
    error_axis.set_xlabel("time (ns)")
    figure.suptitle("Lock transient, settling run at typ (loop bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        # with a loop run's output folder, only the lock transient is drawn, from that run
        if len(sys.argv) > 1:
            lock_transient(sys.argv[1])
        else:
            line_tuning()
            lock_transient()
    except (edges.WaveformError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

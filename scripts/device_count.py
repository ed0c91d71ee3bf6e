"""Kit devices in dll_top, counted through the subcircuit hierarchy of circuits/."""

import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}


def subcircuits():
    found = {}
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+).*?\n(.*?)^\.ends", text):
            found[name.lower()] = body
    return found


def count(name, cells, cache={}):
    if name in cache:
        return cache[name]
    total = Counter()
    for line in cells[name].split("\n"):
        words = re.split(r"\s+(?:params:|\S+=)", line.strip())[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = words[-1].lower()
        if model in KIT:
            total[model] += 1
        elif model in cells:
            total += count(model, cells)
        else:
            raise SystemExit(f"{name}: unknown subcircuit {model}")
    cache[name] = total
    return total


if __name__ == "__main__":
    cells = subcircuits()
    top = sys.argv[1] if len(sys.argv) > 1 else "dll_top"
    devices = count(top, cells)
    transistors = devices["sg13_lv_nmos"] + devices["sg13_lv_pmos"]
    print(f"{top}: {transistors} transistors, {devices['cap_cmim']} cap_cmim, {devices['rppd']} rppd")

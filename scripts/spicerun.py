"""Runs ngspice decks for the command benches, with the corner's models and cells from signoff."""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAX_REVERSAL_S = 2e-12
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)


class SimulationError(Exception):
    pass


class Corner:
    """A corner's name, supply, model header, cell netlist and run folder."""

    def __init__(self, name, vdd, header, netlist, folder):
        self.name, self.vdd = name, vdd
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)

    @classmethod
    def from_signoff(cls):
        """What signoff hands a command bench, from the environment."""
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None


def ports(cell):
    """The port list of a subcircuit in circuits/ or model/, continuation lines included."""
    for path in sorted((ROOT / "circuits").glob("*.spice")) + sorted((ROOT / "model").glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
        if match:
            return [word for word in match[1].split() if "=" not in word and word.lower() != "params:"]
    raise SimulationError(f"no subcircuit {cell} in circuits/ or model/")


def instance(name, cell, nodes):
    """An instance line of a subcircuit, its ports joined by name; ports not given get a node of their own, named
    after the instance."""
    return " ".join([name, *(nodes.get(port, f"{name}_{port}") for port in ports(cell)), cell])


def figures(text):
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def bench_body(path):
    """A bench deck less its title and .end, with project includes made absolute."""
    lines = Path(path).read_text().split("\n")[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"""(?i)^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", line.strip())
        if match and not Path(match[1]).is_absolute():
            line = f'.include "{ROOT / match[1]}"'
        body.append(line)
    return "\n".join(body)


def _small_reversal(line):
    """The Icarus shim reports when ngspice rejects a step that Icarus had already passed. Its events then land
    up to the rejected stretch late; within MAX_REVERSAL_S that is far under a TDC step, so it is no failure."""
    match = re.search(r"time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim", line)
    return bool(match) and 0 <= float(match[1]) - float(match[2]) <= MAX_REVERSAL_S


def problems(text):
    """Lines of an ngspice log that void a run. A transient paused by the deck's own stop condition is no failure."""
    planned = "condition met: stop" in text
    return [line for line in text.split("\n")
            if re.search(r"(?i)^\s*error|\bmeas\w*\b.*failed|simulation interrupted|doAnalyses: TRAN|timestep too small|"
                         r"singular matrix", line) and not _small_reversal(line)
            and not (planned and line.strip() == "tran simulation interrupted")]


def deck_text(corner, name, body):
    return "\n".join([f"{name} run", f'.include "{corner.header}"', f'.include "{corner.netlist}"', body,
                      f".param vdd={corner.vdd}", ".end", ""])


def finished(corner, name, body):
    """The log of an earlier run of exactly this deck in the corner's folder, checked as run() checks its own."""
    deck, log = corner.folder / f"{name}.sp", corner.folder / f"{name}.log"
    if not deck.exists() or deck.read_text() != deck_text(corner, name, body):
        raise SimulationError(f"{name}: no earlier run of the same deck in {corner.folder}")
    if not log.exists():
        raise SimulationError(f"{name}: the earlier run left no log")
    text = log.read_text()
    found = problems(text)
    if found:
        raise SimulationError(f"{name}: the earlier run failed: {'; '.join(found[:3])}")
    return text


def run(corner, name, body):
    """Run a deck in the corner's folder and return its log text and the CPU minutes it took.

    The corner's vdd goes last, since the last .param wins and a deck may hold a default for runs by hand.
    """
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(deck_text(corner, name, body))
    started = time.process_time(), os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user + after.children_system - started[1].children_user - started[1].children_system) / 60
    text = done.stdout + done.stderr
    log.write_text(text)
    found = problems(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}: {'; '.join(found[:3]) or 'see ' + str(log)}")
    return text, cpu


def rtl_sources():
    """The control logic's sources in the Makefile's compile order."""
    match = re.search(r"(?m)^SV\s*:=\s*(.+)$", (ROOT / "Makefile").read_text())
    if not match:
        raise SimulationError("the Makefile lists no SV sources")
    return match[1].split()


def compile_logic(folder, name, extra, parameters=()):
    """The control logic and the given wrappers or models, compiled by Icarus for d_cosim."""
    vvp = Path(folder) / name
    sources = [str(ROOT / source) for source in (*rtl_sources(), *extra)]
    done = subprocess.run(["iverilog", "-g2012", *(f"-P{item}" for item in parameters), "-o", str(vvp), *sources],
                          capture_output=True, text=True)
    if done.returncode:
        raise SimulationError(f"iverilog: {done.stderr.strip()[:400]}")
    return vvp

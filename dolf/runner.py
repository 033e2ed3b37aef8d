"""Deck runner for the command benches: writes a deck around $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs ngspice."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER_KEYS = {"CORNER", "PROCESS", "VDD", "TEMP", "SEED", "HEADER", "NETLIST", "DIR", "RES", "CAP", "HBT"}
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|could not find a valid modelname", re.I | re.M)


class SimulationFailed(RuntimeError):
    pass


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationFailed("not run by signoff: " + ", ".join(missing) + " unset")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        # a row's at = {...} arrives as SIGNOFF_<NAME>; the decks take it as a .param after the fixture's default
        self.params = {key[8:].lower(): value for key, value in os.environ.items()
                       if key.startswith("SIGNOFF_") and key[8:] not in CORNER_KEYS}

    def param(self, name, default):
        return float(self.params.get(name, default))


def simulate(corner, name, body, top=True):
    """Run one deck; return its log. Any ngspice error, a failed measure or an operating point found only by the transient fallback raises."""
    lines = [f"* dolf {name} at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    if top:
        lines.append(f'.include "{ROOT}/spice/dolf.sp"')
    deck = corner.folder / f"{name}.sp"
    overrides = "".join(f".param {name}={value}\n" for name, value in sorted(corner.params.items()))
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n" + overrides + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    problems += [line.strip() for line in log.split("\n") if re.search(r"\bfailed!?\s*$", line) and "meas" in line.lower()]
    if "Transient op started" in log:
        problems.append("operating point found only by the transient fallback")
    if done.returncode != 0:
        problems.append(f"ngspice exit code {done.returncode}")
    if problems:
        raise SimulationFailed(f"{name} at {corner.name}: {problems[0]} (see {deck.with_suffix('.log')})")
    return log


def measures(log):
    """The name = number lines that ngspice printed, last value of each name."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        found[name.lower()] = float(value)
    return found


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


def run_bench(main):
    """Run a command bench; any failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (SimulationFailed, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

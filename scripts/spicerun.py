"""Runs ngspice decks made of the sign-off header, the cell netlist and a bench body."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"^\s*(error\b|error:|fatal)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|no such vector|measure .* failed|failed!", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return [Path(os.environ[name]) for name in names]


def run(name, body, params=None, minutes=30):
    """Simulate one deck in the sign-off folder and return the 'name = value' lines it printed."""
    header, netlist, folder = environment()
    lines = [f"* {name}", header.read_text(), f".include {netlist}", f".include {ROOT}/netlists/vtc_core.spice",
             f".include {ROOT}/netlists/notch_top.spice"]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    lines += [body.replace("$ROOT", str(ROOT)), ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: no result after {minutes} min") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = result.stdout + result.stderr + f"\ncpu_seconds = {cpu:.1f}\n"
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}: " + "; ".join(errors[:3]))
    values = {key.lower(): float(value) for key, value in VALUE.findall(text)}
    return values, folder

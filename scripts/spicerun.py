"""Runs a bench deck from benches/ with the sign-off header and the cell netlist after its title line."""

import os
import re
import resource
import subprocess
import sys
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


def deck_text(deck, params):
    """The deck with each given parameter set on its own .param line; a parameter that the deck
    does not declare is an error, so a misspelt name cannot pass unnoticed."""
    text = deck.read_text()
    for key, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*\s){re.escape(key)}=\S+", re.I | re.M)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{key}={value}", text)
        if count != 1:
            raise SimulationError(f"{deck.name}: parameter {key} declared {count} times")
    return text


def run(name, deck, params=None, minutes=30, source=None):
    """Simulate benches/DECK.sp, or the deck at source, as NAME in the sign-off folder and return
    the 'name = value' lines it printed."""
    header, netlist, folder = environment()
    title, body = deck_text(source or ROOT / "benches" / f"{deck}.sp", params or {}).split("\n", 1)
    lines = [f"{title} ({name})", header.read_text(), f".include {netlist}",
             f".include {ROOT}/netlists/vtc_core.spice", f".include {ROOT}/netlists/notch_top.spice", body]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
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
    points = f", {values['points']:.0f} time points" if "points" in values else ""
    print(f"{name}: {cpu:.0f} CPU s{points}", file=sys.stderr)
    return values, folder

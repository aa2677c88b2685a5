"""Figures from the waveforms that the plain decks write into the run folder."""

import os
import re
import sys
from pathlib import Path

import numpy as np

import timecode

BIASES = ["xservo.vctl", "preset", "pbias", "nbias", "vsn", "vsp"]


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise timecode.MeasurementError(f"not a number: {text!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def deck_parameter(folder, name):
    """A parameter as signoff set it: from the environment, else from the deck it ran."""
    if f"SIGNOFF_{name.upper()}" in os.environ:
        return spice_number(os.environ[f"SIGNOFF_{name.upper()}"])
    deck = Path(folder) / "run.sp"
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", deck.read_text()) if deck.is_file() else []
    if not found:
        raise timecode.MeasurementError(f"parameter {name} not found")
    return spice_number(found[-1])


def settle_time(time, value, start, tolerance=0.01, window=40e-9):
    """Time after start when value last left the band of tolerance around its final mean."""
    final = np.mean(value[time >= time[-1] - window])
    outside = np.nonzero((time >= start) & (np.abs(value - final) > tolerance * abs(final)))[0]
    return 0.0 if len(outside) == 0 else float(time[outside[-1]] - start)


def startup(folder):
    ramp = deck_parameter(folder, "ramp")
    wave = timecode.load_wrdata(Path(folder) / "startup.txt", BIASES + ["go_a", "rep15"])
    time = wave["time"]
    settle = max(settle_time(time, wave[name], ramp) for name in BIASES)
    vdd = deck_parameter(folder, "vdd")
    rises = timecode.rising_edges(time, wave["go_a"], vdd / 2)
    arrivals = timecode.rising_edges(time, wave["rep15"], vdd / 2)
    last = rises[rises < time[-1] - 5e-9][-1]
    replica = arrivals[arrivals > last][0] - last
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"replica_delay_ns = {replica * 1e9:.4f}")


if __name__ == "__main__":
    try:
        {"startup": startup}[sys.argv[1]](os.environ.get("SIGNOFF_DIR", "."))
    except (timecode.MeasurementError, KeyError, IndexError, OSError) as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)

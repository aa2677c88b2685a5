"""Sweeps of the real-number model on the parameters that the model bench printed."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

import notchmodel
import timecode

FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.I | re.M)
FREQUENCIES = np.arange(10e6, 201e6, 10e6)
# arrival off the code's realised delay, in steps
OFFSETS = [-0.5, -0.25, 0.0, 0.25, 0.5]
RIPPLE = 0.03
RIPPLE_HZ = 96e6


def bench_figures(path):
    """The 'name = value' lines that a bench printed into its log."""
    path = Path(path)
    if not path.is_file():
        raise timecode.MeasurementError(f"{path}: no such file")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def corner_parameters(folder, corner):
    return notchmodel.from_figures(bench_figures(Path(folder) / "spec" / "model" / corner / "command.log"))


def single_phasor(params, folder, frequency, code, mode):
    record, reference = notchmodel.run(params, folder, "single", 25, frequency=frequency,
                                       amplitude1=notchmodel.FULL_SCALE, code=code, mode=mode)
    return timecode.tone_phasors(record, [frequency], notchmodel.RATE, reference)[0]


def both_phasor(params, folder, frequency, code, mode, arrival, ripple=0.0):
    record, reference = notchmodel.run(params, folder, "both", 125, frequency=frequency, amplitude1=notchmodel.FULL_SCALE,
                                       amplitude2=notchmodel.FULL_SCALE, arrival=arrival, code=code, mode=mode,
                                       ripple=ripple, ripple_hz=RIPPLE_HZ)
    tones = [frequency] + ([RIPPLE_HZ, abs(frequency - RIPPLE_HZ), frequency + RIPPLE_HZ] if ripple else [])
    return timecode.tone_phasors(record, tones, notchmodel.RATE, reference)[0]


def null_sweep(params, folder):
    rows = []
    for frequency in FREQUENCIES:
        single = single_phasor(params, folder, frequency, 15, 1)
        for code in range(16):
            realised = notchmodel.realised_delay(params, code)
            for offset in OFFSETS:
                arrival = realised + offset * params["delay_step"]
                residue = both_phasor(params, folder, frequency, code, 1, arrival)
                rows.append(("null", code, frequency / 1e6, arrival * 1e12, offset, timecode.ratio_db(abs(single), abs(residue))))
    for frequency in FREQUENCIES:
        single = single_phasor(params, folder, frequency, 15, 0)
        arrival = notchmodel.realised_delay(params, 15)
        both = both_phasor(params, folder, frequency, 15, 0, arrival)
        rows.append(("beamforming", 15, frequency / 1e6, arrival * 1e12, 0.0, timecode.ratio_db(abs(both), abs(single))))
    return rows


def alone(params, gain=False, phases=False, ripple=False):
    """Parameters with only the named effects left: channel 2's own crossing times (gain), the
    phases' own timing (phases) and the supply coupling (ripple)."""
    changed = dict(params)
    if not gain:
        for half in "pn":
            for k in range(4):
                changed[f"c2{half}{k}"] = params[f"c1{half}{k}"]
    if not phases:
        for name in ("sample", "boost", "offset"):
            changed[f"{name}_a"] = changed[f"{name}_b"] = (params[f"{name}_a"] + params[f"{name}_b"]) / 2
    if not ripple:
        for name in ("line1", "line2", "shift1", "shift2"):
            changed[name] = 0.0
    return changed


BUDGET = [
    # effect, gain, phases, supply, arrival off the code in steps
    ("gain_mismatch", True, False, False, 0.0),
    ("delay_quantisation", False, False, False, 0.5),
    ("phase_timing", False, True, False, 0.0),
    ("supply_coupling", False, False, True, 0.0),
    ("all_on_code", True, True, True, 0.0),
    ("all_half_step_off", True, True, True, 0.5),
]


def error_budget(params, folder, code=15, frequency=100e6):
    rows = []
    for effect, gain, phases, ripple, offset in BUDGET:
        changed = alone(params, gain, phases, ripple)
        single = single_phasor(changed, folder, frequency, code, 1)
        arrival = notchmodel.realised_delay(changed, code) + offset * changed["delay_step"]
        residue = both_phasor(changed, folder, frequency, code, 1, arrival, RIPPLE if ripple else 0.0)
        rows.append((effect, abs(residue) / abs(single) * 100, timecode.ratio_db(abs(single), abs(residue))))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["null-sweep", "error-budget"])
    parser.add_argument("runs", help="--out folder of the model bench's signoff run")
    parser.add_argument("corners", help="corners, with commas between them")
    parser.add_argument("output")
    parser.add_argument("--header", required=True)
    args = parser.parse_args()

    lines = [f"# {args.header}"]
    with tempfile.TemporaryDirectory() as folder:
        for corner in args.corners.split(","):
            params = corner_parameters(args.runs, corner)
            if args.sweep == "null-sweep":
                if len(lines) == 1:
                    lines.append("corner,mode,code,frequency_mhz,arrival_ps,arrival_off_code_steps,figure_db")
                for kind, code, frequency, arrival, offset, figure in null_sweep(params, folder):
                    lines.append(f"{corner},{kind},{code},{frequency:.0f},{arrival:.2f},{offset:.2f},{figure:.2f}")
            else:
                if len(lines) == 1:
                    lines.append("corner,effect,residue_pct,null_db")
                for effect, residue, depth in error_budget(params, folder):
                    lines.append(f"{corner},{effect},{residue:.4f},{depth:.2f}")
    Path(args.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (timecode.MeasurementError, OSError, KeyError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        sys.exit(1)

"""Draws the model's null sweep from doc/null_sweep.csv.

Usage: python3 scripts/plots.py CSV FOLDER
"""

import csv
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["corner", "mode", "code", "frequency_mhz", "arrival_ps", "arrival_off_code_steps", "figure_db"]
NULLING, BEAMFORMING = "null", "beamforming"
INTERFERER_MHZ = 100
CODE = 15


class SweepError(ValueError):
    pass


def read_sweep(path):
    """The source line of the sweep and its rows, each a dict of typed columns."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise SweepError(f"{path}: the first line must be a '#' line that names the run")
    source = lines[0].lstrip("#").strip()
    if not source:
        raise SweepError(f"{path}: the first line names no run")

    reader = csv.DictReader(lines[1:])
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, record in enumerate(reader, start=3):
        try:
            row = {"mode": record["mode"].strip(), "corner": record["corner"].strip(), "code": int(record["code"]),
                   "offset_steps": float(record["arrival_off_code_steps"]),
                   "frequency_mhz": float(record["frequency_mhz"]), "figure_db": float(record["figure_db"])}
        except (TypeError, ValueError, AttributeError):
            raise SweepError(f"{path}, line {number}: unreadable row {record}") from None
        if row["mode"] not in (NULLING, BEAMFORMING) or not 0 <= row["code"] <= 15 or not row["corner"]:
            raise SweepError(f"{path}, line {number}: mode, code or corner out of range")
        if not all(math.isfinite(row[name]) for name in ("offset_steps", "frequency_mhz", "figure_db")):
            raise SweepError(f"{path}, line {number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise SweepError(f"{path}: no rows")
    return source, rows


def curves(rows, mode, x, **fixed):
    """One sorted (x, figure_db) curve a corner, from the rows of this mode that match fixed."""
    result = {}
    for row in rows:
        if row["mode"] == mode and all(math.isclose(row[name], value) for name, value in fixed.items()):
            result.setdefault(row["corner"], []).append((row[x], row["figure_db"]))
    if not result:
        raise SweepError(f"no rows of mode {mode} with {fixed}")
    return {corner: sorted(points) for corner, points in result.items()}


def null_across_frequency(rows):
    return curves(rows, NULLING, "frequency_mhz", code=CODE, offset_steps=0)


def null_across_angle(rows):
    return curves(rows, NULLING, "offset_steps", code=CODE, frequency_mhz=INTERFERER_MHZ)


def gain_across_frequency(rows):
    return curves(rows, BEAMFORMING, "frequency_mhz", code=CODE, offset_steps=0)


def draw(curve_set, path, title, xlabel, ylabel, source):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, points in sorted(curve_set.items()):
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", label=corner)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, textwrap.fill(source, 110), fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(csv_path, folder):
    source, rows = read_sweep(csv_path)
    folder = Path(folder)
    caption = f"{Path(csv_path).name}: {source}"

    draw(null_across_frequency(rows), folder / "null_frequency.png",
         f"Null depth across frequency, code {CODE}, arrival on the code",
         "frequency (MHz)", "null depth (dB)", caption)
    draw(null_across_angle(rows), folder / "null_angle.png",
         f"Null depth at {INTERFERER_MHZ} MHz across arrival, code {CODE}",
         "arrival delay less realised delay (delay steps)", "null depth (dB)", caption)
    draw(gain_across_frequency(rows), folder / "bf_gain.png",
         f"Beamforming gain across frequency, code {CODE}",
         "frequency (MHz)", "gain over one channel (dB)", caption)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except SweepError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

"""Time-coded samples from START/STOP waveforms, and their spectra."""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


def column_names(header):
    """Names of a wrdata header line, lower case and without v()."""
    return [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header.split()]


def load_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = column_names(lines[0])
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: {rows.shape} values under {len(header)} names")
    columns = {}
    for name in [scale, *names]:
        if name.lower() not in header:
            raise MeasurementError(f"{path}: no column {name}")
        columns[name] = rows[:, header.index(name.lower())]
    steps = np.diff(columns[scale])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: {scale} goes back")

    # steps just after a breakpoint can be shorter than the printed digits resolve; of the rows
    # that print the same time, the last one stands
    kept = np.append(steps > 0, True)
    return {name: column[kept] for name, column in columns.items()}


def rising_edges(time, value, level):
    """Times at which value rises through level, linearly interpolated."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_record(start_edges, stop_edges, first, period, count):
    """STOP minus START, one value a slot [first + n period, first + (n + 1) period).

    Every slot must hold exactly one rising edge of each output; a missing or doubled edge
    means a lost or repeated conversion, and the record is refused.
    """
    values = np.empty(count)
    for slot in range(count):
        low = first + slot * period
        high = low + period
        starts = start_edges[(start_edges >= low) & (start_edges < high)]
        stops = stop_edges[(stop_edges >= low) & (stop_edges < high)]
        if len(starts) != 1 or len(stops) != 1:
            raise MeasurementError(
                f"slot {slot} at {low * 1e9:.3f} ns has {len(starts)} START and {len(stops)} STOP edges")
        values[slot] = stops[0] - starts[0]
    return values


def ratio_db(numerator, denominator):
    if not (numerator > 0 and denominator > 0 and math.isfinite(numerator) and math.isfinite(denominator)):
        raise MeasurementError(f"no ratio of {numerator} and {denominator}")
    return 20 * math.log10(numerator / denominator)


def record_from_file(path, first, period, count, level):
    columns = load_wrdata(path, ["start", "stop"])
    time = columns["time"]
    return sample_record(rising_edges(time, columns["start"], level),
                         rising_edges(time, columns["stop"], level), first, period, count)


def slot_origin(edges, period):
    """Slot boundary that centres the slots on the edges' mean position within a period."""
    edges = np.asarray(edges)
    if len(edges) == 0:
        raise MeasurementError("no edges to place the slots")
    angle = 2 * np.pi * np.mod(edges, period) / period
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return np.mod(mean / (2 * np.pi) * period - period / 2, period)


def first_slot(start_edges, settle, period):
    """Start of the first whole slot after settle, slots centred on the START edges."""
    start_edges = np.asarray(start_edges)
    origin = slot_origin(start_edges[start_edges > settle], period)
    return origin + period * math.ceil((settle - origin) / period)


def placed_record(start_edges, stop_edges, settle, period, count):
    """The record from the first slot after settle, and the whole clock period that the slot
    starts in, a time reference that two runs of the same circuit share."""
    first = first_slot(start_edges, settle, period)
    return sample_record(start_edges, stop_edges, first, period, count), period * round(first / period)


def falling_edges(time, value, level):
    return rising_edges(time, -np.asarray(value), -level)


def tone_phasors(record, frequencies, rate, start=0.0):
    """Complex amplitudes of tones at known frequencies, fitted by least squares.

    Sample n is taken as time start + n / rate, and a tone reads Re(c exp(j 2 pi f t)), so two
    records fitted from the same start compare in phase. The two phases alternate sample by
    sample, so any gain, offset or skew between them modulates each tone by (-1)^n and puts an
    image at rate/2 - f. The fit carries that image and the phases' offset as regressors of
    their own, which keeps them out of the tone even where the record length puts the image
    between bins.
    """
    record = np.asarray(record, dtype=float)
    count = len(record)
    index = np.arange(count)
    alternate = (-1.0) ** index
    columns = [np.ones(count), alternate]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * (start + index / rate)
        columns += [np.cos(angle), np.sin(angle), alternate * np.cos(angle), alternate * np.sin(angle)]
    design = np.column_stack(columns)
    if count < design.shape[1] + 2 or np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasurementError(f"{count} samples cannot separate {len(frequencies)} tones and their images")
    solution, *_ = np.linalg.lstsq(design, record, rcond=None)
    return [complex(solution[2 + 4 * k], -solution[3 + 4 * k]) for k in range(len(frequencies))]


def tone_fit(record, frequencies, rate):
    """Amplitudes of tones at known frequencies (see tone_phasors)."""
    return [abs(phasor) for phasor in tone_phasors(record, frequencies, rate)]


def residue_split(single, null, frequency):
    """Channel 2's gain error and sampling delay error from a nulling residue.

    With channel 2 at (1 + g) times channel 1's gain and sampled d late against the arrival
    delay, the nulling output is single (1 - (1 + g) exp(j w d)). Returns g as a fraction and d
    in seconds.
    """
    if not (abs(single) > 0 and math.isfinite(abs(single)) and math.isfinite(abs(null))):
        raise MeasurementError(f"no residue split of {null} against {single}")
    channel2 = 1 - null / single
    return abs(channel2) - 1, np.angle(channel2) / (2 * np.pi * frequency)

"""Supply power of the notch by block, from a bench copy of notch_top in which every block takes
vdd on a pin of its own, fed from the one supply node through a 0 V source outside the IP."""

import re

import numpy as np
from scipy import integrate

import timecode

TOP = "notch_top"
METERED = "notch_metered"
SUPPLY = "vdd"


def statements(text):
    """Lines of a netlist with their '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def cell_of(words):
    return [word for word in words[1:] if "=" not in word][-1]


def metered_top(text):
    """The metered copy of notch_top and its supply pins in order, {pin: (instance, cell)}."""
    lines, pins, header = [], {}, None
    inside = False
    for line in statements(text):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and words[1] == TOP:
            if SUPPLY not in words[2:]:
                raise timecode.MeasurementError(f"{TOP} has no {SUPPLY} pin")
            header, inside = words, True
            continue
        if key == ".ends":
            inside = False
        if inside and key.startswith("x") and SUPPLY in words[1:]:
            pin = f"{SUPPLY}_{words[0].lower()}"
            pins[pin] = (words[0].lower(), cell_of(words))
            line = " ".join(pin if word == SUPPLY else word for word in words)
        elif inside and not key.startswith("*") and SUPPLY in words:
            raise timecode.MeasurementError(f"{SUPPLY} on a line that is not a block instance: {line}")
        lines.append(line)
    if header is None:
        raise timecode.MeasurementError(f"no subcircuit {TOP}")
    if not pins:
        raise timecode.MeasurementError(f"no block of {TOP} takes {SUPPLY}")

    ports = []
    for word in header[2:]:
        ports += list(pins) if word == SUPPLY else [word]
    lines.insert(0, " ".join([".subckt", METERED, *ports]))
    return "\n".join(lines) + "\n", pins


def meter(pin):
    return f"vmeter_{pin.removeprefix(SUPPLY + '_')}"


def wrapped(first, words, per_line=6):
    lines = [first]
    for index in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[index:index + per_line]))
    return lines


def metered_deck(text, pins, include, output="blocks.txt"):
    """A whole-circuit deck with its notch instance on the metered copy, one ammeter a block from
    the bench's vdd node, and the ammeters' currents written to output."""
    currents = [f"i({meter(pin)})" for pin in pins]
    lines, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == "xnotch" and words[-1] == TOP:
            if words.count(SUPPLY) != 1:
                raise timecode.MeasurementError(f"xnotch takes {SUPPLY} {words.count(SUPPLY)} times")
            found += 1
            ports = []
            for word in words[1:-1]:
                ports += list(pins) if word == SUPPLY else [word]
            lines += wrapped("xnotch", ports + [METERED], per_line=8)
            lines += [f"{meter(pin)} {SUPPLY} {pin} 0" for pin in pins]
            lines.append(f".include {include}")
            lines += wrapped(".save", currents)
        elif words and words[0].lower() == ".endc":
            lines += wrapped(f"wrdata {output}", currents)
            lines.append(line)
        else:
            lines.append(line)
    if found != 1:
        raise timecode.MeasurementError(f"{found} notch instances of {TOP} in the deck")
    return "\n".join(lines) + "\n"


def average_power(time, current, vdd, begin, end):
    """Mean power over [begin, end] of a current drawn from vdd, in W."""
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise timecode.MeasurementError(f"fewer than two points from {begin:g} to {end:g} s")
    span = time[window][-1] - time[window][0]
    return float(integrate.trapezoid(current[window], time[window]) * vdd / span)


def block_power(path, pins, vdd, begin, end):
    """Mean power of each cell over [begin, end], its instances summed, in W."""
    currents = [f"i({meter(pin)})" for pin in pins]
    wave = timecode.load_wrdata(path, currents)
    power = {}
    for pin, current in zip(pins, currents):
        cell = pins[pin][1]
        power[cell] = power.get(cell, 0.0) + average_power(wave["time"], wave[current], vdd, begin, end)
    return power


def check_sum(power, total, tolerance=0.01):
    """The blocks must add up to the supply's total, or a block's pin was missed."""
    blocks = sum(power.values())
    if not abs(blocks - total) <= tolerance * abs(total):
        raise timecode.MeasurementError(f"blocks draw {blocks * 1e3:.4f} mW against {total * 1e3:.4f} mW in all")


def figure_name(cell):
    return "power_" + re.sub(r"\W", "_", cell.lower()) + "_mw"

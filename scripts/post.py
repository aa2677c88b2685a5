"""Figures from the waveforms that the plain decks write into the run folder."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import integrate

import timecode

BIASES = ["xservo.vctl", "preset", "pbias", "nbias", "vsn", "vsp"]
BOLTZMANN = 1.380649e-23
NODE_CAPACITANCE = 400e-15
# differential peak of a full-scale element, 0.5 V peak-to-peak
FULL_SCALE_PEAK = 0.25


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise timecode.MeasurementError(f"not a number: {text!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def deck_parameter(folder, name):
    """A parameter as signoff set it: from the environment, else from the deck it ran."""
    if os.environ.get(f"SIGNOFF_{name.upper()}"):
        return spice_number(os.environ[f"SIGNOFF_{name.upper()}"])
    deck = Path(folder) / "run.sp"
    found = re.findall(rf"(?im)^\.(?:param\s+)?{name}\s*=?\s*(\S+)", deck.read_text()) if deck.is_file() else []
    if not found:
        raise timecode.MeasurementError(f"parameter {name} not found")
    return spice_number(found[-1])


def settle_time(time, value, start, tolerance=0.01, window=40e-9):
    """Time after start when value last left the band of tolerance around its final mean."""
    final = np.mean(value[time >= time[-1] - window])
    outside = np.nonzero((time >= start) & (np.abs(value - final) > tolerance * abs(final)))[0]
    return 0.0 if len(outside) == 0 else float(time[outside[-1]] - start)


def frame_average(time, signals, frame=4e-9, step=10e-12):
    """Signals on a uniform grid, averaged over one frame, so that each frame's kicks cancel."""
    grid = np.arange(time[0], time[-1], step)
    width = int(round(frame / step))
    kernel = np.ones(width) / width
    averaged = {name: np.convolve(np.interp(grid, time, value), kernel, mode="valid") for name, value in signals.items()}
    return grid[width - 1:], averaged


def startup(folder):
    ramp = deck_parameter(folder, "ramp")
    wave = timecode.load_wrdata(Path(folder) / "startup.txt", BIASES + ["go_a", "rep15"])
    time, smooth = frame_average(wave["time"], {name: wave[name] for name in BIASES})
    settle = max(settle_time(time, smooth[name], ramp) for name in BIASES)
    time = wave["time"]
    vdd = deck_parameter(folder, "vdd")
    rises = timecode.rising_edges(time, wave["go_a"], vdd / 2)
    arrivals = timecode.rising_edges(time, wave["rep15"], vdd / 2)
    last = rises[rises < time[-1] - 5e-9][-1]
    replica = arrivals[arrivals > last][0] - last
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"replica_delay_ns = {replica * 1e9:.4f}")
    print(f"cpu_seconds = {analysis_seconds((Path(folder) / 'run.log').read_text()):.1f}")


def analysis_seconds(log):
    """CPU time of the analysis as ngspice's 'rusage time' reports it."""
    found = re.findall(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    if not found:
        raise timecode.MeasurementError("no analysis time in the log")
    try:
        return float(found[-1])
    except ValueError:
        raise timecode.MeasurementError(f"unreadable analysis time {found[-1]!r}") from None


def log_value(folder, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", (Path(folder) / "run.log").read_text())
    if not found:
        raise timecode.MeasurementError(f"{name} not in run.log")
    return float(found[-1])


def ramp_charge_noise(frequency, density, duration):
    """Rms charge that a white-and-flicker noise current leaves over an integration window."""
    window = (np.sin(np.pi * frequency * duration) / (np.pi * frequency)) ** 2
    return math.sqrt(integrate.trapezoid(density ** 2 * window, frequency))


def band_noise(frequency, density, bandwidth):
    """Rms of a voltage density integrated from the lowest frequency up to bandwidth."""
    kept = frequency <= bandwidth
    if np.count_nonzero(kept) < 2:
        raise timecode.MeasurementError(f"no noise points below {bandwidth:.3g} Hz")
    return math.sqrt(integrate.trapezoid(density[kept] ** 2, frequency[kept]))


def edge_jitter(frequency, density, duration, slew):
    """Jitter of an edge from the noise voltage density of its driving gates at its output.

    Above the output pole the node is capacitive, so 2 pi f times the voltage density is the
    noise current over the load capacitance. Its charge over the transition, over the slew,
    is the jitter, and the load capacitance drops out."""
    if not slew > 0:
        raise timecode.MeasurementError(f"edge slew {slew}")
    return ramp_charge_noise(frequency, 2 * np.pi * frequency * density, duration) / slew


def slope_at(time, value, instant, span=10e-12):
    """Magnitude of the slope of value around instant."""
    before, after = np.interp([instant - span, instant + span], time, value)
    return abs(after - before) / (2 * span)


def ramp_timing(wave, names, threshold, vdd):
    """Delays and slopes of the released node's ramp through the detector, the arm gate and the enable.

    names are the node, the detector output, the armed crossing and channel 2's enable."""
    node, detector, armed, enable = names
    time = wave["time"]
    crossing = timecode.falling_edges(time, wave[node], threshold)
    hit = timecode.rising_edges(time, wave[detector], vdd / 2)
    armed_fall = timecode.falling_edges(time, wave[armed], vdd / 2)
    enabled = timecode.rising_edges(time, wave[enable], vdd / 2)
    if not (len(crossing) and len(hit) and len(armed_fall) and len(enabled)):
        raise timecode.MeasurementError("the ramp does not cross the detector and the handover")
    timing = {"detector_delay": hit[0] - crossing[0], "arm_delay": armed_fall[0] - hit[0],
              "enable_delay": enabled[0] - armed_fall[0], "slope": slope_at(time, wave[node], crossing[0]),
              "arm_slew": slope_at(time, wave[armed], armed_fall[0]), "enable_slew": slope_at(time, wave[enable], enabled[0])}
    if min(timing["detector_delay"], timing["arm_delay"], timing["enable_delay"]) <= 0:
        raise timecode.MeasurementError("the ramp's edges come out of order")
    return timing


def noise_terms(kelvin, swing, current, sources, detector, handover, timing, full_scale=FULL_SCALE_PEAK):
    """Input-referred terms of one element in volts rms, every one at this corner's swing and current.

    sources holds the frequency and the densities of the source current (total, gate filter,
    reference); detector the frequency, the input-referred density and the gain to the armed
    crossing, and the arm gate's own density there; handover the frequency and the enable
    gates' own density at channel 2's enable."""
    if not (current > 0 and swing > 0):
        raise timecode.MeasurementError(f"swing {swing} V, current {current} A")
    duration = NODE_CAPACITANCE * swing / current
    frequency = sources["frequency"]
    total, filter_charge, reference_charge = (ramp_charge_noise(frequency, sources[name], duration)
                                              for name in ("total", "filter", "reference"))
    own = math.sqrt(max(total ** 2 - filter_charge ** 2 - reference_charge ** 2, 0.0))

    # the arm gate's share of the input-referred density belongs to the handover
    inverter = np.sqrt(np.clip(detector["density"] ** 2 - (detector["arm"] / detector["gain"]) ** 2, 0.0, None))

    # the reference reaches all four gates alike, so only its share that scales with the
    # differential input is left in STOP minus START
    reference = reference_charge / NODE_CAPACITANCE * full_scale / swing
    terms = {
        "ktc": math.sqrt(2 * BOLTZMANN * kelvin / NODE_CAPACITANCE),
        "sources": math.sqrt(2) * own / NODE_CAPACITANCE,
        "filter": math.sqrt(2) * filter_charge / NODE_CAPACITANCE,
        "reference": reference,
        "detector": band_noise(detector["frequency"], inverter, 1 / (2 * timing["detector_delay"])),
        "arm_jitter": edge_jitter(detector["frequency"], detector["arm"], timing["arm_delay"], timing["arm_slew"]),
        "enable_jitter": edge_jitter(handover["frequency"], handover["density"], timing["enable_delay"], timing["enable_slew"]),
    }
    terms["filters_reference"] = math.hypot(terms["filter"], terms["reference"])
    terms["detectors"] = math.sqrt(2) * terms["detector"]
    terms["handover_jitter"] = math.hypot(terms["arm_jitter"], terms["enable_jitter"])
    # one handover in each cascade, START and STOP apart
    terms["handover"] = math.sqrt(2) * terms["handover_jitter"] * timing["slope"]
    terms["total"] = math.sqrt(sum(terms[name] ** 2 for name in ("ktc", "sources", "filters_reference", "detectors", "handover")))
    return terms


def wrdata_names(path):
    path = Path(path)
    if not path.is_file():
        raise timecode.MeasurementError(f"{path}: no such file")
    return timecode.column_names(path.read_text().split("\n", 1)[0])[1:]


def noise(folder):
    folder = Path(folder)
    names = wrdata_names(folder / "noise.txt")
    wave = timecode.load_wrdata(folder / "noise.txt", names, scale="frequency")
    filters = [name for name in names if ".xfilt_" in name]
    references = [name for name in names if ".xref" in name]
    if "onoise_spectrum" not in names or not filters or not references:
        raise timecode.MeasurementError("noise.txt needs the total, a gate filter and the reference")
    sources = {"frequency": wave["frequency"], "total": wave["onoise_spectrum"],
               "filter": np.sqrt(sum(wave[name] ** 2 for name in filters)),
               "reference": np.sqrt(sum(wave[name] ** 2 for name in references))}

    names = wrdata_names(folder / "detector.txt")
    arm = [name for name in names if ".xcross_" in name]
    if not {"inoise_spectrum", "onoise_spectrum"} <= set(names) or not arm:
        raise timecode.MeasurementError("detector.txt needs both spectra and the arm gate")
    wave = timecode.load_wrdata(folder / "detector.txt", names, scale="frequency")
    if np.any(wave["inoise_spectrum"] <= 0):
        raise timecode.MeasurementError("detector.txt: input noise not positive")
    detector = {"frequency": wave["frequency"], "density": wave["inoise_spectrum"],
                "gain": wave["onoise_spectrum"] / wave["inoise_spectrum"],
                "arm": np.sqrt(sum(wave[name] ** 2 for name in arm))}

    names = [name for name in wrdata_names(folder / "handover.txt") if name != "onoise_spectrum"]
    if not names:
        raise timecode.MeasurementError("handover.txt holds no gate of the handover")
    wave = timecode.load_wrdata(folder / "handover.txt", names, scale="frequency")
    handover = {"frequency": wave["frequency"], "density": np.sqrt(sum(wave[name] ** 2 for name in names))}

    names = wrdata_names(folder / "ramp.txt")
    if len(names) != 4:
        raise timecode.MeasurementError(f"ramp.txt holds {len(names)} nets, not node, detector, armed crossing and enable")
    vdd = log_value(folder, "supply_v")
    threshold = log_value(folder, "detector_threshold_v")
    swing = log_value(folder, "ramp_start_v") - threshold
    current = log_value(folder, "source_current_ua") * 1e-6
    timing = ramp_timing(timecode.load_wrdata(folder / "ramp.txt", names), names, threshold, vdd)
    kelvin = deck_parameter(folder, "temp") + 273.15
    terms = noise_terms(kelvin, swing, current, sources, detector, handover, timing)

    print(f"swing_v = {swing:.4f}")
    print(f"ramp_ns = {NODE_CAPACITANCE * swing / current * 1e9:.4f}")
    print(f"k_ns_per_v = {1 / timing['slope'] * 1e9:.4f}")
    print(f"detector_delay_ps = {timing['detector_delay'] * 1e12:.1f}")
    print(f"arm_delay_ps = {timing['arm_delay'] * 1e12:.1f}")
    print(f"enable_delay_ps = {timing['enable_delay'] * 1e12:.1f}")
    print(f"rsil_filter_uv = {terms['filter'] / math.sqrt(2) * 1e6:.2f}")
    print(f"reference_uv = {terms['reference'] * 1e6:.2f}")
    print(f"detector_jitter_fs = {terms['detector'] / timing['slope'] * 1e15:.1f}")
    print(f"arm_jitter_fs = {terms['arm_jitter'] * 1e15:.1f}")
    print(f"enable_jitter_fs = {terms['enable_jitter'] * 1e15:.1f}")
    print(f"ktc_uv = {terms['ktc'] * 1e6:.2f}")
    print(f"sources_uv = {terms['sources'] * 1e6:.2f}")
    print(f"filters_reference_uv = {terms['filters_reference'] * 1e6:.2f}")
    print(f"detectors_uv = {terms['detectors'] * 1e6:.2f}")
    print(f"handover_uv = {terms['handover'] * 1e6:.2f}")
    print(f"input_noise_uv = {terms['total'] * 1e6:.2f}")


SWITCH_CELL = "bootstrap_switch"
INVERSION = 0.3
SWITCH_PAIRS = {"gate_source": ("g", "s"), "gate_drain": ("g", "d"), "drain_source": ("d", "s"),
                "drain_bulk": ("d", "b"), "source_bulk": ("s", "b"), "gate_bulk": ("g", "b")}


def subckt_devices(text, cell):
    """MOS devices of one subcircuit as (name, model, {terminal: net}), and its ports."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = [index for index, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{cell}\s", line)]
    if not start:
        raise timecode.MeasurementError(f"no subcircuit {cell}")
    ports = lines[start[0]].split()[2:]
    devices = []
    for line in lines[start[0] + 1:]:
        if re.match(r"(?i)\s*\.ends", line):
            break
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x") and re.match(r"(?i)sg13_(lv|hv)_[np]mos", words[5]):
            devices.append((words[0].lower(), words[5].lower(), dict(zip("dgsb", (net.lower() for net in words[1:5])))))
    if not devices:
        raise timecode.MeasurementError(f"no transistors in {cell}")
    return [port.lower() for port in ports], devices


def instances(text, cell):
    """Instance name and port nets of every top-level instance of cell."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() == cell:
            found[words[0].lower()] = [net.lower() for net in words[1:-1]]
    return found


def terminal_stress(wave, instance, ports, nets, devices, settle=0.0):
    """Largest voltage per terminal pair of every device of one instance, from settle on."""
    kept = wave["time"] >= settle
    if not np.any(kept):
        raise timecode.MeasurementError("no samples after the settling time")

    def voltage(net):
        if net in ports:
            net = nets[ports.index(net)]
        else:
            net = f"{instance}.{net}"
        if net in ("0", "gnd"):
            return np.zeros(np.count_nonzero(kept))
        if net not in wave:
            raise timecode.MeasurementError(f"no waveform of {net}")
        return wave[net][kept]

    stress = {}
    for name, model, terminals in devices:
        node = {terminal: voltage(net) for terminal, net in terminals.items()}
        pairs = {pair: float(np.max(np.abs(node[a] - node[b]))) for pair, (a, b) in SWITCH_PAIRS.items()}

        # with an inverted channel the oxide sees gate to source or drain, not gate to bulk
        sign = -1.0 if "pmos" in model else 1.0
        off = (sign * (node["g"] - node["s"]) < INVERSION) & (sign * (node["g"] - node["d"]) < INVERSION)
        pairs["gate_bulk_off"] = float(np.max(np.abs(node["g"] - node["b"])[off])) if np.any(off) else 0.0
        stress[name] = (model, pairs)
    return stress


def switch_stress(stress, thick="sg13_hv"):
    """Worst thin-oxide and thick-oxide figure, with the device and pair of each.

    Gate to bulk counts only while the channel is off."""
    worst = {"thin": (-1.0, "", ""), "thick": (-1.0, "", "")}
    for device, (model, pairs) in stress.items():
        kind = "thick" if model.startswith(thick) else "thin"
        for pair, value in pairs.items():
            if pair != "gate_bulk" and value > worst[kind][0]:
                worst[kind] = (value, device, pair)
    if worst["thin"][0] < 0:
        raise timecode.MeasurementError("no thin-oxide device")
    return worst


def gate_fall_delay(time, track, gate, source, vdd):
    """Delays from each falling track edge to the gate falling within vdd/2 of the input."""
    edges = timecode.falling_edges(time, track, vdd / 2)
    crossings = timecode.falling_edges(time, gate - source, vdd / 2)
    delays = [crossings[crossings > edge][0] - edge for edge in edges if np.any(crossings > edge)]
    if not delays:
        raise timecode.MeasurementError("the gate never falls after the track edge")
    return delays


def switch(folder):
    folder = Path(folder)
    ports, devices = subckt_devices((folder / "cells.spice").read_text(), SWITCH_CELL)
    placed = instances((folder / "run.sp").read_text(), SWITCH_CELL)
    if not placed:
        raise timecode.MeasurementError(f"no {SWITCH_CELL} in the deck")
    internal = sorted({net for _, _, terminals in devices for net in terminals.values()} - set(ports) - {"0"})
    names = [f"{instance}.{net}" for instance in placed for net in internal]
    names += sorted({net for nets in placed.values() for net in nets} - {"0"})
    wave = timecode.load_wrdata(folder / "switch.txt", names)

    # the first frame charges the boot capacitors from the operating point
    stress = {}
    for instance, nets in placed.items():
        for device, value in terminal_stress(wave, instance, ports, nets, devices, settle=4e-9).items():
            stress[f"{instance}.{device}"] = value
    for device, (model, pairs) in sorted(stress.items()):
        print(f"{device:16s} {model:13s} " + " ".join(f"{pair} {value:.3f}" for pair, value in pairs.items()))
    worst = switch_stress(stress)
    value, device, pair = worst["thin"]
    print(f"largest thin-oxide voltage: {device} {pair}")
    print(f"stress_v = {value:.4f}")
    value, device, pair = worst["thick"]
    if value >= 0:
        print(f"largest thick-oxide voltage: {device} {pair}")
        print(f"thick_stress_v = {value:.4f}")
    print(f"gate_bulk_v = {max(pairs['gate_bulk'] for _, pairs in stress.values()):.4f}")

    vdd = deck_parameter(folder, "vdd")
    delays = []
    for instance, nets in placed.items():
        track = nets[ports.index("trk")]
        if track != "0":
            delays += gate_fall_delay(wave["time"], wave[track], wave[f"{instance}.gate"], wave[nets[ports.index("in")]], vdd)
    print(f"gate_fall_ps = {max(delays) * 1e12:.1f}")


POLE = re.compile(r"^\s*pole\(\d+\)\s*=\s*(\S+?),\s*(\S+)\s*$", re.M)


def poles_from_log(text):
    try:
        poles = [complex(float(real), float(imaginary)) for real, imaginary in POLE.findall(text)]
    except ValueError as error:
        raise timecode.MeasurementError(f"unreadable pole ({error})") from None
    if not poles:
        raise timecode.MeasurementError("no poles in the log")
    return poles


def worst_resonance(poles, low=0.2e9, high=3e9):
    """Highest pole Q, |p| / (2 |Re p|), among poles whose natural frequency lies in the band,
    with its natural frequency in Hz. A real pole reads Q 0.5."""
    inside = [pole for pole in poles if low <= abs(pole) / (2 * math.pi) <= high]
    if any(pole.real >= 0 for pole in inside):
        raise timecode.MeasurementError("a pole in the band is not damped")
    found = [(abs(pole) / (2 * abs(pole.real)), abs(pole) / (2 * math.pi)) for pole in inside]
    if not found:
        raise timecode.MeasurementError(f"no stable pole between {low:.3g} and {high:.3g} Hz")
    return max(found)


def supply(folder):
    quality, frequency = worst_resonance(poles_from_log((Path(folder) / "run.log").read_text()))
    print(f"resonance_q = {quality:.3f}")
    print(f"resonance_ghz = {frequency / 1e9:.3f}")


HELD_NODES = ["s1p", "s1n", "s2p", "s2n"]
DETECTORS = {name: f"hit_{name[1:]}" for name in HELD_NODES}


def peak_after_boost(wave, name, vdd):
    """Highest value of a held node from the boost edge to its detector's first rise through half
    of vdd."""
    time = wave["time"]
    edges = timecode.rising_edges(time, wave["boost"], vdd / 2)
    if not len(edges):
        raise timecode.MeasurementError("no boost edge")
    after = time >= edges[0]
    switched = timecode.rising_edges(time[after], wave[DETECTORS[name]][after], vdd / 2)
    if not len(switched):
        raise timecode.MeasurementError(f"the detector of {name} never switches after the boost")
    return float(np.max(wave[name][after & (time <= switched[0])]))


def static_threshold(sweep, name, vdd):
    """Node voltage at which its detector's output falls through half of vdd in a rising sweep."""
    falls = timecode.falling_edges(sweep["v-sweep"], sweep[DETECTORS[name]], vdd / 2)
    if len(falls) != 1:
        raise timecode.MeasurementError(f"the detector of {name} switches {len(falls)} times in the sweep")
    return float(np.interp(falls[0], sweep["v-sweep"], sweep[name]))


def core_window(wave, sweep, vdd):
    """Headroom (lowest peak above its own detector's static threshold) and rail margin (vdd
    above the highest peak)."""
    windows = {name: (peak_after_boost(wave, name, vdd), static_threshold(sweep, name, vdd)) for name in HELD_NODES}
    headroom = min(peak - threshold for peak, threshold in windows.values())
    rail = vdd - max(peak for peak, _ in windows.values())
    return headroom, rail, windows


def core(folder):
    vdd = deck_parameter(folder, "vdd")
    columns = HELD_NODES + ["boost"] + list(DETECTORS.values())
    wave = timecode.load_wrdata(Path(folder) / "core.txt", columns)
    sweep = timecode.load_wrdata(Path(folder) / "core_dc.txt", columns, scale="v-sweep")
    headroom, rail, windows = core_window(wave, sweep, vdd)
    for name, (peak, threshold) in windows.items():
        print(f"peak_{name[1:]}_mv = {peak * 1e3:.1f}")
        print(f"threshold_{name[1:]}_mv = {threshold * 1e3:.1f}")
    print(f"headroom_mv = {headroom * 1e3:.1f}")
    print(f"rail_margin_mv = {rail * 1e3:.1f}")


if __name__ == "__main__":
    try:
        {"startup": startup, "noise": noise, "supply": supply, "core": core, "switch": switch}[sys.argv[1]](os.environ.get("SIGNOFF_DIR", "."))
    except (timecode.MeasurementError, KeyError, IndexError, OSError) as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)

"""Parameters of the real-number notch model from block runs, and runs of the model in Icarus."""

import math
import subprocess
from pathlib import Path

import numpy as np

import spicerun
import timecode

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "notch_run.vvp"
PERIOD = 2e-9
RATE = 1 / PERIOD
FRAME = 4e-9
FULL_SCALE = 0.5
COMMON_MODE = 0.6

HARMONICS = 40

# parameters of the model file, each with the unit and scale of its printed figure
UNITS = {"sample_a": "ps", "sample_b": "ps", "boost_a": "ps", "boost_b": "ps", "offset_a": "ps", "offset_b": "ps",
         "delay_step": "ps", "line1": "ps_per_v", "line2": "ps_per_v", "shift1": "ps_per_v", "shift2": "ps_per_v"}
for half in ("c1p", "c1n", "c2p", "c2n"):
    UNITS.update({f"{half}0": "ps", f"{half}1": "ps_per_v", f"{half}2": "ps_per_v2", f"{half}3": "ps_per_v3"})
for harmonic in range(1, HARMONICS + 1):
    UNITS.update({f"own_cos_{harmonic}": "mv", f"own_sin_{harmonic}": "mv"})
PARAMETERS = list(UNITS)
SCALES = {"ps": 1e12, "mv": 1e3}

# held levels of the converter deck a frame, single-ended above common mode on the p side
# (channel 1, channel 2); the n side holds the negative. The supply steps between frames 10 and 11
VTC_LEVELS = [(0, 0), (-0.125, 0), (-0.0625, 0), (0, 0), (0.0625, 0), (0.125, 0),
              (0, -0.125), (0, -0.0625), (0, 0.0625), (0, 0.125), (0, 0), (0, 0)]
VTC_STEP = 0.03
BOOST = 2.7e-9
# full-scale edges at slow_hot come up to 1.57 ns after the deck's boost, and its next clear
# starts at 1.6 ns, so every edge of a frame comes before it
CONVERSION = 1.6e-9

# supply step of the lock deck, after the lock window
LOCK_STEP = 0.03


def figure_name(name):
    return f"model_{name}_{UNITS[name]}"


def scale(name):
    return SCALES[UNITS[name].split("_")[0]]


def figures(params):
    """Printed figures of the parameters, in picoseconds and millivolts."""
    return {figure_name(name): params[name] * scale(name) for name in PARAMETERS}


def from_figures(values):
    """Parameters back from the printed figures; a missing one is an error."""
    missing = [figure_name(name) for name in PARAMETERS if figure_name(name) not in values]
    if missing:
        raise timecode.MeasurementError("no figure " + ", ".join(missing))
    return {name: float(values[figure_name(name)]) / scale(name) for name in PARAMETERS}


def cubic_fit(levels, times):
    """Coefficients c0 to c3 of c0 + c1 x + c2 x^2 + c3 x^3 through the points, least squares."""
    levels, times = np.asarray(levels, float), np.asarray(times, float)
    if len(levels) != len(times) or len(np.unique(levels)) < 5 or not np.all(np.isfinite(times)):
        raise timecode.MeasurementError(f"{len(np.unique(levels))} levels and {len(times)} times for a cubic")
    return list(np.polynomial.polynomial.polyfit(levels, times, 3))


def first_rise(time, value, low, high, level):
    edges = timecode.rising_edges(time, value, level)
    edges = edges[(edges >= low) & (edges < high)]
    if not len(edges):
        raise timecode.MeasurementError(f"no rising edge between {low * 1e9:.3f} and {high * 1e9:.3f} ns")
    return edges[0]


def converter_frames(wave, vdd, frames=len(VTC_LEVELS)):
    """Boost, channel 1 crossings and output edges of every frame, as arrays over frames. Frame 0
    starts from the operating point, where the output latches may already be set, so it reads NaN."""
    time = wave["time"]
    found = {name: [math.nan] for name in ("conv", "hit_1p", "hit_1n", "start", "stop")}
    for frame in range(1, frames):
        boost = first_rise(time, wave["conv"], frame * FRAME + BOOST - 0.2e-9, frame * FRAME + BOOST + 0.2e-9, vdd / 2)
        found["conv"].append(boost)
        for name in ("hit_1p", "hit_1n", "start", "stop"):
            found[name].append(first_rise(time, wave[name], boost, boost + CONVERSION, vdd / 2))
    return {name: np.array(edges) for name, edges in found.items()}


def converter_parameters(edges, step=VTC_STEP):
    """Crossing time of each half against its level, and the crossings' shift per volt of supply."""
    levels = np.array(VTC_LEVELS)
    first = edges["hit_1p"] - edges["conv"], edges["hit_1n"] - edges["conv"]
    second = edges["start"] - edges["hit_1p"], edges["stop"] - edges["hit_1n"]
    channel1 = [1, 2, 3, 4, 5]
    channel2 = [6, 7, 3, 8, 9]
    params = {}
    for half, sign, index in (("p", 1, 0), ("n", -1, 1)):
        for k, value in enumerate(cubic_fit(sign * levels[channel1, 0], first[index][channel1])):
            params[f"c1{half}{k}"] = value
        for k, value in enumerate(cubic_fit(sign * levels[channel2, 1], second[index][channel2])):
            params[f"c2{half}{k}"] = value
    params["shift1"] = float(np.mean([(times[11] - times[10]) / step for times in first]))
    params["shift2"] = float(np.mean([(times[11] - times[10]) / step for times in second]))
    return params


def slopes(params):
    """Differential slope of each channel (STOP - START against the held difference), s/V."""
    return [(params[f"c{channel}p1"] + params[f"c{channel}n1"]) / 2 for channel in (1, 2)]


def own_swing(time, drawn, frequencies, impedance, boost_a, boost_b, begin=40e-9):
    """Fourier coefficients (cos, sin) of the ip's own supply swing over a frame, from phase A's
    ph edge: the current that one phase draws over frame 10 of the converter deck, again 2 ns
    later for phase B, each placed on its own boost, through the supply impedance."""
    grid = begin + np.arange(400) * FRAME / 400
    spectrum = np.fft.rfft(np.interp(grid, time, drawn)) / len(grid)
    harmonics = np.arange(1, HARMONICS + 1)
    if len(frequencies) != HARMONICS or not np.allclose(frequencies, harmonics / FRAME, rtol=1e-6):
        raise timecode.MeasurementError("the impedance is not given at the frame harmonics")
    omega = 2 * np.pi * harmonics / FRAME
    phases = np.exp(-1j * omega * (boost_a - BOOST)) + np.exp(-1j * omega * (FRAME / 2 + boost_b - BOOST))
    swing = -impedance * spectrum[1:HARMONICS + 1] * phases
    params = {}
    for harmonic, value in zip(harmonics, swing):
        params[f"own_cos_{harmonic}"] = 2 * value.real
        params[f"own_sin_{harmonic}"] = -2 * value.imag
    return params


def swing_waveform(params, time):
    return sum(params[f"own_cos_{k}"] * np.cos(2 * np.pi * k * time / FRAME)
               + params[f"own_sin_{k}"] * np.sin(2 * np.pi * k * time / FRAME) for k in range(1, HARMONICS + 1))


def converter_run(ref_current, vdd, lock, code):
    """Converter and impedance parameters; channel 2 is sampled as long before the boost as in
    phase A of the lock run at this code."""
    hold = lock["boost_a"] - lock["sample_a"] - lock["offset_a"] - code * lock["delay_step"]
    if not 0.05e-9 < hold < BOOST - 1.3e-9:
        raise timecode.MeasurementError(f"channel 2 samples {hold * 1e9:.3f} ns before the boost")
    _, folder = spicerun.run("vtc", "vtc", {"ref_current": ref_current, "step": VTC_STEP, "hold2": hold}, minutes=20)
    wave = timecode.load_wrdata(folder / "vtc.txt", ["conv_a", "xvtc_a.hit_1p", "xvtc_a.hit_1n", "start", "stop", "i(vsupply)"])
    edges = {"time": wave["time"], "conv": wave["conv_a"], "hit_1p": wave["xvtc_a.hit_1p"],
             "hit_1n": wave["xvtc_a.hit_1n"], "start": wave["start"], "stop": wave["stop"]}
    params = converter_parameters(converter_frames(edges, vdd))
    _, folder = spicerun.run("supply_ac", "supply_ac", minutes=5)
    impedance = timecode.load_wrdata(folder / "impedance.txt", ["impedance_re", "impedance_im"], scale="frequency")
    params.update(own_swing(wave["time"], -wave["i(vsupply)"], impedance["frequency"],
                            impedance["impedance_re"] + 1j * impedance["impedance_im"], lock["boost_a"], lock["boost_b"]))
    return params


def preceding(edges, instants):
    """Each instant less the last edge before it."""
    index = np.searchsorted(edges, instants) - 1
    if np.any(index < 0):
        raise timecode.MeasurementError("an instant comes before the first frame edge")
    return instants - edges[index]


def phase_timing(wave, mode, vdd, low, high):
    """Channel 1 sampling instant and boost after each phase's ph edge, and channel 2's delay,
    averaged over the frames between low and high."""
    time = wave["time"]
    channel2 = "trk2x" if mode else "trk2s"
    timing = {}
    for phase, frame_edges in (("a", timecode.rising_edges(time, wave["ph"], vdd / 2)),
                               ("b", timecode.falling_edges(time, wave["ph"], vdd / 2))):
        first = timecode.falling_edges(time, wave[f"trk1_{phase}"], vdd / 2)
        second = timecode.falling_edges(time, wave[f"{channel2}_{phase}"], vdd / 2)
        boosts = timecode.rising_edges(time, wave[f"conv_{phase}"], vdd / 2)
        # channel 2's instant must fall inside the window too
        first = first[(first > low) & (first + 1.9e-9 < high)]
        boosts = boosts[(boosts > low) & (boosts < high)]
        delays = [second[(second > edge - 0.2e-9) & (second < edge + 1.9e-9)] for edge in first]
        if not len(first) or not len(boosts) or any(len(delay) != 1 for delay in delays):
            raise timecode.MeasurementError(f"phase {phase}: no clean sampling instants between {low:.3g} and {high:.3g} s")
        timing[f"sample_{phase}"] = float(np.mean(preceding(frame_edges, first)))
        timing[f"boost_{phase}"] = float(np.mean(preceding(frame_edges, boosts)))
        timing[f"realised_{phase}"] = float(np.mean([delay[0] - edge for delay, edge in zip(delays, first)]))
    return timing


def lock_parameters(wave, mode, code, step_ps, vdd, begin, step_at, stop):
    """Frame timing before the supply step, its shift per volt after it, and the reference current."""
    before = phase_timing(wave, mode, vdd, begin, step_at)
    after = phase_timing(wave, mode, vdd, step_at + FRAME / 2, stop)
    params = {name: before[name] for name in ("sample_a", "sample_b", "boost_a", "boost_b")}
    params["delay_step"] = step_ps
    for phase in "ab":
        params[f"offset_{phase}"] = before[f"realised_{phase}"] - code * step_ps
    params["line1"] = np.mean([after[f"sample_{p}"] - before[f"sample_{p}"] for p in "ab"]) / LOCK_STEP
    params["line2"] = np.mean([after[f"realised_{p}"] - before[f"realised_{p}"] for p in "ab"]) / LOCK_STEP
    window = (wave["time"] > begin) & (wave["time"] < step_at)
    current = abs(float(np.mean(wave["i(vref_sense)"][window])))
    if not current > 0:
        raise timecode.MeasurementError("no reference current in the lock run")
    return params, current


def write_parameters(path, params, stimulus):
    lines = [f"{name} {params[name]:.9e}" for name in PARAMETERS]
    lines += [f"{name} {value:.9e}" for name, value in stimulus.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_edges(path):
    """START and STOP edge times of a model run, one 'start TIME' or 'stop TIME' a line."""
    path = Path(path)
    if not path.is_file():
        raise timecode.MeasurementError(f"{path}: no such file")
    edges = {"start": [], "stop": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in edges:
            raise timecode.MeasurementError(f"{path}:{number}: unreadable line {line!r}")
        try:
            edges[words[0]].append(float(words[1]))
        except ValueError:
            raise timecode.MeasurementError(f"{path}:{number}: unreadable time {words[1]!r}") from None
    for name, times in edges.items():
        if len(times) < 2 or np.any(np.diff(times) <= 0):
            raise timecode.MeasurementError(f"{path}: {len(times)} {name} edges, or not in order")
    return np.array(edges["start"]), np.array(edges["stop"])


def run(params, folder, name, count, **stimulus):
    """Model record of count samples, and its time reference."""
    if not MODEL.is_file():
        raise timecode.MeasurementError(f"{MODEL} is not built (make model)")
    settings = {"frequency": 100e6, "amplitude1": 0.0, "amplitude2": 0.0, "arrival": 0.0, "ripple": 0.0,
                "ripple_hz": 96e6, "code": 15, "mode": 1, "slots": count, "lead": 8}
    unknown = set(stimulus) - set(settings)
    if unknown:
        raise timecode.MeasurementError("unknown stimulus " + ", ".join(sorted(unknown)))
    settings.update(stimulus)
    folder = Path(folder)
    write_parameters(folder / f"{name}.params", params, settings)
    result = subprocess.run(["vvp", "-n", str(MODEL), f"+params={name}.params", f"+edges={name}.edges"],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise timecode.MeasurementError(f"model run {name}: {(result.stdout + result.stderr).strip()[-300:]}")
    starts, stops = read_edges(folder / f"{name}.edges")
    return timecode.placed_record(starts, stops, settings["lead"] * PERIOD, PERIOD, count)


def realised_delay(params, code):
    return (params["offset_a"] + params["offset_b"]) / 2 + code * params["delay_step"]


def null_depth(params, folder, code=15, frequency=100e6, arrival=None, ripple=0.03, ripple_hz=96e6, mode=1, tag="model"):
    """Output with both channels against channel 1 alone, dB; positive is rejection."""
    return null_phasors(params, folder, code, frequency, arrival, ripple, ripple_hz, mode, tag)[0]


def null_phasors(params, folder, code=15, frequency=100e6, arrival=None, ripple=0.03, ripple_hz=96e6, mode=1, tag="model"):
    """Null depth, and the phasors of channel 1 alone and of the residue."""
    if arrival is None:
        arrival = realised_delay(params, code)
    record, reference = run(params, folder, f"{tag}_single", 25, frequency=frequency, amplitude1=FULL_SCALE,
                            code=code, mode=mode)
    (single,) = timecode.tone_phasors(record, [frequency], RATE, reference)
    record, reference = run(params, folder, f"{tag}_null", 125, frequency=frequency, amplitude1=FULL_SCALE,
                            amplitude2=FULL_SCALE, arrival=arrival, ripple=ripple, ripple_hz=ripple_hz,
                            code=code, mode=mode)
    tones = [frequency] + ([ripple_hz, abs(frequency - ripple_hz), frequency + ripple_hz] if ripple else [])
    residue = timecode.tone_phasors(record, tones, RATE, reference)[0]
    return timecode.ratio_db(abs(single), abs(residue)), single, residue


def spurious_free_range(record, bin_index):
    """Fundamental over the largest other bin of a coherent record, dB; DC is left out."""
    spectrum = np.abs(np.fft.rfft(np.asarray(record, float) - np.mean(record)))
    if not 0 < bin_index < len(spectrum) - 1:
        raise timecode.MeasurementError(f"tone bin {bin_index} outside the {len(spectrum)}-bin spectrum")
    others = np.delete(spectrum[1:], bin_index - 1)
    return timecode.ratio_db(spectrum[bin_index], float(np.max(others)))


SFDR_SAMPLES = 256
SFDR_BIN = 23


def sfdr(params, folder):
    """Single channel, full scale, coherent 256-sample record at 23/256 of the sample rate."""
    frequency = SFDR_BIN * RATE / SFDR_SAMPLES
    record, _ = run(params, folder, "model_sfdr", SFDR_SAMPLES, frequency=frequency, amplitude1=FULL_SCALE)
    return spurious_free_range(record, SFDR_BIN)

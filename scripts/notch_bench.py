"""Whole-circuit benches of the notch, run by signoff at one corner and sample.

The decks are benches/lock.sp, codes.sp and whole.sp. Every bench first runs the timing blocks
alone (servo, bias, lines and edge_gen, with the sequencer's phases from bench sources and kit
devices as the switches' loads) until the servo has locked. That run gives the servo's locked
control, which presets the whole circuit, and the realised delay between the channels' sampling
instants. The whole-circuit runs then start locked.
"""

import math
import os
import sys

import numpy as np

import blockpower
import notchmodel
import post
import spicerun
import timecode

PERIOD = 2e-9
RATE = 1 / PERIOD
FRAME = 4e-9
# vctl over 150 to 190 ns came within 0.3 mV of its 400 to 440 ns mean at every corner, where
# fast_hot is the slowest to lock
LOCK_TIME = 150e-9
# the whole circuit starts locked and past the hold-off, so four frames settle the record;
# --at settle=... lengthens it to show that the record no longer moves
SETTLE = float(os.environ.get("SIGNOFF_SETTLE") or 16e-9)
# go periods that the codes deck holds each code for
CODE_PERIODS = 3
SERVO_CONTROL = "xnotch.xservo.vctl"
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))


def lock_run(code, mode, step=0.0):
    """Lock run of the timing blocks, and the end of its lock window; a supply step of step volts
    follows that window and lengthens the run by four frames."""
    end = LOCK_TIME + 40e-9
    params = {"code": code, "mode": mode, "stop": end}
    if step:
        params.update(step=step, step_at=end, stop=end + 4 * FRAME)
    _, folder = spicerun.run("lock", "lock", params, minutes=30)
    names = ["trk1_a", "trk2s_a", "trk2x_a", "trk1_b", "trk2s_b", "trk2x_b", "conv_a", "conv_b", "xservo.vctl", "go_a",
             "rep15", "vsn", "vsp", "ph", "i(vref_sense)"]
    return timecode.load_wrdata(folder / "lock.txt", names), end, params["stop"]


def lock_figures(wave, mode, end):
    """Servo's locked control and the realised delay, channel 2 minus channel 1, of both phases."""
    late = (wave["time"] > LOCK_TIME) & (wave["time"] < end)
    control = float(np.mean(wave["xservo.vctl"][late]))
    drift = float(np.ptp(wave["xservo.vctl"][late]))
    delays = sampling_delays(wave, "", mode, LOCK_TIME, end)
    biases = {name: float(np.mean(wave[name][late])) for name in ("vsn", "vsp")}
    return control, drift, float(np.mean(delays)), float(np.ptp(delays)), biases


def lock(code, mode):
    wave, end, _ = lock_run(code, mode)
    return lock_figures(wave, mode, end)


def sampling_delays(wave, prefix, mode, begin, end=math.inf):
    """Channel 2's sampling instant less channel 1's, every frame of both phases from begin to end."""
    channel2 = "trk2x" if mode else "trk2s"
    delays = []
    for phase in "ab":
        first = timecode.falling_edges(wave["time"], wave[f"{prefix}trk1_{phase}"], VDD / 2)
        second = timecode.falling_edges(wave["time"], wave[f"{prefix}{channel2}_{phase}"], VDD / 2)
        for edge in first[(first > begin) & (first < end)]:
            following = second[(second > edge - 0.2e-9) & (second < edge + 1.9e-9)]
            if len(following) == 1:
                delays.append(following[0] - edge)
    if not delays:
        raise timecode.MeasurementError("no sampling instants of channel 2 follow channel 1")
    return np.array(delays)


def code_delays(biases):
    """Rising-edge delay of the line at each of the 16 codes."""
    _, folder = spicerun.run("codes", "codes", {**biases, "hold": CODE_PERIODS * FRAME}, minutes=20)
    wave = timecode.load_wrdata(folder / "codes.txt", ["go", "out", "c0", "c1", "c2", "c3"])
    return held_code_delays(wave, CODE_PERIODS)


def held_code_delays(wave, periods):
    """Delay from go to the line output at each code, from the last go edge of the periods that
    the code is held for; the first edges after a code change meet the banks still settling."""
    time = wave["time"]
    starts = timecode.rising_edges(time, wave["go"], VDD / 2)
    arrivals = timecode.rising_edges(time, wave["out"], VDD / 2)
    if len(starts) < 16 * periods:
        raise timecode.MeasurementError(f"{len(starts)} go edges for 16 codes of {periods} periods")
    delays = []
    for code in range(16):
        start = starts[code * periods + periods - 1]
        applied = sum((np.interp(start, time, wave[f"c{bit}"]) > VDD / 2) << bit for bit in range(4))
        if applied != code:
            raise timecode.MeasurementError(f"code {applied} is applied where code {code} is read")
        later = arrivals[(arrivals > start) & (arrivals < start + FRAME)]
        if not len(later):
            raise timecode.MeasurementError(f"no line output within a frame of code {code}'s edge")
        delays.append(later[0] - start)
    return np.array(delays)


def step_figures(delays):
    """Mean step, worst departure of a single step from it, and the count of steps that go backwards."""
    steps = np.diff(delays)
    mean = (delays[-1] - delays[0]) / (len(delays) - 1)
    return mean, float(np.max(np.abs(steps - mean)) / mean), int(np.sum(steps <= 0))


def whole(name, params, stop):
    values, folder = spicerun.run(name, "whole", {**params, "stop": stop}, minutes=60)
    path = folder / f"{name}.txt"
    (folder / "whole.txt").replace(path)
    return values, path


def record(path, count):
    return placed_record(timecode.load_wrdata(path, ["start", "stop"]), count)[0]


def placed_record(wave, count):
    starts = timecode.rising_edges(wave["time"], wave["start"], VDD / 2)
    stops = timecode.rising_edges(wave["time"], wave["stop"], VDD / 2)
    return timecode.placed_record(starts, stops, SETTLE, PERIOD, count)


def stop_time(count):
    return SETTLE + (count + 1.5) * PERIOD


def line_code(text):
    """The delay code from a parameter, which signoff passes as a number such as 8.0."""
    value = float(text)
    if value != int(value) or not 0 <= value <= 15:
        raise timecode.MeasurementError(f"delay code {text} is not one of 0 to 15")
    return int(value)


def base(vctl, **changes):
    params = {"vctl": vctl, "code": 15, "mode": 1, "duty": 0.5, "ripple": 0.03,
              "ripple_hz": 96e6, "freqa": 100e6, "freqb": 20e6, "amp1a": 0, "amp1b": 0, "amp2a": 0,
              "amp2b": 0, "tau": 0, "dc1": 0, "dc2": 0}
    params.update(changes)
    return params


def model_parameters(wave, code, step, end, stop):
    """The model's parameters from this bench's lock run and code sweep and a converter run at
    the lock run's reference current, each printed."""
    params, current = notchmodel.lock_parameters(wave, 1, code, step, VDD, LOCK_TIME, end, stop)
    params.update(notchmodel.converter_run(current, VDD, params, code))
    slope1, slope2 = notchmodel.slopes(params)
    swing = notchmodel.swing_waveform(params, np.arange(400) * FRAME / 400)
    print(f"model_own_swing_pp_mv = {np.ptp(swing) * 1e3:.2f}")
    print(f"model_reference_ua = {current * 1e6:.3f}")
    print(f"model_k1_ns_per_v = {slope1 * 1e9:.4f}")
    print(f"model_k2_ns_per_v = {slope2 * 1e9:.4f}")
    print(f"model_gain_error_pct = {(slope2 / slope1 - 1) * 100:.3f}")
    for name, value in notchmodel.figures(params).items():
        print(f"{name} = {value:.6g}")
    return params


def model_null(params, code):
    folder = spicerun.environment()[2]
    depth, single, residue = notchmodel.null_phasors(params, folder, code)
    gain_error, timing_error = timecode.residue_split(single, residue, 100e6)
    print(f"model_realised_delay_ps = {notchmodel.realised_delay(params, code) * 1e12:.2f}")
    print(f"model_null_gain_error_pct = {gain_error * 100:.3f}")
    print(f"model_null_timing_error_ps = {timing_error * 1e12:.3f}")
    print(f"model_null_depth_db = {depth:.3f}")
    print(f"model_sfdr_db = {notchmodel.sfdr(params, folder):.2f}")
    return depth


def model():
    code = line_code(os.environ.get("SIGNOFF_CODE", "15"))
    wave, end, stop = lock_run(code, 1, notchmodel.LOCK_STEP)
    _, _, _, _, biases = lock_figures(wave, 1, end)
    step, _, _ = step_figures(code_delays(biases))
    print(f"step_ps = {step * 1e12:.2f}")
    model_null(model_parameters(wave, code, step, end, stop), code)


def notch():
    code = line_code(os.environ.get("SIGNOFF_CODE", "15"))
    # a mismatch sample has no code sweep, so it gets no model either; no row reads the model
    # or the sweep at a sample
    seeded = bool(os.environ.get("SIGNOFF_SEED"))
    lock_wave, end, lock_stop = lock_run(code, 1, 0.0 if seeded else notchmodel.LOCK_STEP)
    vctl, drift, tau, spread, biases = lock_figures(lock_wave, 1, end)

    if not seeded:
        delays = code_delays(biases)
        step, error, inversions = step_figures(delays)
        print(f"line_code0_ps = {delays[0] * 1e12:.2f}")
        print(f"step_ps = {step * 1e12:.2f}")
        print(f"step_error_pct = {error * 100:.2f}")
        print(f"code_inversions = {inversions}")
    print(f"servo_control_v = {vctl:.5f}")
    print(f"realised_delay_ps = {tau * 1e12:.2f}")
    print(f"realised_delay_spread_ps = {spread * 1e12:.2f}")
    print(f"servo_drift_mv = {drift * 1e3:.3f}")

    # one channel alone, 25 samples and no ripple: a 96 MHz spur cannot be told from the
    # 100 MHz tone in so short a record, and it is no part of the 100 MHz output
    probes = [f"xnotch.{name}_{phase}" for phase in "ab" for name in ("trk1", "trk2x")] + [SERVO_CONTROL]
    _, path = whole("single", base(vctl, code=code, amp1a=0.5, ripple=0), stop_time(25))
    wave = timecode.load_wrdata(path, ["start", "stop", "vdd"] + probes)
    values, reference = placed_record(wave, 25)
    (single,) = timecode.tone_phasors(values, [100e6], RATE, reference)

    # the IP's own supply ringing, no external ripple
    print(f"vdd_pp_mv = {np.ptp(wave['vdd'][wave['time'] > SETTLE]) * 1e3:.2f}")

    # the arrival delay is the delay realised in this whole-circuit run, once its servo has
    # settled from the block run's control; the null run starts from the control it ends on
    late = wave["time"] > wave["time"][-1] - 30e-9
    realised = sampling_delays(wave, "xnotch.", 1, wave["time"][-1] - 30e-9)
    tau = float(np.mean(realised))
    vctl = float(np.mean(wave[SERVO_CONTROL][late]))
    print(f"whole_servo_control_v = {vctl:.5f}")
    print(f"whole_realised_delay_ps = {tau * 1e12:.2f}")
    print(f"whole_realised_spread_ps = {np.ptp(realised) * 1e12:.2f}")

    # nulling, 125 samples with the 96 MHz ripple and its sidebands on the interferer
    _, path = whole("null", base(vctl, code=code, amp1a=0.5, amp2a=0.5, tau=tau), stop_time(125))
    wave = timecode.load_wrdata(path, ["start", "stop"] + probes)
    values, null_reference = placed_record(wave, 125)
    if null_reference != reference:
        raise timecode.MeasurementError(f"records start {null_reference - reference:.3g} s apart in the clock")
    residue, ripple, lower, upper = timecode.tone_phasors(values, [100e6, 96e6, 4e6, 196e6], RATE, reference)
    gain_error, timing_error = timecode.residue_split(single, residue, 100e6)
    realised = sampling_delays(wave, "xnotch.", 1, SETTLE)
    print(f"null_realised_delay_ps = {np.mean(realised) * 1e12:.2f}")
    print(f"null_realised_spread_ps = {np.ptp(realised) * 1e12:.2f}")
    print(f"ripple_spur_ps = {abs(ripple) * 1e12:.4f}")
    print(f"sideband_4_dbc = {timecode.ratio_db(abs(lower), abs(single)):.2f}")
    print(f"sideband_196_dbc = {timecode.ratio_db(abs(upper), abs(single)):.2f}")
    print(f"single_ps = {abs(single) * 1e12:.3f}")
    print(f"residue_ps = {abs(residue) * 1e12:.4f}")
    print(f"gain_error_pct = {gain_error * 100:.3f}")
    print(f"timing_error_ps = {timing_error * 1e12:.3f}")
    depth = timecode.ratio_db(abs(single), abs(residue))
    print(f"null_depth_db = {depth:.3f}")

    if not seeded:
        model_depth = model_null(model_parameters(lock_wave, code, step, end, lock_stop), code)
        print(f"agreement_db = {abs(model_depth - depth):.3f}")


def bf():
    vctl, _, tau, _, _ = lock(15, 0)
    print(f"realised_delay_ps = {tau * 1e12:.2f}")
    # 20 and 200 MHz, each at half of full scale, with the 100 MHz ripple
    params = base(vctl, mode=0, ripple_hz=100e6, freqa=20e6, freqb=200e6,
                  amp1a=0.25, amp1b=0.25, amp2a=0.25, amp2b=0.25, tau=tau)
    _, path = whole("bf", params, stop_time(50))
    low, high, _ = timecode.tone_fit(record(path, 50), [20e6, 200e6, 100e6], RATE)
    # each tone is 0.25 V peak-to-peak differential, 0.125 V peak, on both channels
    print(f"gain_20_ps_per_v = {low / 0.125 * 1e12:.2f}")
    print(f"gain_200_ps_per_v = {high / 0.125 * 1e12:.2f}")
    print(f"gain_flatness_db = {abs(timecode.ratio_db(high, low)):.3f}")


def spur():
    vctl, _, _, _, _ = lock(15, 0)
    _, path = whole("quiet", base(vctl, mode=0, ripple_hz=100e6), stop_time(50))
    (spur_amplitude,) = timecode.tone_fit(record(path, 50), [100e6], RATE)
    _, path = whole("full", base(vctl, mode=0, ripple=0, freqa=20e6, amp1a=0.5), stop_time(25))
    (full,) = timecode.tone_fit(record(path, 25), [20e6], RATE)
    print(f"full_scale_ps = {full * 1e12:.3f}")
    print(f"spur_ps = {spur_amplitude * 1e12:.4f}")
    print(f"spur_dbc = {timecode.ratio_db(spur_amplitude, full):.3f}")


def power():
    vctl, _, _, _, _ = lock(15, 0)
    frames = 4
    params = base(vctl, mode=0, ripple=0, freqa=20e6, amp1a=0.5, amp2a=0.5)

    # the blocks' supply pins are split in a bench copy of the top level, each fed from the one
    # vdd node through its own 0 V source, which leaves the circuit as it is
    folder = spicerun.environment()[2]
    top, pins = blockpower.metered_top((spicerun.ROOT / "netlists" / "notch_top.spice").read_text())
    (folder / "notch_metered.spice").write_text(top)
    deck = folder / "power_metered.sp"
    deck.write_text(blockpower.metered_deck((spicerun.ROOT / "benches" / "whole.sp").read_text(), pins,
                                            "notch_metered.spice"))
    spicerun.run("power", "whole", {**params, "stop": SETTLE + frames * FRAME + 1e-9}, minutes=60, source=deck)

    begin, end = SETTLE, SETTLE + frames * FRAME
    wave = timecode.load_wrdata(folder / "whole.txt", ["vdd", "i(vsupply)"])
    total = blockpower.average_power(wave["time"], -wave["i(vsupply)"], VDD, begin, end)
    blocks = blockpower.block_power(folder / "blocks.txt", pins, VDD, begin, end)
    blockpower.check_sum(blocks, total)
    print(f"power_mw = {total * 1e3:.4f}")
    for cell, value in blocks.items():
        print(f"{blockpower.figure_name(cell)} = {value * 1e3:.4f}")


NODES = ["1p", "1n", "2p", "2n"]


def timing_probes():
    probes = []
    for phase in "ab":
        probes += [f"xnotch.conv_{phase}", f"xnotch.xvtc_{phase}.boost", f"xnotch.trk1_{phase}", f"xnotch.trk2s_{phase}"]
        probes += [f"xnotch.s{node}_{phase}" for node in NODES]
        probes += [f"xnotch.xvtc_{phase}.hit_{node}" for node in NODES]
        probes += [f"xnotch.xvtc_{phase}.xcontrol.cross_{node}" for node in ("1p", "1n")]
        probes += [f"xnotch.start_{phase}", f"xnotch.stop_{phase}"]
    return probes


def frames(wave, phase, begin):
    rises = timecode.rising_edges(wave["time"], wave[f"xnotch.conv_{phase}"], VDD / 2)
    return rises[(rises > begin) & (rises < wave["time"][-1] - FRAME)]


def window(wave, name, low, high):
    inside = (wave["time"] >= low) & (wave["time"] <= high)
    return wave["time"][inside], wave[name][inside]


def high_times(time, value):
    rises = timecode.rising_edges(time, value, VDD / 2)
    falls = timecode.falling_edges(time, value, VDD / 2)
    return [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]


# the lift is complete within this time of the boost crossing half supply
PEAK_WINDOW = 0.3e-9


def detector_thresholds():
    """Static switching point of each held node's detector, from a DC sweep of the array with the
    boost held at vdd."""
    _, folder = spicerun.run("threshold", "threshold", minutes=5)
    columns = post.HELD_NODES + list(post.DETECTORS.values())
    sweep = timecode.load_wrdata(folder / "threshold.txt", columns, scale="v-sweep")
    return {name: post.static_threshold(sweep, name, VDD) for name in post.HELD_NODES}


def held_headroom(wave, thresholds, begin):
    """Lowest margin of a held node's peak within PEAK_WINDOW after each boost edge of either
    phase from begin on, above its detector's static switching point."""
    time = wave["time"]
    margins = []
    for phase in "ab":
        boosts = timecode.rising_edges(time, wave[f"xnotch.xvtc_{phase}.boost"], VDD / 2)
        boosts = boosts[(boosts > begin) & (boosts < time[-1] - PEAK_WINDOW)]
        if not len(boosts):
            raise timecode.MeasurementError(f"no boost edge of phase {phase} after {begin:.3g} s")
        for edge in boosts:
            inside = (time >= edge) & (time <= edge + PEAK_WINDOW)
            for node in NODES:
                peak = np.max(wave[f"xnotch.s{node}_{phase}"][inside])
                margins.append(peak - thresholds[f"s{node}"])
    return min(margins)


def timing_run(name, vctl, **changes):
    _, path = whole(name, base(vctl, mode=0, ripple_hz=100e6, **changes), SETTLE + 5 * FRAME)
    return timecode.load_wrdata(path, ["start", "stop", "vdd"] + timing_probes())


def timing():
    vctl, _, _, _, _ = lock(15, 0)
    begin = SETTLE

    # code 0, 48 % duty, full scale with the positive halves lowest
    low = timing_run("timing_full", vctl, code=0, duty=0.48, dc1=-0.25, dc2=-0.25)
    # code 15, 52 % duty, 0.8 V peak-to-peak overrange
    over = timing_run("timing_over", vctl, code=15, duty=0.52, dc1=0.4, dc2=0.4)

    thresholds = detector_thresholds()
    rail, conversion, track, margin, early = [], [], [], [], 0
    for wave in (low, over):
        for phase in "ab":
            for trk in ("trk1", "trk2s"):
                time, value = window(wave, f"xnotch.{trk}_{phase}", begin, wave["time"][-1])
                track += high_times(time, value)
            for boost in frames(wave, phase, begin):
                hits = []
                for node in NODES:
                    time, held = window(wave, f"xnotch.s{node}_{phase}", boost, boost + 1.6e-9)
                    _, hit = window(wave, f"xnotch.xvtc_{phase}.hit_{node}", boost, boost + 1.6e-9)
                    crossing = timecode.rising_edges(time, hit, VDD / 2)
                    if len(crossing):
                        hits.append(crossing[0])
                    if wave is low and node.endswith("n"):
                        supply = float(np.interp(time[np.argmax(held)], wave["time"], wave["vdd"]))
                        rail.append(supply - float(np.max(held)))
                    # channel 2's armed crossing is its output latch
                    armed = {"1p": "xvtc_{}.xcontrol.cross_1p", "1n": "xvtc_{}.xcontrol.cross_1n", "2p": "start_{}",
                             "2n": "stop_{}"}[node]
                    time, level = window(wave, "xnotch." + armed.format(phase), boost - 1.2e-9, boost + 0.05e-9)
                    early += int(np.max(level) > VDD / 2)
                if wave is low:
                    conversion.append((max(hits) if len(hits) == 4 else math.inf) - boost)
                if wave is over:
                    samples = timecode.falling_edges(wave["time"], wave[f"xnotch.trk2s_{phase}"], VDD / 2)
                    margin.append(boost - samples[samples < boost][-1])

    starts = timecode.rising_edges(over["time"], over["start"], VDD / 2)
    stops = timecode.rising_edges(over["time"], over["stop"], VDD / 2)
    first = timecode.first_slot(starts, SETTLE, PERIOD)
    extra = 0
    for slot in range(int((over["time"][-1] - first) // PERIOD)):
        low_edge, high_edge = first + slot * PERIOD, first + (slot + 1) * PERIOD
        extra += abs(np.sum((starts >= low_edge) & (starts < high_edge)) - 1)
        extra += abs(np.sum((stops >= low_edge) & (stops < high_edge)) - 1)

    for name, threshold in thresholds.items():
        print(f"threshold_{name[1:]}_mv = {threshold * 1e3:.2f}")
    print(f"headroom_mv = {held_headroom(low, thresholds, begin) * 1e3:.2f}")
    print(f"rail_margin_mv = {min(rail) * 1e3:.2f}")
    print(f"conversion_ns = {max(conversion) * 1e9:.4f}")
    print(f"track_ns = {min(track) * 1e9:.4f}")
    print(f"start_margin_ps = {min(margin) * 1e12:.2f}")
    print(f"edge_errors = {extra}")
    print(f"early_crossings = {early}")


# the specification's conversion budget
CONVERSION_LIMIT = 1.2e-9


def enable_margin(time, enable, control, release):
    """Hold-off (release to the enable's rise) and the servo's settling from release, its control
    averaged over each frame and within 1 % of its final value."""
    rises = timecode.rising_edges(time, enable, VDD / 2)
    rises = rises[rises > release]
    if not len(rises):
        raise timecode.MeasurementError("the enable never rises after release")
    grid, smooth = post.frame_average(time, {"control": control}, FRAME)
    settle = post.settle_time(grid, smooth["control"], release)
    return rises[0] - release, settle


def conversions_after(time, boost, hits, begin):
    """Time from each boost edge after begin to the last of the four detector crossings that
    follow it within 1.6 ns; a frame with a crossing missing reads infinite."""
    times = []
    for edge in timecode.rising_edges(time, boost, VDD / 2):
        if edge <= begin or edge > time[-1] - 1.6e-9:
            continue
        inside = (time >= edge) & (time <= edge + 1.6e-9)
        last = 0.0
        for hit in hits:
            crossings = timecode.rising_edges(time[inside], hit[inside], VDD / 2)
            last = max(last, crossings[0] - edge if len(crossings) else math.inf)
        times.append(last)
    if not times:
        raise timecode.MeasurementError("no boost edge after the enable")
    return np.array(times)


def reset():
    ramp = 100e-9
    _, folder = spicerun.run("reset", "reset", {"ramp": ramp}, minutes=120)
    hits = {phase: [f"xnotch.xvtc_{phase}.hit_{node}" for node in NODES] for phase in "ab"}
    wave = timecode.load_wrdata(folder / "reset.txt", ["xnotch.xservo.vctl", "xnotch.en", "xnotch.conv_a", "xnotch.conv_b"]
                                + hits["a"] + hits["b"])
    time = wave["time"]
    hold_off, settle = enable_margin(time, wave["xnotch.en"], wave["xnotch.xservo.vctl"], ramp)
    conversions = np.concatenate([conversions_after(time, wave[f"xnotch.conv_{phase}"], [wave[name] for name in hits[phase]],
                                                    ramp + hold_off) for phase in "ab"])
    print(f"hold_off_ns = {hold_off * 1e9:.2f}")
    print(f"servo_settle_ns = {settle * 1e9:.2f}")
    print(f"hold_off_margin_ns = {(hold_off - settle) * 1e9:.2f}")
    print(f"frames_after_enable = {len(conversions)}")
    print(f"late_frames_after_enable = {int(np.sum(conversions > CONVERSION_LIMIT))}")
    print(f"conversion_after_enable_ns = {np.max(conversions) * 1e9:.4f}")


BENCHES = {"notch": notch, "model": model, "bf": bf, "spur": spur, "power": power, "timing": timing, "reset": reset}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except (spicerun.SimulationError, timecode.MeasurementError, KeyError, IndexError) as error:
        print(f"notch_bench: {error}", file=sys.stderr)
        sys.exit(1)

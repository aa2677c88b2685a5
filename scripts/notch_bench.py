"""Whole-circuit benches of the notch, run by signoff at one corner and sample.

Every bench first runs the timing blocks alone (servo, bias, lines, edge_gen and the switches
they drive, with ideal stand-ins for the sequencer's phases) until the servo has locked. That run
gives the servo's locked control, which presets the whole circuit, and the realised delay
between the channels' sampling instants. The whole-circuit runs then start locked.
"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy import integrate

import spicerun
import timecode

PERIOD = 2e-9
FRAME = 4e-9
RELEASE = 4e-9
LOCK_TIME = 600e-9
SETTLE = 44e-9
SERVO_CONTROL = "xnotch.xservo.vctl"
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))

BLOCK = """
* timing blocks alone, sequencer phases from ideal sources
vsupply vdd 0 {vdd}
vph ph 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vphf ph_f 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
vreset rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vmode mode_q 0 {vdd * mode}
vc0 c0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 c1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 c2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 c3 0 {vdd * floor(code / 8)}
vin in 0 0.6
xedges ph ph_f mode_q rep_a dl_a rep_b dl_b vsn vsp go_a go_b
+ trk1_a trk2s_a trk2x_a trk1_b trk2s_b trk2x_b conv_a conv_b force_a force_b clr_a clr_b vdd 0 edge_gen
xrep_a go_a rep_a 0 0 0 0 vsn vsp vdd 0 delay_line
xdl_a go_a dl_a c0 c1 c2 c3 vsn vsp vdd 0 delay_line
xrep_b go_b rep_b 0 0 0 0 vsn vsp vdd 0 delay_line
xdl_b go_b dl_b c0 c1 c2 c3 vsn vsp vdd 0 delay_line
xline15 go_a rep15 vdd vdd vdd vdd vsn vsp vdd 0 delay_line
xservo rep15 conv_a rst_n vsn vsp ivtc_a ivtc_b preset pbias nbias vdd 0 servo
xbias preset pbias nbias vdd 0 bias
* the switches each window drives, two per window
xs1_a in s1_a trk1_a vdd 0 bootstrap_switch
xs1n_a in s1n_a trk1_a vdd 0 bootstrap_switch
xs2s_a in s2s_a trk2s_a vdd 0 bootstrap_switch
xs2sn_a in s2sn_a trk2s_a vdd 0 bootstrap_switch
xs2x_a in s2x_a trk2x_a vdd 0 bootstrap_switch
xs2xn_a in s2xn_a trk2x_a vdd 0 bootstrap_switch
xs1_b in s1_b trk1_b vdd 0 bootstrap_switch
xs1n_b in s1n_b trk1_b vdd 0 bootstrap_switch
xs2s_b in s2s_b trk2s_b vdd 0 bootstrap_switch
xs2sn_b in s2sn_b trk2s_b vdd 0 bootstrap_switch
xs2x_b in s2x_b trk2x_b vdd 0 bootstrap_switch
xs2xn_b in s2xn_b trk2x_b vdd 0 bootstrap_switch
* held-node and reference loads
xcs1 s1_a 0 cap_cmim w=16.3u l=16.3u
xcs2 s2s_a 0 cap_cmim w=16.3u l=16.3u
xcs3 s2x_a 0 cap_cmim w=16.3u l=16.3u
xcs4 s1_b 0 cap_cmim w=16.3u l=16.3u
xcs5 s2s_b 0 cap_cmim w=16.3u l=16.3u
xcs6 s2x_b 0 cap_cmim w=16.3u l=16.3u
xra ivtc_a ivtc_a 0 0 sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb ivtc_b ivtc_b 0 0 sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.save v(trk1_a) v(trk2s_a) v(trk2x_a) v(trk1_b) v(trk2s_b) v(trk2x_b) v(conv_a) v(xservo.vctl) v(go_a) v(rep15)
.tran 20p {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata block.txt v(trk1_a) v(trk2s_a) v(trk2x_a) v(trk1_b) v(trk2s_b) v(trk2x_b) v(conv_a) v(xservo.vctl) v(go_a) v(rep15)
.endc
"""

WHOLE = """
.include $ROOT/benches/sources.spice
.ic v({control})={vctl}
.save v(start) v(stop) v(vdd) i(vsupply) {probes}
.tran 20p {stop}
.control
run
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(start) v(stop) v(vdd) i(vsupply) {probes}
.endc
"""


def log(message):
    print(message, file=sys.stderr)


def lock(code, mode):
    """Servo's locked control and the realised delay, channel 2 minus channel 1, of both phases."""
    stop = LOCK_TIME + 40e-9
    values, folder = spicerun.run("block", BLOCK, {"code": code, "mode": mode, "stop": stop}, minutes=30)
    names = ["trk1_a", "trk2s_a", "trk2x_a", "trk1_b", "trk2s_b", "trk2x_b", "conv_a", "xservo.vctl", "go_a", "rep15"]
    wave = timecode.load_wrdata(folder / "block.txt", names)
    time_axis = wave["time"]
    late = time_axis > LOCK_TIME
    control = float(np.mean(wave["xservo.vctl"][late]))
    drift = float(np.ptp(wave["xservo.vctl"][late]))
    channel2 = "trk2x" if mode else "trk2s"
    delays = []
    for phase in "ab":
        first = timecode.falling_edges(time_axis, wave[f"trk1_{phase}"], VDD / 2)
        second = timecode.falling_edges(time_axis, wave[f"{channel2}_{phase}"], VDD / 2)
        first = first[first > LOCK_TIME]
        for edge in first:
            following = second[(second > edge - 0.2e-9) & (second < edge + 1.9e-9)]
            if len(following) == 1:
                delays.append(following[0] - edge)
    if not delays:
        raise timecode.MeasurementError("no sampling instants of channel 2 follow channel 1")
    return control, drift, float(np.mean(delays)), float(np.ptp(delays))


def whole(name, params, stop, probes=()):
    body = WHOLE.replace("{control}", SERVO_CONTROL).replace("{name}", name)
    body = body.replace("{probes}", " ".join(f"v({probe})" for probe in probes))
    begun = time.process_time()
    values, folder = spicerun.run(name, body, {**params, "stop": stop}, minutes=60)
    text = (folder / f"{name}.log").read_text()
    cpu = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    log(f"{name}: {values.get('points', 0):.0f} time points, {float(cpu[-1]) if cpu else math.nan:.0f} s analysis")
    return values, folder / f"{name}.txt"


def record(path, count):
    wave = timecode.load_wrdata(path, ["start", "stop"])
    starts = timecode.rising_edges(wave["time"], wave["start"], VDD / 2)
    stops = timecode.rising_edges(wave["time"], wave["stop"], VDD / 2)
    settled = starts[starts > SETTLE]
    origin = timecode.slot_origin(settled, PERIOD)
    first = origin + PERIOD * math.ceil((SETTLE - origin) / PERIOD)
    return timecode.sample_record(starts, stops, first, PERIOD, count)


def stop_time(count):
    return SETTLE + (count + 1.5) * PERIOD


def base(vctl, **changes):
    params = {"vctl": vctl, "code": 15, "mode": 1, "duty": 0.5, "release": RELEASE, "ripple": 0.03,
              "ripple_hz": 96e6, "freqa": 100e6, "freqb": 20e6, "amp1a": 0, "amp1b": 0, "amp2a": 0,
              "amp2b": 0, "tau": 0}
    params.update(changes)
    return params


def notch():
    vctl, drift, tau, spread = lock(15, 1)
    print(f"servo_control_v = {vctl:.5f}")
    print(f"realised_delay_ps = {tau * 1e12:.2f}")
    print(f"realised_delay_spread_ps = {spread * 1e12:.2f}")
    print(f"servo_drift_mv = {drift * 1e3:.3f}")

    # one channel alone, 25 samples: 100 MHz on bin 5
    _, path = whole("single", base(vctl, amp1a=0.5), stop_time(25))
    single = timecode.tone_amplitude(record(path, 25), 5)

    # nulling, 125 samples: 100 MHz on bin 25, 96 MHz ripple on bin 24
    _, path = whole("null", base(vctl, amp1a=0.5, amp2a=0.5, tau=tau), stop_time(125))
    residue = timecode.tone_amplitude(record(path, 125), 25)
    print(f"single_ps = {single * 1e12:.3f}")
    print(f"residue_ps = {residue * 1e12:.4f}")
    print(f"null_depth_db = {timecode.ratio_db(single, residue):.3f}")


def bf():
    vctl, _, tau, _ = lock(15, 0)
    print(f"realised_delay_ps = {tau * 1e12:.2f}")
    # 20 and 200 MHz on bins 2 and 20 of 50, each at half of full scale; ripple on bin 10
    params = base(vctl, mode=0, ripple_hz=100e6, freqa=20e6, freqb=200e6,
                  amp1a=0.25, amp1b=0.25, amp2a=0.25, amp2b=0.25, tau=tau)
    _, path = whole("bf", params, stop_time(50))
    samples = record(path, 50)
    low, high = timecode.tone_amplitude(samples, 2), timecode.tone_amplitude(samples, 20)
    print(f"gain_20_ps_per_v = {low / 0.25 * 1e12:.2f}")
    print(f"gain_200_ps_per_v = {high / 0.25 * 1e12:.2f}")
    print(f"gain_flatness_db = {abs(timecode.ratio_db(high, low)):.3f}")


def spur():
    vctl, _, _, _ = lock(15, 0)
    _, path = whole("quiet", base(vctl, mode=0, ripple_hz=100e6), stop_time(50))
    spur_amplitude = timecode.tone_amplitude(record(path, 50), 10)
    _, path = whole("full", base(vctl, mode=0, ripple=0, freqa=20e6, amp1a=0.5), stop_time(25))
    full = timecode.tone_amplitude(record(path, 25), 1)
    print(f"full_scale_ps = {full * 1e12:.3f}")
    print(f"spur_ps = {spur_amplitude * 1e12:.4f}")
    print(f"spur_dbc = {timecode.ratio_db(spur_amplitude, full):.3f}")


def power():
    vctl, _, _, _ = lock(15, 0)
    frames = 4
    params = base(vctl, mode=0, ripple=0, freqa=20e6, amp1a=0.5, amp2a=0.5)
    _, path = whole("power", params, SETTLE + frames * FRAME + 1e-9)
    wave = timecode.load_wrdata(path, ["vdd", "i(vsupply)"])
    window = (wave["time"] >= SETTLE) & (wave["time"] <= SETTLE + frames * FRAME)
    t = wave["time"][window]
    energy = integrate.trapezoid(-wave["i(vsupply)"][window] * VDD, t)
    print(f"power_mw = {energy / (t[-1] - t[0]) * 1e3:.4f}")


BENCHES = {"notch": notch, "bf": bf, "spur": spur, "power": power}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except (spicerun.SimulationError, timecode.MeasurementError, KeyError, IndexError) as error:
        print(f"notch_bench: {error}", file=sys.stderr)
        sys.exit(1)

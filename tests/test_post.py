import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import post  # noqa: E402
import timecode  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_white_noise_over_a_window():
    frequency = np.logspace(3, 13, 20001)
    density = np.full_like(frequency, 1e-12)
    duration = 0.3e-9
    charge = post.ramp_charge_noise(frequency, density, duration)
    assert charge == pytest.approx(math.sqrt(1e-24 * duration / 2), rel=0.01)


def test_longer_window_collects_more_noise():
    frequency = np.logspace(3, 13, 20001)
    density = np.full_like(frequency, 1e-12)
    short = post.ramp_charge_noise(frequency, density, 0.2e-9)
    long = post.ramp_charge_noise(frequency, density, 0.8e-9)
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    value = 0.5 * (1 - 0.5 * np.exp(-(time - 0.1e-6) / 50e-9) * (time > 0.1e-6)) + 0.25 * (time <= 0.1e-6)
    settle = post.settle_time(time, value, 0.1e-6)
    assert settle == pytest.approx(50e-9 * math.log(50), rel=0.01)


def test_settle_time_of_a_falling_and_a_rising_bias():
    time = np.linspace(0, 1e-6, 100001)
    rising = 1 - np.exp(-time / 20e-9)
    falling = 1 + np.exp(-time / 80e-9)
    assert post.settle_time(time, falling, 0.0) > post.settle_time(time, rising, 0.0)
    assert post.settle_time(time, falling, 0.0) == pytest.approx(80e-9 * math.log(100), rel=0.01)


@pytest.mark.parametrize("text, value", [("100n", 100e-9), ("10u", 10e-6), ("1.2", 1.2), ("96meg", 96e6)])
def test_spice_numbers(text, value):
    assert post.spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(timecode.MeasurementError):
        post.spice_number("ten ns")


def test_missing_noise_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("source_current_ua = 450\n")
    with pytest.raises(timecode.MeasurementError, match="no such file"):
        post.noise(tmp_path)


NOISE_FREQUENCY = np.logspace(6, 11, 5001)
FILTER_NAME = "onoise_n.xcore.xcontrol.xfilt_1p.nr1"
REFERENCE_NAME = "onoise_n.xcore.xcontrol.xref.nsg13_lv_nmos"
HANDOVER_NAME = "onoise_n.xcore.xcontrol.xen_p_2p.nsg13_lv_pmos"
ARM_NAME = "onoise_n.xcore.xcontrol.xcross_na_1p.nsg13_lv_nmos"


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def ramp_wave(order=(0.1e-9, 0.15e-9, 0.2e-9)):
    """Node falling at 1 V/ns through 0.5 V at 0.35 ns; detector, armed crossing and enable after it."""
    time = np.linspace(0, 1.2e-9, 12001)
    hit, armed, enable = (0.35e-9 + delay for delay in order)
    return {"time": time, "v(ramp_1p)": 0.85 - 1e9 * time,
            "v(xramp.xcontrol.hit_1p)": 1.2 * np.clip((time - hit) / 40e-12 + 0.5, 0, 1),
            "v(xramp.xcontrol.cross_b_1p)": 1.2 * np.clip((armed - time) / 40e-12 + 0.5, 0, 1),
            "v(xramp.en_2p)": 1.2 * np.clip((time - enable) / 100e-12 + 0.5, 0, 1)}


def noise_case(folder, current_line="source_current_ua = 600\n"):
    """A run folder with white densities whose terms are known by hand."""
    frequency = NOISE_FREQUENCY
    own, filter_density, reference = 4e-12, 2e-12, 1e-12
    write_columns(folder / "noise.txt", {"frequency": frequency,
                                         "onoise_spectrum": np.full_like(frequency, math.sqrt(own ** 2 + filter_density ** 2 + reference ** 2)),
                                         FILTER_NAME: np.full_like(frequency, filter_density),
                                         REFERENCE_NAME: np.full_like(frequency, reference)})
    # gain 10 to the armed crossing, where the arm gate puts 1e-12 A/rtHz into 50 fF
    arm = 1e-12 / (2 * np.pi * frequency * 50e-15)
    inverter = np.sqrt(16e-18 + (arm / 10) ** 2)
    write_columns(folder / "detector.txt", {"frequency": frequency, "inoise_spectrum": inverter,
                                            "onoise_spectrum": 10 * inverter, ARM_NAME: arm})
    # a white current of 1e-12 A/rtHz into 100 fF, seen above its pole
    write_columns(folder / "handover.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1.0),
                                            HANDOVER_NAME: 1e-12 / (2 * np.pi * frequency * 100e-15)})
    write_columns(folder / "ramp.txt", ramp_wave())
    (folder / "run.log").write_text("supply_v = 1.2\ndetector_threshold_v = 0.5\nramp_start_v = 0.8\n" + current_line)
    (folder / "run.sp").write_text("title\n.temp 27\n")


def test_missing_current_fails(tmp_path):
    noise_case(tmp_path, current_line="")
    with pytest.raises(timecode.MeasurementError, match="source_current_ua"):
        post.noise(tmp_path)


def test_noise_terms_of_white_densities(tmp_path, capsys):
    noise_case(tmp_path)
    post.noise(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    duration = 400e-15 * 0.3 / 600e-6
    node = lambda density: math.sqrt(density ** 2 * duration / 2) / 400e-15
    assert float(figures["detector_delay_ps"]) == pytest.approx(100, abs=0.5)
    assert float(figures["arm_delay_ps"]) == pytest.approx(50, abs=0.5)
    assert float(figures["enable_delay_ps"]) == pytest.approx(50, abs=0.5)
    assert float(figures["k_ns_per_v"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["ktc_uv"]) == pytest.approx(143.9, rel=0.01)
    assert float(figures["sources_uv"]) == pytest.approx(math.sqrt(2) * node(4e-12) * 1e6, rel=0.01)
    assert float(figures["rsil_filter_uv"]) == pytest.approx(node(2e-12) * 1e6, rel=0.01)
    assert float(figures["reference_uv"]) == pytest.approx(node(1e-12) * 0.25 / 0.3 * 1e6, rel=0.01)
    # 4 nV/rtHz to 1/(2 x 100 ps), two detectors an element
    assert float(figures["detectors_uv"]) == pytest.approx(math.sqrt(2) * 4e-9 * math.sqrt(5e9) * 1e6, rel=0.01)
    # 1e-12 A/rtHz over 50 ps into 100 fF, over a 12 V/ns slew; into 50 fF over a 30 V/ns slew
    enable = math.sqrt(1e-24 * 50e-12 / 2) / 100e-15 / 12e9
    arm = math.sqrt(1e-24 * 50e-12 / 2) / 50e-15 / 30e9
    assert float(figures["enable_jitter_fs"]) == pytest.approx(enable * 1e15, rel=0.02)
    assert float(figures["arm_jitter_fs"]) == pytest.approx(arm * 1e15, rel=0.02)
    assert float(figures["handover_uv"]) == pytest.approx(math.sqrt(2) * math.hypot(enable, arm) * 1e9 * 1e6, rel=0.02)
    parts = [float(figures[name]) for name in ("ktc_uv", "sources_uv", "filters_reference_uv", "detectors_uv", "handover_uv")]
    assert float(figures["input_noise_uv"]) == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-3)


def test_noise_without_the_handover_fails(tmp_path):
    noise_case(tmp_path)
    (tmp_path / "handover.txt").unlink()
    with pytest.raises(timecode.MeasurementError, match="no such file"):
        post.noise(tmp_path)


def test_noise_without_a_gate_filter_fails(tmp_path):
    noise_case(tmp_path)
    frequency = NOISE_FREQUENCY
    write_columns(tmp_path / "noise.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-12),
                                           REFERENCE_NAME: np.full_like(frequency, 1e-13)})
    with pytest.raises(timecode.MeasurementError, match="gate filter"):
        post.noise(tmp_path)


def test_noise_without_the_arm_gate_fails(tmp_path):
    noise_case(tmp_path)
    frequency = NOISE_FREQUENCY
    write_columns(tmp_path / "detector.txt", {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, 4e-9),
                                              "onoise_spectrum": np.full_like(frequency, 4e-8)})
    with pytest.raises(timecode.MeasurementError, match="arm gate"):
        post.noise(tmp_path)


def test_noise_with_a_missing_ramp_net_fails(tmp_path):
    noise_case(tmp_path)
    wave = ramp_wave()
    del wave["v(xramp.en_2p)"]
    write_columns(tmp_path / "ramp.txt", wave)
    with pytest.raises(timecode.MeasurementError, match="holds 3 nets"):
        post.noise(tmp_path)


def test_band_noise_scales_with_the_root_of_the_band():
    frequency = NOISE_FREQUENCY
    density = np.full_like(frequency, 4e-9)
    narrow = post.band_noise(frequency, density, 1e9)
    assert narrow == pytest.approx(4e-9 * math.sqrt(1e9 - 1e6), rel=1e-3)
    assert post.band_noise(frequency, density, 4e9) / narrow == pytest.approx(2.0, rel=0.01)


def test_band_noise_below_the_data_fails():
    with pytest.raises(timecode.MeasurementError, match="no noise points"):
        post.band_noise(NOISE_FREQUENCY, np.ones_like(NOISE_FREQUENCY), 1e5)


def test_edge_jitter_grows_with_the_transition_and_falls_with_the_slew():
    frequency = NOISE_FREQUENCY
    density = 1e-12 / (2 * np.pi * frequency * 100e-15)
    base = post.edge_jitter(frequency, density, 50e-12, 10e9)
    assert base == pytest.approx(math.sqrt(1e-24 * 25e-12) / 100e-15 / 10e9, rel=0.02)
    assert post.edge_jitter(frequency, density, 200e-12, 10e9) / base == pytest.approx(2.0, rel=0.02)
    assert post.edge_jitter(frequency, density, 50e-12, 20e9) / base == pytest.approx(0.5, rel=1e-6)


def test_edge_jitter_without_slew_fails():
    with pytest.raises(timecode.MeasurementError, match="slew"):
        post.edge_jitter(NOISE_FREQUENCY, np.ones_like(NOISE_FREQUENCY), 50e-12, 0.0)


def test_ramp_timing_of_known_edges():
    wave = {name.removeprefix("v(").removesuffix(")"): value for name, value in ramp_wave().items()}
    names = ["ramp_1p", "xramp.xcontrol.hit_1p", "xramp.xcontrol.cross_b_1p", "xramp.en_2p"]
    timing = post.ramp_timing(wave, names, 0.5, 1.2)
    assert [timing[name] for name in ("detector_delay", "arm_delay", "enable_delay")] == pytest.approx([100e-12, 50e-12, 50e-12], abs=0.5e-12)
    assert timing["slope"] == pytest.approx(1e9, rel=1e-6)
    assert timing["arm_slew"] == pytest.approx(30e9, rel=0.01)
    assert timing["enable_slew"] == pytest.approx(12e9, rel=0.01)


def test_ramp_timing_with_the_enable_before_the_crossing_fails():
    wave = {name.removeprefix("v(").removesuffix(")"): value for name, value in ramp_wave((0.1e-9, 0.15e-9, 0.12e-9)).items()}
    names = ["ramp_1p", "xramp.xcontrol.hit_1p", "xramp.xcontrol.cross_b_1p", "xramp.en_2p"]
    with pytest.raises(timecode.MeasurementError, match="out of order"):
        post.ramp_timing(wave, names, 0.5, 1.2)


def test_frame_average_removes_a_per_frame_kick():
    time = np.linspace(0, 200e-9, 20001)
    kick = 0.05 * (np.mod(time, 4e-9) < 0.2e-9)
    grid, smooth = post.frame_average(time, {"bias": 0.5 + kick})
    assert np.ptp(smooth["bias"][grid > 10e-9]) < 0.002
    assert np.mean(smooth["bias"]) == pytest.approx(0.5 + 0.05 * 0.2 / 4, rel=0.01)


def resonance(frequency, quality):
    omega = 2 * math.pi * frequency
    real = -omega / (2 * quality)
    imaginary = math.sqrt(omega ** 2 - real ** 2)
    return [complex(real, imaginary), complex(real, -imaginary)]


def test_resonance_of_a_known_pole_pair():
    quality, frequency = post.worst_resonance(resonance(0.5e9, 2.0))
    assert quality == pytest.approx(2.0, rel=1e-9)
    assert frequency == pytest.approx(0.5e9, rel=1e-9)


def test_worst_resonance_in_both_orders():
    low, high = resonance(0.6e9, 0.9), resonance(1.1e9, 3.0)
    assert post.worst_resonance(low + high)[0] == pytest.approx(3.0, rel=1e-9)
    assert post.worst_resonance(high + low)[0] == pytest.approx(3.0, rel=1e-9)


def test_resonance_outside_the_band_is_left_out():
    quality, _ = post.worst_resonance(resonance(5e9, 10.0) + resonance(0.4e9, 1.2))
    assert quality == pytest.approx(1.2, rel=1e-9)


def test_real_pole_reads_one_half():
    assert post.worst_resonance([complex(-2 * math.pi * 1e9, 0)])[0] == pytest.approx(0.5)


def test_undamped_pole_fails():
    with pytest.raises(timecode.MeasurementError, match="not damped"):
        post.worst_resonance([complex(0, 2 * math.pi * 1e9), complex(0, -2 * math.pi * 1e9)])


def test_poles_read_from_an_ngspice_log():
    poles = post.poles_from_log((CASES / "supply_poles.log").read_text())
    assert len(poles) == 5
    quality, frequency = post.worst_resonance(poles)
    assert quality == pytest.approx(0.8687, abs=1e-4)
    assert frequency == pytest.approx(0.5557e9, rel=1e-3)


def test_log_without_poles_fails():
    with pytest.raises(timecode.MeasurementError, match="no poles"):
        post.poles_from_log("Note: Simulation executed from .control section\n")


def test_garbled_pole_fails():
    with pytest.raises(timecode.MeasurementError, match="unreadable"):
        post.poles_from_log((CASES / "supply_poles_garbled.log").read_text())




def held_node(time, held, lift, slope, boost_at=1e-9):
    """A node held at held, lifted by lift at the boost, ramping down at slope V/s 50 ps after it."""
    after = np.clip(time - boost_at, 0.0, None)
    return held + lift * (time >= boost_at) - slope * np.clip(after - 50e-12, 0.0, None)


def detector(node, threshold, vdd):
    """An inverter output that is at vdd / 2 when its input is at threshold."""
    return vdd * np.clip(0.5 + (threshold - node) / 0.05, 0.0, 1.0)


def core_case(held_lift_threshold, vdd=1.2, lag=0.08):
    """A transient whose detectors switch lag volts late, and a sweep that gives their thresholds."""
    time = np.linspace(0, 3e-9, 30001)
    wave = {"time": time, "boost": vdd * (time >= 1e-9)}
    sweep = {"v-sweep": np.linspace(0.2, 0.9, 351)}
    for name, (held, lift, threshold) in zip(post.HELD_NODES, held_lift_threshold):
        wave[name] = held_node(time, held, lift, 1e9)
        wave[post.DETECTORS[name]] = detector(wave[name], threshold - lag, vdd) * (time >= 1e-9)
        sweep[name] = sweep["v-sweep"] - 0.001
        sweep[post.DETECTORS[name]] = detector(sweep["v-sweep"], threshold, vdd)
    return wave, sweep


FULL_SCALE = [(0.725, 0.25, 0.55), (0.475, 0.25, 0.56), (0.475, 0.25, 0.57), (0.725, 0.25, 0.50)]


def test_core_window_of_known_nodes():
    headroom, rail, windows = post.core_window(*core_case(FULL_SCALE), 1.2)
    assert headroom == pytest.approx(0.725 - 0.569, abs=1e-3)
    assert rail == pytest.approx(1.2 - 0.975, abs=1e-3)
    assert windows["s1n"] == pytest.approx((0.725, 0.559), abs=1e-3)


def test_core_window_picks_the_worst_nodes_in_both_orders():
    for case in (FULL_SCALE, FULL_SCALE[::-1]):
        headroom, rail, _ = post.core_window(*core_case(case), 1.2)
        assert headroom == pytest.approx(0.725 - 0.569, abs=1e-3)
        assert rail == pytest.approx(1.2 - 0.975, abs=1e-3)


def test_core_threshold_ignores_the_detector_lag():
    for lag in (0.0, 0.1):
        headroom, _, _ = post.core_window(*core_case(FULL_SCALE, lag=lag), 1.2)
        assert headroom == pytest.approx(0.156, abs=1e-3)


def test_core_window_without_boost_fails():
    wave, sweep = core_case(FULL_SCALE)
    wave["boost"] = 0 * wave["time"]
    with pytest.raises(timecode.MeasurementError, match="no boost"):
        post.core_window(wave, sweep, 1.2)


def test_core_window_with_a_silent_detector_fails():
    wave, sweep = core_case(FULL_SCALE)
    wave["hit_2p"] = 0 * wave["time"]
    with pytest.raises(timecode.MeasurementError, match="s2p never switches"):
        post.core_window(wave, sweep, 1.2)


def test_core_sweep_without_a_switch_fails():
    wave, sweep = core_case(FULL_SCALE)
    sweep["hit_1n"] = 0 * sweep["v-sweep"]
    with pytest.raises(timecode.MeasurementError, match="1n switches 0 times"):
        post.core_window(wave, sweep, 1.2)


def test_missing_core_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    with pytest.raises(timecode.MeasurementError, match="no such file"):
        post.core(tmp_path)


def test_garbled_core_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    (tmp_path / "core.txt").write_text((CASES / "core_garbled.txt").read_text())
    with pytest.raises(timecode.MeasurementError, match="unreadable"):
        post.core(tmp_path)


def write_wrdata(path, columns, scale="time"):
    names = [scale] + [name for name in columns if name != scale]
    lines = [" ".join([names[0]] + [f"v({name})" for name in names[1:]])]
    lines += [" ".join(f"{columns[name][row]:.9e}" for name in names) for row in range(len(columns[scale]))]
    path.write_text("\n".join(lines) + "\n")


def test_core_reads_the_detector_outputs_as_ports_of_the_array(tmp_path, monkeypatch, capsys):
    wave, sweep = core_case(FULL_SCALE)
    assert set(post.DETECTORS.values()) == {"hit_1p", "hit_1n", "hit_2p", "hit_2n"}
    sweep["boost"] = np.full_like(sweep["v-sweep"], 1.2)
    write_wrdata(tmp_path / "core.txt", wave)
    write_wrdata(tmp_path / "core_dc.txt", sweep, scale="v-sweep")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post.core(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["headroom_mv"]) == pytest.approx(156, abs=1)
    assert float(printed["rail_margin_mv"]) == pytest.approx(225, abs=1)


SWITCH_CELLS = CASES / "switch_cells.spice"


def test_switch_devices_from_a_netlist():
    ports, devices = post.subckt_devices(SWITCH_CELLS.read_text(), "bootstrap_switch")
    assert ports == ["in", "out", "trk", "vdd", "vss"]
    assert [name for name, _, _ in devices] == ["xinv", "xshield", "xswitch"]
    assert devices[1] == ("xshield", "sg13_hv_nmos", {"d": "gate", "g": "vdd", "s": "shield", "b": "vss"})


def test_switch_netlist_without_the_cell_fails():
    with pytest.raises(timecode.MeasurementError, match="no subcircuit"):
        post.subckt_devices(SWITCH_CELLS.read_text(), "bootstrap")
    with pytest.raises(timecode.MeasurementError, match="no transistors"):
        post.subckt_devices(".subckt bootstrap_switch a b\nr1 a b 1k\n.ends\n", "bootstrap_switch")


def test_switch_instances_of_a_deck():
    deck = "xs1p in1p s1p track vdd 0 bootstrap_switch\nxcore a b vtc_core\nxd1p in1n\n+ s1p 0 vdd 0 bootstrap_switch\n"
    assert post.instances(deck, "bootstrap_switch") == {"xs1p": ["in1p", "s1p", "track", "vdd", "0"],
                                                        "xd1p": ["in1n", "s1p", "0", "vdd", "0"]}


def switch_wave(gate_peak=2.0, settle_glitch=3.0):
    """One switch: input at 0.8 V, gate boosted to gate_peak in the track window, a glitch before settle."""
    time = np.linspace(0, 12e-9, 12001)
    track = 1.2 * ((time % 4e-9) < 1.2e-9)
    gate = np.where(track > 0, gate_peak, 0.0)
    gate[time < 1e-9] = settle_glitch
    return {"time": time, "in1p": np.full_like(time, 0.8), "s1p": np.full_like(time, 0.8),
            "track": track, "vdd": np.full_like(time, 1.2), "x1.gate": gate,
            "x1.shield": np.where(track > 0, 0.6, 0.0), "x1.trkb": 1.2 - track}


SWITCH_DEVICES = [("xshield", "sg13_hv_nmos", {"d": "gate", "g": "vdd", "s": "shield", "b": "vss"}),
                  ("xswitch", "sg13_lv_nmos", {"d": "in", "g": "gate", "s": "out", "b": "vss"})]
SWITCH_PORTS = ["in", "out", "trk", "vdd", "vss"]
SWITCH_NETS = ["in1p", "s1p", "track", "vdd", "0"]


def test_switch_terminal_stress_of_known_levels():
    stress = post.terminal_stress(switch_wave(), "x1", SWITCH_PORTS, SWITCH_NETS, SWITCH_DEVICES, settle=4e-9)
    model, pairs = stress["xswitch"]
    assert model == "sg13_lv_nmos"
    assert pairs["gate_source"] == pytest.approx(1.2)
    assert pairs["gate_bulk"] == pytest.approx(2.0)
    assert pairs["source_bulk"] == pytest.approx(0.8)
    # off, the gate is at 0 V against a grounded bulk
    assert pairs["gate_bulk_off"] == pytest.approx(0.0)
    assert stress["xshield"][1]["drain_source"] == pytest.approx(1.4)


def test_switch_stress_skips_the_first_frame():
    stress = post.terminal_stress(switch_wave(), "x1", SWITCH_PORTS, SWITCH_NETS, SWITCH_DEVICES, settle=0.0)
    assert stress["xswitch"][1]["gate_source"] == pytest.approx(2.2)


def test_switch_gate_bulk_counts_while_off():
    wave = switch_wave(gate_peak=1.0)
    stress = post.terminal_stress(wave, "x1", SWITCH_PORTS, SWITCH_NETS, SWITCH_DEVICES, settle=4e-9)
    # 1.0 V gate on a 0.8 V channel is below the inversion bound, so the gate sees the bulk
    assert stress["xswitch"][1]["gate_bulk_off"] == pytest.approx(1.0)


def test_switch_terminal_stress_without_a_node_fails():
    wave = switch_wave()
    del wave["x1.shield"]
    with pytest.raises(timecode.MeasurementError, match="x1.shield"):
        post.terminal_stress(wave, "x1", SWITCH_PORTS, SWITCH_NETS, SWITCH_DEVICES)


def test_switch_worst_device_in_both_orders():
    low = ("sg13_lv_nmos", {"gate_source": 1.2, "gate_bulk": 2.0, "drain_source": 0.3})
    high = ("sg13_lv_pmos", {"gate_source": 0.4, "gate_bulk": 0.4, "drain_source": 1.45})
    thick = ("sg13_hv_nmos", {"gate_source": 1.2, "gate_bulk": 1.2, "drain_source": 1.9})
    for order in (["a", "b", "c"], ["c", "b", "a"]):
        stress = dict(zip(order, (low, high, thick)))
        worst = post.switch_stress(stress)
        assert worst["thin"] == (1.45, order[1], "drain_source")
        assert worst["thick"] == (1.9, order[2], "drain_source")


def test_switch_stress_without_a_thin_device_fails():
    with pytest.raises(timecode.MeasurementError, match="thin"):
        post.switch_stress({"a": ("sg13_hv_nmos", {"drain_source": 1.9})})


def test_gate_fall_delay_of_a_known_edge():
    time = np.linspace(0, 4e-9, 40001)
    track = 1.2 * np.clip((2e-9 - time) / 50e-12, 0.0, 1.0)
    gate = 0.8 + 1.2 * np.clip((2.1e-9 - time) / 100e-12, 0.0, 1.0)
    delays = post.gate_fall_delay(time, track, gate, np.full_like(time, 0.8), 1.2)
    # track at 0.6 V at 1.975 ns, gate 0.6 V above the input at 2.05 ns
    assert delays == pytest.approx([75e-12], abs=1e-12)


def test_gate_fall_delay_without_a_fall_fails():
    time = np.linspace(0, 4e-9, 4001)
    track = 1.2 * (time < 2e-9)
    with pytest.raises(timecode.MeasurementError, match="never falls"):
        post.gate_fall_delay(time, track, np.full_like(time, 2.0), np.full_like(time, 0.8), 1.2)


def test_switch_post_of_a_garbled_record_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(SWITCH_CELLS.read_text())
    (tmp_path / "run.sp").write_text("title\nx1 in1p s1p track vdd 0 bootstrap_switch\n")
    (tmp_path / "switch.txt").write_text("time x1.gate\n0 1.0\n1e-9 abc\n")
    with pytest.raises(timecode.MeasurementError, match="unreadable"):
        post.switch(tmp_path)

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import notchmodel  # noqa: E402
import timecode  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def ideal_parameters(slope1=0.7e-9, slope2=0.7e-9):
    """Equal halves, no curvature, no supply coupling, phases alike."""
    params = {"sample_a": 1.2e-9, "sample_b": 1.2e-9, "boost_a": 2.7e-9, "boost_b": 2.7e-9,
              "offset_a": 10e-12, "offset_b": 10e-12, "delay_step": 100e-12,
              "line1": 0.0, "line2": 0.0, "shift1": 0.0, "shift2": 0.0}
    for channel, slope in ((1, slope1), (2, slope2)):
        for half in "pn":
            params.update({f"c{channel}{half}0": 0.3e-9, f"c{channel}{half}1": slope,
                           f"c{channel}{half}2": 0.0, f"c{channel}{half}3": 0.0})
    for harmonic in range(1, notchmodel.HARMONICS + 1):
        params.update({f"own_cos_{harmonic}": 0.0, f"own_sin_{harmonic}": 0.0})
    return params


def pulses(edges, time, width=0.5e-9, rise=20e-12):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return value * VDD


# crossing times

def test_cubic_fit_recovers_a_known_cubic():
    levels = np.array([-0.125, -0.0625, 0, 0.0625, 0.125])
    times = 0.3e-9 + 0.7e-9 * levels - 0.2e-9 * levels ** 2 + 0.5e-9 * levels ** 3
    assert notchmodel.cubic_fit(levels, times) == pytest.approx([0.3e-9, 0.7e-9, -0.2e-9, 0.5e-9], abs=1e-18)


def test_cubic_fit_needs_five_levels():
    with pytest.raises(timecode.MeasurementError):
        notchmodel.cubic_fit([0, 0, 0.1, 0.1, 0.2], [1e-9] * 5)


def synthetic_edges(slope1, slope2, shift1=-0.5e-9, shift2=-0.9e-9):
    levels = np.array(notchmodel.VTC_LEVELS)
    frames = np.arange(len(levels))
    supply = np.where(frames == 11, notchmodel.VTC_STEP, 0.0)
    conv = frames * notchmodel.FRAME + notchmodel.BOOST
    hit_1p = conv + 0.3e-9 + slope1 * levels[:, 0] + shift1 * supply
    hit_1n = conv + 0.3e-9 - slope1 * levels[:, 0] + shift1 * supply
    start = hit_1p + 0.35e-9 + slope2 * levels[:, 1] + shift2 * supply
    stop = hit_1n + 0.35e-9 - slope2 * levels[:, 1] + shift2 * supply
    return {"conv": conv, "hit_1p": hit_1p, "hit_1n": hit_1n, "start": start, "stop": stop}


@pytest.mark.parametrize("slope1, slope2", [(0.7e-9, 0.75e-9), (0.75e-9, 0.7e-9)])
def test_converter_slopes_in_both_orders(slope1, slope2):
    params = notchmodel.converter_parameters(synthetic_edges(slope1, slope2))
    assert notchmodel.slopes(params) == pytest.approx([slope1, slope2], rel=1e-9)
    assert params["c1p1"] == pytest.approx(slope1, rel=1e-9)
    assert params["c2n0"] == pytest.approx(0.35e-9, rel=1e-9)
    assert params["shift1"] == pytest.approx(-0.5e-9, rel=1e-9)
    assert params["shift2"] == pytest.approx(-0.9e-9, rel=1e-9)


def converter_wave(edges):
    """Deck waveforms with a pulse at every edge, conv held high as long as a conversion."""
    time = np.arange(0, 48.5e-9, 5e-12)
    wave = {name: pulses(edges[name], time) for name in edges}
    wave["conv"] = pulses(edges["conv"], time, width=1.25e-9)
    wave["time"] = time
    return wave


def test_converter_frames_from_waveforms():
    edges = synthetic_edges(0.7e-9, 0.72e-9)
    found = notchmodel.converter_frames(converter_wave(edges), VDD)
    for name in edges:
        assert found[name][1:] == pytest.approx(edges[name][1:], abs=1e-14)


def test_converter_frames_read_edges_until_the_next_clear():
    edges = synthetic_edges(0.7e-9, 0.72e-9)
    edges["stop"][3] = edges["conv"][3] + 1.59e-9
    found = notchmodel.converter_frames(converter_wave(edges), VDD)
    assert found["stop"][3] == pytest.approx(edges["stop"][3], abs=1e-14)


def test_converter_edge_after_the_next_clear_fails():
    edges = synthetic_edges(0.7e-9, 0.72e-9)
    edges["stop"][3] = edges["conv"][3] + 1.65e-9
    with pytest.raises(timecode.MeasurementError):
        notchmodel.converter_frames(converter_wave(edges), VDD)


def test_converter_frame_without_an_edge_fails():
    edges = synthetic_edges(0.7e-9, 0.72e-9)
    edges["stop"] = edges["stop"][:-1]
    with pytest.raises(timecode.MeasurementError):
        notchmodel.converter_frames(converter_wave(edges), VDD)


# frame timing of the lock run

def lock_wave(sample, realised, boost, shift=0.0, step_at=100e-9, stop=140e-9):
    """ph at 4 ns, phase B on its falling edge; after step_at channel 2 samples shift later."""
    time = np.arange(0, stop, 5e-12)
    rises = np.arange(1e-9, stop, 4e-9)
    falls = rises + 2e-9
    wave = {"time": time, "ph": pulses(rises, time, width=2e-9)}
    for phase, edges in (("a", rises), ("b", falls)):
        wave[f"trk1_{phase}"] = pulses(edges + sample - 1e-9, time, width=1e-9)
        late = np.where(edges + sample > step_at + 2e-9, shift, 0.0)
        wave[f"trk2x_{phase}"] = pulses(edges + sample + realised + late - 1e-9, time, width=1e-9)
        wave[f"conv_{phase}"] = pulses(edges + boost, time, width=1.2e-9)
    wave["i(vref_sense)"] = np.full_like(time, 62e-6)
    return wave


def test_lock_parameters_known_timing():
    wave = lock_wave(1.2e-9, 1.6e-9, 2.7e-9, shift=3e-12)
    params, current = notchmodel.lock_parameters(wave, 1, 15, 100e-12, VDD, 20e-9, 100e-9, 140e-9)
    assert params["sample_a"] == pytest.approx(1.2e-9, abs=1e-14)
    assert params["sample_b"] == pytest.approx(1.2e-9, abs=1e-14)
    assert params["boost_b"] == pytest.approx(2.7e-9, abs=1e-14)
    assert params["offset_a"] == pytest.approx(1.6e-9 - 1.5e-9, abs=1e-14)
    assert params["line2"] == pytest.approx(3e-12 / notchmodel.LOCK_STEP, rel=1e-3)
    assert params["line1"] == pytest.approx(0.0, abs=1e-12)
    assert current == pytest.approx(62e-6)


# the ip's own supply swing

def harmonics():
    return np.arange(1, notchmodel.HARMONICS + 1) / notchmodel.FRAME


@pytest.mark.parametrize("harmonic, factor", [(2, 2.0), (3, 0.0)])
def test_own_swing_of_a_known_current(harmonic, factor):
    """A drawn current at an even harmonic adds up over the two phases, 2 ns apart, and at an
    odd one cancels; a resistive supply turns it into a drop."""
    time = np.arange(0, 48e-9, 5e-12)
    drawn = 1e-3 * np.cos(2 * np.pi * harmonic * (time - 40e-9) / notchmodel.FRAME)
    impedance = np.full(notchmodel.HARMONICS, 2.0 + 0j)
    params = notchmodel.own_swing(time, drawn, harmonics(), impedance, notchmodel.BOOST, notchmodel.BOOST)
    swing = notchmodel.swing_waveform(params, np.array([0.0, 0.5e-9]))
    expected = -2.0 * factor * 1e-3 * np.cos(2 * np.pi * harmonic * np.array([0.0, 0.5e-9]) / notchmodel.FRAME)
    assert swing == pytest.approx(expected, abs=1e-9)


def test_own_swing_needs_the_frame_harmonics():
    time = np.arange(0, 48e-9, 5e-12)
    with pytest.raises(timecode.MeasurementError):
        notchmodel.own_swing(time, np.zeros_like(time), harmonics()[:-1], np.ones(notchmodel.HARMONICS - 1),
                             notchmodel.BOOST, notchmodel.BOOST)


# model runs and their records

def test_edges_file_reads_in_order(tmp_path):
    path = tmp_path / "run.edges"
    path.write_text("start 1e-9\nstop 1.2e-9\nstart 3e-9\nstop 3.1e-9\n")
    starts, stops = notchmodel.read_edges(path)
    assert starts == pytest.approx([1e-9, 3e-9])
    assert stops == pytest.approx([1.2e-9, 3.1e-9])


@pytest.mark.parametrize("name", ["model_edges_garbled.txt", "model_edges_unknown.txt", "no_such_file.txt"])
def test_bad_edges_file_fails(name):
    with pytest.raises(timecode.MeasurementError):
        notchmodel.read_edges(CASES / name)


def test_placed_record_known_values():
    slots = np.arange(30)
    starts = 16.9e-9 + slots * 2e-9
    stops = starts + 100e-12 + 10e-12 * slots
    # the slots are centred on the START edges, so the first whole slot after 16 ns opens at 17.9 ns
    record, reference = timecode.placed_record(starts, stops, 16e-9, 2e-9, 20)
    assert record == pytest.approx(110e-12 + 10e-12 * np.arange(20), abs=1e-16)
    assert reference == pytest.approx(18e-9)


def test_figures_round_trip_and_missing():
    params = ideal_parameters()
    assert notchmodel.from_figures(notchmodel.figures(params)) == pytest.approx(params, rel=1e-12)
    values = notchmodel.figures(params)
    del values["model_c2n1_ps_per_v"]
    with pytest.raises(timecode.MeasurementError):
        notchmodel.from_figures(values)


@pytest.mark.parametrize("bins, amplitudes", [((50, 80), (0.01, 0.003)), ((50, 80), (0.003, 0.01))])
def test_spurious_free_range_takes_the_largest_spur(bins, amplitudes):
    n = np.arange(256)
    record = np.sin(2 * np.pi * 23 * n / 256) + sum(a * np.cos(2 * np.pi * b * n / 256) for b, a in zip(bins, amplitudes))
    assert notchmodel.spurious_free_range(record, 23) == pytest.approx(40.0, abs=1e-6)


needs_model = pytest.mark.skipif(not notchmodel.MODEL.is_file(), reason="make model builds the model")


@needs_model
def test_model_single_channel_amplitude(tmp_path):
    params = ideal_parameters(slope1=0.7e-9)
    record, reference = notchmodel.run(params, tmp_path, "single", 25, amplitude1=0.5)
    (tone,) = timecode.tone_phasors(record, [100e6], notchmodel.RATE, reference)
    # 0.5 V peak-to-peak is 0.25 V peak
    assert abs(tone) == pytest.approx(0.7e-9 * 0.25, rel=1e-3)


@needs_model
def test_model_null_of_a_known_gain_error(tmp_path):
    depth = notchmodel.null_depth(ideal_parameters(slope2=0.7e-9 * 1.001), tmp_path, ripple=0)
    assert depth == pytest.approx(60.0, abs=0.1)
    depth = notchmodel.null_depth(ideal_parameters(slope2=0.7e-9 * 1.02), tmp_path, ripple=0)
    assert depth == pytest.approx(20 * math.log10(1 / 0.02), abs=0.1)


@needs_model
def test_model_beamforming_doubles(tmp_path):
    params = ideal_parameters()
    arrival = notchmodel.realised_delay(params, 15)
    record, reference = notchmodel.run(params, tmp_path, "bf", 25, amplitude1=0.5, amplitude2=0.5, arrival=arrival, mode=0)
    (tone,) = timecode.tone_phasors(record, [100e6], notchmodel.RATE, reference)
    assert abs(tone) == pytest.approx(2 * 0.7e-9 * 0.25, rel=1e-3)


@needs_model
def test_model_refuses_a_missing_parameter(tmp_path):
    params = ideal_parameters()
    del params["shift2"]
    with pytest.raises(KeyError):
        notchmodel.run(params, tmp_path, "missing", 25)
    for case in ("model_params_missing.txt", "model_params_garbled.txt"):
        result = notchmodel.subprocess.run(["vvp", "-n", str(notchmodel.MODEL), f"+params={CASES / case}",
                                            f"+edges={tmp_path / 'e'}"], capture_output=True, text=True)
        assert result.returncode != 0

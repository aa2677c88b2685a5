import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import timecode  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 2e-9


def square_edges(edge_times, vdd=1.2, rise=40e-12, width=0.6e-9):
    """Piecewise-linear pulses that rise through vdd/2 at the given times."""
    time, value = [0.0], [0.0]
    for edge in edge_times:
        time += [edge - rise / 2, edge + rise / 2, edge + width, edge + width + rise]
        value += [0.0, vdd, vdd, 0.0]
    return np.array(time), np.array(value)


def write_wrdata(path, start, stop):
    grid = np.union1d(start[0], stop[0])
    rows = np.column_stack([grid, np.interp(grid, *start), np.interp(grid, *stop)])
    lines = [" time start stop"] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def tone_record(count=125, bin_index=25, amplitude=80e-12, offset=300e-12):
    slots = np.arange(count)
    start = slots * PERIOD + 0.7e-9
    stop = start + offset + amplitude * np.sin(2 * np.pi * bin_index * slots / count)
    return start, stop


def test_rising_edges_interpolates():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 1.2, 1.2, 0.0])
    edges = timecode.rising_edges(time, value, 0.6)
    assert edges == pytest.approx([0.5e-9], abs=1e-15)


def test_record_amplitude_and_sign(tmp_path):
    start, stop = tone_record()
    path = tmp_path / "out.txt"
    write_wrdata(path, square_edges(start), square_edges(stop))
    record = timecode.record_from_file(path, 0.0, PERIOD, 125, 0.6)
    assert np.mean(record) == pytest.approx(300e-12, abs=1e-14)
    tone, neighbour = timecode.tone_fit(record, [100e6, 96e6], 1 / PERIOD)
    assert tone == pytest.approx(80e-12, rel=1e-3)
    assert neighbour < 1e-15


def test_swapped_outputs_flip_the_sign(tmp_path):
    start, stop = tone_record()
    path = tmp_path / "out.txt"
    write_wrdata(path, square_edges(stop), square_edges(start))
    record = timecode.record_from_file(path, 0.0, PERIOD, 125, 0.6)
    assert np.mean(record) == pytest.approx(-300e-12, abs=1e-14)


def test_ratio_in_both_orders():
    assert timecode.ratio_db(2.0, 1.0) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert timecode.ratio_db(1.0, 2.0) == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_null_depth_of_a_known_residue():
    count = 125
    slots = np.arange(count)
    full = 100e-12 * np.sin(2 * np.pi * 25 * slots / count)
    residue = 100e-12 * 10 ** (-30 / 20) * np.cos(2 * np.pi * 25 * slots / count)
    rate = 1 / PERIOD
    depth = timecode.ratio_db(timecode.tone_fit(full, [100e6], rate)[0], timecode.tone_fit(residue, [100e6], rate)[0])
    assert depth == pytest.approx(30.0, abs=1e-6)


def test_lost_conversion_is_refused(tmp_path):
    start, stop = tone_record()
    path = tmp_path / "out.txt"
    write_wrdata(path, square_edges(start), square_edges(np.delete(stop, 40)))
    with pytest.raises(timecode.MeasurementError, match="slot 40"):
        timecode.record_from_file(path, 0.0, PERIOD, 125, 0.6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(timecode.MeasurementError, match="no such file"):
        timecode.load_wrdata(tmp_path / "absent.txt", ["start", "stop"])


def test_garbled_file_fails():
    with pytest.raises(timecode.MeasurementError, match="unreadable"):
        timecode.load_wrdata(CASES / "garbled_wrdata.txt", ["start", "stop"])


def test_missing_column_fails():
    with pytest.raises(timecode.MeasurementError, match="no column stop"):
        timecode.load_wrdata(CASES / "no_stop_column.txt", ["start", "stop"])


def test_time_going_back_fails():
    with pytest.raises(timecode.MeasurementError, match="goes back"):
        timecode.load_wrdata(CASES / "time_goes_back.txt", ["start", "stop"])


def test_rows_of_one_printed_time_keep_the_last():
    wave = timecode.load_wrdata(CASES / "repeated_time.txt", ["start", "stop"])
    assert list(wave["time"]) == [0.0, 1.475e-7, 1.5e-7]
    assert list(wave["start"]) == [0.0, 0.5, 0.7]
    assert list(wave["stop"]) == [0.0, 0.6, 0.8]




def test_slot_origin_centres_the_edges():
    edges = np.concatenate([np.arange(20) * PERIOD + 1.3e-9, np.arange(20) * PERIOD + 1.9e-9])
    origin = timecode.slot_origin(edges, PERIOD)
    assert origin == pytest.approx(0.6e-9, abs=1e-12)


def test_slot_origin_wraps_across_the_period():
    edges = np.concatenate([np.arange(10) * PERIOD + 1.9e-9, np.arange(10) * PERIOD + 2.1e-9])
    origin = timecode.slot_origin(edges, PERIOD)
    assert origin == pytest.approx(1.0e-9, abs=1e-12)


def test_slot_origin_without_edges_fails():
    with pytest.raises(timecode.MeasurementError):
        timecode.slot_origin([], PERIOD)


def test_falling_edges_are_not_rising_edges():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([1.2, 0.0, 0.0, 1.2])
    assert timecode.falling_edges(time, value, 0.6) == pytest.approx([0.5e-9], abs=1e-15)
    assert timecode.rising_edges(time, value, 0.6) == pytest.approx([2.5e-9], abs=1e-15)


def interleaved(count, frequency, amplitude, rate=500e6, gain_b=1.15, offset_b=40e-12):
    index = np.arange(count)
    tone = amplitude * np.sin(2 * np.pi * frequency / rate * index + 0.3)
    phase_b = index % 2 == 1
    return np.where(phase_b, gain_b * tone + offset_b, tone)


def test_fit_recovers_a_tone_despite_phase_mismatch():
    record = interleaved(25, 100e6, 100e-12)
    (amplitude,) = timecode.tone_fit(record, [100e6], 500e6)
    assert amplitude == pytest.approx(107.5e-12, rel=1e-6)


def test_fit_separates_the_ripple_tone():
    index = np.arange(125)
    record = interleaved(125, 100e6, 3e-12) + 50e-12 * np.cos(2 * np.pi * 96e6 / 500e6 * index)
    tone, ripple = timecode.tone_fit(record, [100e6, 96e6], 500e6)
    assert tone == pytest.approx(3.225e-12, rel=1e-6)
    assert ripple == pytest.approx(50e-12, rel=1e-6)


def test_fit_catches_a_factor_of_two():
    (amplitude,) = timecode.tone_fit(interleaved(25, 100e6, 200e-12, gain_b=1.0), [100e6], 500e6)
    assert amplitude == pytest.approx(200e-12, rel=1e-9)


def test_fit_refuses_a_record_too_short():
    with pytest.raises(timecode.MeasurementError):
        timecode.tone_fit(np.zeros(5), [100e6, 96e6], 500e6)


def test_phasor_of_a_known_tone():
    rate, start = 500e6, 44.2e-9
    time = start + np.arange(125) / rate
    record = 60e-12 * np.cos(2 * np.pi * 100e6 * time + 0.7) + 5e-12
    (phasor,) = timecode.tone_phasors(record, [100e6], rate, start)
    assert abs(phasor) == pytest.approx(60e-12, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-9)


def nulling_records(gain, delay, rate=500e6, start=44e-9, frequency=100e6):
    """One channel alone, and the nulling output with channel 2 at 1 + gain and sampled delay late."""
    time = start + np.arange(125) / rate
    single = 80e-12 * np.sin(2 * np.pi * frequency * time + 0.4)
    late = 80e-12 * np.sin(2 * np.pi * frequency * (time + delay) + 0.4)
    return single, single - (1 + gain) * late


@pytest.mark.parametrize("gain, delay", [(0.02, 10e-12), (-0.03, -25e-12), (0.0, 40e-12), (0.055, 0.0)])
def test_residue_split_recovers_gain_and_delay(gain, delay):
    single, null = nulling_records(gain, delay)
    (reference,) = timecode.tone_phasors(single, [100e6], 500e6, 44e-9)
    (residue,) = timecode.tone_phasors(null, [100e6], 500e6, 44e-9)
    found_gain, found_delay = timecode.residue_split(reference, residue, 100e6)
    assert found_gain == pytest.approx(gain, abs=1e-9)
    assert found_delay == pytest.approx(delay, abs=1e-17)


def test_residue_split_without_a_reference_fails():
    with pytest.raises(timecode.MeasurementError):
        timecode.residue_split(0j, 1e-12 + 0j, 100e6)

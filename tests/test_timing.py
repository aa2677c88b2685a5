import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import notch_bench  # noqa: E402
import timecode  # noqa: E402

VDD = 1.2
THRESHOLDS = {"s1p": 0.535, "s1n": 0.540, "s2p": 0.530, "s2n": 0.545}


def frame_wave(held, lifts, frames=4):
    """Both phases' boosts every 4 ns (phase b 2 ns later), high for 1.2 ns. Each held node rises
    by its lift over 100 ps from the boost edge, ramps down at 1 V/ns from there and is back at
    its held level, plus 0.3 V of tracking, once the boost falls. lifts[phase][frame] scales the
    lift of that frame."""
    time = np.arange(0, 20e-9, 5e-12)
    wave = {"time": time}
    for offset, phase in ((1e-9, "a"), (3e-9, "b")):
        boost = np.zeros_like(time)
        nodes = {node: np.full_like(time, held[node]) for node in notch_bench.NODES}
        for frame in range(frames):
            edge = offset + 4e-9 * frame
            on = (time >= edge) & (time < edge + 1.2e-9)
            boost[on] = VDD
            after = time[on] - edge
            for node in notch_bench.NODES:
                lift = 0.25 * lifts[phase][frame]
                nodes[node][on] = held[node] + lift * np.minimum(after / 100e-12, 1.0) - 1e9 * np.clip(after - 100e-12, 0, None)
                tracking = (time >= edge + 1.2e-9) & (time < edge + 2e-9)
                nodes[node][tracking] = held[node] + 0.3
        wave[f"xnotch.xvtc_{phase}.boost"] = boost
        for node, values in nodes.items():
            wave[f"xnotch.s{node}_{phase}"] = values
    return wave


HELD = {"1p": 0.46, "1n": 0.71, "2p": 0.47, "2n": 0.72}
EVEN = {"a": [1.0] * 4, "b": [1.0] * 4}


def test_headroom_of_known_nodes():
    headroom = notch_bench.held_headroom(frame_wave(HELD, EVEN), THRESHOLDS, 0.5e-9)
    assert headroom == pytest.approx(0.46 + 0.25 - 0.535, abs=1e-4)


def test_headroom_takes_each_node_against_its_own_threshold():
    thresholds = dict(THRESHOLDS, s2p=0.560)
    headroom = notch_bench.held_headroom(frame_wave(HELD, EVEN), thresholds, 0.5e-9)
    assert headroom == pytest.approx(0.47 + 0.25 - 0.560, abs=1e-4)


def test_headroom_picks_the_lowest_frame_in_either_phase():
    for phase, frame in (("a", 3), ("b", 0), ("b", 2)):
        lifts = {"a": [1.0] * 4, "b": [1.0] * 4}
        lifts[phase][frame] = 0.9
        headroom = notch_bench.held_headroom(frame_wave(HELD, lifts), THRESHOLDS, 0.5e-9)
        assert headroom == pytest.approx(0.46 + 0.225 - 0.535, abs=1e-4)


def test_headroom_reads_after_the_rising_boost_only():
    # tracking after the falling edge brings every node above its peak
    held = dict(HELD, **{"1p": 0.40})
    headroom = notch_bench.held_headroom(frame_wave(held, EVEN), THRESHOLDS, 0.5e-9)
    assert headroom == pytest.approx(0.40 + 0.25 - 0.535, abs=1e-4)


def test_headroom_skips_frames_before_begin():
    lifts = {"a": [0.5, 1.0, 1.0, 1.0], "b": [1.0] * 4}
    headroom = notch_bench.held_headroom(frame_wave(HELD, lifts), THRESHOLDS, 2e-9)
    assert headroom == pytest.approx(0.46 + 0.25 - 0.535, abs=1e-4)


def test_headroom_without_a_boost_fails():
    wave = frame_wave(HELD, EVEN)
    wave["xnotch.xvtc_b.boost"] = np.zeros_like(wave["time"])
    with pytest.raises(timecode.MeasurementError, match="no boost edge of phase b"):
        notch_bench.held_headroom(wave, THRESHOLDS, 0.5e-9)


def test_headroom_without_a_node_fails():
    wave = frame_wave(HELD, EVEN)
    del wave["xnotch.s2n_a"]
    with pytest.raises(KeyError):
        notch_bench.held_headroom(wave, THRESHOLDS, 0.5e-9)

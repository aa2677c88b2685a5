import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import notch_bench  # noqa: E402
import post  # noqa: E402
import timecode  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def step(time, at, rise=50e-12):
    return VDD * np.clip((time - at) / rise, 0, 1)


def test_hold_off_and_settling_from_release():
    time = np.arange(0, 500e-9, 10e-12)
    release = 100e-9
    enable = step(time, release + 256e-9)
    control = 0.5 + 0.2 * np.exp(-np.clip(time - release, 0, None) / 20e-9)
    hold_off, settle = notch_bench.enable_margin(time, enable, control, release)
    assert hold_off == pytest.approx(256.025e-9, abs=0.05e-9)
    # 0.2 exp(-t / 20 ns) falls under 1 % of 0.5 at 20 ln 40 = 73.8 ns, within a frame's averaging
    assert 70e-9 < settle < 80e-9


def test_an_enable_that_never_rises_fails():
    time = np.arange(0, 200e-9, 10e-12)
    with pytest.raises(timecode.MeasurementError):
        notch_bench.enable_margin(time, np.zeros_like(time), np.full_like(time, 0.5), 100e-9)


def test_conversion_is_the_last_crossing_in_either_order():
    time = np.arange(0, 20e-9, 5e-12)
    boost = step(time, 2e-9) - step(time, 3.5e-9) + step(time, 6e-9) - step(time, 7.5e-9)
    early = step(time, 2.4e-9) - step(time, 3.5e-9) + step(time, 6.4e-9) - step(time, 7.5e-9)
    late = step(time, 3.0e-9) - step(time, 3.5e-9) + step(time, 7.1e-9) - step(time, 7.5e-9)
    for hits in ([early, late, early, early], [late, early, early, early]):
        times = notch_bench.conversions_after(time, boost, hits, 1e-9)
        assert times == pytest.approx([1.0e-9, 1.1e-9], abs=2e-12)


def test_a_missing_crossing_reads_infinite():
    time = np.arange(0, 10e-9, 5e-12)
    boost = step(time, 2e-9) - step(time, 3.5e-9)
    hit = step(time, 2.5e-9) - step(time, 3.5e-9)
    times = notch_bench.conversions_after(time, boost, [hit, hit, hit, np.zeros_like(time)], 1e-9)
    assert math.isinf(times[0])


def test_no_boost_after_enable_fails():
    time = np.arange(0, 10e-9, 5e-12)
    boost = step(time, 2e-9) - step(time, 3.5e-9)
    with pytest.raises(timecode.MeasurementError):
        notch_bench.conversions_after(time, boost, [boost] * 4, 5e-9)


def test_analysis_time_from_the_log():
    log = "No. of Data Rows : 1008\nTotal analysis time (seconds) = 86.25\n"
    assert post.analysis_seconds(log) == pytest.approx(86.25)


def test_missing_or_garbled_analysis_time_fails():
    with pytest.raises(timecode.MeasurementError):
        post.analysis_seconds("No. of Data Rows : 1008\n")
    with pytest.raises(timecode.MeasurementError):
        post.analysis_seconds((CASES / "analysis_time_garbled.log").read_text())

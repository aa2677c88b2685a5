import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import notch_bench  # noqa: E402


def test_even_steps():
    delays = 0.55e-9 + 0.1e-9 * np.arange(16)
    step, error, inversions = notch_bench.step_figures(delays)
    assert step == pytest.approx(0.1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert inversions == 0


def test_swapped_bank_bits_show_as_inversions():
    codes = np.arange(16)
    swapped = ((codes & 1) << 3) | ((codes & 8) >> 3) | (codes & 6)
    delays = 0.55e-9 + 0.1e-9 * swapped
    step, error, inversions = notch_bench.step_figures(delays)
    assert inversions == 7
    assert error > 5


def test_one_long_step_is_the_worst():
    delays = 0.55e-9 + 0.1e-9 * np.arange(16)
    delays[8:] += 0.03e-9
    _, error, _ = notch_bench.step_figures(delays)
    assert error == pytest.approx((0.13 - 0.102) / 0.102, rel=1e-3)
    reversed_case = delays[::-1] * -1
    _, error_reversed, _ = notch_bench.step_figures(reversed_case - reversed_case[0])
    assert error_reversed == pytest.approx(error, rel=1e-9)


def held_codes_wave(delays, periods=3, frame=4e-9, vdd=1.2, settling=0.0):
    """go every frame from 1 ns, the code stepping every `periods` frames, and the line output
    `delays[code]` after each go edge, `settling` later on the first edges of a code."""
    time = np.arange(0, 16 * periods * frame + 1e-9, 5e-12)
    go = np.where((time - 1e-9) % frame < frame * 0.7, vdd, 0.0) * (time >= 1e-9)
    code = np.clip(np.floor((time + 0.5e-9) / (periods * frame)).astype(int), 0, 15)
    out = np.zeros_like(time)
    for index in range(16 * periods):
        edge = 1e-9 + index * frame
        delay = delays[index // periods] + (settling if index % periods < periods - 1 else 0.0)
        out[(time >= edge + delay) & (time < edge + delay + frame / 2)] = vdd
    wave = {"time": time, "go": go, "out": out}
    for bit in range(4):
        wave[f"c{bit}"] = ((code >> bit) & 1) * vdd
    return wave


def test_held_codes_read_the_settled_edge():
    delays = 0.6e-9 + 0.09e-9 * np.arange(16)
    wave = held_codes_wave(delays, settling=0.05e-9)
    found = notch_bench.held_code_delays(wave, 3)
    assert found == pytest.approx(delays, abs=6e-12)


def test_held_codes_with_swapped_bits_fail():
    wave = held_codes_wave(0.6e-9 + 0.09e-9 * np.arange(16))
    wave["c0"], wave["c3"] = wave["c3"], wave["c0"]
    with pytest.raises(notch_bench.timecode.MeasurementError):
        notch_bench.held_code_delays(wave, 3)


def test_held_codes_without_an_output_fail():
    wave = held_codes_wave(0.6e-9 + 0.09e-9 * np.arange(16))
    wave["out"] = np.zeros_like(wave["out"])
    with pytest.raises(notch_bench.timecode.MeasurementError):
        notch_bench.held_code_delays(wave, 3)


def test_held_codes_of_a_short_record_fail():
    wave = held_codes_wave(0.6e-9 + 0.09e-9 * np.arange(16))
    short = {name: values[: len(values) // 2] for name, values in wave.items()}
    with pytest.raises(notch_bench.timecode.MeasurementError):
        notch_bench.held_code_delays(short, 3)


@pytest.mark.parametrize("text, code", [("8.0", 8), ("15", 15), ("0", 0)])
def test_line_code_from_a_parameter(text, code):
    assert notch_bench.line_code(text) == code


@pytest.mark.parametrize("text", ["8.5", "16", "-1"])
def test_line_code_out_of_range_fails(text):
    with pytest.raises(notch_bench.timecode.MeasurementError):
        notch_bench.line_code(text)


def test_garbled_line_code_fails():
    with pytest.raises(ValueError):
        notch_bench.line_code("eight")

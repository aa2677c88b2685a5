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

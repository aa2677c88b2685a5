import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spicerun  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_parameters_replace_their_own_declaration():
    text = spicerun.deck_text(CASES / "params.sp", {"code": 8, "ripple": 0, "stop": 2e-7})
    assert ".param code=8 mode=1 stop=2e-07" in text
    assert ".param ripple=0 ripple_hz=96meg" in text
    assert "{code}" in text


def test_similar_names_are_left_alone():
    text = spicerun.deck_text(CASES / "params.sp", {"ripple_hz": 1e8})
    assert ".param ripple=0.03 ripple_hz=100000000.0" in text


def test_undeclared_parameter_fails():
    with pytest.raises(spicerun.SimulationError, match="vclt declared 0 times"):
        spicerun.deck_text(CASES / "params.sp", {"vclt": 0.6})


def test_twice_declared_parameter_fails():
    with pytest.raises(spicerun.SimulationError, match="twice declared 2 times"):
        spicerun.deck_text(CASES / "params.sp", {"twice": 1})


def test_missing_deck_fails():
    with pytest.raises(FileNotFoundError):
        spicerun.deck_text(CASES / "no_such_deck.sp", {})

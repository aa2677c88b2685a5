import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import blockpower  # noqa: E402
import timecode  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def write_currents(path, time, columns):
    lines = [" time " + " ".join(columns)]
    for index, instant in enumerate(time):
        lines.append(" ".join(f"{value:.12e}" for value in [instant, *(column[index] for column in columns.values())]))
    path.write_text("\n".join(lines) + "\n")


# metered top level

def test_every_block_of_the_top_level_gets_its_own_pin():
    top, pins = blockpower.metered_top((ROOT / "netlists" / "notch_top.spice").read_text())
    body = top.split("\n", 1)[1]
    assert " vdd " not in f" {body} ".replace("\n", " ")
    assert pins["vdd_xs1p_a"] == ("xs1p_a", "bootstrap_switch")
    assert pins["vdd_xedges"] == ("xedges", "edge_gen")
    assert sum(cell == "delay_line" for _, cell in pins.values()) == 5
    assert "vdd_xwires" not in pins
    assert top.startswith(".subckt notch_metered vdd_xclock ")


def test_tied_inputs_follow_their_block():
    top, _ = blockpower.metered_top((ROOT / "netlists" / "notch_top.spice").read_text())
    line = next(line for line in top.splitlines() if line.startswith("xline15 "))
    assert line.split()[3:7] == ["vdd_xline15"] * 4


def test_supply_on_a_bare_device_fails():
    text = ".subckt notch_top vdd vss a\nxone a vdd vss inv\nrleak vdd vss 1meg\n.ends notch_top\n"
    with pytest.raises(timecode.MeasurementError, match="not a block instance"):
        blockpower.metered_top(text)


def test_missing_top_level_fails():
    with pytest.raises(timecode.MeasurementError, match="no subcircuit"):
        blockpower.metered_top(".subckt other vdd vss\n.ends other\n")


def test_deck_meters_each_pin_from_vdd():
    pins = {"vdd_xa": ("xa", "bias"), "vdd_xb": ("xb", "servo")}
    deck = "title\nxnotch vdd 0 clk notch_top\n.control\nrun\n.endc\n.end\n"
    text = blockpower.metered_deck(deck, pins, "metered.spice")
    assert "vmeter_xa vdd vdd_xa 0" in text
    assert "+ vdd_xa vdd_xb 0 clk notch_metered" in text
    assert text.index("wrdata blocks.txt") < text.index(".endc")


def test_deck_without_the_notch_fails():
    with pytest.raises(timecode.MeasurementError, match="0 notch instances"):
        blockpower.metered_deck("title\nxother vdd 0 other\n.end\n", {"vdd_xa": ("xa", "bias")}, "m.spice")


# power of each block

def test_constant_currents_give_their_power(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    pins = {"vdd_xa": ("xa", "bias"), "vdd_xb": ("xb", "servo"), "vdd_xc": ("xc", "bias")}
    write_currents(tmp_path / "blocks.txt", time, {"i(vmeter_xa)": np.full(101, 1e-3),
                                                   "i(vmeter_xb)": np.full(101, 2e-3),
                                                   "i(vmeter_xc)": np.full(101, -0.5e-3)})
    power = blockpower.block_power(tmp_path / "blocks.txt", pins, 1.2, 2e-9, 8e-9)
    assert power["bias"] == pytest.approx(0.6e-3)
    assert power["servo"] == pytest.approx(2.4e-3)


def test_pulse_is_averaged_over_the_window():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where(time < 1e-9, 4e-3, 0.0)
    assert blockpower.average_power(time, current, 1.0, 0, 4e-9) == pytest.approx(1e-3, rel=2e-3)
    assert blockpower.average_power(time, current, 1.0, 2e-9, 4e-9) == pytest.approx(0.0)


def test_empty_window_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(timecode.MeasurementError, match="fewer than two points"):
        blockpower.average_power(time, np.ones(11), 1.2, 2e-9, 3e-9)


def test_blocks_must_add_up_to_the_supply():
    blockpower.check_sum({"bias": 1e-3, "servo": 3e-3}, 4e-3)
    with pytest.raises(timecode.MeasurementError, match="blocks draw"):
        blockpower.check_sum({"bias": 1e-3, "servo": 3e-3}, 5e-3)
    with pytest.raises(timecode.MeasurementError, match="blocks draw"):
        blockpower.check_sum({"bias": 1e-3, "servo": -3e-3}, 4e-3)


def test_missing_current_fails(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    write_currents(tmp_path / "blocks.txt", time, {"i(vmeter_xa)": np.ones(11)})
    with pytest.raises(timecode.MeasurementError, match="no column"):
        blockpower.block_power(tmp_path / "blocks.txt", {"vdd_xb": ("xb", "bias")}, 1.2, 0, 10e-9)


def test_garbled_file_fails():
    with pytest.raises(timecode.MeasurementError):
        blockpower.block_power(CASES / "garbled_wrdata.txt", {"vdd_xa": ("xa", "bias")}, 1.2, 0, 1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(timecode.MeasurementError, match="no such file"):
        blockpower.block_power(tmp_path / "blocks.txt", {"vdd_xa": ("xa", "bias")}, 1.2, 0, 1e-9)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_reader_takes_the_source_line_and_typed_rows():
    source, rows = plots.read_sweep(CASES / "null_sweep.csv")
    assert source.startswith("made-up case")
    assert len(rows) == 14
    assert rows[0] == {"mode": "null", "corner": "tt", "code": 15, "offset_steps": 0.0, "frequency_mhz": 200.0,
                       "figure_db": 31.0}


def test_null_curve_is_sorted_by_frequency_at_code_15():
    _, rows = plots.read_sweep(CASES / "null_sweep.csv")
    curve = plots.null_across_frequency(rows)
    assert curve["tt"] == [(20.0, 52.0), (100.0, 40.0), (200.0, 31.0)]
    assert set(curve) == {"tt", "slow_hot"}


def test_angle_curve_keeps_the_sign_of_the_offset():
    _, rows = plots.read_sweep(CASES / "null_sweep.csv")
    assert plots.null_across_angle(rows)["tt"] == [(-1.0, 18.5), (0.0, 40.0), (1.0, 18.0)]


def test_beamforming_curve_takes_beamforming_rows_only():
    _, rows = plots.read_sweep(CASES / "null_sweep.csv")
    assert plots.gain_across_frequency(rows)["slow_hot"] == [(20.0, 6.0), (200.0, 5.4)]


def test_plots_are_written(tmp_path):
    plots.main(CASES / "null_sweep.csv", tmp_path)
    for name in ("null_frequency.png", "null_angle.png", "bf_gain.png"):
        assert (tmp_path / name).read_bytes()[:4] == b"\x89PNG"


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.SweepError, match="no such file"):
        plots.read_sweep(tmp_path / "null_sweep.csv")


def test_garbled_row_fails():
    with pytest.raises(plots.SweepError, match="line 4"):
        plots.read_sweep(CASES / "null_sweep_garbled.csv")


def test_missing_source_line_fails(tmp_path):
    path = tmp_path / "null_sweep.csv"
    path.write_text("\n".join((CASES / "null_sweep.csv").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(plots.SweepError, match="first line"):
        plots.read_sweep(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "null_sweep.csv"
    path.write_text("# a run\ncorner,mode,code,frequency_mhz,arrival_ps,figure_db\ntt,null,15,100,1300,40\n")
    with pytest.raises(plots.SweepError, match="no column arrival_off_code_steps"):
        plots.read_sweep(path)


def test_header_alone_fails(tmp_path):
    path = tmp_path / "null_sweep.csv"
    path.write_text("# a run\n" + ",".join(plots.COLUMNS) + "\n")
    with pytest.raises(plots.SweepError, match="no rows"):
        plots.read_sweep(path)


def test_sweep_without_the_asked_rows_fails():
    _, rows = plots.read_sweep(CASES / "null_sweep.csv")
    with pytest.raises(plots.SweepError, match="no rows of mode beamforming"):
        plots.gain_across_frequency([row for row in rows if row["mode"] == "null"])

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("route", ROOT / "flow" / "route.py")
route = importlib.util.module_from_spec(spec)
spec.loader.exec_module(route)


def test_drc_items_are_counted_and_density_rules_picked_out():
    assert route.drc_violations(CASES / "drc_density.lyrdb") == (3, 1)


def test_drc_report_without_items_fails():
    with pytest.raises(SystemExit):
        route.drc_violations(CASES / "drc_no_items.lyrdb")


def test_missing_drc_report_fails():
    with pytest.raises(FileNotFoundError):
        route.drc_violations(CASES / "no_such_report.lyrdb")


def test_route_violations_read_and_missing_key_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 4}))
    assert route.route_violations(tmp_path) == 4
    (tmp_path / "5_2_route.json").write_text(json.dumps({"other": 0}))
    with pytest.raises(SystemExit):
        route.route_violations(tmp_path)

"""Flow figures refuse missing, empty and garbled route reports."""

import importlib.util
import json
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("figures", Path(__file__).parent.parent / "flow" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)


def route_files(work, log, errors=0, markers=""):
    logs = work / "logs" / figures.DESIGN
    reports = work / "reports" / figures.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(log)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": errors}))
    (reports / "5_route_drc.rpt").write_text(markers)


def test_clean_route_reads_zero(tmp_path):
    route_files(tmp_path, "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert figures.route_violations(tmp_path) == 0


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        figures.route_violations(tmp_path)
    assert stop.value.code == 1


def test_empty_log_fails(tmp_path):
    route_files(tmp_path, "")
    with pytest.raises(SystemExit):
        figures.route_violations(tmp_path)


def test_garbled_count_fails(tmp_path):
    route_files(tmp_path, (CASES / "route_log_garbled.log").read_text())
    with pytest.raises(SystemExit):
        figures.route_violations(tmp_path)


def test_counts_that_disagree_fail(tmp_path):
    markers = "violation type: Short\n    srcs: net1 net2\n"
    route_files(tmp_path, "[INFO DRT-0199]   Number of violations = 0.\n", errors=0, markers=markers)
    with pytest.raises(SystemExit):
        figures.route_violations(tmp_path)


def test_the_one_routed_design_is_named(tmp_path):
    (tmp_path / "results" / "sky130hd" / "sar_logic10" / "base").mkdir(parents=True)
    assert figures.routed_design(tmp_path) == "sar_logic10"


def test_no_design_or_two_designs_fail(tmp_path):
    with pytest.raises(SystemExit):
        figures.routed_design(tmp_path)
    for name in ("sar_logic", "sar_logic10"):
        (tmp_path / "results" / "sky130hd" / name).mkdir(parents=True)
    with pytest.raises(SystemExit):
        figures.routed_design(tmp_path)

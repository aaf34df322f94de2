from pathlib import Path

import pytest

from morkey import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# KNOWN ANSWERS
def test_timing_figures():
    found = flow.figures(case("flow_timing_slow.log"), flow.TIMING_FIGURES, "slow")
    assert found == {"setup_slack_ns": -4.4347, "hold_slack_ns": 0.1401, "cells": 2592}


def test_last_route_count():
    assert flow.route_violations(case("flow_route.log"), "route") == 0


def test_core_area():
    assert flow.core_area(case("flow_floorplan.log"), "floorplan") == pytest.approx(84878.906)


# MISSING AND GARBLED REPORTS
def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(tmp_path / "5_2_route.log")


def test_judging_an_empty_folder_fails(tmp_path, capsys):
    assert flow.main(["--work", str(tmp_path), "--judge-only"]) == 1
    assert "missing report" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["hold_slack_ns = 0.1.4", "hold_slack_ns = nan", "hold_slack_ns ="])
def test_garbled_slack(line):
    text = case("flow_timing_slow.log").replace("hold_slack_ns = 0.1401", line)
    with pytest.raises(flow.FlowError):
        flow.figures(text, flow.TIMING_FIGURES, "slow")


def test_missing_slack():
    text = case("flow_timing_slow.log").replace("hold_slack_ns = 0.1401\n", "")
    with pytest.raises(flow.FlowError, match="no hold_slack_ns"):
        flow.figures(text, flow.TIMING_FIGURES, "slow")


def test_garbled_last_route_count():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = ?.")
    with pytest.raises(flow.FlowError, match="unreadable count"):
        flow.route_violations(text, "route")


def test_unfinished_routing():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(text, "route")


def test_garbled_core_area():
    text = case("flow_floorplan.log").replace("84878.906 um^2", "84878.906 um")
    with pytest.raises(flow.FlowError):
        flow.core_area(text, "floorplan")


def test_untimed_design():
    values = {"setup_slack_ns": 1e21, "hold_slack_ns": 0.2, "cells": 10}
    with pytest.raises(flow.FlowError, match="no path is timed"):
        flow.timed(values, "slow")


# WORST CORNER
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    values = {
        "slow": {"setup_slack_ns": -0.30, "hold_slack_ns": 0.25},
        "fast": {"setup_slack_ns": 1.60, "hold_slack_ns": 0.12},
    }
    by_corner = {corner: values[corner] for corner in order}
    assert flow.worst(by_corner, "setup_slack_ns") == -0.30
    assert flow.worst(by_corner, "hold_slack_ns") == 0.12


# CORNER LIBRARIES
def test_corner_libraries():
    libraries = flow.corner_libraries(case("flow_corners.log"), "corners")
    assert libraries["slow"].name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert libraries["fast"].name == "sky130_fd_sc_hd__ff_100C_1v95.lib"


def test_corner_without_library():
    text = case("flow_corners.log").split("\n")[0]
    with pytest.raises(flow.FlowError, match="no single FAST_LIB_FILES"):
        flow.corner_libraries(text, "corners")

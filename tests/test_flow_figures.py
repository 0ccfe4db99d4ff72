"""Figures of the decoder's flow, read from hand-written reports"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from flow.flow_figures import (
    FlowError,
    antenna_violations,
    corner_slack,
    klayout_drc_items,
    one_thread_deck,
    route_drc_errors,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def text_of(name):
    return (CASES / name).read_text()


# Router

def test_route_clean_reads_final_count():
    assert route_drc_errors(CASES / "route_clean.json") == 0


def test_route_reads_final_count_not_first_iteration():
    assert route_drc_errors(CASES / "route_three.json") == 3


@pytest.mark.parametrize("name", ["route_truncated.json", "route_no_count.json", "route_text_count.json", "route_absent.json"])
def test_route_bad_report_fails(name):
    with pytest.raises(FlowError):
        route_drc_errors(CASES / name)


# Antennas

def test_antennas_clean():
    assert antenna_violations(text_of("antennas_clean.log")) == 0


def test_antennas_count_nets_not_pins():
    assert antenna_violations(text_of("antennas_two_nets.log")) == 2


@pytest.mark.parametrize("name", ["antennas_no_pins.log", "antennas_error.log", "antennas_garbled.log"])
def test_antennas_bad_report_fails(name):
    with pytest.raises(FlowError):
        antenna_violations(text_of(name))


def test_antennas_empty_session_fails():
    with pytest.raises(FlowError):
        antenna_violations("")


# KLayout deck

def test_drc_clean():
    assert klayout_drc_items(CASES / "drc_clean.lyrdb") == 0


def test_drc_counts_multiplicity():
    assert klayout_drc_items(CASES / "drc_three.lyrdb") == 3


@pytest.mark.parametrize(
    "name",
    [
        "drc_truncated.lyrdb",
        "drc_no_categories.lyrdb",
        "drc_no_items.lyrdb",
        "drc_empty_multiplicity.lyrdb",
        "drc_absent.lyrdb",
    ],
)
def test_drc_bad_report_fails(name):
    with pytest.raises(FlowError):
        klayout_drc_items(CASES / name)


def test_deck_runs_on_one_thread():
    deck = "deep\n\n# use 4 cpu cores\nthreads(4)\nverbose(true)\n"
    assert one_thread_deck(deck) == "deep\n\n# use 4 cpu cores\nthreads(1)\nverbose(true)\n"


@pytest.mark.parametrize("deck", ["deep\nverbose(true)\n", "threads(4)\ndeep\nthreads(2)\n"])
def test_deck_without_one_thread_line_fails(deck):
    with pytest.raises(FlowError):
        one_thread_deck(deck)


# Timing

def test_slack_takes_setup_when_worse():
    assert corner_slack(text_of("timing_setup_worse.log")) == pytest.approx(0.3120)


def test_slack_takes_hold_when_worse():
    assert corner_slack(text_of("timing_hold_worse.log")) == pytest.approx(0.6175)


def test_slack_keeps_negative_sign():
    assert corner_slack(text_of("timing_hold_negative.log")) == pytest.approx(-0.0420)


@pytest.mark.parametrize(
    "name",
    [
        "timing_unannotated.log",
        "timing_unconstrained.log",
        "timing_setup_infinite.log",
        "timing_no_hold.log",
        "timing_no_partial_count.log",
        "timing_garbled.log",
    ],
)
def test_slack_bad_report_fails(name):
    with pytest.raises(FlowError):
        corner_slack(text_of(name))


# Script

@pytest.mark.parametrize("flow_home", [None, "", str(CASES / "no_such_folder")])
def test_script_without_flow_home_prints_no_figure(flow_home):
    env = dict(os.environ)
    env.pop("FLOW_HOME", None)
    if flow_home is not None:
        env["FLOW_HOME"] = flow_home
    result = subprocess.run(
        [sys.executable, "-m", "flow.run_flow"], cwd=ROOT, env=env, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr

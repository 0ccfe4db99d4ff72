"""Figures of the decoder's flow, read from hand-written reports"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from flow.flow_figures import (
    FlowError,
    antenna_violations,
    corner_timing,
    gate_load_pf,
    klayout_drc_items,
    one_thread_deck,
    route_drc_errors,
    tap_switch,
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

BANNER = (
    "OpenROAD 26Q2 \n"
    "Features included (+) or not (-): +GPU +GUI +Python\n"
    "This program is licensed under the BSD-3 license. See the LICENSE file for details.\n"
    "Components of this program may be licensed under more restrictive licenses which must be honored.\n"
)
ANNOTATED = ("Found 0 unannotated drivers.", "Found 0 partially unannotated drivers.")


def session(*lines, annotation=ANNOTATED):
    return BANNER + "\n".join((*annotation, *lines)) + "\n"


def test_setup_slack_without_register_has_no_hold():
    timing = corner_timing(session("worst slack max 15.2031", "registers 0"))
    assert timing.setup_ns == pytest.approx(15.2031)
    assert timing.hold_ns is None
    assert timing.registers == 0


@pytest.mark.parametrize("setup, hold", [("0.3120", "4.6175"), ("4.6175", "0.3120")])
def test_setup_and_hold_stay_apart(setup, hold):
    timing = corner_timing(session(f"worst slack max {setup}", "registers 19", f"worst slack min {hold}"))
    assert timing.setup_ns == pytest.approx(float(setup))
    assert timing.hold_ns == pytest.approx(float(hold))


def test_slack_keeps_negative_sign():
    timing = corner_timing(session("worst slack max -0.0420", "registers 0"))
    assert timing.setup_ns == pytest.approx(-0.0420)


UNCONSTRAINED = (
    "Warning: There are 8 unconstrained endpoints.",
    *(f"  sel[{index}]" for index in range(8)),
)


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(session("worst slack max 15.2031", "registers 3"), id="register_without_hold"),
        pytest.param(session("worst slack max 15.2031", "registers 0", "worst slack min 4.2"), id="hold_without_register"),
        pytest.param(session("worst slack max 15.2031"), id="no_register_count"),
        pytest.param(session("worst slack max 15.2031", "registers 0", "registers 0"), id="two_register_counts"),
        pytest.param(session("registers 0"), id="no_setup"),
        pytest.param(session("worst slack max 15.2031", "worst slack max 15.2031", "registers 0"), id="two_setup_lines"),
        pytest.param(session(*UNCONSTRAINED, "worst slack max INF", "registers 0"), id="unconstrained"),
        pytest.param(session("worst slack max INF", "registers 0"), id="setup_infinite"),
        pytest.param(session("worst slack max 15.2O31", "registers 0"), id="garbled_number"),
        pytest.param(session("worst slack max 15.2031", "registers none"), id="garbled_count"),
        pytest.param(
            session("worst slack max 15.2031", "registers 0", annotation=("Found 2 unannotated drivers.", ANNOTATED[1])),
            id="unannotated",
        ),
        pytest.param(session("worst slack max 15.2031", "registers 0", annotation=ANNOTATED[:1]), id="no_partial_count"),
        pytest.param(session("[ERROR STA-0164] tutti_trim.sdc line 17, can't read \"env(TUTTI_SELECT_LOAD_PF)\""), id="sdc_error"),
        pytest.param(BANNER, id="banner_only"),
        pytest.param("", id="empty"),
    ],
)
def test_timing_bad_report_fails(text):
    with pytest.raises(FlowError):
        corner_timing(text)


# Select load

LADDER = """* two-tap ladder
.subckt ladder vdd vss sel0 sel1 bias
XR1 bias t1 vss sky130_fd_pr__res_high_po W=1 L=10 mult=1
XR0 t1 t0 vss sky130_fd_pr__res_high_po W=1 L=10 mult=1
XS0 t0 sel0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 $ tap 0
XS1 t1 sel1 vss vss sky130_fd_pr__nfet_01v8
+ W=4 L=0.15
.ends ladder
"""


def ladder(old, new):
    assert old in LADDER
    return LADDER.replace(old, new)


def test_tap_switch_reads_the_gate_each_select_drives():
    assert tap_switch(LADDER, subcircuit="ladder") == ("sky130_fd_pr__nfet_01v8", ["W=4", "L=0.15"])


def test_project_ladder_has_one_switch_for_every_select():
    netlist = ROOT / "spice" / "tutti_bias.spice"
    model, parameters = tap_switch(netlist.read_text(), str(netlist))
    assert model.startswith("sky130_fd_pr__nfet")
    assert all("=" in parameter for parameter in parameters)


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(ladder("XS0 t0 sel0 vss", "XS0 sel0 t0 vss"), id="select_on_drain"),
        pytest.param(ladder(".ends", "XS2 t0 sel1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15\n.ends"), id="two_gates"),
        pytest.param(ladder("+ W=4 L=0.15", "+ W=8 L=0.15"), id="unequal_switches"),
        pytest.param(ladder("XS0 t0 sel0 vss vss", "XS0 t0 t0 vss vss"), id="unused_select"),
        pytest.param(ladder("vdd vss sel0 sel1 bias", "vdd vss bias"), id="no_select_ports"),
        pytest.param(ladder(".ends ladder\n", ""), id="no_ends"),
        pytest.param(ladder(".subckt ladder", ".subckt other"), id="no_subcircuit"),
        pytest.param(ladder("W=4 L=0.15 $", "W=4 0.15 $"), id="garbled_parameters"),
    ],
)
def test_tap_switch_bad_netlist_fails(text):
    with pytest.raises(FlowError):
        tap_switch(text, subcircuit="ladder")


def charge_log(rise="-6.50000e-14", fall="6.50000e-14", modes="hs a"):
    lines = [
        f"Note: Compatibility modes selected: {modes}",
        "Circuit: * Gate charge of one bias ladder tap switch at ff, -40 C, 1.95 V",
        "No. of Data Rows : 2070",
    ]
    if rise is not None:
        lines.append(f"rise_charge         =  {rise} from=  1.00000e-09 to=  2.10000e-08")
    if fall is not None:
        lines.append(f"fall_charge         =  {fall} from=  2.10000e-08 to=  4.10000e-08")
    return "\n".join(lines + ["Note: Simulation executed from .control section "]) + "\n"


def test_gate_load_is_charge_over_supply():
    # 65 fC over 1.95 V is 33.3 fF
    assert gate_load_pf(charge_log(), 1.95) == pytest.approx(65e-15 / 1.95 * 1e12, rel=1e-6)


@pytest.mark.parametrize(
    "text, supply",
    [
        pytest.param(charge_log(rise="6.50000e-14", fall="-6.50000e-14"), 1.95, id="swapped_signs"),
        pytest.param(charge_log(fall="5.00000e-14"), 1.95, id="unsettled"),
        pytest.param(charge_log(fall=None), 1.95, id="no_fall"),
        pytest.param(charge_log(rise=None, fall=None), 1.95, id="no_charges"),
        pytest.param(charge_log(rise="-6.5OOOOe-14"), 1.95, id="garbled"),
        pytest.param(charge_log(rise="nan"), 1.95, id="not_a_number"),
        pytest.param(charge_log() + "Error: measure  rise_charge  :  failed\n", 1.95, id="failed_measure"),
        pytest.param(charge_log(), 0.0, id="no_supply"),
        pytest.param(charge_log().replace("Compatibility modes selected: hs a", "No compatibility mode selected!"), 1.95, id="no_hspice_mode"),
        pytest.param("", 1.95, id="empty"),
    ],
)
def test_gate_load_bad_run_fails(text, supply):
    with pytest.raises(FlowError):
        gate_load_pf(text, supply)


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

"""Figures of the logic's flow, read from recorded and hand-written reports"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from flow.flow_figures import (
    FlowError,
    antenna_violations,
    cell_count,
    corner_timing,
    gate_load_pf,
    klayout_drc_items,
    one_thread_deck,
    route_drc_errors,
)
from flow.loads import SWITCH_WIDTH_UM, WIRE_LOAD_PF
from flow.run_flow import SDC, Loads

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
OPEN_SUM = (
    "Found 1 unannotated drivers.",
    " _543_/SUM",
    "Found 0 partially unannotated drivers.",
    "open output _543_/SUM",
)


def session(*lines, annotation=ANNOTATED):
    return BANNER + "\n".join((*annotation, *lines)) + "\n"


def test_recorded_session_reads_setup_hold_and_registers():
    timing = corner_timing(text_of("timing_slow.log"))
    assert timing.setup_ns == pytest.approx(38.2439)
    assert timing.hold_ns == pytest.approx(0.4156)
    assert timing.registers == 44


@pytest.mark.parametrize("setup, hold", [("0.3120", "4.6175"), ("4.6175", "0.3120")])
def test_setup_and_hold_stay_apart(setup, hold):
    timing = corner_timing(session("registers 19", f"worst slack max {setup}", f"worst slack min {hold}"))
    assert timing.setup_ns == pytest.approx(float(setup))
    assert timing.hold_ns == pytest.approx(float(hold))


def test_hold_before_setup_reads_the_same():
    timing = corner_timing(session("registers 19", "worst slack min 0.2214", "worst slack max 40.7507"))
    assert (timing.setup_ns, timing.hold_ns) == (pytest.approx(40.7507), pytest.approx(0.2214))


def test_slack_keeps_negative_sign():
    timing = corner_timing(session("registers 19", "worst slack max 12.5", "worst slack min -0.0420"))
    assert timing.hold_ns == pytest.approx(-0.0420)


def test_open_outputs_may_go_unannotated():
    timing = corner_timing(session("registers 19", "worst slack max 12.5", "worst slack min 0.1", annotation=OPEN_SUM))
    assert timing.registers == 19


UNCONSTRAINED = (
    "Warning: There are 8 unconstrained endpoints.",
    *(f"  row[{index}]" for index in range(8)),
)
SLACKS = ("registers 19", "worst slack max 12.5", "worst slack min 0.1")


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(session("registers 19", "worst slack max 12.5"), id="no_hold"),
        pytest.param(session("registers 19", "worst slack min 0.1"), id="no_setup"),
        pytest.param(session("worst slack max 12.5", "worst slack min 0.1"), id="no_register_count"),
        pytest.param(session("registers 0", "worst slack max 12.5", "worst slack min 0.1"), id="no_register"),
        pytest.param(session(*SLACKS, "registers 19"), id="two_register_counts"),
        pytest.param(session(*SLACKS, "worst slack min 0.1"), id="two_hold_lines"),
        pytest.param(session(*UNCONSTRAINED, *SLACKS), id="unconstrained"),
        pytest.param(session("registers 19", "worst slack max INF", "worst slack min 0.1"), id="setup_infinite"),
        pytest.param(session("registers 19", "worst slack max 12.5", "worst slack min INF"), id="hold_infinite"),
        pytest.param(session("registers 19", "worst slack max 12.5", "worst slack min O.1"), id="garbled_number"),
        pytest.param(session("registers none", "worst slack max 12.5", "worst slack min 0.1"), id="garbled_count"),
        pytest.param(session("registers 19", "worst slack max 12.5", "worst slack mn 0.1"), id="garbled_kind"),
        pytest.param(
            session(*SLACKS, annotation=("Found 2 unannotated drivers.", " _1_/X", " _2_/Y", ANNOTATED[1])),
            id="unannotated_with_loads",
        ),
        pytest.param(session(*SLACKS, annotation=OPEN_SUM[:1] + OPEN_SUM[2:]), id="unannotated_not_listed"),
        pytest.param(session(*SLACKS, annotation=OPEN_SUM[:3] + ("open output _544_/SUM",)), id="other_output_open"),
        pytest.param(
            session(*SLACKS, annotation=(ANNOTATED[0], "Found 1 partially unannotated drivers.")),
            id="partially_unannotated",
        ),
        pytest.param(session(*SLACKS, annotation=ANNOTATED[:1]), id="no_partial_count"),
        pytest.param(session(*SLACKS, annotation=ANNOTATED[1:]), id="no_unannotated_count"),
        pytest.param(session("[ERROR STA-0164] tutti_logic.sdc line 22, can't read \"env(TUTTI_ROW_LOAD_PF)\""), id="sdc_error"),
        pytest.param(BANNER, id="banner_only"),
        pytest.param("", id="empty"),
    ],
)
def test_timing_bad_report_fails(text):
    with pytest.raises(FlowError):
        corner_timing(text)


# Cells

CELL_ROWS = (
    "Cell type report:                       Count       Area",
    "  Fill cell                               995    6294.79",
    "  Tap cell                                133     166.41",
    "  Standard cell                           376    3493.35",
    "  Total                                  1504    9954.55",
)


def cell_report(*rows):
    return BANNER + "\n".join(rows) + "\n"


def test_recorded_cell_report_leaves_out_fill_and_taps():
    assert cell_count(text_of("cells.log")) == 376


def test_cell_rows_in_any_order():
    assert cell_count(cell_report(CELL_ROWS[0], CELL_ROWS[3], CELL_ROWS[4], CELL_ROWS[1], CELL_ROWS[2])) == 376


def test_other_cell_types_count_as_logic():
    rows = (*CELL_ROWS[:3], "  Antenna cell                              2      5.00", CELL_ROWS[3],
            "  Total                                  1506    9959.55")
    assert cell_count(cell_report(*rows)) == 378


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(cell_report(*CELL_ROWS[:4]), id="no_total"),
        pytest.param(cell_report(*CELL_ROWS[1:]), id="no_header"),
        pytest.param(cell_report(*CELL_ROWS[:3], CELL_ROWS[4]), id="rows_short_of_total"),
        pytest.param(cell_report(*CELL_ROWS, *CELL_ROWS), id="two_reports"),
        pytest.param(cell_report(*CELL_ROWS[:3], CELL_ROWS[3].replace("376", "37l"), CELL_ROWS[4]), id="garbled_count"),
        pytest.param(cell_report(*CELL_ROWS[:3], CELL_ROWS[2], CELL_ROWS[4]), id="two_rows_of_one_type"),
        pytest.param(cell_report(CELL_ROWS[0], "  Fill cell 10 1.0", "  Total 10 1.0"), id="no_logic"),
        pytest.param(BANNER, id="banner_only"),
        pytest.param("", id="empty"),
    ],
)
def test_cell_bad_report_fails(text):
    with pytest.raises(FlowError):
        cell_count(text)


# Constraints

def test_sdc_reads_every_load_the_script_passes():
    names = set(re.findall(r"\$::env\((\w+)\)", SDC.read_text()))
    assert names == set(Loads(0.068).environment())


def switch_widths(line):
    """Widths of the bias devices whose gate is this decoder output, read from the bias netlist."""
    widths = []
    for text in (ROOT / "spice" / "tutti_bias.spice").read_text().splitlines():
        fields = text.split()
        if len(fields) > 5 and fields[0].startswith("X") and fields[2] == line:
            width = next(field for field in fields if field.startswith("W="))
            length = next(field for field in fields if field.startswith("L="))
            assert length == "L=0.5"
            widths.append(float(width[2:]))
    return widths


def test_loads_follow_the_bias_netlist():
    # Gate charge scales with width at one length, and every line adds its route.
    gate = 0.068
    loads = Loads(gate)
    row, column = switch_widths("row3"), switch_widths("col5")
    assert len(row) == 1 and len(column) == 1
    assert loads.row_pf == pytest.approx(gate * row[0] / SWITCH_WIDTH_UM + WIRE_LOAD_PF)
    assert loads.column_pf == pytest.approx(gate * column[0] / SWITCH_WIDTH_UM + WIRE_LOAD_PF)


# Ladder switch gate

def charge_log(rise="-6.50000e-14", fall="6.50000e-14", modes="hs a"):
    lines = [
        f"Note: Compatibility modes selected: {modes}",
        "Circuit: * Gate charge of one bias ladder switch at ff, -40 C, 1.95 V",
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

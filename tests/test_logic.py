"""Trim decoder bench: log readers, checks and deck text"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from logic.run_logic import (
    CODES,
    EDGE,
    LIMITS,
    RESET_BENCH,
    RTL,
    SAMPLE_SHARE,
    SELECT_HIGH,
    SLOT,
    TIMESCALE,
    LogicError,
    check_compile,
    check_log,
    cutoff_faults,
    cutoff_lines,
    fill,
    parse_reset_log,
    parse_select_levels,
    read_log,
    sample_lines,
    select_faults,
    trim_limits,
    trim_sources,
)

CASES = Path(__file__).resolve().parent / "cases" / "logic"

LIMITS_OF_SPEC = {"step_max": 7.0, "low_max": -20.0, "high_min": 20.0}

# cutoffs in kHz with steps of 6.2 to 6.9%, -21.5% and +21.8% about code 4
LADDER = [114.73, 121.78, 129.37, 137.49, 146.18, 156.04, 166.65, 178.08]


def levels_of(name):
    return parse_select_levels(read_log(CASES / name), name)


# Select levels

def test_select_log_one_hot_at_every_code():
    levels = levels_of("select_ok.log")
    assert len(levels) == CODES
    assert all(levels[code][code] == pytest.approx(SELECT_HIGH) for code in range(CODES))
    assert select_faults(levels) == {}


def test_swapped_selects_fail_at_four_codes():
    faults = select_faults(levels_of("select_swapped.log"))
    assert sorted(faults) == [1, 2, 5, 6]
    assert "sel2 at 1.8 V" in faults[1]


def test_two_selects_high_fail_once():
    faults = select_faults(levels_of("select_two_high.log"))
    assert list(faults) == [5]
    assert "sel6" in faults[5]


def test_select_between_the_rails_fails():
    faults = select_faults(levels_of("select_slow_edge.log"))
    assert list(faults) == [3]
    assert "sel2 at 0.388 V" in faults[3] and "sel3 at 1.41 V" in faults[3]


@pytest.mark.parametrize("name, message", [
    ("select_missing.log", "1 select samples missing (first sel3_code6)"),
    ("select_garbled.log", "sel2 at code 2 reads '1.8e+0x'"),
    ("select_nan.log", "sel7 at code 4 reads 'nan'"),
    ("select_measure_failed.log", "Error: measure"),
    ("select_cosim_unbound.log", "mismatched XSPICE/co-simulator"),
    ("empty.log", "empty output"),
])
def test_broken_select_log_fails(name, message):
    with pytest.raises(LogicError, match=re.escape(message)):
        levels_of(name)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogicError, match="log not found"):
        read_log(tmp_path / "trim_select.log")


# Reset test

def reset_count(name):
    return parse_reset_log(read_log(CASES / name), name)


def test_reset_log_counts():
    assert reset_count("reset_ok.log") == 0
    assert reset_count("reset_three_unknown.log") == 3


def test_known_outputs_before_drive_are_reported_not_counted():
    assert reset_count("reset_known_before_drive.log") == 0


@pytest.mark.parametrize("name, message", [
    ("reset_truncated.log", "0 completion lines"),
    ("reset_garbled.log", "unknown_outputs reads '3x'"),
    ("reset_two_counts.log", "2 unknown_outputs lines"),
    ("reset_no_undriven.log", "undriven reports are missing"),
    ("reset_no_samples.log", "no samples"),
    ("reset_vvp_error.log", "ERROR:"),
    ("empty.log", "empty output"),
])
def test_broken_reset_log_fails(name, message):
    with pytest.raises(LogicError, match=re.escape(message)):
        reset_count(name)


# Compile output

def test_constant_select_notice_passes():
    check_compile(read_log(CASES / "compile_constant_select.log"), "iverilog")
    check_compile("", "iverilog")


def test_compile_warning_fails():
    with pytest.raises(LogicError, match="expects 3 bits, got 2"):
        check_compile(read_log(CASES / "compile_port_warning.log"), "iverilog")


def test_ngspice_warning_fails():
    with pytest.raises(LogicError, match="line 2"):
        check_log("Circuit: trim\nWarning: singular matrix\n", "trim_cutoff.log")


# Cutoff checks

def test_limits_come_from_the_specification():
    assert trim_limits(LIMITS) == LIMITS_OF_SPEC


def test_limits_without_a_row_fail():
    with pytest.raises(LogicError, match="row trim_high not found"):
        trim_limits(CASES / "limits_no_trim_high.toml")
    with pytest.raises(LogicError, match="file not found"):
        trim_limits(CASES / "no_such_limits.toml")


def test_ladder_passes():
    assert cutoff_faults(LADDER, LIMITS_OF_SPEC) == {}


def test_swapped_codes_fail_six_steps():
    swapped = [LADDER[code] for code in (0, 2, 1, 3, 4, 6, 5, 7)]
    faults = cutoff_faults(swapped, LIMITS_OF_SPEC)
    assert sorted(faults) == sorted(f"step {code - 1} to {code}" for code in (1, 2, 3, 5, 6, 7))


def test_step_just_under_the_limit_passes_and_a_flat_step_fails():
    fc = [100.0 * 1.0699 ** code for code in range(CODES)]
    assert cutoff_faults(fc, LIMITS_OF_SPEC) == {}
    fc[3] = fc[2]
    assert "step 2 to 3" in cutoff_faults(fc, LIMITS_OF_SPEC)


def test_narrow_span_fails_both_ends():
    fc = [100.0 * 1.05 ** code for code in range(CODES)]
    assert sorted(cutoff_faults(fc, LIMITS_OF_SPEC)) == ["highest code", "lowest code"]


def test_missing_cutoff_fails():
    with pytest.raises(LogicError):
        cutoff_faults(LADDER[:-1], LIMITS_OF_SPEC)
    with pytest.raises(LogicError):
        cutoff_faults(LADDER[:-1] + [0.0], LIMITS_OF_SPEC)


# Deck text

def pwl_level(line, time):
    points = [float(value) for value in re.search(r"PWL\((.*)\)", line).group(1).split()]
    level = points[1]
    for at, value in zip(points[::2], points[1::2]):
        if at <= time:
            level = value
    return level


def test_trim_pins_hold_each_code_at_its_sample():
    sources = trim_sources().splitlines()
    assert len(sources) == 3
    for code in range(CODES):
        time = (code + SAMPLE_SHARE) * SLOT
        bits = [pwl_level(sources[bit], time) > SELECT_HIGH / 2 for bit in range(3)]
        assert sum(bit << index for index, bit in enumerate(bits)) == code
    assert f"{SLOT + EDGE:.9g}" in sources[0]


def test_every_sample_is_measured_once():
    names = re.findall(r"meas tran (\S+) ", sample_lines())
    assert sorted(names) == sorted(f"sel{pin}_code{code}" for code in range(CODES) for pin in range(CODES))


def test_cutoff_deck_sets_every_pin_at_every_code():
    levels = [[SELECT_HIGH if pin == code else 0.0 for pin in range(CODES)] for code in range(CODES)]
    text = cutoff_lines(levels)
    assert text.count("alter vsel") == CODES * CODES
    assert "alter vsel3 dc = 1.8" in text.split("* code 3")[1].split("* code 4")[0]
    assert text.count("wrdata cutoff_") == CODES


def test_unfilled_placeholder_fails():
    with pytest.raises(LogicError, match="@MODEL@"):
        fill("pre_osdi @MODEL@\n.include @HEADER@\n", {"HEADER": "h.spice"}, "deck")


# Reset test in Icarus

def run_reset(tmp_path, decoder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    (tmp_path / "timescale.f").write_text(TIMESCALE)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", "reset_tb", "-c", "timescale.f", str(RESET_BENCH), str(decoder)],
        cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    check_compile(compiled.stdout + compiled.stderr, "iverilog")
    result = subprocess.run(["vvp", "-n", "reset_tb"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return parse_reset_log(result.stdout + result.stderr, "reset.log")


def test_reset_test_passes_the_decoder(tmp_path):
    assert run_reset(tmp_path, RTL) == 0


def test_reset_test_counts_an_unassigned_code(tmp_path):
    assert run_reset(tmp_path, CASES / "decoder_code5_unassigned.sv") > 0

"""Trim decoder bench: log readers, checks and deck text"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from logic.run_logic import (
    CODES,
    EDGE,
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
    parse_trim_codes,
    read_log,
    reference_levels,
    sample_lines,
    select_faults,
    select_loads,
    trim_loads,
    trim_sources,
)

CASES = Path(__file__).resolve().parent / "cases" / "logic"

IN_ORDER = list(range(CODES))

# cutoffs in kHz with steps of 5.9 to 6.9%
LADDER = [114.73, 121.78, 129.37, 137.49, 146.18, 156.04, 166.65, 178.08]


def levels_of(name):
    return parse_select_levels(read_log(CASES / name), name)


# Select levels

def test_select_log_one_hot_at_every_code():
    levels = levels_of("select_ok.log")
    assert len(levels) == CODES
    assert all(levels[code][code] == pytest.approx(SELECT_HIGH) for code in range(CODES))
    assert select_faults(levels, IN_ORDER) == {}


def test_swapped_selects_fail_at_four_codes():
    faults = select_faults(levels_of("select_swapped.log"), IN_ORDER)
    assert sorted(faults) == [1, 2, 5, 6]
    assert "sel2 at 1.8 V" in faults[1]


def test_two_selects_high_fail_once():
    faults = select_faults(levels_of("select_two_high.log"), IN_ORDER)
    assert list(faults) == [5]
    assert "sel6" in faults[5]


def test_select_between_the_rails_fails():
    faults = select_faults(levels_of("select_slow_edge.log"), IN_ORDER)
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


def test_selects_are_judged_against_the_code_on_the_pins():
    # Slots in reverse order: the one-hot levels of select_ok.log are then wrong at every slot.
    levels = levels_of("select_ok.log")
    assert sorted(select_faults(levels, IN_ORDER[::-1])) == IN_ORDER


# Trim pin codes

def trim_log(codes, high=SELECT_HIGH):
    lines = ["Circuit: trim"]
    for slot, code in enumerate(codes):
        lines += [f"trim{bit}_code{slot}          =  {high * (code >> bit & 1):.6e}" for bit in range(3)]
    return "\n".join(lines) + "\n"


def test_trim_codes_follow_the_binary_weights():
    # trim2 alone high is code 4 and trim0 alone code 1, so weights in the wrong order show.
    codes = [4, 1, 2, 0, 7, 6, 5, 3]
    assert parse_trim_codes(trim_log(codes), "log") == codes


@pytest.mark.parametrize("text, message", [
    (trim_log(IN_ORDER).replace("trim1_code5 ", "trim1_codeX "), "1 trim pin samples missing (first trim1_code5)"),
    (trim_log(IN_ORDER).replace("1.800000e+00", "1.8e+0x", 1), "reads '1.8e+0x'"),
    (trim_log(IN_ORDER, high=0.9), "between the logic levels"),
    (trim_log([0, 1, 2, 3, 4, 5, 6, 6]), "not every code once"),
    ("", "empty output"),
])
def test_broken_trim_samples_fail(text, message):
    with pytest.raises(LogicError, match=re.escape(message)):
        parse_trim_codes(text, "log")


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

def test_reference_raises_the_select_of_each_code():
    levels = reference_levels([3, 0])
    assert levels[0] == [0.0, 0.0, 0.0, SELECT_HIGH, 0.0, 0.0, 0.0, 0.0]
    assert levels[1] == [SELECT_HIGH] + [0.0] * 7


def test_cutoffs_on_the_reference_pass():
    assert cutoff_faults(LADDER, LADDER, IN_ORDER) == {}


def test_swapped_codes_fail_at_four_codes():
    swapped = [LADDER[code] for code in (0, 2, 1, 3, 4, 6, 5, 7)]
    faults = cutoff_faults(swapped, LADDER, IN_ORDER)
    assert sorted(faults) == [1, 2, 5, 6]
    assert faults[1].startswith("+6.23%")
    assert faults[2].startswith("-5.87%")


def test_slots_in_any_order_match_their_own_reference():
    order = [5, 0, 7, 2, 1, 6, 3, 4]
    reference = [LADDER[code] for code in order]
    assert cutoff_faults(reference, reference, order) == {}


def test_tolerance_is_a_quarter_of_the_smallest_reference_step():
    # The smallest step, code 0 to 1, is 6.145%, so 1.536% passes and 1.54% fails.
    fc = list(LADDER)
    fc[4] = LADDER[4] * 1.01536
    assert cutoff_faults(fc, LADDER, IN_ORDER) == {}
    fc[4] = LADDER[4] * (1 - 0.0154)
    assert list(cutoff_faults(fc, LADDER, IN_ORDER)) == [4]


def test_reference_that_does_not_rise_fails():
    flat = list(LADDER)
    flat[3] = flat[2]
    with pytest.raises(LogicError, match="do not rise"):
        cutoff_faults(flat, flat, IN_ORDER)


def test_missing_cutoff_fails():
    with pytest.raises(LogicError, match="missing"):
        cutoff_faults(LADDER[:-1], LADDER, IN_ORDER)
    with pytest.raises(LogicError, match="not positive"):
        cutoff_faults(LADDER[:-1] + [0.0], LADDER, IN_ORDER)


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
    expected = [f"sel{pin}_code{code}" for code in range(CODES) for pin in range(CODES)]
    expected += [f"trim{bit}_code{code}" for code in range(CODES) for bit in range(3)]
    assert sorted(names) == sorted(expected)


def test_cutoff_deck_sets_every_pin_at_every_code_twice():
    levels = reference_levels(IN_ORDER)
    reference = reference_levels(IN_ORDER[::-1])
    text = cutoff_lines(levels, reference)
    assert text.count("alter vsel") == 2 * CODES * CODES
    assert "alter vsel3 dc = 1.8" in text.split("* cutoff, code 3")[1].split("* cutoff, code 4")[0]
    assert "alter vsel4 dc = 1.8" in text.split("* reference, code 3")[1].split("* reference, code 4")[0]
    assert text.count("wrdata cutoff_") == CODES
    assert text.count("wrdata reference_") == CODES


def test_every_pin_has_a_source_impedance_and_a_load():
    selects = select_loads()
    for pin in range(CODES):
        assert re.search(rf"^RSEL{pin} drv{pin} sel{pin} \S+$", selects, re.MULTILINE)
        assert re.search(rf"^CSEL{pin} sel{pin} 0 \S+$", selects, re.MULTILINE)
    trims = trim_loads()
    sources = trim_sources()
    for bit in range(3):
        assert re.search(rf"^RTRIM{bit} trim{bit}_src trim{bit} \S+$", trims, re.MULTILINE)
        assert re.search(rf"^CTRIM{bit} trim{bit} 0 \S+$", trims, re.MULTILINE)
        assert f"VTRIM{bit} trim{bit}_src 0 PWL(" in sources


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

"""Tuning logic bench: log readers, checks and deck text"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from logic.run_logic import (
    CODE_BITS,
    COLUMNS,
    DECODE_SLOTS,
    INPUTS,
    LOOP_DECK,
    LOOP_RUNS,
    OUTPUTS,
    PERIOD,
    PIN_CODES,
    RESET_BENCH,
    ROWS,
    SAMPLE_SHARE,
    SLOT,
    SUPPLY,
    TIMESCALE,
    TOP_CODE,
    TUNE_EN_AT,
    TUNE_RTL,
    LogicError,
    check_compile,
    check_log,
    code_changes,
    decode_states,
    decode_vectors,
    decoder_faults,
    expected_outputs,
    fill,
    input_levels,
    input_sources,
    loop_deck,
    loop_report,
    output_loads,
    parse_decode_levels,
    parse_reset_log,
    read_log,
    read_loop_table,
    sample_lines,
)

CASES = Path(__file__).resolve().parent / "cases" / "logic"

US = 1e-6


def decode_log(name):
    return parse_decode_levels(read_log(CASES / name), name, slots=2)


def full_levels(states=DECODE_SLOTS, outputs=expected_outputs):
    """Ideal pin levels of every slot, with the outputs that `outputs` gives for each state."""
    return [{name: SUPPLY * level for name, level in (input_levels(state) | outputs(state)).items()}
            for state in states]


# Decoder log

def test_decode_log_reads_both_slots():
    levels = decode_log("decode_ok.log")
    assert len(levels) == 2
    assert set(levels[0]) == set(INPUTS + OUTPUTS)
    assert levels[1]["code0"] == pytest.approx(SUPPLY)
    assert levels[1]["col1"] == pytest.approx(SUPPLY)
    assert levels[1]["active"] == pytest.approx(SUPPLY)


def test_decode_log_outputs_match_codes_0_and_1():
    levels = decode_log("decode_ok.log")
    states = [(0, 0, 1), (1, 1, 1)]
    assert decoder_faults(levels, states) == {}


def test_wrong_column_fails_at_its_slot():
    faults = decoder_faults(decode_log("decode_wrong_column.log"), [(0, 0, 1), (1, 1, 1)])
    assert list(faults) == [1]
    assert "col1 at 5.21e-93 V" in faults[1] and "col2 at 1.8 V" in faults[1]


def test_output_between_the_levels_fails():
    faults = decoder_faults(decode_log("decode_between.log"), [(0, 0, 1), (1, 1, 1)])
    assert faults == {1: "col1 at 0.901 V"}


@pytest.mark.parametrize("name, message", [
    ("decode_missing.log", "1 samples missing (first row0_slot1)"),
    ("decode_garbled.log", "col1 in slot 1 reads '1.8e+0x', not a number"),
    ("decode_twice.log", "measured twice"),
    ("decode_measure_failed.log", "Error: measure"),
    ("empty.log", "empty output"),
])
def test_broken_decode_log_fails(name, message):
    with pytest.raises(LogicError, match=re.escape(message)):
        decode_log(name)


def test_decode_log_with_a_slot_past_the_run_fails():
    with pytest.raises(LogicError, match="unknown slot 1"):
        parse_decode_levels(read_log(CASES / "decode_ok.log"), "log", slots=1)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogicError, match="log not found"):
        read_log(tmp_path / "trim_decode.log")


# Decoder states and checks

def test_slots_hold_every_tuned_code_and_every_pin_code():
    assert sorted(code for _, code, active in DECODE_SLOTS if active) == list(range(TOP_CODE + 1))
    assert sorted(trim for trim, _, active in DECODE_SLOTS if not active) == list(range(PIN_CODES))


def test_ideal_levels_pass_every_slot():
    levels = full_levels()
    assert decode_states(levels) == DECODE_SLOTS
    assert decoder_faults(levels, DECODE_SLOTS) == {}


def test_expected_outputs_map_pin_codes_to_16_trim():
    for trim in range(PIN_CODES):
        outputs = expected_outputs((trim, 93, 0))
        tcode = sum(outputs[f"tcode{bit}"] << bit for bit in range(CODE_BITS))
        assert tcode == 16 * trim
        assert [line for line in range(ROWS) if outputs[f"row{line}"]] == [trim]
        assert [line for line in range(COLUMNS) if outputs[f"col{line}"]] == [0]


def test_expected_outputs_split_a_code_into_row_and_column():
    outputs = expected_outputs((2, 93, 1))
    assert sum(outputs[f"tcode{bit}"] << bit for bit in range(CODE_BITS)) == 93
    assert [line for line in range(ROWS) if outputs[f"row{line}"]] == [5]
    assert [line for line in range(COLUMNS) if outputs[f"col{line}"]] == [13]


def test_swapped_column_bits_fail_at_64_tuned_codes():
    def swapped(state):
        outputs = expected_outputs(state)
        for low, high in ((1, 2), (5, 6), (9, 10), (13, 14)):
            outputs[f"col{low}"], outputs[f"col{high}"] = outputs[f"col{high}"], outputs[f"col{low}"]
        return outputs

    faults = decoder_faults(full_levels(outputs=swapped), DECODE_SLOTS)
    codes = sorted(DECODE_SLOTS[slot][1] for slot in faults)
    assert codes == [code for code in range(TOP_CODE + 1) if code & 3 in (1, 2)]
    assert all(DECODE_SLOTS[slot][2] for slot in faults)


def test_input_between_the_levels_fails():
    levels = full_levels()
    levels[7]["code2"] = 0.9
    with pytest.raises(LogicError, match="code2 in slot 7 sits at 0.9 V"):
        decode_states(levels)


def test_input_between_the_levels_in_a_log_fails():
    with pytest.raises(LogicError, match=re.escape("code0 in slot 1 sits at 0.901 V, between")):
        decode_states(decode_log("decode_input_between.log"))


def test_inputs_that_miss_a_code_fail():
    states = list(DECODE_SLOTS)
    states[5] = states[4]
    with pytest.raises(LogicError, match="every code once"):
        decode_states(full_levels(states))


# Reset log

def reset_log(name):
    return parse_reset_log(read_log(CASES / name), name)


def test_reset_log_counts():
    assert reset_log("reset_ok.log") == (0, [])
    assert reset_log("reset_three_unknown.log") == (3, [])


def test_missed_step_is_returned():
    assert reset_log("reset_missed.log") == (0, ["no lock within 160 periods after the bias returned"])


def test_known_outputs_before_drive_are_reported_not_counted():
    assert reset_log("reset_known_before_drive.log") == (0, [])


@pytest.mark.parametrize("name, message", [
    ("reset_truncated.log", "0 completion lines"),
    ("reset_garbled.log", "unknown_outputs reads '3x'"),
    ("reset_two_counts.log", "2 unknown_outputs lines"),
    ("reset_no_undriven.log", "undriven reports are missing"),
    ("reset_no_samples.log", "no samples"),
    ("reset_more_unknown_than_samples.log", "140915 unknown samples out of 140914"),
    ("reset_vvp_error.log", "ERROR:"),
    ("empty.log", "empty output"),
])
def test_broken_reset_log_fails(name, message):
    with pytest.raises(LogicError, match=re.escape(message)):
        reset_log(name)


# Compile and run output

def test_constant_select_notice_passes():
    check_compile(read_log(CASES / "compile_constant_select.log"), "iverilog")
    check_compile("", "iverilog")


def test_compile_warning_fails():
    with pytest.raises(LogicError, match=re.escape("expects 3 bit(s), given 2")):
        check_compile(read_log(CASES / "compile_port_warning.log"), "iverilog")


@pytest.mark.parametrize("line", [
    "Warning: singular matrix",
    "Error: mismatched XSPICE/co-simulator port count",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_ngspice_line_that_voids_the_run_fails(line):
    with pytest.raises(LogicError, match="line 2"):
        check_log(f"Circuit: loop\n{line}\n", "pin0.log")


# Loop table

def test_loop_table_skips_unsettled_samples():
    time, levels = read_loop_table(CASES / "loop_ok.dat")
    assert len(time) == 121 and levels.shape == (121, CODE_BITS + 2)
    assert code_changes(time, levels) == [(0.0, 0), (pytest.approx(0.5e-6), 112),
                                          (pytest.approx(36.5e-6), 80)]


@pytest.mark.parametrize("name, message", [
    ("loop_garbled.dat", "non-numeric field '1.8e+0x'"),
    ("loop_nan.dat", "non-numeric field 'nan'"),
    ("loop_short.dat", "60 rows, too short"),
    ("loop_no_locked.dat", "column 'v(locked)' missing"),
    ("loop_truncated.dat", "truncated"),
])
def test_broken_loop_table_fails(name, message):
    with pytest.raises(LogicError, match=re.escape(message)):
        read_loop_table(CASES / name)


def test_missing_loop_table_fails(tmp_path):
    with pytest.raises(LogicError, match="not found"):
        read_loop_table(tmp_path / "pin0.dat")


def test_code_never_settled_fails():
    time = np.arange(200) * US
    levels = np.full((200, CODE_BITS + 2), 0.9)
    with pytest.raises(LogicError, match="never settled"):
        code_changes(time, levels)


# Loop checks, on the code sequences of the present runs

# Pin code 0 is also the code before the logic starts, so the pin0 run shows no change at 0.08 us.
ACQUIRE_PIN0 = [(36.28, 32), (69.64, 48), (102.96, 56), (136.28, 52), (169.64, 54), (202.96, 55)]
ACQUIRE_PIN7 = [(0.08, 112), (36.28, 80), (69.64, 64), (102.96, 56), (136.28, 52), (169.64, 54),
                (202.96, 55)]
LOCK = 329.64
ACTIVE = 2.3
DRIFT = [(1076.32, 54), (1122.96, 53)]
FALL = 1350.0
WALK = [(1375.48 + 20.0 * step, 54 + step) for step in range(59)]
RELEASE = 2535.6


def loop_levels(changes, stop, locked, active):
    """Samples every 0.1 us of tcode from (us, code) changes, and of locked and active from
    (rise, fall) in us."""
    time = np.arange(round(stop / 0.1e-6)) * 0.1e-6
    codes = np.zeros(time.size, dtype=int)
    for at, code in changes:
        codes[time >= at * US] = code
    columns = [SUPPLY * (codes >> bit & 1) for bit in range(CODE_BITS)]
    for rise, fall in (locked, active):
        columns.append(SUPPLY * ((time >= rise * US) & (time < fall * US)))
    return time, np.column_stack(columns)


def pin0_report(changes=ACQUIRE_PIN0, lock=LOCK, stop=LOOP_RUNS["pin0"]["stop"]):
    time, levels = loop_levels([(0, 0), *changes], stop, (lock, 1e6), (ACTIVE, 1e6))
    return loop_report("pin0", time, levels, 0)


def pin7_report(drift=DRIFT, walk=WALK, unlock=FALL + 0.2, release=RELEASE):
    time, levels = loop_levels([(0, 0), *ACQUIRE_PIN7, *drift, *walk], LOOP_RUNS["pin7"]["stop"],
                               (LOCK, unlock), (ACTIVE, release))
    return loop_report("pin7", time, levels, 112, LOOP_RUNS["pin7"]["drift_at"],
                       LOOP_RUNS["pin7"]["fall_at"])


def test_loop_runs_start_and_fall_where_the_checks_expect():
    assert LOOP_RUNS["pin7"]["drift_at"] == pytest.approx(1050 * US)
    assert LOOP_RUNS["pin7"]["fall_at"] == pytest.approx(FALL * US)
    assert TUNE_EN_AT == pytest.approx(2 * US)
    assert 3 * PERIOD == pytest.approx(20 * US)


def test_pin0_acquires_and_holds():
    lines, failures, lock_code = pin0_report()
    assert failures == []
    assert lock_code == 55
    assert lines[0] == "pin0: codes 0 32 48 56 52 54 55, locked 327.7 us after tune_en rose, at code 55"
    assert lines[1] == "pin0: code 55 held for 2.00 ms after lock"


def test_pin7_tracks_and_walks_back():
    lines, failures, lock_code = pin7_report()
    assert failures == []
    assert lock_code == 55
    assert lines[0] == "pin7: codes 112 80 64 56 52 54 55, locked 327.7 us after tune_en rose, at code 55"
    assert "tracked to code 53" in lines[1]
    assert "walked back 59 codes to the pin code" in lines[2]


def test_lock_before_eight_holds_fails():
    # Seventh hold decision, 17 periods after the last change
    _, failures, _ = pin0_report(lock=202.96 + 17 * PERIOD / US)
    assert failures == ["pin0: locked 113.3 us after the last code change, before 8 hold decisions "
                        "could be made"]


def test_no_lock_within_1_ms_fails():
    _, failures, lock_code = pin0_report(lock=1010.0)
    assert lock_code is None
    assert failures == ["pin0: no lock within 1 ms"]


def test_code_change_in_the_hold_fails():
    _, failures, _ = pin0_report(changes=[*ACQUIRE_PIN0, (1500.0, 56)])
    assert failures == ["pin0: 1 code changes in the hold, first to 56 at 1500.0 us"]


def test_short_run_fails_the_hold():
    _, failures, _ = pin0_report(stop=2000 * US)
    assert failures == ["pin0: run ends 1.67 ms after lock, short of the 2 ms hold"]


def test_change_inside_the_settling_wait_fails():
    changes = [*ACQUIRE_PIN0[:-1], (189.64, 55)]
    _, failures, _ = pin0_report(changes=changes, lock=189.64 + 19 * PERIOD / US)
    assert len(failures) == 1
    assert "code changes 20.0 us apart at 189.7 us" in failures[0]


def test_start_away_from_the_pin_code_fails():
    _, failures, _ = pin0_report(changes=[(0.08, 16), *ACQUIRE_PIN0])
    assert failures == ["pin0: tcode 16 when tune_en rose, not the pin code 0"]


def test_lock_at_a_pin_code_fails():
    _, failures, lock_code = pin0_report(changes=ACQUIRE_PIN0[:2], lock=69.64 + 19 * PERIOD / US)
    assert lock_code == 48
    assert failures == ["pin0: locked at code 48, a pin code, which the replica is set to miss"]


def test_lock_at_the_top_code_fails():
    _, failures, lock_code = pin0_report(changes=[(36.28, 127)], lock=36.28 + 19 * PERIOD / US)
    assert lock_code == 127
    assert failures == ["pin0: locked at the top code 127, which the replica is set to miss"]


def test_tracking_by_two_codes_fails():
    _, failures, _ = pin7_report(drift=[(1076.32, 53)])
    assert failures == ["pin7: after the replica moved by 2 codes the code went 53, not one step at "
                        "a time to 53"]


def test_tracking_after_one_decision_fails():
    _, failures, _ = pin7_report(drift=[(1076.32, 54), (1109.64, 53)])
    assert failures == ["pin7: tracking steps 33.3 us apart, faster than two decisions after the "
                        "settling wait"]


def test_walk_that_skips_a_code_fails():
    walk = [*WALK[:5], *WALK[6:]]
    walk[4] = (walk[4][0], 59)
    _, failures, _ = pin7_report(walk=walk)
    assert failures[0] == "pin7: walk back went from 57 to 59 at 1455.5 us"


def test_fast_walk_fails():
    walk = [(1375.48 + 10.0 * step, 54 + step) for step in range(59)]
    _, failures, _ = pin7_report(walk=walk, release=1955.6)
    assert failures == ["pin7: walk back steps 10.0 us apart, less than 3 periods"]


def test_walk_that_stops_short_fails():
    _, failures, _ = pin7_report(walk=WALK[:-1], release=1e6)
    assert failures == ["pin7: walk back ended at code 111 with active still high"]


def test_lock_held_after_tune_en_fell_fails():
    _, failures, _ = pin7_report(unlock=1e6)
    assert failures == ["pin7: locked still high after tune_en fell"]


# Deck text

def pwl_level(line, time):
    points = [float(value) for value in re.search(r"PWL\((.*)\)", line).group(1).split()]
    level = points[1]
    for at, value in zip(points[::2], points[1::2]):
        if at <= time:
            level = value
    return level


def test_inputs_hold_each_state_at_its_sample():
    sources = dict(zip(INPUTS, input_sources().splitlines()))
    for slot, state in enumerate(DECODE_SLOTS):
        time = (slot + SAMPLE_SHARE) * SLOT
        levels = input_levels(state)
        assert all(pwl_level(sources[name], time) == SUPPLY * levels[name] for name in INPUTS)


def test_every_pin_is_sampled_once_in_every_slot():
    names = re.findall(r"meas tran (\S+) ", sample_lines())
    assert sorted(names) == sorted(f"{name}_slot{slot}" for slot in range(len(DECODE_SLOTS))
                                   for name in INPUTS + OUTPUTS)


def test_vectors_run_from_the_top_bit_down():
    vectors = decode_vectors()
    assert vectors["DIGITAL_INPUTS"].split()[:2] == ["d_active", "d_code6"]
    assert vectors["DIGITAL_INPUTS"].split()[-1] == "d_trim0"
    assert vectors["DIGITAL_OUTPUTS"].split()[0] == "d_col15"
    assert vectors["DRIVES"].split()[-1] == "tcode0_drive"


def test_every_output_has_a_source_impedance_and_a_load():
    loads = output_loads()
    for name in OUTPUTS:
        assert re.search(rf"^R{name.upper()} {name}_drive {name} \S+$", loads, re.MULTILINE)
        assert re.search(rf"^C{name.upper()} {name} 0 \S+$", loads, re.MULTILINE)
    assert "CCOL3 col3 0 26.8f" in loads and "CROW3 row3 0 54f" in loads


@pytest.mark.parametrize("name", list(LOOP_RUNS))
def test_loop_decks_are_filled(name):
    deck = loop_deck(name, LOOP_RUNS[name])
    assert "@" not in deck
    assert "set num_threads=1" in deck
    assert f"wrdata {name}.dat" in deck


def test_loop_deck_template_has_a_title_line():
    assert LOOP_DECK.read_text().startswith("* ")


def test_unfilled_placeholder_fails():
    with pytest.raises(LogicError, match="@MODEL@"):
        fill("pre_osdi @MODEL@\n.param vdd=@SUPPLY@\n", {"SUPPLY": "1.8"}, "deck")


# Reset test in Icarus

# The run takes a few seconds, and a bench that never finishes fails here.
HANG_LIMIT = 120

def run_reset(tmp_path, rtl):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    (tmp_path / "timescale.f").write_text(TIMESCALE)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", "reset_tb", "-c", "timescale.f", str(RESET_BENCH), str(rtl)],
        cwd=tmp_path, capture_output=True, text=True, timeout=HANG_LIMIT)
    assert compiled.returncode == 0, compiled.stderr
    check_compile(compiled.stdout + compiled.stderr, "iverilog")
    result = subprocess.run(["vvp", "-n", "reset_tb"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=HANG_LIMIT)
    assert result.returncode == 0, result.stderr
    return parse_reset_log(result.stdout + result.stderr, "reset.log")


def changed_rtl(tmp_path, old, new):
    text = TUNE_RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "tutti_tune.sv"
    path.write_text(text.replace(old, new))
    return path


def test_reset_test_passes_the_tuning_logic(tmp_path):
    assert run_reset(tmp_path, TUNE_RTL) == (0, [])


def test_reset_test_counts_a_register_left_out_of_reset(tmp_path):
    rtl = changed_rtl(tmp_path, "            locked <= 1'b0;\n", "")
    unknown, _ = run_reset(tmp_path, rtl)
    assert unknown > 0


def test_reset_test_misses_a_walk_the_wrong_way(tmp_path):
    rtl = changed_rtl(tmp_path, "state == WALK ? code > pin_code : fast", "state == WALK ? code < pin_code : fast")
    unknown, missed = run_reset(tmp_path, rtl)
    assert unknown == 0
    assert missed[0] == "still at code 0 after 200 periods of walk"


def test_reset_test_misses_active_left_low_when_tune_en_returns(tmp_path):
    rtl = changed_rtl(tmp_path, "if (enabled) begin\n                    active_next = 1'b1;\n",
                      "if (enabled) begin\n")
    unknown, missed = run_reset(tmp_path, rtl)
    assert unknown == 0
    assert missed[0] == "locked with active low with tune_en back high at the end of the walk"

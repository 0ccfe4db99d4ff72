"""Tuning logic bench: decoder and reset test in Icarus, and the tuning loop around the biquad model."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from flow.loads import GATES_PER_COLUMN, GATES_PER_ROW, WIRE_LOAD_PF
from tutti.datafile import NUMBER, DataError, read_table

ROOT = Path(__file__).resolve().parent.parent

LOGIC = ROOT / "logic"
TUNE_RTL = ROOT / "rtl" / "tutti_tune.sv"
TRIM_RTL = ROOT / "rtl" / "tutti_trim.sv"
RESET_BENCH = LOGIC / "tutti_tune_reset_tb.sv"
DECODER_TOP = LOGIC / "tutti_trim_cosim.sv"
LOOP_TOP = LOGIC / "tutti_loop_cosim.sv"
DECODE_DECK = LOGIC / "trim_decode.sp"
LOOP_DECK = LOGIC / "tune_loop.sp"
MODEL = ROOT / "build" / "model" / "tutti_biquad.osdi"
DEFAULT_WORK = ROOT / "build" / "logic"

SUPPLY = 1.8
HIGH_SHARE = 0.9
LOW_SHARE = 0.1

# Hang guard for one run, far above its normal time
PROCESS_LIMIT = 600

TIMESCALE = "+timescale+1ns/1ps\n"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Code select and ladder decoder
TRIM_BITS = 3
CODE_BITS = 7
ROWS = 8
COLUMNS = 16
TOP_CODE = 127
PIN_CODES = 8
PIN_STEP = 16
INPUTS = ([f"trim{bit}" for bit in range(TRIM_BITS)] + [f"code{bit}" for bit in range(CODE_BITS)]
          + ["active"])
OUTPUTS = ([f"tcode{bit}" for bit in range(CODE_BITS)] + [f"row{line}" for line in range(ROWS)]
           + [f"col{line}" for line in range(COLUMNS)])

# Every code on the tuning path with the trim pins moving too, then every pin code with the code
# pins somewhere else, as (trim, code, active)
DECODE_SLOTS = ([(code % PIN_CODES, code, 1) for code in range(TOP_CODE + 1)]
                + [(trim, (37 * trim + 11) % (TOP_CODE + 1), 0) for trim in range(PIN_CODES)])

# one input state a slot, edges on the inputs, samples late in each slot
SLOT = 1e-6
EDGE = 1e-9
SAMPLE_SHARE = 0.9
DECODE_STEP = 10e-9

# Inputs have the 1 kohm of the pin fixture and a few cell inputs. Outputs are driven like x1 cells
# (0.5 ns ramps behind 5 kohm) into a tcode pad, or into the loads of flow/loads.py. A row line
# drives one tap switch (W = 10 um, L = 0.5 um) and a column line one fine-code switch of 2 um, each
# with its wire. The tap switch gate is taken as 34 fF, the charge of a full swing over the supply in
# the flow's gate charge run at ff, so a row carries about 54 fF and a column about 27 fF.
INPUT_SOURCE_R = "1k"
INPUT_LOAD_C = "15f"
OUTPUT_EDGE = "0.5n"
OUTPUT_SOURCE_R = "5k"
SWITCH_GATE_PF = 0.034
OUTPUT_LOADS = {
    "tcode": "10f",
    "row": f"{(GATES_PER_ROW * SWITCH_GATE_PF + WIRE_LOAD_PF) * 1e3:.3g}f",
    "col": f"{(GATES_PER_COLUMN * SWITCH_GATE_PF + WIRE_LOAD_PF) * 1e3:.3g}f",
}

# Tuning loop
PERIOD = 128 / 19.2e6
SETTLE = 3
LOCK_HOLDS = 8
ALIVE_AT = 1e-6
TUNE_EN_AT = 2e-6
LOCK_LIMIT = 1e-3
HOLD = 2e-3
DRIFT_CODES = 2
# Clock edges and the bridges' delays shift an interval by well under this
TIME_MARGIN = 1e-6

# The replica is the model with the placeholders' capacitances scaled by 0.826. At the defaults its
# f0 meets the 150 kHz calibration frequency near code 74, past the code 63 that the search from pin
# code 0 can reach. The scale moves that point to code 55, between pin codes 3 and 4 and inside the
# range that the searches from both ends cover (49 to 63).
LOOP_MODEL = {"c1": 2.6634e-11, "c2": 2.9943e-11, "cff": 4.9744e-13}
CAL_CURRENT = 2.5e-6
INTEGRATOR = 5e-12
# Just over half the 29.5 mV that one code step gives on 5 pF near the lock code
THRESHOLD = 15e-3
LOOP_DELAY = 50e-9
LOOP_STEP = 40e-9
LOOP_SAVED = [f"v(tcode{bit})" for bit in range(CODE_BITS)] + ["v(locked)", "v(active)"]

# Pin 0 holds its lock for 2 ms. Pin 7 then sees its replica move up by two codes, and walks back
# once tune_en falls, which from code 53 to 112 takes about 1.2 ms.
LOOP_RUNS = {
    "pin0": {"trim": 0, "drift_at": None, "fall_at": None,
             "stop": TUNE_EN_AT + LOCK_LIMIT + HOLD + 20e-6},
    "pin7": {"trim": 7, "drift_at": 1.05e-3, "fall_at": 1.35e-3, "stop": 2.65e-3},
}

SAMPLE_LINE = re.compile(r"^\s*(?P<name>[a-z]+\d*)_slot(?P<slot>\d+)\s*=\s*(?P<value>\S+)\s*$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (?P<count>\S+)$")
DONE_LINE = re.compile(r"^reset test done: (?P<samples>\d+) samples after the pins were driven$")
UNDRIVEN_LINE = re.compile(r"^pins (?P<state>unknown|floating): outputs (?P<outputs>\S+), ")
MISSED_LINE = re.compile(r"^missed: (?P<what>.+)$")
STEP_LINE = re.compile(r"^(locked at code \d+|walked back to the pin code) ")

# A clean compile prints nothing but this. Icarus makes an always_comb with a constant bit select
# sensitive to the whole vector, which for combinational logic is the same process.
BENIGN_COMPILE = re.compile(
    r"sorry: constant selects in always_\* processes are not fully supported "
    r"\(the process will be sensitive to all bits in '[\w\[\]:]+'\)\.$"
)

# ngspice and Icarus lines that void a run
FATAL = re.compile(
    r"error|abort|fail|too small|can ?not be reused|mismatched|no such|not found|"
    r"unknown (?:model|device|subckt)|could not|unable|singular|fatal|warning|time reversal",
    re.IGNORECASE,
)


class LogicError(RuntimeError):
    """A run failed or its output cannot be read."""


# Log readers

def read_log(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise LogicError(f"{Path(path).name}: log not found in {Path(path).parent}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LogicError(f"{Path(path).name}: cannot be read ({error})") from None


def check_log(text, source):
    """Refuse an empty log or one with a line that voids the run."""
    if not text.strip():
        raise LogicError(f"{source}: empty output")
    for number, line in enumerate(text.splitlines(), 1):
        if FATAL.search(line):
            raise LogicError(f"{source} line {number}: {line.strip()}")


def check_compile(text, source):
    for line in text.splitlines():
        if line.strip() and not BENIGN_COMPILE.search(line):
            raise LogicError(f"{source}: {line.strip()}")


def _finite(text, source, what):
    if not NUMBER.fullmatch(text):
        raise LogicError(f"{source}: {what} reads '{text}', not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LogicError(f"{source}: {what} is not finite")
    return value


def parse_decode_levels(text, source="decode log", slots=len(DECODE_SLOTS)):
    """Pin voltages in each slot, as levels[slot][name], from the measure lines."""
    check_log(text, source)
    names = set(INPUTS + OUTPUTS)
    values = {}
    for line in text.splitlines():
        match = SAMPLE_LINE.match(line)
        if not match:
            continue
        key = (int(match["slot"]), match["name"])
        if key[1] not in names or not 0 <= key[0] < slots:
            raise LogicError(f"{source}: sample of {key[1]} in unknown slot {key[0]}")
        if key in values:
            raise LogicError(f"{source}: {key[1]} in slot {key[0]} is measured twice")
        values[key] = _finite(match["value"], source, f"{key[1]} in slot {key[0]}")

    missing = [f"{name}_slot{slot}" for slot in range(slots) for name in INPUTS + OUTPUTS
               if (slot, name) not in values]
    if missing:
        raise LogicError(f"{source}: {len(missing)} samples missing (first {missing[0]})")
    return [{name: values[(slot, name)] for name in INPUTS + OUTPUTS} for slot in range(slots)]


def logic_bit(volts, source, what):
    if volts >= HIGH_SHARE * SUPPLY:
        return 1
    if volts <= LOW_SHARE * SUPPLY:
        return 0
    raise LogicError(f"{source}: {what} sits at {volts:.3g} V, between the logic levels")


def decode_states(levels, source="decode log"):
    """The (trim, code, active) state that each slot's inputs carry, read from their levels."""
    states = []
    for slot, volts in enumerate(levels):
        bits = {name: logic_bit(volts[name], source, f"{name} in slot {slot}") for name in INPUTS}
        trim = sum(bits[f"trim{bit}"] << bit for bit in range(TRIM_BITS))
        code = sum(bits[f"code{bit}"] << bit for bit in range(CODE_BITS))
        states.append((trim, code, bits["active"]))

    tuned = sorted(code for _, code, active in states if active)
    pinned = sorted(trim for trim, _, active in states if not active)
    if tuned != list(range(TOP_CODE + 1)) or pinned != list(range(PIN_CODES)):
        raise LogicError(f"{source}: the inputs do not carry every code once on the tuning path "
                         "and every pin code once")
    return states


def pin_code(trim):
    return PIN_STEP * trim


def expected_outputs(state):
    trim, code, active = state
    tcode = code if active else pin_code(trim)
    expected = {f"tcode{bit}": tcode >> bit & 1 for bit in range(CODE_BITS)}
    expected |= {f"row{line}": int(line == tcode // COLUMNS) for line in range(ROWS)}
    expected |= {f"col{line}": int(line == tcode % COLUMNS) for line in range(COLUMNS)}
    return expected


def parse_reset_log(text, source="reset log"):
    """Count of unknown output samples after the pins were driven, and the sequence steps missed."""
    check_log(text, source)
    lines = [line.strip() for line in text.splitlines()]

    states = [match["state"] for match in map(UNDRIVEN_LINE.match, lines) if match]
    if states != ["unknown", "floating"]:
        raise LogicError(f"{source}: the undriven reports are {states or 'missing'}")

    done = [match for match in map(DONE_LINE.match, lines) if match]
    if len(done) != 1:
        raise LogicError(f"{source}: {len(done)} completion lines, expected one")
    samples = int(done[0]["samples"])
    if samples == 0:
        raise LogicError(f"{source}: no samples after the pins were driven")

    counts = [match for match in map(UNKNOWN_LINE.match, lines) if match]
    if len(counts) != 1:
        raise LogicError(f"{source}: {len(counts)} unknown_outputs lines, expected one")
    if not counts[0]["count"].isdigit():
        raise LogicError(f"{source}: unknown_outputs reads '{counts[0]['count']}'")
    unknown = int(counts[0]["count"])
    if unknown > samples:
        raise LogicError(f"{source}: {unknown} unknown samples out of {samples}")

    missed = [match["what"] for match in map(MISSED_LINE.match, lines) if match]
    return unknown, missed


def read_loop_table(path):
    """Time and the logic levels of tcode, locked and active from a loop run."""
    try:
        data = read_table(path, ["time", *LOOP_SAVED], min_rows=100)
    except DataError as error:
        raise LogicError(str(error)) from None
    levels = np.column_stack([data[name] for name in LOOP_SAVED])
    return data["time"], levels


# Checks

def decoder_faults(levels, states):
    """Slots whose outputs miss tcode, row and column of their inputs' state, with what was seen."""
    high = HIGH_SHARE * SUPPLY
    low = LOW_SHARE * SUPPLY
    faults = {}
    for slot, (volts, state) in enumerate(zip(levels, states, strict=True)):
        expected = expected_outputs(state)
        wrong = [name for name in OUTPUTS
                 if not (volts[name] >= high if expected[name] else volts[name] <= low)]
        if wrong:
            faults[slot] = ", ".join(f"{name} at {volts[name]:.3g} V" for name in wrong)
    return faults


def code_changes(time, levels):
    """(time, code) at the start and at every change of tcode, from samples where every bit is settled.

    Also returns the samples of locked and active as booleans, None where they sit between levels.
    """
    high = HIGH_SHARE * SUPPLY
    low = LOW_SHARE * SUPPLY
    bits = levels[:, :CODE_BITS]
    settled = np.all((bits >= high) | (bits <= low), axis=1)
    if not settled.any():
        raise LogicError("tcode is never settled")
    codes = ((bits >= high).astype(int) << np.arange(CODE_BITS)).sum(axis=1)

    changes = []
    for index in np.flatnonzero(settled):
        if not changes or codes[index] != changes[-1][1]:
            changes.append((float(time[index]), int(codes[index])))
    return changes


def first_time(time, flag, after, value=True):
    """First sample time at or after `after` where flag equals value, or None."""
    indices = np.flatnonzero((time >= after) & (flag == value))
    return float(time[indices[0]]) if indices.size else None


def code_at(changes, when):
    code = changes[0][1]
    for at, value in changes:
        if at > when:
            break
        code = value
    return code


def loop_report(name, time, levels, pin_code, drift_at=None, fall_at=None):
    """Checks of one loop run: lines to print, failures and the lock code."""
    lines, failures = [], []
    changes = code_changes(time, levels)
    locked = levels[:, CODE_BITS] >= HIGH_SHARE * SUPPLY
    active = levels[:, CODE_BITS + 1] >= HIGH_SHARE * SUPPLY
    end = float(time[-1])
    tracked_until = fall_at if fall_at is not None else end

    # start at the pin code, which active rising leaves in place
    start = code_at(changes, TUNE_EN_AT)
    first_move = next((at for at, _ in changes if at > TUNE_EN_AT), None)
    if start != pin_code:
        failures.append(f"{name}: tcode {start} when tune_en rose, not the pin code {pin_code}")
    earliest = TUNE_EN_AT + (SETTLE + 2) * PERIOD - TIME_MARGIN
    if first_move is not None and first_move < earliest:
        failures.append(f"{name}: tcode moved {1e6 * (first_move - TUNE_EN_AT):.1f} us after "
                        "tune_en rose, before the first frame could end")

    # lock
    lock_at = first_time(time, locked, TUNE_EN_AT)
    lock_code = None
    if lock_at is None or lock_at - TUNE_EN_AT > LOCK_LIMIT:
        failures.append(f"{name}: no lock within {1e3 * LOCK_LIMIT:g} ms")
    else:
        lock_code = code_at(changes, lock_at)
        sequence = " ".join(str(code) for at, code in changes if TUNE_EN_AT <= at <= lock_at
                            or at <= TUNE_EN_AT and code == start)
        lines.append(f"{name}: codes {sequence}, locked {1e6 * (lock_at - TUNE_EN_AT):.1f} us "
                     f"after tune_en rose, at code {lock_code}")
        if lock_code % PIN_STEP == 0:
            failures.append(f"{name}: locked at code {lock_code}, a pin code, which the replica "
                            "is set to miss")
        elif lock_code == TOP_CODE:
            failures.append(f"{name}: locked at the top code {TOP_CODE}, which the replica is set "
                            "to miss")

        # Lock needs LOCK_HOLDS hold decisions after the settling wait of the last change, two
        # periods apart, so an early lock shows even where the code is right.
        settled_at = max(at for at, _ in changes if at <= lock_at)
        earliest = (SETTLE + 2 + 2 * (LOCK_HOLDS - 1)) * PERIOD - TIME_MARGIN
        if lock_at - settled_at < earliest:
            failures.append(f"{name}: locked {1e6 * (lock_at - settled_at):.1f} us after the last "
                            f"code change, before {LOCK_HOLDS} hold decisions could be made")

    # every decision waits out the settling of the code before it
    tuned = [at for at, _ in changes if TUNE_EN_AT < at <= tracked_until]
    for before, after in zip(tuned, tuned[1:]):
        if after - before < (SETTLE + 2) * PERIOD - TIME_MARGIN:
            failures.append(f"{name}: code changes {1e6 * (after - before):.1f} us apart at "
                            f"{1e6 * after:.1f} us, inside the settling wait and a frame")

    if lock_code is not None:
        # locked stays high while tuning
        dropped = first_time(time, locked, lock_at, value=False)
        if dropped is not None and dropped < tracked_until - TIME_MARGIN:
            failures.append(f"{name}: locked fell at {1e6 * dropped:.1f} us while tune_en was high")

        if drift_at is None:
            # hold
            if end < lock_at + HOLD:
                failures.append(f"{name}: run ends {1e3 * (end - lock_at):.2f} ms after lock, "
                                f"short of the {1e3 * HOLD:g} ms hold")
            moved = [(at, code) for at, code in changes if lock_at < at <= lock_at + HOLD]
            if moved:
                failures.append(f"{name}: {len(moved)} code changes in the hold, first to "
                                f"{moved[0][1]} at {1e6 * moved[0][0]:.1f} us")
            else:
                lines.append(f"{name}: code {lock_code} held for {1e3 * min(HOLD, end - lock_at):.2f} ms "
                             "after lock")
        else:
            # replica moved up by DRIFT_CODES, tracked one code at a time
            drift = [(at, code) for at, code in changes if drift_at < at <= tracked_until]
            target = lock_code - DRIFT_CODES
            steps = [code for _, code in drift]

            # a tracking step waits for a second equal decision after the settling wait
            apart = [after - before for (before, _), (after, _) in zip(drift, drift[1:])]
            if apart and min(apart) < (SETTLE + 4) * PERIOD - TIME_MARGIN:
                failures.append(f"{name}: tracking steps {1e6 * min(apart):.1f} us apart, "
                                "faster than two decisions after the settling wait")
            if code_at(changes, drift_at) != lock_code:
                failures.append(f"{name}: code left {lock_code} before the replica moved")
            if steps != list(range(lock_code - 1, target - 1, -1)):
                failures.append(f"{name}: after the replica moved by {DRIFT_CODES} codes the code "
                                f"went {' '.join(map(str, steps)) or 'nowhere'}, not one step at a "
                                f"time to {target}")
            else:
                lines.append(f"{name}: replica moved by {DRIFT_CODES} codes, tracked to code {target} "
                             f"in {1e6 * (drift[-1][0] - drift_at):.1f} us")

    if fall_at is not None:
        # walk back to the pin code, one code each SETTLE periods, then reset
        fallen = first_time(time, locked, fall_at, value=False)
        if fallen is None or fallen > fall_at + TIME_MARGIN:
            failures.append(f"{name}: locked still high after tune_en fell")
        walk = [(at, code) for at, code in changes if at > fall_at]
        previous = code_at(changes, fall_at)
        times = [fall_at]
        for at, code in walk:
            if abs(code - previous) != 1 or abs(pin_code - code) >= abs(pin_code - previous):
                failures.append(f"{name}: walk back went from {previous} to {code} at {1e6 * at:.1f} us")
                break
            times.append(at)
            previous = code
        gaps = [after - before for before, after in zip(times[1:], times[2:])]
        if gaps and min(gaps) < SETTLE * PERIOD - TIME_MARGIN:
            failures.append(f"{name}: walk back steps {1e6 * min(gaps):.1f} us apart, "
                            f"less than {SETTLE} periods")
        released = first_time(time, active, fall_at, value=False)
        if previous != pin_code or released is None:
            failures.append(f"{name}: walk back ended at code {previous} with active "
                            f"{'low' if released is not None else 'still high'}")
        elif code_at(changes, released) != pin_code:
            failures.append(f"{name}: active fell at code {code_at(changes, released)}")
        else:
            lines.append(f"{name}: walked back {len(walk)} codes to the pin code in "
                         f"{1e6 * (released - fall_at):.1f} us, then active fell")

    return lines, failures, lock_code


# Deck text

def fill(template, values, source):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z0-9_]+@", text)
    if left:
        raise LogicError(f"{source}: placeholder {left.group(0)} not filled")
    return text


def input_levels(state):
    trim, code, active = state
    bits = [trim >> bit & 1 for bit in range(TRIM_BITS)] + [code >> bit & 1 for bit in range(CODE_BITS)]
    return dict(zip(INPUTS, [*bits, active]))


def input_sources(slots=DECODE_SLOTS):
    lines = []
    for name in INPUTS:
        levels = [SUPPLY * input_levels(state)[name] for state in slots]
        points = [f"0 {levels[0]:g}"]
        for slot in range(1, len(slots)):
            if levels[slot] != levels[slot - 1]:
                start = slot * SLOT
                points.append(f"{start:.9g} {levels[slot - 1]:g}")
                points.append(f"{start + EDGE:.9g} {levels[slot]:g}")
        lines.append(f"V{name.upper()} {name}_src 0 PWL({' '.join(points)})")
    return "\n".join(lines)


def input_loads():
    return "\n".join(f"R{name.upper()} {name}_src {name} {INPUT_SOURCE_R}\nC{name.upper()} {name} 0 {INPUT_LOAD_C}"
                     for name in INPUTS)


def output_loads(names=OUTPUTS):
    lines = []
    for name in names:
        load = OUTPUT_LOADS.get(name.rstrip("0123456789"), "20f")
        lines.append(f"R{name.upper()} {name}_drive {name} {OUTPUT_SOURCE_R}\nC{name.upper()} {name} 0 {load}")
    return "\n".join(lines)


def decode_vectors():
    """Analog and digital lists of the decoder's vectors, top bit first."""
    inputs = list(reversed(INPUTS))
    outputs = list(reversed(OUTPUTS))
    return {
        "ANALOG_INPUTS": " ".join(f"%vd({name} 0)" for name in inputs),
        "DIGITAL_INPUTS": " ".join(f"d_{name}" for name in inputs),
        "DIGITAL_OUTPUTS": " ".join(f"d_{name}" for name in outputs),
        "DRIVES": " ".join(f"{name}_drive" for name in outputs),
    }


def sample_lines(slots=len(DECODE_SLOTS)):
    lines = []
    for slot in range(slots):
        at = f"at={(slot + SAMPLE_SHARE) * SLOT:.9g}"
        lines += [f"meas tran {name}_slot{slot} find v({name}) {at}" for name in INPUTS + OUTPUTS]
    return "\n".join(lines)


def pwl(points):
    return " ".join(f"{at:.9g} {volts:g}" for at, volts in points)


def loop_sources(run):
    """PWL text of alive, tune_en and the drift of code0 in one loop run."""
    alive = pwl([(0, 0), (ALIVE_AT, 0), (ALIVE_AT + EDGE, SUPPLY)])
    enable = [(0, 0), (TUNE_EN_AT, 0), (TUNE_EN_AT + EDGE, SUPPLY)]
    if run["fall_at"] is not None:
        enable += [(run["fall_at"], SUPPLY), (run["fall_at"] + EDGE, 0)]
    drift = [(0, 0)]
    if run["drift_at"] is not None:
        drift += [(run["drift_at"], 0), (run["drift_at"] + EDGE, DRIFT_CODES * SUPPLY)]
    return alive, pwl(enable), pwl(drift)


# Runs

def run(command, work, log_name):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=PROCESS_LIMIT)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{' '.join(command)} ran past {PROCESS_LIMIT} s") from None
    (work / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {result.returncode} (see {work / log_name})")


def compile_verilog(work, output, sources):
    # The RTL carries no timescale, and d_cosim needs one to map SPICE time onto Icarus ticks.
    (work / "timescale.f").write_text(TIMESCALE)
    command = ["iverilog", "-g2012", "-o", output, "-c", "timescale.f", *map(str, sources)]
    run(command, work, f"{output}.compile.log")
    check_compile(read_log(work / f"{output}.compile.log"), f"iverilog on {output}")


def reset_test(work):
    compile_verilog(work, "reset_tb", [RESET_BENCH, TUNE_RTL])
    run(["vvp", "-n", "reset_tb"], work, "reset.log")
    return parse_reset_log(read_log(work / "reset.log"), "reset.log")


def decode_run(work):
    compile_verilog(work, "trim_decoder", [DECODER_TOP, TRIM_RTL])
    deck = fill(DECODE_DECK.read_text(), {
        "SUPPLY": f"{SUPPLY:g}",
        "INPUT_SOURCES": input_sources(),
        "INPUT_LOADS": input_loads(),
        **decode_vectors(),
        "DECODER": "trim_decoder",
        "OUTPUT_EDGE": OUTPUT_EDGE,
        "OUTPUT_LOADS": output_loads(),
        "SAVED": " ".join(f"v({name})" for name in INPUTS + OUTPUTS),
        "STEP": f"{DECODE_STEP:.9g}",
        "STOP": f"{len(DECODE_SLOTS) * SLOT:.9g}",
        "SAMPLES": sample_lines(),
    }, DECODE_DECK.name)
    (work / "trim_decode.sp").write_text(deck)
    run(["ngspice", "-b", "trim_decode.sp"], work, "trim_decode.log")
    levels = parse_decode_levels(read_log(work / "trim_decode.log"), "trim_decode.log")
    return levels, decode_states(levels, "trim_decode.log")


def loop_deck(name, settings):
    alive, enable, drift = loop_sources(settings)
    trim = settings["trim"]
    return fill(LOOP_DECK.read_text(), {
        "SUPPLY": f"{SUPPLY:g}",
        "ALIVE": alive,
        "TUNE_EN": enable,
        "DRIFT": drift,
        **{f"TRIM{bit}": f"{SUPPLY * (trim >> bit & 1):g}" for bit in range(TRIM_BITS)},
        "LOGIC": "loop_logic",
        "DELAY": f"{LOOP_DELAY:.9g}",
        "OUTPUT_LOADS": output_loads([f"tcode{bit}" for bit in range(CODE_BITS)]
                                     + ["cal", "win", "rst", "strobe", "active", "locked"]),
        "IC": f"{CAL_CURRENT:.9g}",
        "MODEL_PARAMS": " ".join(f"{key}={value:.6e}" for key, value in LOOP_MODEL.items()),
        "INTEGRATOR": f"{INTEGRATOR:.9g}",
        "THRESHOLD_LOW": f"{THRESHOLD - 0.1e-3:.9g}",
        "THRESHOLD_HIGH": f"{THRESHOLD + 0.1e-3:.9g}",
        "MODEL": MODEL,
        "SAVED": " ".join(LOOP_SAVED),
        "STEP": f"{LOOP_STEP:.9g}",
        "STOP": f"{settings['stop']:.9g}",
        "TABLE": f"{name}.dat",
    }, LOOP_DECK.name)


def loop_runs(work):
    compile_verilog(work, "loop_logic", [LOOP_TOP, TUNE_RTL, TRIM_RTL])
    for name, settings in LOOP_RUNS.items():
        (work / f"{name}.dat").unlink(missing_ok=True)
        (work / f"{name}.sp").write_text(loop_deck(name, settings))

    def one(name):
        run(["ngspice", "-b", f"{name}.sp"], work, f"{name}.log")
        check_log(read_log(work / f"{name}.log"), f"{name}.log")
        return read_loop_table(work / f"{name}.dat")

    # Each run is one ngspice thread, so the two go side by side.
    with ThreadPoolExecutor(max_workers=len(LOOP_RUNS)) as pool:
        tables = dict(zip(LOOP_RUNS, pool.map(one, LOOP_RUNS)))
    return tables


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) if folder else DEFAULT_WORK
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    return work.resolve()


def bench():
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    if not MODEL.is_file():
        raise LogicError(f"{MODEL.relative_to(ROOT)} is missing (run make model first)")
    work = work_folder()
    failures = []

    # Lines go out in a form that signoff does not read as figures.
    unknown, missed = reset_test(work)
    for line in read_log(work / "reset.log").splitlines():
        if STEP_LINE.match(line):
            print(f"reset test: {line}")
    failures += [f"reset test: {what}" for what in missed]
    if unknown:
        failures.append(f"reset test: {unknown} unknown output samples after the pins were driven")

    levels, states = decode_run(work)
    for slot, seen in decoder_faults(levels, states).items():
        trim, code, active = states[slot]
        failures.append(f"decoder at trim {trim}, code {code}, active {active}: {seen}")

    lock_codes = {}
    for name, (time, table) in loop_runs(work).items():
        settings = LOOP_RUNS[name]
        lines, missed, lock_codes[name] = loop_report(
            name, time, table, pin_code(settings["trim"]), settings["drift_at"], settings["fall_at"])
        for line in lines:
            print(line)
        failures += missed
    found = [code for code in lock_codes.values() if code is not None]
    if len(found) == len(LOOP_RUNS) and max(found) - min(found) > 1:
        failures.append(f"lock codes {' and '.join(map(str, found))} differ by more than one code")

    for line in failures:
        print(f"failed: {line}")
    return len(failures), unknown


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        failures, unknown = bench()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"CPU time of the runs: {seconds:.1f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Trim decoder bench and reset test in Icarus, with the biquad model in ngspice."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tutti.datafile import NUMBER, DataError, read_table
from tutti.measure import MeasureError, cutoff_3db

ROOT = Path(__file__).resolve().parent.parent

LOGIC = ROOT / "logic"
RTL = ROOT / "rtl" / "tutti_trim.sv"
RESET_BENCH = LOGIC / "tutti_trim_reset_tb.sv"
SELECT_DECK = LOGIC / "trim_select.sp"
CUTOFF_DECK = LOGIC / "trim_cutoff.sp"
LOADS = ROOT / "benches" / "loads.inc"
MODEL = ROOT / "build" / "model" / "tutti_biquad.osdi"
KIT_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
DEFAULT_WORK = ROOT / "build" / "logic"

CODES = 8
TRIM_BITS = 3
SELECT_HIGH = 1.8
HIGH_SHARE = 0.9
LOW_SHARE = 0.1

# A code fails when its cutoff sits further from the reference than this share of the smallest
# step between neighbouring codes of the reference.
STEP_SHARE = 0.25

# one code a slot, edges on the trim pins, samples late in each slot
SLOT = 1e-6
EDGE = 1e-9
SAMPLE_SHARE = 0.9
TRAN_STEP = 2e-9

# Trim pins have the 1 kohm of the pin fixture and the input pins of the eight decoder cells. Each
# select is driven like a sky130_fd_sc_hd x1 cell (0.5 ns ramps behind 5 kohm) into the gate of its
# ladder switch (W = 10 um, L = 0.5 um).
TRIM_SOURCE_R = "1k"
TRIM_LOAD_C = "15f"
SELECT_EDGE = "0.5n"
SELECT_SOURCE_R = "5k"
SELECT_LOAD_C = "50f"

TIMESCALE = "+timescale+1ns/1ps\n"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

SAMPLE_LINE = re.compile(r"^\s*sel(?P<pin>\d)_code(?P<code>\d)\s*=\s*(?P<value>\S+)\s*$")
TRIM_LINE = re.compile(r"^\s*trim(?P<bit>\d)_code(?P<code>\d)\s*=\s*(?P<value>\S+)\s*$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (?P<count>\S+)$")
DONE_LINE = re.compile(r"^reset test done: (?P<samples>\d+) samples after the pins were driven$")
UNDRIVEN_LINE = re.compile(r"^trim pins (?P<state>unknown|floating): trim (?P<trim>\S+), sel (?P<sel>\S+), ")

# A clean compile prints nothing but this. Icarus makes an always_comb with a constant bit select
# sensitive to the whole vector, which for combinational logic is the same process.
BENIGN_COMPILE = re.compile(
    r"sorry: constant selects in always_\* processes are not fully supported "
    r"\(the process will be sensitive to all bits in '[\w\[\]:]+'\)\.$"
)

# ngspice and Icarus lines that void a run
FATAL = re.compile(
    r"error|abort|fail|too small|can ?not be reused|mismatched|no such|not found|"
    r"unknown (?:model|device|subckt)|could not|unable|singular|fatal|warning",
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


def _samples(text, source, pattern, prefix, pins, what):
    # values[slot][pin] from the measure lines that match pattern
    check_log(text, source)
    values = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        key = (int(match["code"]), int(match[1]))
        if key in values:
            raise LogicError(f"{source}: {prefix}{key[1]} at code {key[0]} is measured twice")
        values[key] = _finite(match["value"], source, f"{prefix}{key[1]} at code {key[0]}")

    missing = [f"{prefix}{pin}_code{code}" for code in range(CODES) for pin in range(pins)
               if (code, pin) not in values]
    if missing:
        raise LogicError(f"{source}: {len(missing)} {what} samples missing (first {missing[0]})")
    extra = [key for key in values if not (0 <= key[0] < CODES and 0 <= key[1] < pins)]
    if extra:
        raise LogicError(f"{source}: sample of {prefix}{extra[0][1]} at unknown code {extra[0][0]}")
    return [[values[(code, pin)] for pin in range(pins)] for code in range(CODES)]


def parse_select_levels(text, source="select log"):
    """Select pin voltages in each slot, as levels[slot][pin], from the measure lines."""
    return _samples(text, source, SAMPLE_LINE, "sel", CODES, "select")


def parse_trim_codes(text, source="select log"):
    """Code on the trim pins in each slot, by the rule code = 4 trim2 + 2 trim1 + trim0."""
    codes = []
    for slot, volts in enumerate(_samples(text, source, TRIM_LINE, "trim", TRIM_BITS, "trim pin")):
        bits = []
        for bit, level in enumerate(volts):
            if level >= HIGH_SHARE * SELECT_HIGH:
                bits.append(1)
            elif level <= LOW_SHARE * SELECT_HIGH:
                bits.append(0)
            else:
                raise LogicError(f"{source}: trim{bit} at code {slot} sits at {level:.3g} V, "
                                 "between the logic levels")
        codes.append(4 * bits[2] + 2 * bits[1] + bits[0])
    if sorted(codes) != list(range(CODES)):
        raise LogicError(f"{source}: the trim pins carry codes {codes}, not every code once")
    return codes


def parse_reset_log(text, source="reset log"):
    """Count of unknown or floating select samples after the trim pins were driven."""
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
    return unknown


# Checks

def select_faults(levels, codes):
    """Codes whose select pins are not one-hot on the pin of the code, with what was seen."""
    high = HIGH_SHARE * SELECT_HIGH
    low = LOW_SHARE * SELECT_HIGH
    faults = {}
    for pins, code in zip(levels, codes, strict=True):
        wrong = [pin for pin, volts in enumerate(pins)
                 if not (volts >= high if pin == code else volts <= low)]
        if wrong:
            faults[code] = ", ".join(f"sel{pin} at {pins[pin]:.3g} V" for pin in wrong)
    return faults


def reference_levels(codes):
    """Select levels of the reference run, the select of each code high alone."""
    return [[SELECT_HIGH if pin == code else 0.0 for pin in range(CODES)] for code in codes]


def cutoff_faults(fc, reference, codes):
    """Codes whose cutoff with the decoder's selects misses the reference, with the error.

    fc and reference hold the cutoff in each slot and codes the code of each slot.
    """
    if not (len(fc) == len(reference) == len(codes) == CODES):
        raise LogicError("cutoffs missing")
    if any(not value > 0 for value in [*fc, *reference]):
        raise LogicError("cutoffs not positive")

    # A reference whose cutoff does not rise code by code could not tell a wrong select.
    ladder = [reference[codes.index(code)] for code in range(CODES)]
    steps = [100.0 * (ladder[code] / ladder[code - 1] - 1.0) for code in range(1, CODES)]
    if not min(steps) > 0:
        raise LogicError(f"reference cutoffs do not rise code by code (steps {steps})")
    tolerance = STEP_SHARE * min(steps)

    faults = {}
    for value, expected, code in zip(fc, reference, codes):
        error = 100.0 * (value / expected - 1.0)
        if not abs(error) <= tolerance:
            faults[code] = f"{error:+.2f}% from the reference, allowed {tolerance:.2f}%"
    return faults


# Deck text

def fill(template, values, source):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        raise LogicError(f"{source}: placeholder {left.group(0)} not filled")
    return text


def trim_sources():
    lines = []
    for bit in range(TRIM_BITS):
        points = [f"0 {SELECT_HIGH * (0 >> bit & 1):g}"]
        for code in range(1, CODES):
            before = SELECT_HIGH * ((code - 1) >> bit & 1)
            after = SELECT_HIGH * (code >> bit & 1)
            if before != after:
                start = code * SLOT
                points.append(f"{start:.9g} {before:g}")
                points.append(f"{start + EDGE:.9g} {after:g}")
        lines.append(f"VTRIM{bit} trim{bit}_src 0 PWL({' '.join(points)})")
    return "\n".join(lines)


def trim_loads():
    return "\n".join(
        f"RTRIM{bit} trim{bit}_src trim{bit} {TRIM_SOURCE_R}\nCTRIM{bit} trim{bit} 0 {TRIM_LOAD_C}"
        for bit in range(TRIM_BITS))


def select_loads():
    return "\n".join(
        f"RSEL{pin} drv{pin} sel{pin} {SELECT_SOURCE_R}\nCSEL{pin} sel{pin} 0 {SELECT_LOAD_C}"
        for pin in range(CODES))


def sample_lines():
    lines = []
    for code in range(CODES):
        at = f"at={(code + SAMPLE_SHARE) * SLOT:.9g}"
        lines += [f"meas tran trim{bit}_code{code} find v(trim{bit}) {at}" for bit in range(TRIM_BITS)]
        lines += [f"meas tran sel{pin}_code{code} find v(sel{pin}) {at}" for pin in range(CODES)]
    return "\n".join(lines)


def cutoff_lines(levels, reference):
    lines = []
    for name, table in (("cutoff", levels), ("reference", reference)):
        for code, pins in enumerate(table):
            lines.append(f"* {name}, code {code}")
            lines += [f"alter vsel{pin} dc = {volts:.9g}" for pin, volts in enumerate(pins)]
            lines += ["ac dec 40 1k 10meg", "let lp = mag(i(vilp))", f"wrdata {name}_{code}.dat lp", ""]
    return "\n".join(lines)


# Runs

def run(command, work, log_name):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH") from None
    (work / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {result.returncode} (see {work / log_name})")


def compile_verilog(work, output, sources):
    # The RTL carries no timescale, and d_cosim needs one to map SPICE time onto Icarus ticks.
    (work / "timescale.f").write_text(TIMESCALE)
    command = ["iverilog", "-g2012", "-o", output, "-c", "timescale.f", *map(str, sources)]
    run(command, work, f"{output}.compile.log")
    check_compile(read_log(work / f"{output}.compile.log"), f"iverilog on {output}")


def kit_header(work):
    """The signoff header when signoff runs us, else the kit's typical section."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        if not Path(header).is_file():
            raise LogicError(f"SIGNOFF_HEADER {header} is not a file")
        return Path(header)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set")
    library = Path(pdk) / KIT_LIBRARY
    if not library.is_file():
        raise LogicError(f"{library}: file not found")
    path = work / "header.spice"
    path.write_text(f"* kit at tt, 27 C\n.lib \"{library}\" tt\n.temp 27\n.param vdd=1.8\n")
    return path


def reset_test(work):
    compile_verilog(work, "reset_tb", [RESET_BENCH, RTL])
    run(["vvp", "-n", "reset_tb"], work, "reset.log")
    return parse_reset_log(read_log(work / "reset.log"), "reset.log")


def select_run(work, header):
    compile_verilog(work, "trim_decoder", [RTL])
    deck = fill(SELECT_DECK.read_text(), {
        "HEADER": header,
        "LOADS": LOADS,
        "TRIM_SOURCES": trim_sources(),
        "TRIM_LOADS": trim_loads(),
        "SELECT_EDGE": SELECT_EDGE,
        "SELECT_LOADS": select_loads(),
        "DECODER": work / "trim_decoder",
        "MODEL": MODEL,
        "STEP": f"{TRAN_STEP:.9g}",
        "STOP": f"{CODES * SLOT:.9g}",
        "SAMPLES": sample_lines(),
    }, SELECT_DECK.name)
    (work / "trim_select.sp").write_text(deck)
    run(["ngspice", "-b", "trim_select.sp"], work, "trim_select.log")
    text = read_log(work / "trim_select.log")
    return parse_select_levels(text, "trim_select.log"), parse_trim_codes(text, "trim_select.log")


def cutoff_run(work, header, levels, reference):
    # d_cosim runs Icarus once in an ngspice process. A later op or ac finds the simulation spent
    # and the decoder without ports, so we take the cutoffs from a deck of their own whose select
    # pins hold the levels that the decoder run left on the model, then the reference levels.
    names = [f"{name}_{code}.dat" for name in ("cutoff", "reference") for code in range(CODES)]
    for name in names:
        (work / name).unlink(missing_ok=True)
    deck = fill(CUTOFF_DECK.read_text(), {
        "HEADER": header,
        "LOADS": LOADS,
        "MODEL": MODEL,
        "SELECT_LOADS": select_loads(),
        "CODES": cutoff_lines(levels, reference),
    }, CUTOFF_DECK.name)
    (work / "trim_cutoff.sp").write_text(deck)
    run(["ngspice", "-b", "trim_cutoff.sp"], work, "trim_cutoff.log")
    check_log(read_log(work / "trim_cutoff.log"), "trim_cutoff.log")

    fc = []
    for name in names:
        try:
            data = read_table(work / name, ["frequency", "lp"], min_rows=3)
            fc.append(cutoff_3db(data["frequency"], data["lp"]))
        except (DataError, MeasureError) as error:
            raise LogicError(f"{name}: {error}") from None
    return fc[:CODES], fc[CODES:]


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
    header = kit_header(work)

    unknown = reset_test(work)

    # Lines go out in a form that signoff does not read as figures.
    levels, codes = select_run(work, header)
    selects = select_faults(levels, codes)
    for code, seen in selects.items():
        print(f"failed: select at code {code}, {seen}")

    # The model's cutoff with the decoder's selects is judged against the same model with the
    # select of each code set by the rule code = 4 trim2 + 2 trim1 + trim0 on the trim pins. The
    # model's trim scales cancel, so a run judges the decoder and not the scales, while a wrong or
    # weak select still moves the cutoff by a step or a share of one. The ladder itself is judged
    # by the trim rows, on the transistors.
    fc, reference = cutoff_run(work, header, levels, reference_levels(codes))
    cutoffs = cutoff_faults(fc, reference, codes)
    for code, seen in cutoffs.items():
        print(f"failed: cutoff at code {code}, {seen}")

    for slot in sorted(range(CODES), key=codes.__getitem__):
        code = codes[slot]
        select = "wrong select" if code in selects else f"sel{code} alone high"
        error = 100.0 * (fc[slot] / reference[slot] - 1.0)
        print(f"code {code}: {select}, LP cutoff {fc[slot] / 1e3:.2f} kHz, "
              f"reference {reference[slot] / 1e3:.2f} kHz ({error:+.3f}%)")

    return len(selects) + len(cutoffs), unknown


def main():
    try:
        failures, unknown = bench()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

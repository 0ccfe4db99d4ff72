"""Trim decoder bench and reset test in Icarus, with the biquad model in ngspice."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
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
LIMITS = ROOT / "signoff" / "tutti.limits.toml"
KIT_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
DEFAULT_WORK = ROOT / "build" / "logic"

CODES = 8
UNTRIMMED_CODE = 4
SELECT_HIGH = 1.8
HIGH_SHARE = 0.9
LOW_SHARE = 0.1

# one code a slot, edges on the trim pins, samples late in each slot
SLOT = 1e-6
EDGE = 1e-9
SAMPLE_SHARE = 0.9
TRAN_STEP = 2e-9

TIMESCALE = "+timescale+1ns/1ps\n"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

SAMPLE_LINE = re.compile(rf"^\s*sel(?P<pin>\d)_code(?P<code>\d)\s*=\s*(?P<value>\S+)\s*$")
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


# Limits of the specification

def trim_limits(path=LIMITS):
    """Largest trim step and the end-code spans, in percent, from the locked limits."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except FileNotFoundError:
        raise LogicError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LogicError(f"{path}: {error}") from None

    def bound(name, key):
        for row in rows:
            if row.get("name") == name:
                value = row.get(key)
                if not isinstance(value, (int, float)) or isinstance(value, bool):
                    raise LogicError(f"{path}: row {name} has no numeric {key}")
                return float(value)
        raise LogicError(f"{path}: row {name} not found")

    return {
        "step_max": bound("trim_step", "max"),
        "low_max": bound("trim_low", "max"),
        "high_min": bound("trim_high", "min"),
    }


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


def parse_select_levels(text, source="select log"):
    """Select pin voltages at each code, as levels[code][pin], from the measure lines."""
    check_log(text, source)
    levels = {}
    for line in text.splitlines():
        match = SAMPLE_LINE.match(line)
        if not match:
            continue
        key = (int(match["code"]), int(match["pin"]))
        if key in levels:
            raise LogicError(f"{source}: sel{key[1]} at code {key[0]} is measured twice")
        levels[key] = _finite(match["value"], source, f"sel{key[1]} at code {key[0]}")

    missing = [f"sel{pin}_code{code}" for code in range(CODES) for pin in range(CODES)
               if (code, pin) not in levels]
    if missing:
        raise LogicError(f"{source}: {len(missing)} select samples missing (first {missing[0]})")
    extra = [key for key in levels if not (0 <= key[0] < CODES and 0 <= key[1] < CODES)]
    if extra:
        raise LogicError(f"{source}: sample of sel{extra[0][1]} at unknown code {extra[0][0]}")
    return [[levels[(code, pin)] for pin in range(CODES)] for code in range(CODES)]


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

def select_faults(levels):
    """Codes whose select pins are not one-hot on their own pin, with what was seen."""
    high = HIGH_SHARE * SELECT_HIGH
    low = LOW_SHARE * SELECT_HIGH
    faults = {}
    for code, pins in enumerate(levels):
        wrong = [pin for pin, volts in enumerate(pins)
                 if not (volts >= high if pin == code else volts <= low)]
        if wrong:
            faults[code] = ", ".join(f"sel{pin} at {pins[pin]:.3g} V" for pin in wrong)
    return faults


def cutoff_faults(fc, limits):
    """Failed cutoff checks, keyed by a short label, from the cutoff at each code."""
    if len(fc) != CODES or any(not value > 0 for value in fc):
        raise LogicError("cutoffs missing or not positive")
    faults = {}
    for code in range(1, CODES):
        step = 100.0 * (fc[code] / fc[code - 1] - 1.0)
        if not 0.0 < step <= limits["step_max"]:
            faults[f"step {code - 1} to {code}"] = f"{step:+.2f}%"
    low = 100.0 * (fc[0] / fc[UNTRIMMED_CODE] - 1.0)
    if not low <= limits["low_max"]:
        faults["lowest code"] = f"{low:+.2f}% from code {UNTRIMMED_CODE}"
    high = 100.0 * (fc[-1] / fc[UNTRIMMED_CODE] - 1.0)
    if not high >= limits["high_min"]:
        faults["highest code"] = f"{high:+.2f}% from code {UNTRIMMED_CODE}"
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
    for bit in range(3):
        points = [f"0 {SELECT_HIGH * (0 >> bit & 1):g}"]
        for code in range(1, CODES):
            before = SELECT_HIGH * ((code - 1) >> bit & 1)
            after = SELECT_HIGH * (code >> bit & 1)
            if before != after:
                start = code * SLOT
                points.append(f"{start:.9g} {before:g}")
                points.append(f"{start + EDGE:.9g} {after:g}")
        lines.append(f"VTRIM{bit} trim{bit} 0 PWL({' '.join(points)})")
    return "\n".join(lines)


def sample_lines():
    return "\n".join(
        f"meas tran sel{pin}_code{code} find v(sel{pin}) at={(code + SAMPLE_SHARE) * SLOT:.9g}"
        for code in range(CODES) for pin in range(CODES))


def cutoff_lines(levels):
    lines = []
    for code, pins in enumerate(levels):
        lines.append(f"* code {code}")
        lines += [f"alter vsel{pin} dc = {volts:.9g}" for pin, volts in enumerate(pins)]
        lines += ["ac dec 40 1k 10meg", "let lp = mag(i(vilp))", f"wrdata cutoff_{code}.dat lp", ""]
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
        "DECODER": work / "trim_decoder",
        "MODEL": MODEL,
        "STEP": f"{TRAN_STEP:.9g}",
        "STOP": f"{CODES * SLOT:.9g}",
        "SAMPLES": sample_lines(),
    }, SELECT_DECK.name)
    (work / "trim_select.sp").write_text(deck)
    run(["ngspice", "-b", "trim_select.sp"], work, "trim_select.log")
    return parse_select_levels(read_log(work / "trim_select.log"), "trim_select.log")


def cutoff_run(work, header, levels):
    # d_cosim runs Icarus once in an ngspice process. A later op or ac finds the simulation spent
    # and the decoder without ports, so we take the cutoffs from a deck of their own whose select
    # pins hold the levels that the decoder run left on the model.
    for code in range(CODES):
        (work / f"cutoff_{code}.dat").unlink(missing_ok=True)
    deck = fill(CUTOFF_DECK.read_text(), {
        "HEADER": header,
        "LOADS": LOADS,
        "MODEL": MODEL,
        "CODES": cutoff_lines(levels),
    }, CUTOFF_DECK.name)
    (work / "trim_cutoff.sp").write_text(deck)
    run(["ngspice", "-b", "trim_cutoff.sp"], work, "trim_cutoff.log")
    check_log(read_log(work / "trim_cutoff.log"), "trim_cutoff.log")

    fc = []
    for code in range(CODES):
        name = f"cutoff_{code}.dat"
        try:
            data = read_table(work / name, ["frequency", "lp"], min_rows=3)
            fc.append(cutoff_3db(data["frequency"], data["lp"]))
        except (DataError, MeasureError) as error:
            raise LogicError(f"code {code}: {error}") from None
    return fc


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
    limits = trim_limits()
    work = work_folder()
    header = kit_header(work)

    unknown = reset_test(work)

    # Lines go out in a form that signoff does not read as figures.
    levels = select_run(work, header)
    selects = select_faults(levels)
    for code, seen in selects.items():
        print(f"failed: select at code {code}, {seen}")

    fc = cutoff_run(work, header, levels)
    cutoffs = cutoff_faults(fc, limits)
    for label, seen in cutoffs.items():
        print(f"failed: {label}, {seen}")

    for code in range(CODES):
        step = "" if code == 0 else f", step {100.0 * (fc[code] / fc[code - 1] - 1.0):+.2f}%"
        select = "wrong select" if code in selects else f"sel{code} alone high"
        print(f"code {code}: {select}, LP cutoff {fc[code] / 1e3:.2f} kHz{step}")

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

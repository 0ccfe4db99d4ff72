"""Figures read from the routed tuning logic."""

import dataclasses
import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROUTE_DRC_KEY = "detailedroute__route__drc_errors"

# Every OpenROAD session opens with these lines
BANNER_PREFIXES = (
    "OpenROAD ",
    "Features included (+) or not (-):",
    "This program is licensed under",
    "Components of this program may be licensed",
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ANNOTATION_LINE = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
OPEN_OUTPUT_LINE = re.compile(r"open output (\S+)")
PIN_NAME = re.compile(r"\S+/\S+")
SLACK_LINE = re.compile(rf"worst slack (max|min) ({NUMBER}|INF|-INF|inf|-inf|nan)")
REGISTER_LINE = re.compile(r"registers (\d+)")
CELL_HEADER = re.compile(r"Cell type report:\s+Count\s+Area")
CELL_ROW = re.compile(rf"(\S(?:.*\S)?)\s+(\d+)\s+({NUMBER})")
# Rows of report_cell_usage that hold no logic
PHYSICAL_CELLS = ("Fill cell", "Tap cell", "Endcap cell")
ANTENNA_LINE = re.compile(r"\[INFO (ANT-0002|ANT-0001)\] Found (\d+) (net|pin) violations\.")
COMPATIBILITY_LINE = re.compile(r"Note: Compatibility modes selected: (.*)")
CHARGE_LINE = re.compile(rf"(rise_charge|fall_charge)\s*=\s*({NUMBER})\s+from=.*")

DECK_THREADS = re.compile(r"^threads\(\s*\d+\s*\)\s*$", re.MULTILINE)


class FlowError(ValueError):
    """A report of the flow is missing or does not read as expected."""


def _read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def _session_lines(text, source):
    # Yield the lines after the banner, and refuse a session that reported an error.
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith(BANNER_PREFIXES):
            continue
        if stripped.startswith(("[ERROR", "Error:")):
            raise FlowError(f"{source}: {stripped}")
        yield stripped


# Router

def route_drc_errors(path):
    """DRC errors left by the detailed router, from its metrics file."""
    text = _read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(metrics, dict) or ROUTE_DRC_KEY not in metrics:
        raise FlowError(f"{path}: no {ROUTE_DRC_KEY}")

    count = metrics[ROUTE_DRC_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {ROUTE_DRC_KEY} is {count!r}, not a count")
    return count


# Antennas

def antenna_violations(text, source="check_antennas"):
    """Nets that break the antenna rule, from a check_antennas session.

    A net counts once however many of its pins break the rule. A pin count without violating
    nets cannot happen, so it is refused as a garbled report.
    """
    counts = {}
    for line in _session_lines(text, source):
        match = ANTENNA_LINE.fullmatch(line)
        if match is None:
            raise FlowError(f"{source}: unexpected line '{line}'")
        kind = match.group(3)
        if kind in counts:
            raise FlowError(f"{source}: two {kind} violation counts")
        counts[kind] = int(match.group(2))

    for kind in ("net", "pin"):
        if kind not in counts:
            raise FlowError(f"{source}: no {kind} violation count")
    if (counts["net"] == 0) != (counts["pin"] == 0):
        raise FlowError(f"{source}: {counts['net']} nets against {counts['pin']} pins")
    return counts["net"]


# KLayout deck

def one_thread_deck(text):
    """The flow's KLayout DRC deck with its thread count set to one."""
    matches = DECK_THREADS.findall(text)
    if len(matches) != 1:
        raise FlowError(f"DRC deck: {len(matches)} threads() lines, expected one")
    return DECK_THREADS.sub("threads(1)", text)


def klayout_drc_items(path):
    """Markers in a KLayout report database, each as often as it occurs."""
    text = _read_text(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise FlowError(f"{path}: root element is {root.tag}, not report-database")

    categories = root.find("categories")
    if categories is None or len(categories.findall("category")) == 0:
        raise FlowError(f"{path}: no rule categories, so the deck did not run")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{path}: no items section")

    count = 0
    for item in items.findall("item"):
        text = item.findtext("multiplicity", default="1").strip()
        if not text.isdigit() or int(text) < 1:
            raise FlowError(f"{path}: item multiplicity '{text}' is not a count")
        count += int(text)
    return count


# Timing

@dataclasses.dataclass(frozen=True)
class CornerTiming:
    setup_ns: float
    hold_ns: float
    registers: int


def _finite_slack(match, source):
    value = float(match.group(2))
    if not math.isfinite(value):
        raise FlowError(f"{source}: worst slack {match.group(1)} is {match.group(2)}, so a path is not timed")
    return value


def corner_timing(text, source="timing"):
    """Worst setup and hold slack in ns, and the register count, from one corner's session.

    Every driver must carry parasitics unless it drives nothing, and both checks must be finite,
    since an unconstrained path reports an infinite slack. A netlist without a register has lost
    its logic.
    """
    slacks = {}
    annotations = {}
    unannotated = []
    listing = None
    open_outputs = set()
    registers = None
    for line in _session_lines(text, source):
        annotation = ANNOTATION_LINE.fullmatch(line)
        if listing is not None and annotation is None and PIN_NAME.fullmatch(line):
            listing.append(line)
            continue
        listing = None
        slack = SLACK_LINE.fullmatch(line)
        register = REGISTER_LINE.fullmatch(line)
        open_output = OPEN_OUTPUT_LINE.fullmatch(line)
        if annotation is not None:
            kind = annotation.group(2)
            if kind in annotations:
                raise FlowError(f"{source}: two counts of {kind} drivers")
            annotations[kind] = int(annotation.group(1))
            if kind == "unannotated":
                listing = unannotated
        elif open_output is not None:
            open_outputs.add(open_output.group(1))
        elif slack is not None:
            kind = slack.group(1)
            if kind in slacks:
                raise FlowError(f"{source}: two worst slack {kind} lines")
            slacks[kind] = _finite_slack(slack, source)
        elif register is not None:
            if registers is not None:
                raise FlowError(f"{source}: two register counts")
            registers = int(register.group(1))
        else:
            raise FlowError(f"{source}: unexpected line '{line}'")

    for kind in ("unannotated", "partially unannotated"):
        if kind not in annotations:
            raise FlowError(f"{source}: no count of {kind} drivers")
    if annotations["partially unannotated"] != 0:
        raise FlowError(f"{source}: {annotations['partially unannotated']} partially unannotated drivers")
    if len(unannotated) != annotations["unannotated"]:
        raise FlowError(f"{source}: {annotations['unannotated']} unannotated drivers, {len(unannotated)} listed")
    loaded = [pin for pin in unannotated if pin not in open_outputs]
    if loaded:
        raise FlowError(f"{source}: {len(loaded)} unannotated drivers with a load, first {loaded[0]}")
    if "max" not in slacks:
        raise FlowError(f"{source}: no setup slack")
    if "min" not in slacks:
        raise FlowError(f"{source}: no hold slack")
    if registers is None:
        raise FlowError(f"{source}: no register count")
    if registers == 0:
        raise FlowError(f"{source}: no register in the routed netlist")
    return CornerTiming(slacks["max"], slacks["min"], registers)


# Cells

def cell_count(text, source="report_cell_usage"):
    """Cells of the routed design that hold logic, from report_cell_usage.

    Fill, tap and endcap cells are left out. The rows must add up to the report's total.
    """
    rows = {}
    header = False
    for line in _session_lines(text, source):
        if CELL_HEADER.fullmatch(line):
            if header:
                raise FlowError(f"{source}: two cell reports")
            header = True
            continue
        match = CELL_ROW.fullmatch(line)
        if not header or match is None:
            raise FlowError(f"{source}: unexpected line '{line}'")
        name = match.group(1)
        if name in rows:
            raise FlowError(f"{source}: two rows '{name}'")
        rows[name] = int(match.group(2))

    if not header:
        raise FlowError(f"{source}: no cell report")
    if "Total" not in rows:
        raise FlowError(f"{source}: no total")
    total = rows.pop("Total")
    if sum(rows.values()) != total:
        raise FlowError(f"{source}: rows add up to {sum(rows.values())}, not the total {total}")
    cells = total - sum(rows.get(name, 0) for name in PHYSICAL_CELLS)
    if cells <= 0:
        raise FlowError(f"{source}: no logic cells")
    return cells


# Ladder switch gate

def gate_load_pf(text, supply, source="gate charge"):
    """Gate capacitance in pF, as the charge of a full rising swing over the supply.

    The falling swing must return the same charge, or the run did not settle. The kit's models
    read their geometry right only in the HSPICE compatibility mode, so the run must say it was on.
    """
    charges = {}
    modes = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(("Error", "error")) or "failed" in stripped:
            raise FlowError(f"{source}: {stripped}")
        compatibility = COMPATIBILITY_LINE.fullmatch(stripped)
        if compatibility is not None:
            modes = compatibility.group(1).split()
        if not stripped.startswith(("rise_charge", "fall_charge")):
            continue
        match = CHARGE_LINE.fullmatch(stripped)
        if match is None:
            raise FlowError(f"{source}: unexpected line '{stripped}'")
        if match.group(1) in charges:
            raise FlowError(f"{source}: two {match.group(1)} lines")
        charges[match.group(1)] = float(match.group(2))

    if modes is None or "hs" not in modes:
        raise FlowError(f"{source}: ngspice ran without the HSPICE compatibility mode")
    for name in ("rise_charge", "fall_charge"):
        if name not in charges:
            raise FlowError(f"{source}: no {name}")
    rise, fall = charges["rise_charge"], charges["fall_charge"]
    if not supply > 0:
        raise FlowError(f"{source}: supply {supply} V is not positive")

    # The source current flows out of the gate while it charges, so rise is negative.
    if not (math.isfinite(rise) and math.isfinite(fall)) or rise >= 0 or fall <= 0:
        raise FlowError(f"{source}: charges {rise:g} and {fall:g} C have the wrong signs")
    if abs(rise + fall) > 0.01 * fall:
        raise FlowError(f"{source}: rising charge {-rise:g} C against falling {fall:g} C")
    return -rise / supply * 1e12

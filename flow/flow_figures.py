"""Figures read from the routed trim decoder."""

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
SLACK_LINE = re.compile(rf"worst slack (max|min) ({NUMBER}|INF|-INF|inf|-inf|nan)")
SELECT_PORT = re.compile(r"sel(\d+)")
REGISTER_LINE = re.compile(r"registers (\d+)")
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
    nets cannot happen, so we refuse it as a garbled report.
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
    hold_ns: float | None
    registers: int


def _finite_slack(match, source):
    value = float(match.group(2))
    if not math.isfinite(value):
        raise FlowError(f"{source}: worst slack {match.group(1)} is {match.group(2)}, so a path is not timed")
    return value


def corner_timing(text, source="timing"):
    """Worst setup and hold slack in ns, and the register count, from one corner's session.

    Every driver must carry parasitics and every check must be finite, since an unconstrained
    path reports an infinite slack. Hold slack must be there exactly when a register is.
    """
    slacks = {}
    annotations = {}
    registers = None
    for line in _session_lines(text, source):
        annotation = ANNOTATION_LINE.fullmatch(line)
        slack = SLACK_LINE.fullmatch(line)
        register = REGISTER_LINE.fullmatch(line)
        if annotation is not None:
            annotations[annotation.group(2)] = int(annotation.group(1))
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
        if annotations[kind] != 0:
            raise FlowError(f"{source}: {annotations[kind]} {kind} drivers")
    if "max" not in slacks:
        raise FlowError(f"{source}: no setup slack")
    if registers is None:
        raise FlowError(f"{source}: no register count")
    if registers > 0 and "min" not in slacks:
        raise FlowError(f"{source}: {registers} registers and no hold slack")
    if registers == 0 and "min" in slacks:
        raise FlowError(f"{source}: hold slack with no register")
    return CornerTiming(slacks["max"], slacks.get("min"), registers)


# Select load

def _subcircuit_lines(text, name, source):
    # Words of each line of one subcircuit, its port list first, with continuations joined and
    # comments dropped.
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FlowError(f"{source}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    found = None
    inside = False
    for words in (line.split() for line in lines):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if found is not None:
                raise FlowError(f"{source}: two subcircuits {name}")
            found = [words[2:]]
            inside = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            found.append(words)
    if found is None:
        raise FlowError(f"{source}: no subcircuit {name}")
    if inside:
        raise FlowError(f"{source}: subcircuit {name} has no .ends")
    return found


def tap_switch(text, source="bias netlist", subcircuit="tutti_bias"):
    """Model and parameters of the tap switch that each select drives, as (model, [name=value]).

    Every select port must reach exactly one terminal in the subcircuit, the gate of a MOSFET
    instance, and every switch must be the same device, since we compute one load for all.
    """
    ports, *lines = _subcircuit_lines(text, subcircuit, source)
    selects = [port for port in ports if SELECT_PORT.fullmatch(port)]
    if not selects:
        raise FlowError(f"{source}: {subcircuit} has no select ports")

    uses = {select: [] for select in selects}
    for words in lines:
        for position, word in enumerate(words[1:], start=1):
            if word in uses:
                uses[word].append((words, position))

    devices = set()
    for select, found in uses.items():
        if len(found) != 1:
            raise FlowError(f"{source}: {select} reaches {len(found)} terminals, expected one gate")
        words, position = found[0]
        if not words[0].upper().startswith("X") or position != 2 or len(words) < 6:
            raise FlowError(f"{source}: {select} is not the gate of a MOSFET instance ({words[0]})")
        model = words[5]
        parameters = tuple(words[6:])
        if not all("=" in parameter for parameter in parameters):
            raise FlowError(f"{source}: {words[0]} does not read as drain gate source body model parameters")
        devices.add((model, parameters))
    if len(devices) != 1:
        raise FlowError(f"{source}: the selects drive {len(devices)} different switches")
    model, parameters = devices.pop()
    return model, list(parameters)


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

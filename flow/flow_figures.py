"""Figures read from the routed trim decoder."""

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
ANTENNA_LINE = re.compile(r"\[INFO (ANT-0002|ANT-0001)\] Found (\d+) (net|pin) violations\.")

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

def corner_slack(text, source="timing"):
    """Worst of setup and hold slack in ns, from one corner's timing session.

    Every driver must carry parasitics and every check must be finite, since an unconstrained
    path reports an infinite slack.
    """
    slacks = {}
    annotations = {}
    for line in _session_lines(text, source):
        annotation = ANNOTATION_LINE.fullmatch(line)
        slack = SLACK_LINE.fullmatch(line)
        if annotation is not None:
            annotations[annotation.group(2)] = int(annotation.group(1))
        elif slack is not None:
            kind = slack.group(1)
            if kind in slacks:
                raise FlowError(f"{source}: two worst slack {kind} lines")
            value = float(slack.group(2))
            if not math.isfinite(value):
                raise FlowError(f"{source}: worst slack {kind} is {slack.group(2)}, so a path is not timed")
            slacks[kind] = value
        else:
            raise FlowError(f"{source}: unexpected line '{line}'")

    for kind in ("unannotated", "partially unannotated"):
        if kind not in annotations:
            raise FlowError(f"{source}: no count of {kind} drivers")
        if annotations[kind] != 0:
            raise FlowError(f"{source}: {annotations[kind]} {kind} drivers")
    for kind, check in (("max", "setup"), ("min", "hold")):
        if kind not in slacks:
            raise FlowError(f"{source}: no {check} slack")
    return min(slacks["max"], slacks["min"])

"""Datasheet of tutti-pilot from the last sign-off run of each configuration."""

import argparse
import csv
import fnmatch
import json
import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from tutti.datafile import DataError, read_table
from tutti.post import PHOTOCURRENTS

ROOT = Path(__file__).resolve().parent.parent

# configuration, section title
CONFIGS = [
    ("tutti", "Whole filter on the extracted core"),
    ("tutti_core", "Drawn core"),
    ("tutti_schematic", "Schematic margins"),
]

TEMPLATE = "doc/datasheet.in.md"
OUT = "doc/datasheet.md"
RESPONSE_PNG = "doc/datasheet_response.png"
PSRR_PNG = "doc/datasheet_psrr.png"
MODEL_PNG = "doc/model_thd.png"
MODEL_TABLE = "doc/model_thd.md"
PENDING = "signoff/pending"

TRIM_CONFIG = "tutti"
TRIM_CODES = 8
UNTRIMMED_CODE = 4
TYPICAL = "tt"

# No row reads the photocurrent bench, so signoff run skips it and the datasheet runs it itself.
PHOTOCURRENT_BENCH = "photocurrent"
SIM_CORES = 2

PSRR_BENCH = "psrr"
PSRR_OUTPUTS = ("ilp", "ibp")
PSRR_FIGURES = {"ilp": "psrr.ilp_ua_per_v", "ibp": "psrr.ibp_ua_per_v"}
PSRR_BAND = (10e3, 1e6)
PSRR_TABLE_FREQUENCIES = (10e3, 100e3, 150e3, 1e6)
# The rows hold the band's worst to six digits, and a slip of unit or column lands far outside 1%.
PSRR_MATCH = 0.01

SOURCE_SCHEMATIC = "schematic"
SOURCE_LAYOUT = {("tutti_core",): "extracted core, schematic bias"}

# Benches whose figures come from something other than the configuration's netlists
FIGURE_SOURCES = {
    "model": "model against transistors",
    "logic": "tuning logic and decoder RTL in Icarus, model as replica",
    "flow": "tuning logic and decoder layout from OpenROAD",
    "tune": "extracted core, schematic bias, replica and detector, tuning logic in Verilator",
    "tune_supply": "extracted core, schematic bias, replica and detector, tuning logic from its cells",
}
EXTRACTED_MARK = "extracted by Magic"

VALUES_HEADER = ["row", "where", "value", "unit"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed)\b")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# A report figure is the value it was judged on, so it must equal one of values.csv's own.
FIGURE_MATCH = 1e-6


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing, garbled or disagrees with another."""


# Inputs

def _number(text, where):
    if not NUMBER.fullmatch(text.strip()):
        raise DatasheetError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def _read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None


def _read_toml(path):
    try:
        return tomllib.loads(_read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def _config_parts(root, path, origin):
    """A configuration file and everything it includes, included files first."""
    config = _read_toml(Path(root) / path)
    include = config.get("include", [])
    parts = []
    for included in include if isinstance(include, list) else [include]:
        locked = "specification" if included.endswith(".limits.toml") else origin
        parts += _config_parts(root, included, locked)
    return parts + [(config, origin)]


def load_config(root, name):
    """Spec rows, corners and drawn cells of signoff/NAME.toml."""
    path = f"signoff/{name}.toml"
    rows, corners, cells = [], [], []
    for part, origin in _config_parts(root, path, "project"):
        corners += part.get("corner", [])
        cells += part.get("cell", [])
        for spec in part.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"{path}: a [[spec]] row lacks its name or figure")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{path}: row {spec['name']} has no limit")
            rows.append(dict(spec, origin=origin))

    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name appears twice")
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    drawn = tuple(sorted(cell["name"] for cell in cells if "layout" in cell))
    return {"name": name, "rows": rows, "corners": corners, "drawn": drawn}


def read_values(path):
    """values.csv as {row: [(where, value), ...]} in file order."""
    text = _read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:len(VALUES_HEADER)] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    header = lines[0]

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields against {len(header)} columns")
        row, where, value = fields[0], fields[1], fields[2]
        if not row or not where:
            raise DatasheetError(f"{path}: line {number} has an empty row or where")
        value = _number(value, f"{path}: line {number}")
        values.setdefault(row, []).append((where, value))
    if not values:
        raise DatasheetError(f"{path}: header only, no values")
    return values


def read_report(path):
    try:
        report = json.loads(_read_text(path))
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
        figures = dict(report["figures"])
        name = report["name"]
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no {error} where the verdict, spec items and figures belong") from None
    for item in items.values():
        if "status" not in item or "text" not in item:
            raise DatasheetError(f"{path}: spec item {item['name']} lacks its status or text")
    stretch = {}
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match.group(1)] = match.group(2)
    return {"name": name, "verdict": verdict, "items": items, "figures": figures, "stretch": stretch,
            "date": datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")}


def read_pending(path):
    """signoff/pending as [(key, reason)]."""
    pending = []
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}: line {number} has a key and no reason")
        pending.append((fields[0], fields[1].strip()))
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2].split("/")[0]):
            return reason
    return None


def read_post_log(path):
    """Figures of a bench's post.log, one 'name = number' a line."""
    figures = {}
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise DatasheetError(f"{path}: line {number} is not 'name = number': {line.strip()!r}")
        name = match.group(1)
        if name in figures:
            raise DatasheetError(f"{path}: {name} is printed twice")
        figures[name] = _number(match.group(2), f"{path}: line {number}")
    return figures


def read_trim_log(path):
    """Cutoff in kHz at each trim code, from the trim bench's post.log."""
    figures = read_post_log(path)
    fc = []
    for code in range(TRIM_CODES):
        name = f"fc_code{code}_khz"
        if name not in figures:
            raise DatasheetError(f"{path}: {name} missing")
        if figures[name] <= 0:
            raise DatasheetError(f"{path}: {name} is not positive")
        fc.append(figures[name])
    return fc


def read_photocurrent_log(path):
    """LP cutoff in kHz and BP Q at each photocurrent label, from the photocurrent bench's post.log."""
    figures = read_post_log(path)
    response = {}
    for label in PHOTOCURRENTS:
        pair = []
        for name in (f"lp_fc_khz_{label}ua", f"bp_q_{label}ua"):
            if name not in figures:
                raise DatasheetError(f"{path}: {name} missing")
            if figures[name] <= 0:
                raise DatasheetError(f"{path}: {name} is not positive")
            pair.append(figures[name])
        response[label] = tuple(pair)
    return response


def read_photocurrent_runs(folder, corners):
    """Photocurrent figures at each corner, and the UTC day of the newest run."""
    response, times = {}, []
    for corner in corners:
        path = Path(folder) / "spec" / PHOTOCURRENT_BENCH / corner / "post.log"
        response[corner] = read_photocurrent_log(path)
        times.append(path.stat().st_mtime)
    date = datetime.fromtimestamp(max(times), timezone.utc).strftime("%Y-%m-%d")
    return response, date


def read_psrr(path):
    """psrr.dat as numpy columns, checked to cover the table's frequencies with positive magnitudes."""
    try:
        data = read_table(path, ["frequency", *PSRR_OUTPUTS], min_rows=3)
    except DataError as error:
        raise DatasheetError(f"{path}: {error}") from None
    frequency = data["frequency"]
    if (frequency <= 0).any() or (frequency[1:] <= frequency[:-1]).any():
        raise DatasheetError(f"{path}: frequencies are not positive and strictly increasing")
    low = min(PSRR_BAND[0], *PSRR_TABLE_FREQUENCIES)
    high = max(PSRR_BAND[1], *PSRR_TABLE_FREQUENCIES)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise DatasheetError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                             f"{low:g} to {high:g} Hz")
    for output in PSRR_OUTPUTS:
        if not (data[output] > 0).all():
            raise DatasheetError(f"{path}: {output} is not positive at every frequency")
    return data


def psrr_at(data, output, frequency):
    """Current per volt of vdd in A/V at one frequency, interpolated on log scales."""
    return float(10 ** np.interp(math.log10(frequency), np.log10(data["frequency"]), np.log10(data[output])))


def psrr_worst(data, output):
    """Largest current per volt over PSRR_BAND, with the band edges interpolated."""
    frequency, magnitude = data["frequency"], data[output]
    inside = (frequency > PSRR_BAND[0]) & (frequency < PSRR_BAND[1])
    grid = np.concatenate(([PSRR_BAND[0]], frequency[inside], [PSRR_BAND[1]]))
    return float(np.interp(grid, frequency, magnitude).max())


def check_psrr_rows(config, values, psrr):
    """Names of the rows that judge the supply rejection, each checked against psrr.dat at every corner."""
    corners = {corner["name"]: corner for corner in config["corners"]}
    named = {}
    for output, figure in PSRR_FIGURES.items():
        rows = [row for row in config["rows"] if row["figure"] == figure]
        if not rows:
            raise DatasheetError(f"signoff/{config['name']}.toml: no row reads {figure}, so signoff run "
                                 f"makes no {PSRR_BENCH} runs")
        for row in rows:
            seen = set()
            for where, value in values.get(row["name"], []):
                corner, settings = parse_where(where, corners)
                if settings or corner not in psrr:
                    continue
                expected = 1e6 * psrr_worst(psrr[corner], output)
                if abs(value - expected) > PSRR_MATCH * expected:
                    raise DatasheetError(f"{row['name']} at {corner}: values.csv has {value:g} uA/V, but "
                                         f"{PSRR_BENCH}.dat's worst {output} over the band is {expected:g} uA/V")
                seen.add(corner)
            missing = [corner for corner in psrr if corner not in seen]
            if missing:
                raise DatasheetError(f"{row['name']}: values.csv has no value at {', '.join(missing)}")
        named[output] = [row["name"] for row in rows]
    return named


def run_photocurrent(root, config, corners):
    """Run the photocurrent bench at the corners through signoff sim, failing on any failed run."""
    command = photocurrent_command(config, corners).split() + ["-j", str(SIM_CORES)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise DatasheetError(f"{' '.join(command)} failed (exit {result.returncode}):\n{tail}")


def photocurrent_command(config, corners):
    return f"signoff sim signoff/{config}.toml {PHOTOCURRENT_BENCH} --corner {','.join(corners)}"


def photocurrent_folder(build, config):
    return Path(build) / f"{config}.sim.{PHOTOCURRENT_BENCH}"


def run_source(build, config, folder=None):
    """What the configuration's benches simulate, checked against the netlists of the run."""
    if not config["drawn"]:
        return SOURCE_SCHEMATIC
    if config["drawn"] not in SOURCE_LAYOUT:
        raise DatasheetError(f"{config['name']}: no source wording for the drawn cells {', '.join(config['drawn'])}")
    for cell in config["drawn"]:
        netlist = Path(build) / (folder or config["name"]) / "netlists" / f"{cell}.spice"
        lines = _read_text(netlist).splitlines()
        if not lines or EXTRACTED_MARK not in lines[0]:
            raise DatasheetError(f"{netlist}: first line does not say '{EXTRACTED_MARK}'")
    return SOURCE_LAYOUT[config["drawn"]]


# Rows

def parse_where(where, corners):
    """Corner and settings of a values.csv point, e.g. 'tt temp=105 vdd=1.62' or 'tt temp=27, 3sigma of 50 samples'."""
    point = where.split(",", 1)[0].split()
    corner = point[0]
    if corner not in corners:
        raise DatasheetError(f"where '{where}': unknown corner {corner}")
    settings = {}
    for field in point[1:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"where '{where}': '{field}' is not key=value")
        settings[key] = value
    return corner, settings


def margin(row, value):
    """Distance to the nearer bound, negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def _is_typical(settings, corner):
    for key, value in settings.items():
        if key not in corner:
            return False
        try:
            if float(value) != float(corner[key]):
                return False
        except ValueError:
            return False
    return True


def typical_point(row, points, corners):
    """The tt figure: at the typical corner's own setting if it was run there, else the tt point nearest the limit."""
    candidates = []
    for where, value in points:
        corner, settings = parse_where(where, corners)
        if corner == TYPICAL:
            candidates.append((where, value, settings))
    if not candidates:
        return None
    typical = [point for point in candidates if _is_typical(point[2], corners[TYPICAL])]
    _, value, settings = min(typical or candidates, key=lambda point: margin(row, point[1]))
    overrides = {} if typical else settings
    return value, overrides


def worst_point(name, figure, points):
    """The values.csv point of the figure that the report judged."""
    for where, value in points:
        if abs(value - figure) <= FIGURE_MATCH * max(1.0, abs(figure)):
            return where, value
    raise DatasheetError(f"{name}: the report's figure {figure:g} is none of values.csv's")


def build_rows(config, values, report, pending, source):
    """One entry a spec row: figures, where, status and source."""
    name = config["name"]
    if report["name"] != name:
        raise DatasheetError(f"report.json is of {report['name']}, not {name}")
    known = {row["name"] for row in config["rows"]}
    for row_name in values:
        if row_name not in known:
            raise DatasheetError(f"{name}: values.csv has row {row_name}, which the configuration lacks")
    corners = {corner["name"]: corner for corner in config["corners"]}

    entries = []
    for row in config["rows"]:
        points = values.get(row["name"], [])
        item = report["items"].get(row["name"])
        reason = pending_reason(pending, name, row["name"])
        entry = {"row": row, "source": FIGURE_SOURCES.get(row["figure"].split(".", 1)[0], source),
                 "tt": None, "worst": None, "where": None}

        if row.get("stretch"):
            verdict = report["stretch"].get(row["name"])
            if points and verdict is None:
                raise DatasheetError(f"{name}: report.json has no stretch note for {row['name']}")
        else:
            if item is None:
                raise DatasheetError(f"{name}: report.json has no spec item for {row['name']}")
            if item["status"] not in ("pass", "fail"):
                raise DatasheetError(f"{name}: spec item {row['name']} has status {item['status']}")
            verdict = "met" if item["status"] == "pass" else "missed"
            if verdict == "met" and not points:
                raise DatasheetError(f"{name}: {row['name']} is met but values.csv has no value of it")

        if points:
            key = f"spec.{row['name']}"
            if key not in report["figures"]:
                raise DatasheetError(f"{name}: report.json has no figure {key}")
            entry["where"], entry["worst"] = worst_point(row["name"], report["figures"][key], points)
            entry["tt"] = typical_point(row, points, corners)
            entry["status"] = verdict
        else:
            entry["status"] = "not measured"
        entry["reason"] = reason or (item["text"] if item and not points else None)
        entries.append(entry)
    return entries


# Markdown

def number(value):
    text = f"{value:.4g}"
    if "e" in text and abs(value) >= 1:
        text = f"{value:.0f}"
    return text


def limit_text(row):
    unit = row.get("unit", "")
    suffix = unit if unit == "%" else f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{suffix}"
    if "max" in row:
        return f"at most {row['max']:g}{suffix}"
    return f"at least {row['min']:g}{suffix}"


def status_text(entry):
    stretch = entry["row"].get("stretch")
    status = entry["status"]
    if status == "met":
        return "met (stretch)" if stretch else "met"
    text = status
    if stretch:
        text += " (stretch, gates nothing)"
    if entry["reason"]:
        text += f", pending: {entry['reason']}" if status == "missed" else f": {entry['reason']}"
    return text


def _cell(text):
    return str(text).replace("|", "\\|")


def rows_table(entries):
    lines = ["| Row | Description | Limit | tt | Worst | Where | Status | Source | Set by |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        row = entry["row"]
        tt = ""
        if entry["tt"] is not None:
            value, overrides = entry["tt"]
            tt = number(value)
            if overrides:
                tt += " (" + " ".join(f"{key}={setting}" for key, setting in overrides.items()) + ")"
        worst = number(entry["worst"]) if entry["worst"] is not None else ""
        cells = [f"`{row['name']}`", row.get("about", ""), limit_text(row), tt, worst, entry["where"] or "",
                 status_text(entry), entry["source"], row["origin"]]
        lines.append("| " + " | ".join(_cell(cell) for cell in cells) + " |")
    return "\n".join(lines)


def corners_table(config):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config["corners"]:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner) or "typical"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return "\n".join(lines)


def trim_table(trim):
    corners = list(trim)
    header = "| Code | trim[2:0] | " + " | ".join(f"{corner} fc (kHz) | {corner} step (%)" for corner in corners) + " |"
    lines = [header, "|---|---|" + "---|---|" * len(corners)]
    for code in range(TRIM_CODES):
        label = f"{code} (untrimmed)" if code == UNTRIMMED_CODE else f"{code}"
        cells = [label, f"3'b{code:03b}"]
        for corner in corners:
            fc = trim[corner]
            step = "" if code == 0 else f"{100.0 * (fc[code] / fc[code - 1] - 1.0):+.2f}"
            cells += [f"{fc[code]:.1f}", step]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def photocurrent_table(response):
    corners = list(response)
    header = "| Photocurrent (uA) | " + " | ".join(f"{corner} fc (kHz) | {corner} Q" for corner in corners) + " |"
    lines = [header, "|---|" + "---|---|" * len(corners)]
    for label, current in PHOTOCURRENTS.items():
        cells = [f"{current:g}" + (" (dark)" if current == 0 else "")]
        for corner in corners:
            fc, q = response[corner][label]
            cells += [f"{fc:.1f}", f"{q:.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def photocurrent_section(response, date, command, source):
    return (f"{photocurrent_table(response)}\n\n"
            f"The LP -3 dB frequency (fc) and the BP Q at each photocurrent come from the {PHOTOCURRENT_BENCH} "
            f"bench ({source}), run by tools/datasheet.py as `{command}` on {date}. No row reads this bench, "
            f"so `signoff run` leaves it out.")


def psrr_table(psrr):
    corners = list(psrr)
    header = "| Frequency (kHz) | " + " | ".join(f"{corner} ilp (uA/V) | {corner} ibp (uA/V)" for corner in corners) + " |"
    lines = [header, "|---|" + "---|---|" * len(corners)]
    for frequency in PSRR_TABLE_FREQUENCIES:
        cells = [f"{frequency / 1e3:g}"]
        for corner in corners:
            cells += [f"{1e6 * psrr_at(psrr[corner], output, frequency):.3g}" for output in PSRR_OUTPUTS]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def psrr_section(picture, psrr, rows, config, source):
    names = _joined([f"`{name}`" for output in PSRR_OUTPUTS for name in rows[output]])
    return (f"![ilp and ibp current per volt of vdd at {_joined(list(psrr))}]({Path(picture).name})\n\n"
            f"{psrr_table(psrr)}\n\n"
            f"The currents per volt of ac on vdd come from the {PSRR_BENCH} bench ({source}), psrr.dat of "
            f"`signoff run signoff/{config}.toml`. Their worst from {PSRR_BAND[0] / 1e3:g} kHz to "
            f"{PSRR_BAND[1] / 1e6:g} MHz is judged by {names} in the results above.")


def open_items(pending, shown):
    """Pending rows that are not a spec row of a configuration in the datasheet."""
    lines = ["| Item | Reason |", "|---|---|"]
    count = 0
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] == "spec" and any(fnmatch.fnmatchcase(name, parts[0]) for name in shown):
            continue
        lines.append(f"| `{key}` | {_cell(reason)} |")
        count += 1
    if not count:
        return "signoff/pending lists nothing beyond the rows above."
    return "signoff/pending also lists these items:\n\n" + "\n".join(lines)


def model_section(root):
    picture = Path(root) / MODEL_PNG
    table = Path(root) / MODEL_TABLE
    if not picture.exists() and not table.exists():
        return (f"The model's THD-against-amplitude record has not been run yet, so this section has neither its "
                f"plot ({MODEL_PNG}) nor its table ({MODEL_TABLE}).")

    parts = []
    if picture.exists():
        parts.append(f"![THD against amplitude, model]({picture.name})")
    else:
        parts.append(f"The plot of the model's THD-against-amplitude record ({MODEL_PNG}) does not exist yet.")
    if table.exists():
        tables, block = [], []
        for line in _read_text(table).splitlines() + [""]:
            if line.startswith("|"):
                block.append(line)
            elif block:
                tables.append("\n".join(block))
                block = []
        if not tables:
            raise DatasheetError(f"{table}: no table in it")
        parts += tables
    else:
        parts.append(f"The table of the model's THD-against-amplitude record ({MODEL_TABLE}) does not exist yet.")
    return "\n\n".join(parts)


def _joined(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def response_section(picture, corners, config):
    return (f"![LP and BP response at {_joined(corners)}]({Path(picture).name})\n\n"
            f"The LP and BP gains (ilp/iin and ibp/iin) at 2.5 uA come from the ac bench of the whole filter on the "
            f"extracted core (ac.dat of `signoff run signoff/{config}.toml`) at {_joined(corners)}.")


def fill(template, parts):
    lines = template.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError("the template does not begin with a '# ' title")
    used = set()
    out = [lines[0], "", "Generated by tools/datasheet.py (`make datasheet`) from the sign-off runs, "
                         f"so edit {TEMPLATE} instead."]
    for line in lines[1:]:
        match = PLACEHOLDER.fullmatch(line.strip())
        if match:
            name = match.group(1)
            if name not in parts:
                raise DatasheetError(f"the template asks for {{{{{name}}}}}, which the generator lacks")
            if name in used:
                raise DatasheetError(f"the template asks for {{{{{name}}}}} twice")
            used.add(name)
            out.append(parts[name])
        elif PLACEHOLDER.search(line):
            raise DatasheetError(f"the template has a placeholder inside a line: {line.strip()!r}")
        else:
            out.append(line)
    missing = set(parts) - used
    if missing:
        raise DatasheetError(f"the template lacks {', '.join(sorted(missing))}")
    return "\n".join(out).rstrip("\n") + "\n"


# Plot

def plot_response(runs, corners, out):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        import numpy as np
    except ImportError:
        raise DatasheetError("the response plot needs matplotlib (python3 -m pip install matplotlib)") from None

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=90, sharex=True)
    for corner in corners:
        path = Path(runs) / corner / "ac.dat"
        try:
            data = read_table(path, ["frequency", "lp", "bp"], min_rows=3)
        except DataError as error:
            raise DatasheetError(f"{path}: {error}") from None
        band = (data["frequency"] >= 1e3) & (data["frequency"] <= 10e6)
        if not band.any() or (data["lp"][band] <= 0).any() or (data["bp"][band] <= 0).any():
            raise DatasheetError(f"{path}: no positive gains between 1 kHz and 10 MHz")
        frequency = data["frequency"][band]
        axes[0].semilogx(frequency, 20 * np.log10(data["lp"][band]), label=corner, linewidth=1)
        axes[1].semilogx(frequency, 20 * np.log10(data["bp"][band]), label=corner, linewidth=1)

    for axis, title, floor in ((axes[0], "LP (ilp / iin)", -60), (axes[1], "BP (ibp / iin)", -40)):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
        axis.set_ylim(floor, 5)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("gain (dB)", fontsize=8)
    axes[0].legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": None})
    plt.close(figure)


def plot_psrr(psrr, out):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise DatasheetError("the supply rejection plot needs matplotlib (python3 -m pip install matplotlib)") from None

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=90, sharex=True, sharey=True)
    for corner, data in psrr.items():
        for axis, output in zip(axes, PSRR_OUTPUTS):
            axis.loglog(data["frequency"], 1e6 * data[output], label=corner, linewidth=1)

    for axis, output in zip(axes, PSRR_OUTPUTS):
        axis.set_title(f"{output} per volt of vdd", fontsize=9)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
        axis.axvspan(*PSRR_BAND, color="0.9", linewidth=0)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("current (uA/V)", fontsize=8)
    axes[0].legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": None})
    plt.close(figure)


# Whole datasheet

def generate(root, build=None, plot=True, configs=CONFIGS, trim_config=TRIM_CONFIG, template=TEMPLATE):
    root = Path(root)
    build = Path(build) if build else root / "build" / "signoff"
    pending = read_pending(root / PENDING)

    loaded, loaded_values, sources, sections = {}, {}, {}, []
    for name, title in configs:
        config = load_config(root, name)
        values = read_values(build / name / "spec" / "values.csv")
        report = read_report(build / name / "report.json")
        sources[name] = run_source(build, config)
        entries = build_rows(config, values, report, pending, sources[name])
        loaded[name] = config
        loaded_values[name] = values
        sections.append(f"### {title}\n\nFrom `signoff run signoff/{name}.toml` of {report['date']}, "
                        f"verdict {report['verdict']}.\n\n{rows_table(entries)}")

    if trim_config not in loaded:
        raise DatasheetError(f"the trim table needs the configuration {trim_config}")
    corners = [corner["name"] for corner in loaded[trim_config]["corners"]]
    trim = {corner: read_trim_log(build / trim_config / "spec" / "trim" / corner / "post.log") for corner in corners}

    folder = photocurrent_folder(build, trim_config)
    response, date = read_photocurrent_runs(folder, corners)
    photocurrent_source = run_source(build, loaded[trim_config], folder.name)

    psrr = {}
    for corner in corners:
        psrr[corner] = read_psrr(build / trim_config / "spec" / PSRR_BENCH / corner / "psrr.dat")
    psrr_rows = check_psrr_rows(loaded[trim_config], loaded_values[trim_config], psrr)

    parts = {
        "corners": corners_table(loaded[trim_config]),
        "trim": trim_table(trim),
        "rows": "\n\n".join(sections),
        "response": response_section(RESPONSE_PNG, corners, trim_config),
        "photocurrent": photocurrent_section(response, date, photocurrent_command(trim_config, corners),
                                             photocurrent_source),
        "psrr": psrr_section(PSRR_PNG, psrr, psrr_rows, trim_config, sources[trim_config]),
        "model": model_section(root),
        "open": open_items(pending, list(loaded)),
    }
    text = fill(_read_text(root / template), parts)

    if plot:
        plot_response(build / trim_config / "spec" / "ac", corners, root / RESPONSE_PNG)
        plot_psrr(psrr, root / PSRR_PNG)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last sign-off runs.")
    parser.add_argument("--root", default=str(ROOT), help="project root")
    parser.add_argument("--out", default=None, help=f"output file (default {OUT})")
    parser.add_argument("--no-sim", action="store_true",
                        help=f"read the {PHOTOCURRENT_BENCH} runs already in build/signoff/ instead of running them")
    args = parser.parse_args(argv)

    try:
        if not args.no_sim:
            config = load_config(args.root, TRIM_CONFIG)
            run_photocurrent(args.root, TRIM_CONFIG, [corner["name"] for corner in config["corners"]])
        text = generate(args.root)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) if args.out else Path(args.root) / OUT
    out.write_text(text)
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Shortest bench of each block at the crossings of the operating range."""

import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
SCHEMATIC_CONFIG = "crossings/crossings_schematic.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"

# Runs side by side, each one ngspice thread; the tune bench takes 15 to 25 minutes a crossing
WORKERS = 6

# corner, temperature, supply
CROSSINGS = [
    ("ss_cold", -40, 1.62),
    ("ff_hot", 105, 1.62),
    ("ss_cold", 105, 1.62),
    ("ff_hot", -40, 1.98),
    ("ss_passives_low", -40, 1.62),
    ("ss_passives_low", 105, 1.62),
    ("ff_passives_high", -40, 1.62),
    ("ff_passives_high", 105, 1.62),
    ("sf", 105, 1.62),
    ("sf", 105, 1.98),
    ("fs", 105, 1.98),
    ("fs", -40, 1.98),
]

TRIM_CODES = 8
UNTRIMMED_CODE = 4

# bench, blocks it covers, figures it must print; the saturation margins read devices by name, so
# their bench runs on the schematic configuration
BENCHES = [
    ("startup", "bias start-up",
     ["settle_fast_us", "settle_slow_us", "settle_us"]),
    ("darkup", "bias and X2 power-up in the dark (0.5 uA)",
     ["settle_us"]),
    ("loop", "bias vbp diode loop, lossless integrator MP3 diode loop",
     ["pm_mp3_deg", "pm_vbp_deg", "pm_deg", "gm_mp3_db", "gm_vbp_db", "gm_db"]),
    ("trim", "decoder and trim ladder",
     [f"fc_code{code}_khz" for code in range(TRIM_CODES)] + ["max_step_pct", "low_pct", "high_pct"]),
    ("dc", "integrators, mirrors and caps (LP gain)",
     ["lp_gain_db"]),
    ("headroom", "integrators, mirrors and bias on the schematic (X2 gain, worst saturation margin)",
     ["x2_gain", "headroom_mv"]),
    ("ac", "integrators, mirrors and caps (fc and Q)",
     ["lp_fc_khz", "bp_q", "mp3_pole_mhz"]),
    ("tune", "tuned mode: bias code, replica, correlator and tuning logic (acquisition from pin code 4, held code)",
     ["f0_error_pct", "f0_khz", "lock_us", "code", "code_changes", "psrr_worst_ua_per_v",
      "ilp_step_pct", "ibp_step_pct"]),
]
SCHEMATIC_BENCHES = {"headroom"}

SUMMARY = re.compile(r"(?P<bench>\w+) (?P<point>[^:]*): (?P<text>.*)")
FIGURE = re.compile(r"(?P<name>\w+)=(?P<value>none|[-+]?\d[\d.]*(?:e[-+]?\d+)?|[-+]?(?:inf|nan))")
ROW = re.compile(r"row (?P<name>\w+), (?P<verdict>(?P<status>met|missed|not measured|measured)(?: on the schematic)?: .*)")
TAIL = re.compile(r"Not a sign-off\. (?P<netlist>[^;]+); runs in .*")


def load_config(path):
    config = tomllib.loads((ROOT / path).read_text())
    merged = {"corner": [], "spec": []}
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_config(included).items():
            merged[key] += entries
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def crossing_id(corner, temp, vdd):
    return f"{corner}_{'m' if temp < 0 else ''}{abs(temp)}c_{str(vdd).replace('.', 'v')}"


def sim_command(corner, temp, vdd, bench):
    folder = f"{OUT}/{crossing_id(corner, temp, vdd)}/{bench}"
    config = SCHEMATIC_CONFIG if bench in SCHEMATIC_BENCHES else CONFIG
    return ["signoff", "sim", config, bench, "--corner", corner, "--at", f"temp={temp}", "--at", f"vdd={vdd}",
            "-j", "1", "--out", folder]


def parse_run(bench, expected, returncode, stdout, stderr):
    """Figures, row verdicts and netlist of one signoff sim run, and its error if it failed."""
    run = {"figures": {}, "rows": [], "netlist": "", "error": None}
    errors = []
    summary_seen = False

    for line in stdout.splitlines():
        if match := ROW.fullmatch(line):
            run["rows"].append((match["name"], match["status"], match["verdict"]))
        elif match := TAIL.fullmatch(line):
            run["netlist"] = match["netlist"]
        elif (match := SUMMARY.fullmatch(line)) and match["bench"] == bench and not summary_seen:
            summary_seen = True
            parts = match["text"].split(", ")
            figures = [FIGURE.fullmatch(part) for part in parts]
            if all(figures):
                run["figures"] = {figure["name"]: figure["value"] for figure in figures}
            else:
                errors.append(match["text"])
        elif line.strip():
            errors.append(f"unparsed line from signoff sim: {line.strip()}")

    if not summary_seen:
        errors.append("signoff sim printed no line for the bench")
    if not run["netlist"]:
        errors.append("signoff sim did not name the netlist")
    if stderr.strip():
        errors.append(f"signoff sim wrote to stderr: {' '.join(stderr.split())}")
    if returncode not in (0, 1):
        errors.append(f"signoff sim exited with {returncode}")
    elif returncode == 1 and not errors and all(status == "met" for _, status, _ in run["rows"]):
        errors.append("signoff sim exited with 1 though every row was met")

    if run["figures"]:
        for name in expected:
            if name not in run["figures"]:
                errors.append(f"missing figure {name}")
            elif run["figures"][name] in ("none", "nan", "inf", "-inf", "+inf"):
                errors.append(f"figure {name} is {run['figures'][name]}")

    if errors:
        run["error"] = "; ".join(errors)
    return run


def trim_code(trim_run, low, high):
    """The code whose fc in the trim run is nearest the middle of the cutoff window, if any lies inside it."""
    if trim_run["error"]:
        return None, "none, the trim run failed at this crossing"
    middle = (low + high) / 2
    inside = [(abs(float(trim_run["figures"][f"fc_code{code}_khz"]) - middle), code) for code in range(TRIM_CODES)
              if low <= float(trim_run["figures"][f"fc_code{code}_khz"]) <= high]
    if not inside:
        return None, f"none, no code lands within {low:g} to {high:g} kHz in the trim run"
    code = min(inside)[1]
    fc = trim_run["figures"][f"fc_code{code}_khz"]
    return code, f"code {code} (3'b{code:03b}), {fc} kHz in the trim run"


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return f"res and cap {res}" if res == cap else f"res {res}, cap {cap}"


def crossing_title(corner, temp, vdd):
    return f"{corner['process']}, {temp} C, {vdd} V, {passives(corner)}"


def write_doc(results, corners, cutoff):
    lines = [
        "# Crossing runs",
        "",
        "Generated by `make crossings` (`python3 crossings/run_crossings.py`), which overwrites this file.",
        "",
        "The shortest bench of each block runs once at each crossing of the specification's ranges, outside CI. "
        "Every figure below comes from `signoff sim` on crossings/crossings.toml, which includes signoff/tutti.toml "
        "(the drawn core from its extracted netlist, the bias and decoder as schematic) "
        "and adds the two corners that set the passives against the transistors and the mixed process corners "
        "sf and fs with typical passives. "
        "The headroom bench reads devices by name, so it runs on crossings/crossings_schematic.toml, "
        "which includes signoff/tutti_schematic.toml (where sf and fs are corners of their own) and adds the same "
        "two passives corners. "
        "Each run has its own folder under build/crossings/, and the row verdicts are signoff's own lines. "
        "A run that failed is listed with its error and has no figures.",
        "",
        "## Crossings",
        "",
        "| Crossing | Corner | Process | Passives | Temperature (C) | Supply (V) |",
        "|---|---|---|---|---|---|",
    ]
    for (name, temp, vdd), _ in results:
        corner = corners[name]
        lines.append(f"| {crossing_id(name, temp, vdd)} | {name} | {corner['process']} | {passives(corner)} | {temp} | {vdd} |")
    lines += [
        "",
        "The first crossing is the locked ss_cold corner itself. The others run a locked corner at another "
        "temperature or supply, or one of the passives or mixed corners of crossings/crossings.toml.",
        "",
        "## Benches",
        "",
        "| Bench | Blocks | Figures |",
        "|---|---|---|",
    ]
    lines += [f"| {bench} | {blocks} | {', '.join(figures)} |" for bench, blocks, figures in BENCHES]
    lines += [
        "",
        "## Summary",
        "",
        "| Crossing | Failed runs | Rows met | Rows missed | Rows not measured |",
        "|---|---|---|---|---|",
    ]
    for (name, temp, vdd), runs in results:
        failed = [bench for bench, _, run in runs if run["error"]]
        rows = [(row, status) for _, _, run in runs for row, status, _ in run["rows"]]
        met = [row for row, status in rows if status == "met"]
        missed = [row for row, status in rows if status == "missed"]
        unmeasured = [row for row, status in rows if status == "not measured"]
        lines.append(f"| {crossing_id(name, temp, vdd)} | {counted(failed)} | {len(met)} | "
                     f"{counted(missed)} | {counted(unmeasured)} |")
    lines += [
        "",
        f"For a missed lp_cutoff row, the trim column names the code whose cutoff in the same crossing's trim run "
        f"lies nearest the middle of the {cutoff[0]:g} to {cutoff[1]:g} kHz window. "
        f"The untrimmed code is {UNTRIMMED_CODE} (3'b{UNTRIMMED_CODE:03b}). "
        "The trim run gives the cutoff alone, so it names no code for any other row.",
    ]

    for (name, temp, vdd), runs in results:
        trim_run = next(run for bench, _, run in runs if bench == "trim")
        lines += [
            "",
            f"## {crossing_id(name, temp, vdd)}",
            "",
            f"{crossing_title(corners[name], temp, vdd)}, on the {name} corner.",
            "",
            "| Bench | Result | Netlist |",
            "|---|---|---|",
        ]
        for bench, _, run in runs:
            result = f"failed: {run['error']}" if run["error"] else \
                ", ".join(f"{figure} = {value}" for figure, value in run["figures"].items())
            lines.append(f"| {bench} | {cell(result)} | {cell(run['netlist'])} |")
        lines += ["", "| Row | Verdict | Trim |", "|---|---|---|"]
        for _, _, run in runs:
            for row, status, verdict in run["rows"]:
                trim = ""
                if status == "missed":
                    trim = trim_code(trim_run, *cutoff)[1] if row == "lp_cutoff" else "no code, the trim run gives fc only"
                lines.append(f"| {row} | {cell(verdict)} | {trim} |")
        lines += ["", "Commands:", "", "```"]
        lines += [" ".join(command) for _, command, _ in runs]
        lines.append("```")

    (ROOT / DOC).write_text("\n".join(lines) + "\n")


def counted(items):
    return f"{len(items)} ({', '.join(items)})" if items else "0"


def cell(text):
    return text.replace("|", r"\|")


def main():
    if not shutil.which("signoff"):
        print("crossings: signoff is not on PATH", file=sys.stderr)
        return 1

    config = load_config(CONFIG)
    corners = {corner["name"]: corner for corner in config["corner"]}
    row = next(spec for spec in config["spec"] if spec["name"] == "lp_cutoff")
    cutoff = (row["min"], row["max"])

    def one(job):
        crossing, bench, expected = job
        command = sim_command(*crossing, bench)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        run = parse_run(bench, expected, done.returncode, done.stdout, done.stderr)
        print(f"{crossing_id(*crossing)} {bench}: {'failed' if run['error'] else 'ran'}", flush=True)
        return bench, command, run

    # The long tune runs go first, so the short ones fill in behind them.
    jobs = [(crossing, bench, expected) for bench, _, expected in BENCHES[::-1] for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = dict(zip([(crossing, bench) for crossing, bench, _ in jobs], pool.map(one, jobs)))
    results = [(crossing, [done[(crossing, bench)] for bench, _, _ in BENCHES]) for crossing in CROSSINGS]

    write_doc(results, corners, cutoff)
    print(f"crossings: wrote {DOC}")
    clean = all(not run["error"] and all(status == "met" for _, status, _ in run["rows"])
                for _, runs in results for _, _, run in runs)
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())

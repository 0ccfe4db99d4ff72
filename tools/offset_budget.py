"""Input offset sigma of each matched group, from gate-voltage sensitivities at typical process."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from tutti.measure import MeasureError, line_intercept

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
BLOCKS = {"tutti_lossy": "xcore.xlossy", "tutti_lossless": "xcore.xlossless", "tutti_mirrors": "xcore.xmirrors",
          "tutti_bias": "xbias"}
INPUTS = (1e-6, 4e-6)
STEP = 1e-3

# Pelgrom coefficients of one device, mV um (the architecture's kit figures); lvt taken as nfet
MATCHING_MV_UM = {"nfet": 3.36, "pfet": 5.86}

# Matched groups: each device's share is counted once, inside its group
GROUPS = [
    ("MP3 units against MP4", ["xmp3a", "xmp3b", "xmp3c", "xmp3d", "xmp4"]),
    ("MP3 and MP4 cascodes and the vcp line", ["xmc3", "xmc4", "xmpk", "xmpkr", "xmnka", "xmnkb"]),
    ("MN1 against MN2", ["xmn1a", "xmn1b", "xmn2a", "xmn2b", "xmn1c", "xmn2c"]),
    ("MP1 against the vbp line (MPB1, MPB2)", ["xmp1t", "xmp1u", "xmpb1t", "xmpb1u", "xmpb2t", "xmpb2u"]),
    ("MN4 against the MB1 units", ["xmn4a", "xmn4b", "xmb1at", "xmb1ab", "xmb1bt", "xmb1bb", "xmb1ct", "xmb1cb",
                                   "xmb1dt", "xmb1db"]),
    ("MB2 (beta multiplier)", ["xmb2a", "xmb2b", "xmb2c", "xmb2d"]),
    ("low-light sources MPX1, MPX2 and their line", ["xmpx1", "xmpx2", "xmpxda", "xmpxdb", "xmpxdc"]),
    ("MNC against MNO with cascodes", ["xmnc", "xmno", "xmncc", "xmnoc"]),
    ("vpd replica (MPR, MNR)", ["xmpra", "xmprb", "xmprc", "xmprd", "xmnr"]),
    ("MN5, MPQ, the F line and the power-up aid", ["xmn5", "xmpqa", "xmpqb", "xmpqc", "xmng", "xmnh", "xmpg", "xmns"]),
    ("followers and their loads", ["xmf3", "xmfb"]),
    ("gate capacitors of the vbp and vbn low-passes", ["xmcp", "xmcn"]),
]

HEADER = """* offset sensitivities
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.include {cells}/sky130_fd_sc_hd.spice
.temp {temp}
.param vdd=1.8
"""


class BudgetError(RuntimeError):
    pass


def is_mosfet(line):
    fields = line.split()
    return bool(fields) and fields[0].upper().startswith("XM") and "fet_01v8" in line


def devices(spice):
    """Every MOSFET of the analog blocks as (block, instance, model, gate, W, L)."""
    found = []
    for block in BLOCKS:
        for line in (spice / f"{block}.spice").read_text().splitlines():
            if not is_mosfet(line):
                continue
            fields = line.split()
            model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
            width = float(re.search(r"\bW=([0-9.]+)", line).group(1))
            length = float(re.search(r"\bL=([0-9.]+)", line).group(1))
            found.append((block, fields[0].lower(), model, fields[2], width, length))
    return found


def probed_copy(spice, folder):
    # Every gate gets its own series source, so one device at a time can be offset
    for path in spice.glob("*.spice"):
        text = path.read_text()
        if path.stem in BLOCKS:
            lines = []
            for line in text.splitlines():
                if is_mosfet(line):
                    fields = line.split()
                    name = fields[0].lower()
                    lines.append(f"VDV{name[1:]} {name}_g {fields[2]} DC 0")
                    fields[2] = f"{name}_g"
                    line = " ".join(fields)
                lines.append(line)
            text = "\n".join(lines) + "\n"
        (folder / path.name).write_text(text)


def sensitivities(spice, temp, work):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    probed_copy(spice, work)
    listed = devices(spice)
    deck = [HEADER.format(kit=KIT, cells=cells, temp=temp), f".include {work}/tutti_pilot.spice"]
    deck += (ROOT / "benches/supply.inc").read_text().splitlines()
    deck += (ROOT / "benches/pins.inc").read_text().splitlines()
    deck += (ROOT / "benches/loads.inc").read_text().splitlines()
    deck += ["IPD vpd iin DC 1u", "CPD vpd iin 2p", "RPD vpd iin 10Meg",
             "XDUT vdd vss iin vpd ibp ilp trim0 trim1 trim2 tutti_pilot", ".control", "set num_threads=1"]

    def intercept(tag):
        return [f"alter ipd dc = {INPUTS[0]}", "op", "let a = i(vilp)", f"echo SENS {tag} 0 $&a",
                f"alter ipd dc = {INPUTS[1]}", "op", "let b = i(vilp)", f"echo SENS {tag} 1 $&b"]

    deck += intercept("none")
    for block, name, model, gate, width, length in listed:
        source = f"v.xdut.{BLOCKS[block]}.vdv{name[1:]}"
        deck += [f"alter {source} dc = {STEP}"] + intercept(f"{block}.{name}") + [f"alter {source} dc = 0"]
    deck += [".endc", ".end"]
    (work / "budget.sp").write_text("\n".join(deck) + "\n")
    (work / ".spiceinit").write_text("set ng_nomodcheck\nset ngbehavior=hsa\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "budget.sp"], cwd=work, capture_output=True, text=True)
    found = {}
    for tag, index, value in re.findall(r"^SENS (\S+) ([01]) (\S+)$", run.stdout, re.M):
        found.setdefault(tag, {})[int(index)] = float(value)
    values = {tag: line_intercept(INPUTS, [pair[0], pair[1]]) for tag, pair in found.items() if len(pair) == 2}
    if run.returncode != 0 or "none" not in values or len(values) != len(listed) + 1:
        raise BudgetError(f"ngspice run in {work} gave {len(values)} of {len(listed) + 1} intercepts")
    base = values.pop("none")
    result = []
    for block, name, model, gate, width, length in listed:
        kind = "pfet" if "pfet" in model else "nfet"
        sigma_vt = MATCHING_MV_UM[kind] / math.sqrt(width * length) * 1e-3
        per_volt = (values[f"{block}.{name}"] - base) / STEP
        result.append((name, per_volt, abs(per_volt) * sigma_vt))
    return base, result


def table(spice, temps):
    rows = {}
    bases = {}
    for temp in temps:
        with tempfile.TemporaryDirectory(prefix="offset_budget_") as folder:
            bases[temp], result = sensitivities(spice, temp, Path(folder))
        for name, per_volt, sigma in result:
            rows.setdefault(name, {})[temp] = (per_volt, sigma)
    return bases, rows


def render(bases, rows, temps):
    lines = ["# Offset budget", "",
             "Generated by `make offset-budget` (python3 -m tools.offset_budget) on the schematic at typical process "
             "and 1.8 V. Do not edit.", "",
             "Each device's threshold is moved by 1 mV through a source in series with its gate, and the change of the "
             "input-referred offset (the intercept of ilp against the input between 1 and 4 uA, as in the offset "
             "bench) gives its sensitivity. Sigma is that sensitivity times the device's threshold sigma from the "
             "Pelgrom coefficients of the architecture (3.36 mV um for nfets, lvt included, and 5.86 mV um for pfets), "
             "and a group's sigma is the root sum square of its devices. The offset bench's 50-sample mismatch run is "
             "the figure that is judged; this table shows where its sigma comes from.", "",
             "| Group | " + " | ".join(f"sigma at {t} C (nA)" for t in temps) + " |",
             "|---|" + "---|" * len(temps)]
    grouped = set()
    totals = {t: 0.0 for t in temps}
    for label, names in GROUPS:
        present = [name for name in names if name in rows]
        grouped.update(present)
        cells = []
        for t in temps:
            sigma = math.sqrt(sum(rows[name][t][1] ** 2 for name in present))
            totals[t] += sigma ** 2
            cells.append(f"{1e9 * sigma:.1f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    rest = sorted(set(rows) - grouped)
    if rest:
        cells = []
        for t in temps:
            sigma = math.sqrt(sum(rows[name][t][1] ** 2 for name in rest))
            totals[t] += sigma ** 2
            cells.append(f"{1e9 * sigma:.1f}")
        lines.append("| other devices (" + ", ".join(rest) + ") | " + " | ".join(cells) + " |")
    lines.append("| total, root sum square | " + " | ".join(f"{1e9 * math.sqrt(totals[t]):.1f}" for t in temps) + " |")
    lines.append("| systematic offset, no mismatch | " + " | ".join(f"{1e9 * bases[t]:.1f}" for t in temps) + " |")
    lines += ["", "Largest single devices at 27 C (sensitivity in nA per mV, sigma in nA):", "",
              "| Device | nA/mV | sigma (nA) |", "|---|---|---|"]
    middle = temps[len(temps) // 2]
    for name in sorted(rows, key=lambda n: -rows[n][middle][1])[:10]:
        per_volt, sigma = rows[name][middle]
        lines.append(f"| {name[1:].upper()} | {per_volt * 1e6:.2f} | {sigma * 1e9:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", default=str(ROOT / "spice"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "offset_budget.md"))
    args = parser.parse_args(argv)
    temps = (-40, 27, 105)
    try:
        bases, rows = table(Path(args.spice), temps)
    except (BudgetError, MeasureError) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(bases, rows, temps))
    print(Path(args.out).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())

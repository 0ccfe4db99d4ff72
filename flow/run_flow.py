"""Trim decoder through the stock OpenROAD flow, and its routed figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from flow.flow_figures import (
    FlowError,
    antenna_violations,
    corner_slack,
    klayout_drc_items,
    one_thread_deck,
    route_drc_errors,
)

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "tutti_trim.sdc"
WORK = ROOT / "build" / "flow"

PLATFORM = "sky130hd"
DESIGN = "tutti_trim"
NUM_CORES = 2
TOOLS = ("make", "yosys", "openroad", "klayout")

CORNER_LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def environment_folder(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    folder = Path(value)
    if not folder.is_dir():
        raise FlowError(f"{name} {folder} is not a directory")
    return folder


def existing(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def run_logged(command, log, env=None):
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n" + "\n".join(tail))
    return log.read_text()


def openroad(script, log, **files):
    env = dict(os.environ)
    env.update({f"FLOW_{name.upper()}": str(existing(path)) for name, path in files.items()})
    return run_logged(["openroad", "-no_init", "-exit", str(FLOW_DIR / script)], log, env)


def main():
    flow_home = environment_folder("FLOW_HOME")
    existing(flow_home / "Makefile")
    pdk_root = environment_folder("PDK_ROOT")
    liberty_dir = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Fresh work area
    # Make would otherwise keep results made under an older config.mk.
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    make = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={NUM_CORES}",
    ]
    run_logged(make, WORK / "flow.log")

    # KLayout DRC
    # The platform's deck asks for four threads. We run a copy of it on one.
    deck = WORK / f"{PLATFORM}_one_thread.lydrc"
    platform_deck = existing(flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc")
    deck.write_text(one_thread_deck(platform_deck.read_text()))
    run_logged(make + [f"KLAYOUT_DRC_FILE={deck}", "drc"], WORK / "drc.log")

    # Routed result
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    odb = existing(results / "6_final.odb")
    spef = existing(results / "6_final.spef")

    violations = route_drc_errors(existing(logs / "5_2_route.json"))
    antenna_log = WORK / "antennas.log"
    violations += antenna_violations(openroad("antennas.tcl", antenna_log, odb=odb), str(antenna_log))
    violations += klayout_drc_items(existing(reports / "6_drc.lyrdb"))

    slacks = {}
    for corner, liberty in CORNER_LIBERTY.items():
        timing_log = WORK / f"timing_{corner}.log"
        text = openroad("corner_slack.tcl", timing_log, liberty=liberty_dir / liberty, odb=odb, sdc=SDC, spef=spef)
        slacks[corner] = corner_slack(text, str(timing_log))

    print(f"violations = {violations}")
    for corner, slack in slacks.items():
        print(f"slack_{corner}_ns = {slack:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

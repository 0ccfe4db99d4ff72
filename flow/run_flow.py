"""Tuning logic and ladder decoder through the stock OpenROAD flow, and their routed figures."""

import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

from flow.flow_figures import (
    FlowError,
    antenna_violations,
    cell_count,
    corner_timing,
    gate_load_pf,
    klayout_drc_items,
    one_thread_deck,
    route_drc_errors,
)
from flow.loads import (
    CONTROL_LOAD_PF,
    GATES_PER_COLUMN,
    GATES_PER_ROW,
    PIN_LOAD_PF,
    SWITCH_MODEL,
    WIRE_LOAD_PF,
    switch_parameters,
)

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "tutti_logic.sdc"
WORK = ROOT / "build" / "flow"

PLATFORM = "sky130hd"
DESIGN = "tutti_logic"
NUM_CORES = 2
TOOLS = ("make", "yosys", "openroad", "klayout", "ngspice")
MODEL_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


@dataclasses.dataclass(frozen=True)
class Corner:
    liberty: str
    section: str
    temperature: float
    supply: float


# Each Liberty corner with the transistor corner, temperature and supply it was made at
CORNERS = {
    "slow": Corner("sky130_fd_sc_hd__ss_100C_1v60.lib", "ss", 100.0, 1.60),
    "fast": Corner("sky130_fd_sc_hd__ff_n40C_1v95.lib", "ff", -40.0, 1.95),
}


@dataclasses.dataclass(frozen=True)
class Loads:
    gate_pf: float

    @property
    def row_pf(self):
        return GATES_PER_ROW * self.gate_pf + WIRE_LOAD_PF

    @property
    def column_pf(self):
        return GATES_PER_COLUMN * self.gate_pf + WIRE_LOAD_PF

    def environment(self):
        return {
            "TUTTI_ROW_LOAD_PF": f"{self.row_pf:.6f}",
            "TUTTI_COLUMN_LOAD_PF": f"{self.column_pf:.6f}",
            "TUTTI_CONTROL_LOAD_PF": f"{CONTROL_LOAD_PF:.6f}",
            "TUTTI_PIN_LOAD_PF": f"{PIN_LOAD_PF:.6f}",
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


def run_logged(command, log, env=None, cwd=ROOT):
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n" + "\n".join(tail))
    return log.read_text()


def openroad(script, log, loads=None, **files):
    env = dict(os.environ)
    if loads is not None:
        env.update(loads.environment())
    env.update({f"FLOW_{name.upper()}": str(existing(path)) for name, path in files.items()})
    return run_logged(["openroad", "-no_init", "-exit", str(FLOW_DIR / script)], log, env)


def gate_charge_deck(corner, library):
    # Slow ramps keep the run quasi-static. Drain and source both sit at ground, as a switch's
    # drain is within millivolts of ground once it is on.
    supply = corner.supply
    return "\n".join([
        f"* Gate charge of one bias ladder switch at {corner.section}, {corner.temperature:g} C, {supply:g} V",
        f".lib {library} {corner.section}",
        f".temp {corner.temperature:g}",
        f"vg g 0 pwl(0 0 1n 0 11n {supply:g} 21n {supply:g} 31n 0 41n 0)",
        f"xswitch 0 g 0 0 {SWITCH_MODEL} {' '.join(switch_parameters())}",
        ".control",
        "tran 20p 41n",
        "meas tran rise_charge integ i(vg) from=1n to=21n",
        "meas tran fall_charge integ i(vg) from=21n to=41n",
        ".endc",
        ".end",
        "",
    ])


def switch_gate_pf(name, corner, library):
    # The kit's models need the HSPICE compatibility mode, which must be set in a start-up file
    # before the deck is read.
    folder = WORK / f"switch_gate_{name}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICE_INIT)
    deck = folder / "gate_charge.spice"
    deck.write_text(gate_charge_deck(corner, library))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = folder / "gate_charge.log"
    text = run_logged(["ngspice", "-b", deck.name], log, env, cwd=folder)
    return gate_load_pf(text, corner.supply, str(log))


def main():
    flow_home = environment_folder("FLOW_HOME")
    existing(flow_home / "Makefile")
    pdk_root = environment_folder("PDK_ROOT")
    liberty_dir = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    model_library = existing(pdk_root / MODEL_LIBRARY)
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Fresh work area
    # Make would otherwise keep results made under an older config.mk.
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # Ladder loads
    # The flow's own repair sees the larger of the two corners, and each corner is timed with its own.
    loads = {name: Loads(switch_gate_pf(name, corner, model_library)) for name, corner in CORNERS.items()}
    heaviest = max(loads.values(), key=lambda load: load.gate_pf)
    flow_env = dict(os.environ, **heaviest.environment())

    make = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={NUM_CORES}",
    ]
    run_logged(make, WORK / "flow.log", flow_env)

    # KLayout DRC
    # The platform's deck asks for four threads, so a copy of it runs on one.
    deck = WORK / f"{PLATFORM}_one_thread.lydrc"
    platform_deck = existing(flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc")
    deck.write_text(one_thread_deck(platform_deck.read_text()))
    run_logged(make + [f"KLAYOUT_DRC_FILE={deck}", "drc"], WORK / "drc.log", flow_env)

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

    cells_log = WORK / "cells.log"
    cells = cell_count(openroad("cells.tcl", cells_log, odb=odb), str(cells_log))

    timings = {}
    for name, corner in CORNERS.items():
        timing_log = WORK / f"timing_{name}.log"
        text = openroad(
            "corner_slack.tcl", timing_log, loads[name],
            liberty=liberty_dir / corner.liberty, odb=odb, sdc=SDC, spef=spef,
        )
        timings[name] = corner_timing(text, str(timing_log))

    # Figures
    # slack_NAME_ns is the worse of setup and hold, the name the specification's rows read.
    for name, load in loads.items():
        print(f"switch_gate_{name}_ff = {load.gate_pf * 1e3:.2f}")
    print(f"cells = {cells}")
    print(f"violations = {violations}")
    for name, timing in timings.items():
        print(f"setup_{name}_ns = {timing.setup_ns:.4f}")
        print(f"hold_{name}_ns = {timing.hold_ns:.4f}")
        print(f"slack_{name}_ns = {min(timing.setup_ns, timing.hold_ns):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

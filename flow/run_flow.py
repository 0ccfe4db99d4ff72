"""Trim decoder through the stock OpenROAD flow, and its routed figures."""

import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

from flow.flow_figures import (
    FlowError,
    antenna_violations,
    corner_timing,
    gate_load_pf,
    klayout_drc_items,
    one_thread_deck,
    route_drc_errors,
    tap_switch,
)

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "tutti_trim.sdc"
BIAS_NETLIST = ROOT / "spice" / "tutti_bias.spice"
WORK = ROOT / "build" / "flow"

PLATFORM = "sky130hd"
DESIGN = "tutti_trim"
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


def openroad(script, log, select_load=None, **files):
    env = dict(os.environ)
    if select_load is not None:
        env["TUTTI_SELECT_LOAD_PF"] = f"{select_load:.6f}"
    env.update({f"FLOW_{name.upper()}": str(existing(path)) for name, path in files.items()})
    return run_logged(["openroad", "-no_init", "-exit", str(FLOW_DIR / script)], log, env)


def gate_charge_deck(corner, library, model, parameters):
    # Slow ramps keep the run quasi-static. Drain and source are both at ground, as the
    # switch's drain is within millivolts of ground once it is on.
    supply = corner.supply
    return "\n".join([
        f"* Gate charge of one bias ladder tap switch at {corner.section}, {corner.temperature:g} C, {supply:g} V",
        f".lib {library} {corner.section}",
        f".temp {corner.temperature:g}",
        f"vg g 0 pwl(0 0 1n 0 11n {supply:g} 21n {supply:g} 31n 0 41n 0)",
        f"xswitch 0 g 0 0 {model} {' '.join(parameters)}",
        ".control",
        "tran 20p 41n",
        "meas tran rise_charge integ i(vg) from=1n to=21n",
        "meas tran fall_charge integ i(vg) from=21n to=41n",
        ".endc",
        ".end",
        "",
    ])


def select_load_pf(name, corner, library, switch):
    # The kit's models need the HSPICE compatibility mode, which must be set in a start-up file
    # before the deck is read.
    folder = WORK / f"select_load_{name}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICE_INIT)
    deck = folder / "gate_charge.spice"
    deck.write_text(gate_charge_deck(corner, library, *switch))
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

    # Select loads
    # Each select drives one tap switch gate, which we simulate in the kit at each corner.
    # The flow's own repair sees the larger of the two.
    switch = tap_switch(existing(BIAS_NETLIST).read_text(), str(BIAS_NETLIST))
    loads = {name: select_load_pf(name, corner, model_library, switch) for name, corner in CORNERS.items()}
    flow_env = dict(os.environ, TUTTI_SELECT_LOAD_PF=f"{max(loads.values()):.6f}")

    make = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={NUM_CORES}",
    ]
    run_logged(make, WORK / "flow.log", flow_env)

    # KLayout DRC
    # The platform's deck asks for four threads. We run a copy of it on one.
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

    timings = {}
    for name, corner in CORNERS.items():
        timing_log = WORK / f"timing_{name}.log"
        text = openroad(
            "corner_slack.tcl", timing_log, loads[name],
            liberty=liberty_dir / corner.liberty, odb=odb, sdc=SDC, spef=spef,
        )
        timings[name] = corner_timing(text, str(timing_log))

    # Figures
    # slack_NAME_ns is the worst setup slack, the name the specification's rows read.
    for name, load in loads.items():
        print(f"select_load_{name}_ff = {load * 1e3:.2f}")
    print(f"violations = {violations}")
    for name, timing in timings.items():
        print(f"setup_slack_{name}_ns = {timing.setup_ns:.4f}")
        print(f"slack_{name}_ns = {timing.setup_ns:.4f}")
    for name, timing in timings.items():
        if timing.hold_ns is not None:
            print(f"hold_slack_{name}_ns = {timing.hold_ns:.4f}")
    if all(timing.registers == 0 for timing in timings.values()):
        print("hold slack: not timed, the routed decoder holds no register")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

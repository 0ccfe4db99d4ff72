"""Supply current of the tuning logic's synthesised cells, from a transistor-level transient at the corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from flow.loads import (
    COLUMN_SWITCH_WIDTH_UM,
    COLUMNS,
    CONTROL_LOAD_PF,
    CONTROL_OUTPUTS,
    PIN_LOAD_PF,
    ROWS,
    SWITCH_MODEL,
    WIRE_LOAD_PF,
    switch_parameters,
)
from tools.verilog_to_spice import ConversionError, convert
from tutti.model_bench import run_bench

ROOT = Path(__file__).resolve().parent.parent
TUNE_SOURCE = ROOT / "rtl" / "tutti_tune.sv"
DECODER_NETLIST = ROOT / "spice" / "tutti_trim.spice"
CELL_DIR = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
MAPPING_LIBERTY = CELL_DIR / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = CELL_DIR / "spice" / "sky130_fd_sc_hd.spice"


def _bits(name, count):
    return [f"{name}{index}" for index in range(count)]


TUNE_PORTS = [
    "vdd", "vss", "refclk", "tune_en", "alive", *_bits("trim", 3), "fast", "slow", "room",
    "cal", "win", "rst", "strobe", *_bits("code", 7), "active", "locked",
]
DECODER_PORTS = [
    "vdd", "vss", *_bits("trim", 3), *_bits("code", 7), "active",
    *_bits("tcode", 7), *_bits("row", ROWS), *_bits("col", COLUMNS),
]

# Stimulus
# The window holds 64 whole refclk cycles once the reset release and the tune_en synchroniser have
# passed, so every prescaler bit but the last toggles as often as in a whole period. The code
# logic moves only once a frame, and its share of the current is small beside the clock's.
REFCLK_HZ = 19.2e6
EDGE_S = 1e-9
SOURCE_OHMS = 1e3
ALIVE_CYCLE = 4
WINDOW_FIRST_CYCLE = 16
WINDOW_CYCLES = 64
PIN_CODE_TRIM = 4
PIN_CODE = 16 * PIN_CODE_TRIM
TOGGLE_PERIOD_S = 2e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(rf"(\w+)\s*=\s*({NUMBER})(?:\s.*)?")
FAILED_LINE = re.compile(r"(?i)^\s*(error|fatal)\b|failed|simulation\(s\) aborted|timestep too small")
SUBCIRCUIT_LINE = re.compile(r"(?im)^\.subckt\s+(\S+)\s+(.*)$")


class BenchError(RuntimeError):
    """The synthesis, the conversion or the simulation failed, or a figure can't be read."""


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    path = Path(value)
    if not path.exists():
        raise BenchError(f"{name} {path} does not exist")
    return path


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if not 1.0 < value < 2.5:
        raise BenchError(f"SIGNOFF_VDD {value} V is no supply for the 1.8 V cells")
    return value


def run_logged(command, log, cwd):
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


# Synthesis

def synthesis_script(source, liberty, netlist):
    return "\n".join([
        "# tutti_tune to sky130_fd_sc_hd gates for the supply current bench",
        f"read_slang {source} --top tutti_tune",
        f"read_liberty -lib {liberty}",
        "hierarchy -check -top tutti_tune",
        "synth -flatten -top tutti_tune",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "setundef -zero",
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "splitnets",
        "opt_clean -purge",
        "insbuf -buf sky130_fd_sc_hd__buf_1 A X",
        "check -assert",
        f"write_verilog -noattr {netlist}",
        "",
    ])


TIE_CELL = re.compile(r"(sky130_fd_sc_hd__conb_1\s+(\S+)\s*\()([^;]*)(\)\s*;)")


def tie_spare_sides(text):
    """The gate netlist with a wire of its own on the unused side of every tie cell.

    hilomap connects one side of each conb_1, and the SPICE converter refuses a cell with an open pin.
    """
    spares = []

    def connect(match):
        pins = match.group(3)
        used = set(re.findall(r"\.(HI|LO)\s*\(", pins))
        if len(used) != 1:
            return match.group(0)
        spare = f"tie_spare{len(spares)}"
        spares.append(spare)
        side = "LO" if "HI" in used else "HI"
        return f"{match.group(1)}{pins.rstrip()},\n    .{side}({spare})\n  {match.group(4)}"

    text = TIE_CELL.sub(connect, text)
    if spares:
        header = text.index(";") + 1
        text = text[:header] + "".join(f"\n  wire {spare};" for spare in spares) + text[header:]
    return text


def synthesise(folder, pdk_root):
    liberty = pdk_root / MAPPING_LIBERTY
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing")
    if not TUNE_SOURCE.is_file():
        raise BenchError(f"{TUNE_SOURCE} is missing")
    gates = folder / "tutti_tune.v"
    script = folder / "tutti_tune.ys"
    script.write_text(synthesis_script(TUNE_SOURCE, liberty, gates))
    run_logged(["yosys", "-q", "-l", "yosys.log", "-s", script.name], folder / "yosys.out", folder)
    if not gates.is_file():
        raise BenchError(f"yosys wrote no {gates}")

    tied = folder / "tutti_tune_tied.v"
    tied.write_text(tie_spare_sides(gates.read_text()))
    try:
        text = convert(str(tied), str(pdk_root / CELL_SPICE), "tutti/logic_current.py")
    except (ConversionError, OSError) as error:
        raise BenchError(f"conversion of {tied}: {error}") from None

    # The converter's title names the project's synthesis script, which this netlist does not come from.
    lines = text.split("\n")
    lines[1:4] = ["* Synthesised from rtl/tutti_tune.sv by tutti/logic_current.py in this run folder"]
    netlist = folder / "tutti_tune.spice"
    netlist.write_text("\n".join(lines))
    return netlist


def subcircuit_ports(text, name, source):
    found = [match.group(2).split() for match in SUBCIRCUIT_LINE.finditer(text) if match.group(1) == name]
    if len(found) != 1:
        raise BenchError(f"{source}: {len(found)} subcircuits {name}")
    return found[0]


def check_ports(ports, expected, name, source):
    if ports != expected:
        raise BenchError(f"{source}: {name} has ports {' '.join(ports)}, expected {' '.join(expected)}")


# Deck

def load_lines():
    lines = ["* loads of the tuning logic"]
    for output in CONTROL_OUTPUTS:
        lines.append(f"cl_{output} {output} vss {CONTROL_LOAD_PF * 1e3:g}f")
    lines.append(f"cl_locked locked vss {PIN_LOAD_PF * 1e3:g}f")
    lines.append("* loads of the decoder")
    for bit in _bits("tcode", 7):
        lines.append(f"cl_{bit} {bit} vss {PIN_LOAD_PF * 1e3:g}f")
    for line in _bits("row", ROWS):
        lines.append(f"xs_{line} vss {line} vss vss {SWITCH_MODEL} {' '.join(switch_parameters())}")
        lines.append(f"cw_{line} {line} vss {WIRE_LOAD_PF * 1e3:g}f")
    for line in _bits("col", COLUMNS):
        lines.append(f"xs_{line} vss {line} vss vss {SWITCH_MODEL} {' '.join(switch_parameters(COLUMN_SWITCH_WIDTH_UM))}")
        lines.append(f"cw_{line} {line} vss {WIRE_LOAD_PF * 1e3:g}f")
    return lines


def deck(header, cells, tune, decoder):
    period = 1.0 / REFCLK_HZ
    high = period / 2 - EDGE_S
    alive_at = ALIVE_CYCLE * period
    start = WINDOW_FIRST_CYCLE * period
    stop = (WINDOW_FIRST_CYCLE + WINDOW_CYCLES) * period
    check_at = stop - period / 4
    trims = [(PIN_CODE_TRIM >> bit) & 1 for bit in range(3)]
    toggle_high = TOGGLE_PERIOD_S / 4

    lines = [
        "* Supply current of the tuning logic's cells with refclk running",
        f".include {header}",
        *([f".include {cells}"] if cells else []),
        f".include {tune}",
        f".include {decoder}",
        "",
        "* supplies, the decoder on its own so that its current stays out of the figure",
        "vdd vdd 0 {vdd}",
        "vdecoder vdd_decoder 0 {vdd}",
        "vvss vss 0 0",
        "",
        "* refclk at 19.2 MHz through 1 kohm with 1 ns edges",
        f"vrefclk refclk_source 0 pulse(0 {{vdd}} 0 {EDGE_S:g} {EDGE_S:g} {high:.6e} {period:.6e})",
        f"rrefclk refclk_source refclk {SOURCE_OHMS:g}",
        "",
        "* tune_en tied high, alive rising after the flip-flops start in reset, pin code 4, room left",
        f"valive alive_source 0 pwl(0 0 {alive_at:.6e} 0 {alive_at + EDGE_S:.6e} {{vdd}})",
        f"ralive alive_source alive {SOURCE_OHMS:g}",
        "vtune_en tune_en_source 0 {vdd}",
        f"rtune_en tune_en_source tune_en {SOURCE_OHMS:g}",
        "vroom room_source 0 {vdd}",
        f"rroom room_source room {SOURCE_OHMS:g}",
        *(f"vtrim{bit} trim{bit}_source 0 {'{vdd}' if level else '0'}" for bit, level in enumerate(trims)),
        *(f"rtrim{bit} trim{bit}_source trim{bit} {SOURCE_OHMS:g}" for bit in range(3)),
        "",
        "* fast and slow take turns, never both high",
        f"vfast fast_source 0 pulse(0 {{vdd}} {TOGGLE_PERIOD_S / 4:g} {EDGE_S:g} {EDGE_S:g} {toggle_high:g} {TOGGLE_PERIOD_S:g})",
        f"rfast fast_source fast {SOURCE_OHMS:g}",
        f"vslow slow_source 0 pulse(0 {{vdd}} {3 * TOGGLE_PERIOD_S / 4:g} {EDGE_S:g} {EDGE_S:g} {toggle_high:g} {TOGGLE_PERIOD_S:g})",
        f"rslow slow_source slow {SOURCE_OHMS:g}",
        "",
        f"xtune {' '.join(TUNE_PORTS)} tutti_tune",
        f"xdecoder vdd_decoder {' '.join(DECODER_PORTS[1:])} tutti_trim",
        "",
        *load_lines(),
        "",
        ".control",
        "set num_threads=1",
        "save i(vdd) i(vdecoder) v(active) v(locked) v(rst) v(strobe) " + " ".join(f"v({bit})" for bit in _bits("code", 7)),
        f"tran 0.1n {stop:.6e} 0 0.5n",
        f"meas tran tune_current avg i(vdd) from={start:.6e} to={stop:.6e}",
        f"meas tran decoder_current avg i(vdecoder) from={start:.6e} to={stop:.6e}",
        *(f"meas tran level_{name} find v({name}) at={check_at:.6e}"
          for name in ("active", "locked", "rst", "strobe", *_bits("code", 7))),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measures(text, names, source):
    failed = [line.strip() for line in text.splitlines() if FAILED_LINE.search(line)]
    if failed:
        raise BenchError(f"{source}: {failed[0]}")
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.fullmatch(line.strip())
        if match is None or match.group(1) not in names:
            continue
        if match.group(1) in values:
            raise BenchError(f"{source}: two values of {match.group(1)}")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no value of {missing[0]}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is {value}")
    return values


def check_state(levels, supply, source):
    """The logic must have left reset and loaded the pin code, with rst high and strobe low while it settles."""
    expected = {"active": 1, "locked": 0, "rst": 1, "strobe": 0}
    expected |= {f"code{bit}": (PIN_CODE >> bit) & 1 for bit in range(7)}
    for name, level in expected.items():
        volts = levels[f"level_{name}"]
        if level and volts < 0.8 * supply or not level and volts > 0.2 * supply:
            raise BenchError(f"{source}: {name} is at {volts:.3f} V, expected logic {level}")


def figures(folder, header, supply, pdk_root):
    tune = synthesise(folder, pdk_root)
    check_ports(subcircuit_ports(tune.read_text(), "tutti_tune", tune), TUNE_PORTS, "tutti_tune", tune)
    if not DECODER_NETLIST.is_file():
        raise BenchError(f"{DECODER_NETLIST} is missing")
    check_ports(subcircuit_ports(DECODER_NETLIST.read_text(), "tutti_trim", DECODER_NETLIST),
                DECODER_PORTS, "tutti_trim", DECODER_NETLIST)

    # The configuration's header may already carry the cell library, and a second copy would
    # define every cell twice.
    cells = None if CELL_SPICE.name in header.read_text() else pdk_root / CELL_SPICE
    path = folder / "logic_current.sp"
    path.write_text(deck(header, cells, tune, DECODER_NETLIST))
    log = folder / "logic_current.log"
    text = run_logged(["ngspice", "-b", path.name], log, folder)

    names = ["tune_current", "decoder_current",
             *(f"level_{name}" for name in ("active", "locked", "rst", "strobe", *_bits("code", 7)))]
    values = measures(text, names, str(log))
    check_state(values, supply, str(log))

    # A source delivers current out of its positive terminal, which ngspice reads as negative.
    logic = -values["tune_current"]
    decoder = -values["decoder_current"]
    if not logic > 0:
        raise BenchError(f"{log}: average tune current {logic:.4g} A is not drawn from vdd")
    return [("logic_ua", logic * 1e6), ("decoder_ua", decoder * 1e6)]


def main():
    def compute():
        folder = environment_file("SIGNOFF_DIR")
        header = environment_file("SIGNOFF_HEADER")
        return figures(folder.resolve(), header.resolve(), supply_volts(), environment_file("PDK_ROOT"))

    return run_bench("logic_current", compute, (BenchError, OSError))

if __name__ == "__main__":
    sys.exit(main())

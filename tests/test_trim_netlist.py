"""Trim decoder netlist and its converter"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONVERTER = ROOT / "tools" / "verilog_to_spice.py"
NETLIST = ROOT / "spice" / "tutti_trim.spice"

# Hang guard only, far above the normal run time
PROCESS_LIMIT = 600

SLOT = 4e-9
RAMP = 1e-9
SUPPLIES = (1.8, 1.62)

# Every code through the tuning logic's path and every pin code with the code pins at other values
ROWS = 8
COLUMNS = 16
TUNED = [(code % 8, code, 1) for code in range(128)]
PINNED = [(trim, (37 * trim + 11) % 128, 0) for trim in range(8)]
SLOTS = TUNED + PINNED
INPUTS = [f"trim{bit}" for bit in range(3)] + [f"code{bit}" for bit in range(7)] + ["active"]
OUTPUTS = ([f"tcode{bit}" for bit in range(7)] + [f"row{line}" for line in range(ROWS)]
           + [f"col{line}" for line in range(COLUMNS)])


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def run(command, cwd, env=None):
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=PROCESS_LIMIT)


def convert(netlist, output, cwd=ROOT):
    return run(["python3", str(CONVERTER), str(netlist), str(output)], cwd)


# Decode at transistor level

def input_levels(slot):
    trim, code, active = slot
    return [trim >> bit & 1 for bit in range(3)] + [code >> bit & 1 for bit in range(7)] + [active]


def expected_outputs(slot):
    trim, code, active = slot
    tcode = code if active else 16 * trim
    return ([tcode >> bit & 1 for bit in range(7)] + [int(line == tcode // COLUMNS) for line in range(ROWS)]
            + [int(line == tcode % COLUMNS) for line in range(COLUMNS)])


def stimulus_lines():
    lines = []
    for index, name in enumerate(INPUTS):
        levels = [input_levels(slot)[index] for slot in SLOTS]
        points = [f"0 {levels[0]}"]
        for slot in range(1, len(SLOTS)):
            if levels[slot] != levels[slot - 1]:
                start = slot * SLOT
                points.append(f"{start:.12g} {levels[slot - 1]}")
                points.append(f"{start + RAMP:.12g} {levels[slot]}")
        lines.append(f"v{name} level_{name} 0 pwl({' '.join(points)})")
        # The logic level follows the supply, so one deck serves every supply value.
        lines.append(f"b{name} drive_{name} 0 v=v(vdd)*v(level_{name})")
        lines.append(f"r{name} drive_{name} {name} 1k")
    return lines


def decode_deck(pdk, supplies):
    library = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    models = pdk / "sky130A/libs.tech/combined/sky130.lib.spice"
    for path in (library, models):
        if not path.is_file():
            pytest.fail(f"PDK file missing: {path}")

    stop = SLOT * len(SLOTS)
    signals = " ".join(f"v({name})" for name in INPUTS + OUTPUTS)
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, supply in enumerate(supplies):
        control += [
            f"alter vsupply dc={supply}",
            f"tran 100p {stop:.12g}",
            f"wrdata decode_{index}.txt {signals}",
        ]

    return "\n".join(
        [
            "tutti_trim decoder at transistor level",
            f".lib {models} tt",
            f".include {library}",
            f".include {NETLIST}",
            ".temp 27",
            "vsupply vdd 0 1.8",
            *stimulus_lines(),
            f"xtrim vdd 0 {' '.join(INPUTS + OUTPUTS)} tutti_trim",
            *[f"cload_{name} {name} 0 5f" for name in OUTPUTS],
            ".control",
            *control,
            ".endc",
            ".end",
            "",
        ]
    )


def test_decode_every_code(tmp_path):
    ngspice = require_tool("ngspice")
    if not NETLIST.is_file():
        pytest.fail(f"missing {NETLIST}")

    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "decode.cir").write_text(decode_deck(pdk_root(), SUPPLIES))
    result = run([ngspice, "-b", "decode.cir"], tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed:\n{log[-3000:]}"
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    assert not errors, "ngspice reported:\n" + "\n".join(errors)

    columns = 1 + len(INPUTS) + len(OUTPUTS)
    for index, supply in enumerate(SUPPLIES):
        path = tmp_path / f"decode_{index}.txt"
        assert path.is_file(), f"ngspice wrote no {path.name}:\n{log[-3000:]}"
        header = path.read_text().split("\n", 1)[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        assert data.shape[1] == columns, f"{path.name}: expected {columns} columns, found {header}"
        time = data[:, 0]
        assert time[-1] >= SLOT * len(SLOTS) * 0.999, f"{path.name}: transient stopped at {time[-1]:g} s"

        wrong = []
        for number, slot in enumerate(SLOTS):
            sample = (number + 1) * SLOT - 0.5e-9
            values = [np.interp(sample, time, data[:, column]) for column in range(1, columns)]
            inputs, outputs = values[:len(INPUTS)], values[len(INPUTS):]
            for name, level, bit in zip(INPUTS, inputs, input_levels(slot)):
                assert abs(level - supply * bit) < 0.1 * supply, (
                    f"vdd={supply}: {name}={level:.3f} V in slot {slot}, stimulus is wrong"
                )
            for name, level, bit in zip(OUTPUTS, outputs, expected_outputs(slot)):
                if not (level > 0.9 * supply if bit else level < 0.1 * supply):
                    wrong.append(f"trim {slot[0]}, code {slot[1]}, active {slot[2]}: {name}={level:.3f} V")
        assert not wrong, f"vdd={supply}: {len(wrong)} wrong outputs, first " + "; ".join(wrong[:5])


def test_every_code_has_one_row_and_one_column():
    for slot in SLOTS:
        outputs = expected_outputs(slot)
        assert sum(outputs[7:7 + ROWS]) == 1 and sum(outputs[7 + ROWS:]) == 1


# Converter errors

@pytest.mark.parametrize(
    "case, message",
    [
        ("trim_unknown_cell.v", "unknown cell 'sky130_fd_sc_hd__and3_99'"),
        ("trim_unparsed_line.v", ":12: cannot parse 'sel[0] <= trim[0] & trim[1];'"),
        ("trim_unknown_port.v", "no signal port 'D'"),
        ("trim_unconnected_port.v", "port C of _0_ (sky130_fd_sc_hd__and3_1) is unconnected"),
        ("trim_no_such_file.v", "gate netlist not found"),
    ],
)
def test_converter_rejects(tmp_path, case, message):
    pdk_root()
    fresh = tmp_path / "fresh" / "out.spice"
    result = convert(CASES / case, fresh)
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert not fresh.parent.exists()

    kept = tmp_path / "kept.spice"
    kept.write_text("* previous netlist\n")
    result = convert(CASES / case, kept)
    assert result.returncode != 0
    assert kept.read_text() == "* previous netlist\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["kept.spice"]


def test_converter_fanout_and_port_order(tmp_path):
    pdk_root()
    output = tmp_path / "fanout.spice"
    result = convert(CASES / "trim_fanout.v", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    assert "generated" in lines[0] and "do not edit" in lines[0]
    assert ".subckt fanout vdd vss a b c y0 y1" in lines
    assert "X_0_ a vss vss vdd vdd n sky130_fd_sc_hd__inv_1" in lines
    assert "X_1_ n c vss vss vdd vdd y1 sky130_fd_sc_hd__nand2_1" in lines
    assert "X_2_ n b vss vss vdd vdd y0 sky130_fd_sc_hd__and2_1" in lines
    capacitors = sorted(line for line in lines if line.startswith("C"))
    assert capacitors == ["Cw_n n vss 2f", "Cw_y0 y0 vss 1f", "Cw_y1 y1 vss 1f"]
    assert lines[-1] == ".ends"


# Committed netlist matches a fresh build

def test_committed_netlist_is_current(tmp_path):
    yosys = require_tool("yosys")
    pdk_root()
    if not NETLIST.is_file():
        pytest.fail(f"missing {NETLIST}")

    for relative in ("rtl/tutti_trim.sv", "synth/tutti_trim.ys"):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, tmp_path / relative)

    env = dict(os.environ, TMPDIR="/tmp")
    result = run([yosys, "-q", "-s", "synth/tutti_trim.ys"], tmp_path, env)
    assert result.returncode == 0, f"yosys failed:\n{result.stdout}\n{result.stderr}"

    result = convert("build/trim/tutti_trim.v", "spice/tutti_trim.spice", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    rebuilt = (tmp_path / "spice/tutti_trim.spice").read_text()
    assert rebuilt == NETLIST.read_text(), "spice/tutti_trim.spice is stale, rebuild it"

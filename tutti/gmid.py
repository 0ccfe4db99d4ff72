"""gm/ID tables of the SKY130 1.8 V devices, made with ngspice, and lookups on them."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np


class GmIdError(Exception):
    pass


# Device set
@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    width_um: float = 10.0
    fingers: int = 1

    @property
    def short_name(self):
        return self.name.removeprefix("sky130_fd_pr__")

    def vector(self, index, parameter):
        return f"@m.x{index}.m{self.name}[{parameter}]"


DEVICES = {
    device.name: device
    for device in (
        Device("sky130_fd_pr__nfet_01v8", "n"),
        Device("sky130_fd_pr__pfet_01v8", "p"),
        Device("sky130_fd_pr__pfet_01v8_lvt", "p"),
    )
}

# Sweep grid
CORNERS = (("tt", "tt", 27.0), ("ss_cold", "ss", -40.0), ("ff_hot", "ff", 105.0))
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0, 10.0, 12.0, 16.0, 20.0)
VDS_VALUES = (0.2, 0.4, 0.9)
VGS_STEP = 0.01
VGS_POINTS = 181
DIFFUSION_UM = 0.29

PARAMETERS = ("id", "gm", "gds", "vth", "vdsat", "cgg")
COLUMNS = ("corner", "l_um", "vds", "vgs", "id_per_um", "gm_id", "gds_id",
           "vth", "vdsat", "cgg_per_um")
INTERPOLATED = ("vgs", "id_per_um", "gm_id", "gds_id", "vth", "vdsat", "cgg_per_um")
LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
DEFAULT_COMMAND = "python3 -m tutti.gmid"


def devices():
    return tuple(DEVICES)


def device_for(name):
    full_name = name if name.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + name
    if full_name not in DEVICES:
        raise GmIdError(f"unknown device {name!r}, expected one of {', '.join(DEVICES)}")
    return DEVICES[full_name]


def table_path(device, directory="sizing"):
    return Path(directory) / f"gmid_{device_for(device).short_name}.csv"


# Kit selection
def kit_name():
    return os.environ.get("PDK") or "sky130A"


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmIdError("PDK_ROOT is not set, so the kit cannot be found")
    folder = Path(root) / kit_name()
    if not folder.is_dir():
        raise GmIdError(f"kit {kit_name()} is not installed (no folder {folder})")
    return folder


def model_library():
    library = kit_folder() / LIBRARY
    if not library.is_file():
        raise GmIdError(f"kit {kit_name()} has no model library {library}")
    return library


def kit_build(folder):
    info_path = folder / ".config" / "nodeinfo.json"
    if not info_path.is_file():
        return ""
    info = json.loads(info_path.read_text())
    build = info.get("build", {}).get("open_pdks")
    primitive = info.get("primitive", {}).get("sky130_fd_pr")
    parts = []
    if build:
        parts.append(f"open_pdks {build}")
    if primitive:
        parts.append(f"sky130_fd_pr {primitive[:12]}")
    return ", ".join(parts)


# ngspice decks
def corner_deck(device, library, section, temperature):
    if device.polarity == "n":
        lines = ["vs s 0 0", "vg g s 0", f"vd d s {VDS_VALUES[0]}"]
    else:
        # Gate and drain sources point from the source rail down, so that
        # the sweep values are |VGS| and |VDS| directly.
        lines = ["vs s 0 1.8", "vg s g 0", f"vd s d {VDS_VALUES[0]}"]
    width = device.width_um
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    for index, length in enumerate(LENGTHS_UM):
        lines.append(
            f"x{index} d g s s {device.name} l={length:g} w={width:g} nf={device.fingers} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    return "\n".join([
        f"* {device.name} at {section}, {temperature:g} C",
        f".lib {library} {section}",
        f".temp {temperature:g}",
        *lines,
        ".end",
        "",
    ])


def vector_names(device):
    return [device.vector(index, parameter)
            for index in range(len(LENGTHS_UM)) for parameter in PARAMETERS]


def output_name(corner, vds):
    return f"sweep_{corner}_{vds:g}.txt"


def driver_deck(device):
    vectors = " ".join(vector_names(device))
    lines = [f"* gm/ID sweep of {device.name}", ".control", "set num_threads=1",
             "set wr_vecnames", "set wr_singlescale"]
    for corner, _, _ in CORNERS:
        lines += [f"source {corner}.cir", f"save {vectors}"]
        for vds in VDS_VALUES:
            lines += [f"alter vd dc {vds:g}",
                      f"dc vg 0 {VGS_STEP * (VGS_POINTS - 1):g} {VGS_STEP:g}",
                      f"wrdata {output_name(corner, vds)} {vectors}"]
        lines.append("remcirc")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise GmIdError("ngspice is not on PATH") from None
    for word in result.stdout.split():
        if word.startswith("ngspice-"):
            return word
    raise GmIdError(f"cannot read the ngspice version from: {result.stdout.strip()!r}")


# ngspice output
def parse_sweep(text, names, source="sweep"):
    """Columns of one wrdata file, keyed by vector name, with the sweep under 'sweep'."""
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise GmIdError(f"{source}: empty ngspice output")
    header = lines[0][1].split()
    expected = ["v-sweep", *names]
    missing = [name for name in expected if name not in header]
    if missing:
        raise GmIdError(f"{source}: ngspice did not write {', '.join(missing)}")
    if header != expected:
        raise GmIdError(f"{source}: unexpected columns {' '.join(header)}")
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(expected):
            raise GmIdError(f"{source} line {number}: {len(fields)} fields, expected {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmIdError(f"{source} line {number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmIdError(f"{source} line {number}: value not finite in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise GmIdError(f"{source}: no data rows")
    data = np.array(rows)
    columns = {name: data[:, index + 1] for index, name in enumerate(names)}
    columns["sweep"] = data[:, 0]
    return columns


def sweep_rows(device, corner, vds, columns, source="sweep"):
    sweep = columns["sweep"]
    grid = np.arange(VGS_POINTS) * VGS_STEP
    if len(sweep) != VGS_POINTS or not np.allclose(sweep, grid, atol=1e-6):
        raise GmIdError(f"{source}: VGS sweep has {len(sweep)} points, expected 0 to 1.8 V "
                        f"in {VGS_POINTS} points")
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        value = {parameter: columns[device.vector(index, parameter)] for parameter in PARAMETERS}
        # BSIM4 in ngspice reports the pfet drain current as a positive number
        current = value["id"]
        if not np.all(current > 0):
            raise GmIdError(f"{source}: drain current of L = {length:g} um is not positive")
        vth = np.abs(value["vth"]) if device.polarity == "p" else value["vth"]
        vdsat = np.abs(value["vdsat"]) if device.polarity == "p" else value["vdsat"]
        for point in range(VGS_POINTS):
            rows.append((
                corner,
                f"{length:g}",
                f"{vds:g}",
                f"{round(sweep[point], 3):g}",
                f"{current[point] / device.width_um:.5g}",
                f"{value['gm'][point] / current[point]:.5g}",
                f"{value['gds'][point] / current[point]:.4g}",
                f"{vth[point]:.4g}",
                f"{vdsat[point]:.4g}",
                f"{value['cgg'][point] / device.width_um:.4g}",
            ))
    return rows


def run_device(device, library):
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        for corner, section, temperature in CORNERS:
            (folder / f"{corner}.cir").write_text(
                corner_deck(device, library, section, temperature))
        (folder / "driver.sp").write_text(driver_deck(device))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "driver.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True)
        except FileNotFoundError:
            raise GmIdError("ngspice is not on PATH") from None
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise GmIdError(f"ngspice failed on {device.name} (exit {result.returncode}):\n"
                            + log[-2000:])
        errors = [line for line in log.splitlines() if "error" in line.lower()]
        if errors:
            raise GmIdError(f"ngspice reported errors on {device.name}:\n" + "\n".join(errors[:20]))
        rows = []
        names = vector_names(device)
        for corner, _, _ in CORNERS:
            for vds in VDS_VALUES:
                path = folder / output_name(corner, vds)
                if not path.is_file():
                    raise GmIdError(f"ngspice wrote no {path.name} for {device.name}")
                source = f"{device.name} {path.name}"
                columns = parse_sweep(path.read_text(), names, source)
                rows += sweep_rows(device, corner, vds, columns, source)
        return rows


def table_text(device, rows, command, simulator, build):
    area = device.width_um * DIFFUSION_UM
    perimeter = 2 * (device.width_um + DIFFUSION_UM)
    corners = ", ".join(f"{corner} = section {section} at {temperature:g} C"
                        for corner, section, temperature in CORNERS)
    header = [
        f"# Generated by `{command}` from the kit models. Do not edit, rerun the command.",
        f"# device: {device.name}",
        f"# kit: {kit_name()}",
    ]
    if build:
        header.append(f"# kit_build: {build}")
    header += [
        f"# library: {LIBRARY}",
        f"# corners: {corners}",
        f"# simulator: {simulator}",
        f"# geometry: w_um = {device.width_um:g}, nf = {device.fingers}, "
        f"ad = as = {area:g} um2, pd = ps = {perimeter:g} um",
        f"# polarity: {device.polarity}"
        + (" (vgs, vds, id_per_um, vth and vdsat are magnitudes)" if device.polarity == "p" else ""),
        "# units: l_um um, vds V, vgs V, id_per_um A/um, gm_id 1/V, gds_id 1/V, vth V, "
        "vdsat V, cgg_per_um F/um",
        ",".join(COLUMNS),
    ]
    return "\n".join(header + [",".join(row) for row in rows]) + "\n"


def generate(directory="sizing", jobs=3, command=DEFAULT_COMMAND):
    library = model_library()
    build = kit_build(kit_folder())
    simulator = ngspice_version()
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    jobs = max(1, min(jobs, 3, len(DEVICES)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_device, device, library)
                   for name, device in DEVICES.items()}
        results = {name: future.result() for name, future in futures.items()}
    paths = []
    for name, rows in results.items():
        path = table_path(name, directory)
        path.write_text(table_text(DEVICES[name], rows, command, simulator, build))
        paths.append(path)
    return paths


# Table reading
@dataclasses.dataclass
class Table:
    device: str
    corner: str
    header: dict
    columns: dict
    path: Path

    def lengths(self):
        return tuple(sorted(set(self.columns["l_um"].tolist())))

    def drain_voltages(self):
        return tuple(sorted(set(self.columns["vds"].tolist())))

    def curve(self, l_um, vds):
        """Rows at one tabulated L and VDS, sorted by VGS."""
        length = self.tabulated_length(l_um)
        mask = (self.columns["l_um"] == length) & np.isclose(self.columns["vds"], vds, atol=1e-9)
        if not np.any(mask):
            raise GmIdError(f"{self.path}: no rows at L = {l_um:g} um, VDS = {vds:g} V")
        order = np.argsort(self.columns["vgs"][mask])
        return {name: values[mask][order] for name, values in self.columns.items()
                if name != "corner"}

    def tabulated_length(self, l_um):
        for length in self.lengths():
            if math.isclose(length, l_um, rel_tol=1e-6):
                return length
        raise GmIdError(f"L = {l_um:g} um is not tabulated for {self.device}, "
                        f"tabulated: {', '.join(f'{length:g}' for length in self.lengths())} um")

    def bracket(self, vds):
        """Tabulated VDS values around vds, with the weight of the upper one."""
        voltages = self.drain_voltages()
        for voltage in voltages:
            if math.isclose(voltage, vds, abs_tol=1e-9):
                return voltage, voltage, 0.0
        if not voltages[0] < vds < voltages[-1]:
            span = f"{voltages[0]:g} to {voltages[-1]:g}" if len(voltages) > 1 else f"{voltages[0]:g}"
            raise GmIdError(f"VDS = {vds:g} V is outside the tabulated {span} V of {self.device}")
        upper = next(index for index, voltage in enumerate(voltages) if voltage > vds)
        lower_voltage, upper_voltage = voltages[upper - 1], voltages[upper]
        return lower_voltage, upper_voltage, (vds - lower_voltage) / (upper_voltage - lower_voltage)

    def describe(self, l_um, vds):
        return f"{self.device} at L = {l_um:g} um, VDS = {vds:g} V ({self.corner})"

    def at_gm_id(self, gm_id, l_um, vds):
        lower, upper, weight = self.bracket(vds)
        low = self._at_gm_id(gm_id, l_um, lower)
        if weight == 0.0:
            return low
        high = self._at_gm_id(gm_id, l_um, upper)
        return {name: (1 - weight) * low[name] + weight * high[name] for name in low}

    def _at_gm_id(self, gm_id, l_um, vds):
        curve = self.curve(l_um, vds)
        ratio = curve["gm_id"]
        if not ratio.min() <= gm_id <= ratio.max():
            raise GmIdError(f"gm/ID = {gm_id:g} /V is outside the range {ratio.min():.4g} to "
                            f"{ratio.max():.4g} /V of " + self.describe(l_um, vds))

        # gm/ID is flat in deep weak inversion, and the pfet_01v8 model has a
        # shoulder in moderate inversion (near 17.4 /V at tt, with a small dip
        # at L = 8 um). Where a gm/ID is reached more than once, the highest
        # VGS is taken.
        index = int(np.nonzero(ratio >= gm_id)[0][-1])
        if index == len(ratio) - 1:
            return {name: float(curve[name][index]) for name in INTERPOLATED}
        weight = (ratio[index] - gm_id) / (ratio[index] - ratio[index + 1])
        result = {name: float((1 - weight) * curve[name][index] + weight * curve[name][index + 1])
                  for name in INTERPOLATED}
        current = curve["id_per_um"][index:index + 2]
        result["id_per_um"] = float(current[0] * (current[1] / current[0]) ** weight)
        return result

    def vgs_for(self, current_per_um, l_um, vds):
        lower, upper, weight = self.bracket(vds)
        low = self._vgs_for(current_per_um, l_um, lower)
        if weight == 0.0:
            return low
        return (1 - weight) * low + weight * self._vgs_for(current_per_um, l_um, upper)

    def _vgs_for(self, current_per_um, l_um, vds):
        curve = self.curve(l_um, vds)
        current = curve["id_per_um"]
        if np.any(np.diff(current) <= 0):
            raise GmIdError(f"{self.path}: drain current does not rise with VGS for "
                            + self.describe(l_um, vds))
        if not current[0] <= current_per_um <= current[-1]:
            raise GmIdError(f"current {current_per_um:g} A/um is outside the range "
                            f"{current[0]:.4g} to {current[-1]:.4g} A/um of "
                            + self.describe(l_um, vds))
        return float(np.interp(np.log(current_per_um), np.log(current), curve["vgs"]))


NUMERIC_COLUMNS = COLUMNS[1:]
_cache = {}


def read_table(path):
    """Header and columns of one table file, every corner included."""
    path = Path(path)
    lines = path.read_text().splitlines()
    header = {}
    number = 0
    for number, line in enumerate(lines, start=1):
        if not line.startswith("#"):
            break
        key, separator, value = line[1:].partition(":")
        if separator and " " not in key.strip():
            header[key.strip()] = value.strip()
    else:
        raise GmIdError(f"{path}: no column line")
    names = lines[number - 1].strip().split(",")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise GmIdError(f"{path} line {number}: missing columns {', '.join(missing)}")
    corners = []
    values = {name: [] for name in NUMERIC_COLUMNS}
    for row_number, line in enumerate(lines[number:], start=number + 1):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(names):
            raise GmIdError(f"{path} line {row_number}: {len(fields)} fields, "
                            f"expected {len(names)}")
        record = dict(zip(names, fields))
        try:
            numbers = {name: float(record[name]) for name in NUMERIC_COLUMNS}
        except ValueError:
            raise GmIdError(f"{path} line {row_number}: cannot parse {line!r}") from None
        if not all(math.isfinite(value) for value in numbers.values()):
            raise GmIdError(f"{path} line {row_number}: value not finite in {line!r}")
        corners.append(record["corner"].strip())
        for name in NUMERIC_COLUMNS:
            values[name].append(numbers[name])
    if not corners:
        raise GmIdError(f"{path}: no data rows")
    columns = {name: np.array(column) for name, column in values.items()}
    columns["corner"] = np.array(corners)
    return header, columns


def load(device, corner="tt", directory="sizing"):
    device = device_for(device)
    path = table_path(device.name, directory)
    if not path.is_file():
        raise GmIdError(f"no table {path} for {device.name}, run `{DEFAULT_COMMAND}` to make it")
    stat = path.stat()
    key = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
    if key not in _cache:
        _cache[key] = read_table(path)
    header, columns = _cache[key]

    if header.get("device") != device.name:
        raise GmIdError(f"{path} holds {header.get('device', 'no device line')}, "
                        f"expected {device.name}")
    kit = kit_name()
    root = os.environ.get("PDK_ROOT")
    if root and not (Path(root) / kit).is_dir():
        raise GmIdError(f"kit {kit} is not installed (no folder {Path(root) / kit})")
    if header.get("kit") != kit:
        raise GmIdError(f"{path} was made for kit {header.get('kit', 'unknown')}, "
                        f"but PDK selects {kit}")

    mask = columns["corner"] == corner
    if not np.any(mask):
        found = ", ".join(sorted(set(columns["corner"].tolist())))
        raise GmIdError(f"{path} has no corner {corner!r}, found: {found}")
    selected = {name: values[mask] for name, values in columns.items()}
    return Table(device.name, corner, header, selected, path)


# Lookups
@dataclasses.dataclass(frozen=True)
class Sizing:
    device: str
    corner: str
    l_um: float
    vds: float
    current: float
    gm_id: float
    w_um: float
    vgs: float
    vdsat: float
    gm: float
    gds: float
    cgg: float


def size(device, current, gm_id, l_um, vds=0.4, corner="tt", directory="sizing"):
    if not current > 0 or not gm_id > 0:
        raise GmIdError(f"current and gm/ID must be positive, got {current:g} A and {gm_id:g} /V")
    table = load(device, corner, directory)
    point = table.at_gm_id(gm_id, l_um, vds)
    width = current / point["id_per_um"]
    return Sizing(
        device=table.device, corner=corner, l_um=l_um, vds=vds, current=current, gm_id=gm_id,
        w_um=width, vgs=point["vgs"], vdsat=point["vdsat"], gm=gm_id * current,
        gds=point["gds_id"] * current, cgg=point["cgg_per_um"] * width)


def vgs_for(device, current_per_um, l_um, vds=0.4, corner="tt", directory="sizing"):
    if not current_per_um > 0:
        raise GmIdError(f"current per um must be positive, got {current_per_um:g} A/um")
    return load(device, corner, directory).vgs_for(current_per_um, l_um, vds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=DEFAULT_COMMAND, description=__doc__)
    parser.add_argument("--out", default="sizing", help="folder of the CSV tables")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes, 1 to 3")
    arguments = parser.parse_args(argv)
    command = DEFAULT_COMMAND if arguments.out == "sizing" else \
        f"{DEFAULT_COMMAND} --out {arguments.out}"
    start = time.monotonic()
    try:
        paths = generate(arguments.out, arguments.jobs, command)
    except GmIdError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"{path}: {path.stat().st_size} bytes")
    print(f"done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

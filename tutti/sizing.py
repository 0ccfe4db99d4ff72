"""First-cut device sizes of tutti-pilot from the gm/ID tables, set beside the netlist widths."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tutti import gmid

ROOT = Path(__file__).resolve().parent.parent

# Filter targets at tt
CUTOFF_HZ = 146e3
K_MIRROR = 0.25
INPUT_DC = 2.5e-6
LOW_LIGHT_BIAS = 0.66e-6
MIM_UNIT_F = 20 * 20 * 2e-15
C1_UNITS = 20
C2_UNITS = 40
PHOTODIODE_F = 2e-12
FEEDFORWARD_F = 30 * 30 * 2e-15

# Inversion levels chosen for each group. The bias and the signal nfets share one moderate level,
# so that gm tracks 1/R and their overdrive stays small over process, temperature and trim. The
# split pair and the low-light sources run near weak inversion for a low saturation voltage at
# 105 C, and MN5 is long enough that its gm follows the bias over the trim codes.
GM_ID_SIGNAL_N = 7.0
GM_ID_VBP_LINE = 8.0
GM_ID_MP3 = 6.5
GM_ID_SPLIT = 21.0
GM_ID_LOW_LIGHT = 16.8
GM_ID_MN5 = 6.5


@dataclass
class Device:
    name: str
    cell: str
    instance: str
    kind: str
    current: float
    gm_id: float
    l_um: float
    vds: float
    series: int = 1


@dataclass
class Sized:
    device: Device
    w_um: float
    vgs: float
    gm: float
    cgg: float


def size(device, directory="sizing"):
    # a series pair of W/L devices acts as one W/(2L) device, so half the width is looked up
    result = gmid.size(device.kind, device.current, device.gm_id, device.l_um, vds=device.vds,
                       directory=directory)
    return Sized(device, result.w_um * device.series, result.vgs, result.gm, result.cgg * device.series)


def netlist_width(cell, instance, root=ROOT):
    path = root / "spice" / f"{cell}.spice"
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper() == instance.upper():
            match = re.search(r"\bW=([0-9.eE+-]+)", line)
            if match:
                return float(match.group(1))
    raise SystemExit(f"sizing: {instance} not found in {path}")


def plan(directory="sizing"):
    tau1 = 1.0 / (2 * math.pi * math.sqrt(2) * CUTOFF_HZ)

    # X1 capacitance: MIM, photodiode, feedforward and the gates of MN1, MN2 and MN3. The gates
    # depend on the bias they set, so a few passes settle it.
    bias = 9e-6
    for _ in range(4):
        first = Device("MN1", "tutti_lossy", "XMN1A", "nfet_01v8", bias, GM_ID_SIGNAL_N, 20, 0.6, series=2)
        gates = 3 * size(first, directory).cgg
        c1 = C1_UNITS * MIM_UNIT_F + PHOTODIODE_F + FEEDFORWARD_F + gates
        gm1 = c1 / tau1
        bias = gm1 / GM_ID_SIGNAL_N

    # tau2 = 2 C2 / (k gm5) = 2 tau1, so gm5 = gm1 C2 / (k C1)
    c2 = C2_UNITS * MIM_UNIT_F + FEEDFORWARD_F
    gm5 = gm1 * c2 / (K_MIRROR * c1)
    mn5_current = gm5 / GM_ID_MN5
    split = INPUT_DC + LOW_LIGHT_BIAS

    devices = [
        Device("MN1", "tutti_lossy", "XMN1A", "nfet_01v8", bias, GM_ID_SIGNAL_N, 20, 0.6, series=2),
        Device("MB1 unit", "tutti_bias", "XMB1AT", "nfet_01v8", bias / 4, GM_ID_SIGNAL_N, 20, 0.8, series=2),
        Device("MN4", "tutti_lossless", "XMN4A", "nfet_01v8", K_MIRROR * bias, GM_ID_SIGNAL_N, 20, 0.8, series=2),
        Device("MP1", "tutti_lossy", "XMP1T", "pfet_01v8", bias, GM_ID_VBP_LINE, 16, 0.8, series=2),
        Device("MP3 unit", "tutti_lossless", "XMP3A", "pfet_01v8", K_MIRROR * bias, GM_ID_MP3, 20, 0.8),
        Device("MPX1", "tutti_lossy", "XMPX1", "pfet_01v8", LOW_LIGHT_BIAS, GM_ID_LOW_LIGHT, 8, 0.8),
        Device("MN5", "tutti_mirrors", "XMN5", "nfet_01v8", mn5_current, GM_ID_MN5, 10, 0.5),
        Device("MNC", "tutti_mirrors", "XMNC", "nfet_01v8", split, GM_ID_SPLIT, 12, 0.2),
    ]
    summary = {"c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "gm1_us": gm1 * 1e6, "gm5_us": gm5 * 1e6,
               "i_b1_ua": bias * 1e6, "i_mn5_ua": mn5_current * 1e6}
    return summary, [size(device, directory) for device in devices]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="sizing", help="folder of the gm/ID tables")
    args = parser.parse_args(argv)
    try:
        summary, rows = plan(args.tables)
    except gmid.GmIdError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for key, value in summary.items():
        print(f"{key} = {value:.4g}")
    print(f"{'device':10s} {'kind':12s} {'I uA':>7s} {'gm/ID':>6s} {'L um':>5s} {'W table':>8s} {'W netlist':>9s} {'VGS':>6s}")
    for row in rows:
        device = row.device
        width = netlist_width(device.cell, device.instance)
        print(f"{device.name:10s} {device.kind:12s} {device.current * 1e6:7.2f} {device.gm_id:6.2f} "
              f"{device.l_um:5g} {row.w_um:8.2f} {width:9.2f} {row.vgs:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

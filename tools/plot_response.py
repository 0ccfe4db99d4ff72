#!/usr/bin/env python3
"""Plot the LP and BP responses of an ac bench run (ac.dat) to a small PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tutti.datafile import read_table


def main(argv):
    if len(argv) != 3:
        print("usage: plot_response.py AC_DAT OUT_PNG", file=sys.stderr)
        return 2
    data = read_table(argv[1], ["frequency", "lp", "bp"])
    band = (data["frequency"] >= 1e3) & (data["frequency"] <= 10e6)
    frequency = data["frequency"][band]

    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.semilogx(frequency, 20 * np.log10(data["lp"][band]), label="LP (ilp / iin)")
    axis.semilogx(frequency, 20 * np.log10(data["bp"][band]), label="BP (ibp / iin)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title("tutti-pilot at tt, 2.5 uA, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

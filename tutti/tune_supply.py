"""Tuned supply bench: the IP's vdd current at the code the loop holds, with refclk running, logic included."""

import os
import sys

from tutti.datafile import DataError
from tutti.logic_current import figures as logic_figures
from tutti.model_bench import run_bench
from tutti.measure import MeasureError, quadrature_frequency, window_average
from tutti.post import PostError, check_bias_resistor_voltage
from tutti.tune_bench import (
    CAL_PERIOD,
    TARGET_F0,
    TOP_CODE,
    BenchError,
    TuneBench,
    code_sources,
    supply_voltage,
)

# The held code is set from t = 0, so the record needs only the two calibration periods it averages
# and one more for the logic to leave reset and run its frames.
WINDOW = 2 * CAL_PERIOD
STOP = 3 * CAL_PERIOD


def replica_f90(bench, code, vdd):
    """Frequency at which the replica's LP lags its calibration current by 90 degrees, at one code."""
    table = f"replica_{code}.dat"
    bench.simulate("replica", CODE_SOURCES=code_sources(code, vdd), TABLE=table)
    data = bench.table(table, ["frequency", "re", "im"], min_rows=10)
    return quadrature_frequency(data["frequency"], data["re"], data["im"])


def lock_code(bench, vdd):
    """The code whose replica -90 degree point lies nearest the calibration frequency.

    The loop holds where the correlator reads no lag error, which is where the replica's LP crosses
    -90 degrees at the calibration frequency. Its quadrature frequency rises with the code, so a
    bisection finds the two codes that bracket it; past either end the loop sits at the clamp.
    """
    found = {}

    def f90(code):
        if code not in found:
            found[code] = replica_f90(bench, code, vdd)
        return found[code]

    low, high = 0, TOP_CODE
    if f90(low) >= TARGET_F0:
        return low, found
    if f90(high) <= TARGET_F0:
        return high, found
    while high - low > 1:
        middle = (low + high) // 2
        if f90(middle) < TARGET_F0:
            low = middle
        else:
            high = middle
    code = low if TARGET_F0 - f90(low) < f90(high) - TARGET_F0 else high
    return code, found


def figures(bench, vdd, pdk_root):
    code, found = lock_code(bench, vdd)
    for tried in sorted(found):
        print(f"code {tried}: replica -90 degrees at {found[tried] / 1e3:.2f} kHz")

    bench.simulate("supply", STOP=f"{STOP:.6g}", CODE_SOURCES=code_sources(code, vdd))
    check_bias_resistor_voltage(bench.run, rows=1)
    data = bench.table("idd.dat", ["time", "idd"], min_rows=100)
    analog = window_average(data["time"], data["idd"], WINDOW, min_record=STOP)

    folder = bench.directory / "logic"
    folder.mkdir(exist_ok=True)
    logic = dict(logic_figures(folder, bench.header, vdd, pdk_root))
    if "logic_ua" not in logic:
        raise PostError("the logic current run printed no logic_ua")
    return [
        ("idd_ua", 1e6 * analog + logic["logic_ua"]),
        ("analog_ua", 1e6 * analog),
        ("logic_ua", logic["logic_ua"]),
        ("code", code),
    ]


def pdk_root():
    text = os.environ.get("PDK_ROOT")
    if not text:
        raise PostError("PDK_ROOT is not set")
    return text


def main():
    return run_bench("tune_supply", lambda: figures(TuneBench.from_environment(), supply_voltage(), pdk_root()),
                     (BenchError, DataError, MeasureError, PostError, OSError))

if __name__ == "__main__":
    sys.exit(main())

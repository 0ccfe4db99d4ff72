"""Tuned supply bench: the IP's vdd current with tune_en high and refclk running, logic included."""

import os
import sys

from tutti.datafile import DataError
from tutti.logic_current import figures as logic_figures
from tutti.measure import MeasureError, window_average
from tutti.post import PostError, check_bias_resistor_voltage
from tutti.tune_bench import CODE_BITS, PIN_CODE, BenchError, TuneBench, code_record, supply_voltage

# Two calibration periods at the end of the record, after the replica, the detector and their
# gate lines have settled from tune_en rising at 1 us, and before the search leaves the pin code
# (about 35 us). The bench checks that the code held over the window.
PERIOD = 128 / 19.2e6
WINDOW = 2 * PERIOD
STOP = 33e-6


def figures(bench, vdd, pdk_root):
    bench.simulate("supply", STOP=f"{STOP:.6g}")
    check_bias_resistor_voltage(bench.run, rows=1)
    data = bench.table("idd.dat", ["time", "idd", *(f"b{bit}" for bit in range(CODE_BITS))], min_rows=100)
    window = data["time"] >= STOP - WINDOW
    codes = set(code_record([data[f"b{bit}"][window] for bit in range(CODE_BITS)], vdd).tolist())
    if codes != {16 * PIN_CODE}:
        raise MeasureError(f"codes {sorted(codes)} over the window, not the pin code {16 * PIN_CODE} alone")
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
    ]


def main():
    try:
        bench = TuneBench.from_environment()
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise PostError("PDK_ROOT is not set")
        results = figures(bench, supply_voltage(), pdk_root)
    except (BenchError, DataError, MeasureError, PostError, OSError) as error:
        print(f"tune_supply: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

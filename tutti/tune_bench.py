"""Tuned bench: the whole circuit from tune_en rising to locked, then the main filter at the held code."""

import os
import subprocess
import sys

import numpy as np

from tutti.datafile import DataError
from tutti.measure import MeasureError, band_peak, bandpass_peak, first_crossing, window_average
from tutti.model_bench import Bench, BenchError, run_bench
from tutti.post import SUPPLY_BAND, PostError, check_bias_resistor_voltage

TARGET_F0 = 150e3
CODE_BITS = 7
TOP_CODE = 2 ** CODE_BITS - 1
# Calibration period, refclk divided by 128
CAL_PERIOD = 128 / 19.2e6
PIN_CODE = 4
TUNE_RISE = 2e-6
TRAN_STOP = 1050e-6
TRAN_STEP = 2e-9
# Between refclk edges the step may grow to this; the edges themselves set most time points
TRAN_MAX_STEP = 10e-9
# After lock, tune_en falls and the walk back takes its first step 20 to 27 us later, one code down.
AFTER_LOCK = 36e-6

# A code must hold this long to count. The seven tcode outputs of the decoder switch within a
# nanosecond of each other, so the codes between them last far less.
CODE_SETTLE = 100e-9

# Output steps: each one-code change is judged against the mean over this window before it, up to
# the next change or this long after it.
STEP_BEFORE = 2e-6
STEP_WINDOW = 20e-6

TRAN_COLUMNS = ["time", "ten", "lock", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "ilp", "ibp", "room", "idd"]

# The analog supply current at the held code is averaged over the two calibration periods before locked rises.
SUPPLY_WINDOW = 2 * CAL_PERIOD


class TuneBench(Bench):
    def _fill(self, name, values):
        source = self.root / "tune" / name
        text = source.read_text()
        fixed = {"ROOT": str(self.root), "HEADER": str(self.header), "NETLIST": str(self.netlist)}
        for key, value in {**fixed, **values}.items():
            text = text.replace(f"@{key}@", value)
        if "@" in text:
            raise BenchError(f"{name}: placeholder left unfilled near '{text[text.index('@'):][:20]}'")
        (self.directory / name).write_text(text)

    def simulate(self, deck, **values):
        self._fill("top.inc", {})
        self._fill(f"{deck}.sp", values)
        log = self.directory / f"{deck}.log"
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=self.directory,
                                    stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text()
        failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
        if result.returncode != 0 or failed:
            reason = failed[0] if failed else f"exit status {result.returncode}"
            raise BenchError(f"ngspice {deck}.sp: {reason}")


# Record readers

def code_record(bits, high):
    """Code at every sample from the tcode bit voltages (least significant first)."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != CODE_BITS:
        raise MeasureError(f"expected {CODE_BITS} tcode bits, got an array of shape {bits.shape}")
    if not high > 0:
        raise MeasureError(f"logic high level {high:.4g} V is not positive")
    weights = 2 ** np.arange(CODE_BITS)
    return (bits > 0.5 * high).astype(int).T @ weights


def code_changes(t, codes, settle=CODE_SETTLE):
    """(time, code) of every code that holds at least `settle`, the first at the record's start."""
    t = np.asarray(t, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if len(t) != len(codes) or len(t) < 2:
        raise MeasureError("code record is empty or its time and code columns differ in length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("code record time does not increase")
    edges = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(t) - 1]))
    changes = []
    for start, end in zip(starts, ends):
        held = t[end] - t[start]
        if held < settle and end != len(t) - 1:
            continue
        if changes and changes[-1][1] == codes[start]:
            continue
        changes.append((float(t[start]), int(codes[start])))
    return changes


def code_at(changes, time):
    """The code in force at `time`."""
    held = [code for start, code in changes if start <= time]
    if not held:
        raise MeasureError(f"no code holds at {time * 1e6:.4g} us")
    return held[-1]


def one_step_excursions(t, y, changes, before=STEP_BEFORE, window=STEP_WINDOW):
    """Largest excursion of y after each one-code change, in percent of its mean just before."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    excursions = []
    for index in range(1, len(changes)):
        start, code = changes[index]
        if abs(code - changes[index - 1][1]) != 1:
            continue
        stop = start + window
        if index + 1 < len(changes):
            stop = min(stop, changes[index + 1][0])
        ahead = (t >= start - before) & (t < start)
        after = (t >= start) & (t <= stop)
        if np.count_nonzero(ahead) < 2 or np.count_nonzero(after) < 2:
            continue
        level = float(np.mean(y[ahead]))
        if not level > 0:
            raise MeasureError(f"output at {start * 1e6:.4g} us averages {level:.4g}, not positive")
        excursions.append(100.0 * float(np.max(np.abs(y[after] - level))) / level)
    if not excursions:
        raise MeasureError("no change of exactly one code in the record")
    return max(excursions)


# Figures

def transient(bench, vdd):
    bench.simulate("tran", RISE=f"{TUNE_RISE:.6g}", STEP=f"{TRAN_STEP:.6g}", STOP=f"{TRAN_STOP:.6g}",
                   TMAX=f"{TRAN_MAX_STEP:.6g}",
                   HALF=f"{0.5 * vdd:.6g}", VDD=f"{vdd:.6g}", AFTER=f"{AFTER_LOCK:.6g}")
    check_bias_resistor_voltage(bench.run, rows=1)
    data = bench.table("tune.dat", TRAN_COLUMNS, min_rows=100)
    t = data["time"]
    codes = code_record([data[f"b{bit}"] for bit in range(CODE_BITS)], vdd)
    changes = code_changes(t, codes)
    start_code = code_at(changes, TUNE_RISE)
    if start_code != 16 * PIN_CODE:
        raise MeasureError(f"tcode is {start_code} at tune_en rising, not the pin code's {16 * PIN_CODE}")

    rise = first_crossing(t, data["ten"], 0.5 * vdd)
    try:
        lock = first_crossing(t, data["lock"], 0.5 * vdd)
    except MeasureError:
        lock = None
    end = lock if lock is not None else float(t[-1])
    sequence = [code for start, code in changes if start <= end]
    return {
        "t": t,
        "rise": rise,
        "lock": lock,
        "end": float(t[-1]),
        "held": code_at(changes, end),
        "sequence": sequence,
        "changes": changes,
        "ilp": -data["ilp"] if np.mean(data["ilp"]) < 0 else data["ilp"],
        "ibp": -data["ibp"] if np.mean(data["ibp"]) < 0 else data["ibp"],
        "idd": data["idd"],
    }


def code_sources(code, vdd):
    lines = []
    for bit in range(CODE_BITS):
        level = vdd if (code >> bit) & 1 else 0.0
        lines += [f"VC{bit} code{bit}_src 0 {level:.6g}", f"RC{bit} code{bit}_src code{bit} 1k"]
    lines += [f"VACT active_src 0 {vdd:.6g}", "RACT active_src active 1k"]
    return "\n".join(lines)


def held_code_ac(bench, code, vdd):
    bench.simulate("ac", CODE_SOURCES=code_sources(code, vdd))
    check_bias_resistor_voltage(bench.run, rows=1)
    held = bench.table("held.dat", ["frequency", "lp", "bp"], min_rows=10)
    f0, _ = bandpass_peak(held["frequency"], held["bp"])
    psrr = bench.table("psrr.dat", ["frequency", "ilp", "ibp"], min_rows=10)
    peaks = {name: band_peak(psrr["frequency"], psrr[name], *SUPPLY_BAND)[0] for name in ("ilp", "ibp")}
    return f0, peaks


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise PostError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if not 0.5 < vdd < 5.0:
        raise PostError(f"SIGNOFF_VDD {text} is not a supply voltage")
    return vdd


def figures(bench, vdd):
    record = transient(bench, vdd)
    print("code sequence from tune_en to lock: " + " ".join(str(code) for code in record["sequence"]))
    if record["lock"] is None:
        print(f"not locked within {1e6 * (record['end'] - record['rise']):.1f} us of tune_en rising")
        lock_us = 1e6 * (record["end"] - record["rise"])
    else:
        lock_us = 1e6 * (record["lock"] - record["rise"])

    f0, psrr = held_code_ac(bench, record["held"], vdd)
    results = [
        ("f0_error_pct", 100.0 * (f0 / TARGET_F0 - 1.0)),
        ("f0_khz", f0 / 1e3),
        ("lock_us", lock_us),
        ("code", record["held"]),
        ("code_changes", len(record["sequence"]) - 1),
        ("psrr_ilp_ua_per_v", 1e6 * psrr["ilp"]),
        ("psrr_ibp_ua_per_v", 1e6 * psrr["ibp"]),
        ("psrr_worst_ua_per_v", 1e6 * max(psrr.values())),
    ]
    t, changes = record["t"], record["changes"]
    if record["lock"] is not None:
        before = t <= record["lock"]
        results.append(("idd_analog_ua", 1e6 * window_average(t[before], record["idd"][before], SUPPLY_WINDOW)))
    for name in ("ilp", "ibp"):
        try:
            results.append((f"{name}_step_pct", one_step_excursions(t, record[name], changes)))
        except MeasureError as error:
            print(f"{name} step: {error}")
    return results


def main():
    return run_bench("tune", lambda: figures(TuneBench.from_environment(), supply_voltage()),
                     (BenchError, DataError, MeasureError, PostError, OSError))


if __name__ == "__main__":
    sys.exit(main())

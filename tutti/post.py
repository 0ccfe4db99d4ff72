"""Figures of one testbench run, printed as `name = number` lines."""

import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from tutti.datafile import DataError, read_table
from tutti.measure import (
    MeasureError,
    band_peak,
    bandpass_q,
    cutoff_3db,
    drift_percent,
    first_crossing,
    gain_margin,
    integrate_noise,
    line_intercept,
    phase_margin,
    quadrature_frequency,
    settle_time,
    thd_percent,
    tone_amplitude,
    trim_steps,
    window_average,
)

THD_FREQ = 10e3
PILOT_FREQ = 150e3
NOISE_BAND = (1e3, 150e3)
SUPPLY_BAND = (10e3, 1e6)
SUPPLY_WINDOW = 10e-6
SUPPLY_MIN_RECORD = 100e-6
SETTLE_BAND = 0.1
SETTLE_MIN_AFTER = 10e-6
TRIM_CODES = 8
TRIM_CENTRE = 4
TEMPCO_TEMPS = {"m40": -40.0, "27": 27.0, "105": 105.0}
# photocurrent in uA by the label of its file and figures
PHOTOCURRENTS = {"0": 0.0, "0p5": 0.5, "2p5": 2.5, "5": 5.0}

# Bias resistor floor. The beta multiplier sets the voltage across its ladder to the VGS difference
# of MB1 and the K = 4 times wider MB2. With MB2's bulk at vss that is Ut ln K in deep weak
# inversion and more above it, so a live bias never holds less. Live runs sit 3.6 to 7 times above
# the floor over corners, temperatures and trim codes, and a bias held off without its start-up
# sits under half a millivolt.
BETA_RATIO = 4.0
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15


class PostError(ValueError):
    """The run folder or the environment does not allow a result."""


@contextmanager
def _about(filename):
    # Measurement errors carry no file name of their own.
    try:
        yield
    except MeasureError as error:
        raise PostError(f"{filename}: {error}") from None


class Run:
    def __init__(self, directory, temperature):
        self.directory = Path(directory)
        self.temperature = temperature

    @classmethod
    def from_environment(cls):
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise PostError("SIGNOFF_DIR is not set")
        if not Path(directory).is_dir():
            raise PostError(f"SIGNOFF_DIR {directory} is not a directory")

        text = os.environ.get("SIGNOFF_TEMP")
        if not text:
            raise PostError("SIGNOFF_TEMP is not set")
        try:
            temperature = float(text)
        except ValueError:
            raise PostError(f"SIGNOFF_TEMP '{text}' is not a number") from None
        if not math.isfinite(temperature) or temperature <= -ZERO_CELSIUS:
            raise PostError(f"SIGNOFF_TEMP {text} is not a temperature in degrees C")
        return cls(directory, temperature)

    def table(self, filename, columns, **limits):
        return read_table(self.directory / filename, columns, **limits)


def resistor_floor(celsius):
    """Least voltage across the bias ladder of a live beta multiplier at this temperature."""
    return BOLTZMANN_OVER_CHARGE * (celsius + ZERO_CELSIUS) * math.log(BETA_RATIO)


def check_bias_resistor_voltage(run, rows, temperatures=None):
    vres = run.table("bias.dat", ["vres"], rows=rows)["vres"]
    for row, value in enumerate(vres, 1):
        celsius = temperatures[row - 1] if temperatures else run.temperature
        floor = resistor_floor(celsius)
        if not value >= floor:
            raise PostError(
                f"bias.dat row {row}: bias dead: {1e3 * value:.4g} mV across the bias resistor, "
                f"under the {1e3 * floor:.4g} mV of Ut ln {BETA_RATIO:g} at {celsius:g} C"
            )


# Shared finders

def _lowpass_fc(run, filename):
    data = run.table(filename, ["frequency", "lp"], min_rows=3)
    with _about(filename):
        return cutoff_3db(data["frequency"], data["lp"])


def _positive(filename, name, value):
    if not value > 0:
        raise PostError(f"{filename}: {name} = {value:.4g} is not positive")


def _settle_after(filename, t, ilp, iin, start):
    final = iin[-1]
    _positive(filename, "final iin", final)
    with _about(filename):
        return settle_time(t, ilp, final, SETTLE_BAND, start, min_after=SETTLE_MIN_AFTER)


def _step_settle_us(filename, t, ilp, target, name):
    # the target column steps to its final value at the event the settling is counted from
    _positive(filename, f"final {name}", target[-1])
    with _about(filename):
        step = first_crossing(t, target, 0.5 * target[-1])
    return 1e6 * _settle_after(filename, t, ilp, target, step)


def _startup_settle_us(run, filename):
    data = run.table(filename, ["time", "vdd", "ilp", "iin"], min_rows=2)
    t = data["time"]
    _positive(filename, "final vdd", data["vdd"][-1])
    with _about(filename):
        ramp_end = first_crossing(t, data["vdd"], 0.99 * data["vdd"][-1])
    return 1e6 * _settle_after(filename, t, data["ilp"], data["iin"], ramp_end)


def _loop_margins(run, filename):
    data = run.table(filename, ["frequency", "re", "im"], min_rows=2)
    with _about(filename):
        return (phase_margin(data["frequency"], data["re"], data["im"]),
                gain_margin(data["frequency"], data["re"], data["im"]))


# Benches

def bench_ac(run):
    data = run.table("ac.dat", ["frequency", "lp", "bp", "g3"], min_rows=3)
    f = data["frequency"]
    with _about("ac.dat column lp"):
        lp_fc = cutoff_3db(f, data["lp"])
    with _about("ac.dat column bp"):
        bp_q = bandpass_q(f, data["bp"])
    with _about("ac.dat column g3"):
        mp3_pole = cutoff_3db(f, data["g3"])
    return [
        ("lp_fc_khz", lp_fc / 1e3),
        ("bp_q", bp_q),
        ("mp3_pole_mhz", mp3_pole / 1e6),
    ]


def bench_dc(run):
    data = run.table("dc.dat", ["iin", "ilp"], rows=1)
    iin, ilp = data["iin"][0], data["ilp"][0]
    _positive("dc.dat", "iin", iin)
    _positive("dc.dat", "ilp", ilp)
    return [("lp_gain_db", 20.0 * math.log10(ilp / iin))]


def bench_headroom(run):
    data = run.table("headroom.dat", ["x2_gain", "headroom_v"], rows=1)
    _positive("headroom.dat", "x2_gain", data["x2_gain"][0])
    return [
        ("x2_gain", data["x2_gain"][0]),
        ("headroom_mv", 1000.0 * data["headroom_v"][0]),
    ]


def bench_offset(run):
    data = run.table("offset.dat", ["iin", "ilp"], min_rows=2)
    with _about("offset.dat"):
        return [("lp_offset_na", 1e9 * line_intercept(data["iin"], data["ilp"]))]


def bench_thd(run):
    data = run.table("thd.dat", ["time", "ilp"], min_rows=2)
    with _about("thd.dat"):
        return [("lp_thd_pct", thd_percent(data["time"], data["ilp"], THD_FREQ))]


def bench_noise(run):
    data = run.table("noise.dat", ["frequency", "inoise"], min_rows=2)
    with _about("noise.dat"):
        return [("in_noise_na", 1e9 * integrate_noise(data["frequency"], data["inoise"], *NOISE_BAND))]


def bench_supply(run):
    data = run.table("supply.dat", ["time", "idd"], min_rows=2)
    with _about("supply.dat"):
        average = window_average(data["time"], data["idd"], SUPPLY_WINDOW, min_record=SUPPLY_MIN_RECORD)
    return [("idd_ua", 1e6 * average)]


def bench_pilot(run):
    data = run.table("pilot.dat", ["time", "iin", "ibp"], min_rows=2)
    with _about("pilot.dat"):
        tone_in = tone_amplitude(data["time"], data["iin"], PILOT_FREQ)
        tone_out = tone_amplitude(data["time"], data["ibp"], PILOT_FREQ)
    _positive("pilot.dat", "iin tone amplitude", tone_in)
    _positive("pilot.dat", "ibp tone amplitude", tone_out)
    return [("bp_tone_db", 20.0 * math.log10(tone_out / tone_in))]


def bench_psrr(run):
    data = run.table("psrr.dat", ["frequency", "ilp", "ibp"], min_rows=3)
    figures, peaks = [], []
    for output in ("ilp", "ibp"):
        with _about(f"psrr.dat column {output}"):
            peak, frequency = band_peak(data["frequency"], data[output], *SUPPLY_BAND)
        peaks.append(peak)
        figures += [(f"{output}_ua_per_v", 1e6 * peak), (f"{output}_worst_khz", frequency / 1e3)]
    figures.append(("worst_ua_per_v", 1e6 * max(peaks)))
    return figures


def bench_replica(run):
    main = run.table("main.dat", ["frequency", "re", "im"], min_rows=3)
    replica = run.table("replica.dat", ["frequency", "re", "im", "ibp"], min_rows=3)
    with _about("main.dat"):
        main_f90 = quadrature_frequency(main["frequency"], main["re"], main["im"])
    with _about("replica.dat"):
        replica_f90 = quadrature_frequency(replica["frequency"], replica["re"], replica["im"])
        coupling = float(np.interp(np.log10(PILOT_FREQ), np.log10(replica["frequency"]), replica["ibp"]))
    _positive("replica.dat", "ibp at the pilot frequency", coupling)
    return [
        ("f90_ratio_pct", 100.0 * (replica_f90 / main_f90 - 1.0)),
        ("f90_main_khz", main_f90 / 1e3),
        ("f90_replica_khz", replica_f90 / 1e3),
        ("coupling_db", 20.0 * math.log10(coupling)),
    ]


def bench_startup(run):
    fast = _startup_settle_us(run, "startup_fast.dat")
    slow = _startup_settle_us(run, "startup_slow.dat")
    return [
        ("settle_fast_us", fast),
        ("settle_slow_us", slow),
        ("settle_us", max(fast, slow)),
    ]


def bench_darkup(run):
    return [("settle_us", _startup_settle_us(run, "darkup.dat"))]


def bench_trim(run):
    fc = [_lowpass_fc(run, f"trim_{code}.dat") for code in range(TRIM_CODES)]
    with _about("trim_*.dat"):
        steps = trim_steps(fc, centre=TRIM_CENTRE)
    figures = [(f"fc_code{code}_khz", value / 1e3) for code, value in enumerate(fc)]
    figures += [
        ("max_step_pct", steps.max_step_pct),
        ("low_pct", steps.low_pct),
        ("high_pct", steps.high_pct),
    ]
    return figures


def bench_tempco(run):
    fc = {label: _lowpass_fc(run, f"tempco_{label}.dat") for label in TEMPCO_TEMPS}
    with _about("tempco_*.dat"):
        drift = drift_percent(fc["27"], [fc["m40"], fc["105"]])
    figures = [(f"fc_{label}_khz", value / 1e3) for label, value in fc.items()]
    figures.append(("fc_drift_pct", drift))
    return figures


def bench_lowlight(run):
    data = run.table("lowlight.dat", ["time", "ilp", "iin"], min_rows=2)
    return [("settle_us", _step_settle_us("lowlight.dat", data["time"], data["ilp"], data["iin"], "iin"))]


def bench_overload(run):
    data = run.table("overload.dat", ["time", "ilp", "target", "vpd"], min_rows=2)
    return [
        ("recovery_us", _step_settle_us("overload.dat", data["time"], data["ilp"], data["target"], "target")),
        ("vpd_min_v", float(data["vpd"].min())),
    ]


def bench_loop(run):
    pm_mp3, gm_mp3 = _loop_margins(run, "loop_mp3.dat")
    pm_vbp, gm_vbp = _loop_margins(run, "loop_vbp.dat")
    return [
        ("pm_mp3_deg", pm_mp3),
        ("pm_vbp_deg", pm_vbp),
        ("pm_deg", min(pm_mp3, pm_vbp)),
        ("gm_mp3_db", gm_mp3),
        ("gm_vbp_db", gm_vbp),
        ("gm_db", min(gm_mp3, gm_vbp)),
    ]


def bench_range(run):
    data = run.table("range.dat", ["ilp_load", "ilp_low", "ibp_load", "ibp_low"], rows=1)
    values = {name: column[0] for name, column in data.items()}
    _positive("range.dat", "ilp_load", values["ilp_load"])
    _positive("range.dat", "ibp_load", values["ibp_load"])
    return [
        ("lp_range_pct", 100.0 * (values["ilp_low"] / values["ilp_load"] - 1.0)),
        ("bp_range_pct", 100.0 * (values["ibp_low"] / values["ibp_load"] - 1.0)),
    ]


def bench_photocurrent(run):
    figures = []
    for label in PHOTOCURRENTS:
        filename = f"photocurrent_{label}ua.dat"
        data = run.table(filename, ["frequency", "lp", "bp"], min_rows=3)
        with _about(f"{filename} column lp"):
            lp_fc = cutoff_3db(data["frequency"], data["lp"])
        with _about(f"{filename} column bp"):
            bp_q = bandpass_q(data["frequency"], data["bp"])
        figures += [(f"lp_fc_khz_{label}ua", lp_fc / 1e3), (f"bp_q_{label}ua", bp_q)]
    return figures


BENCHES = {
    "ac": bench_ac,
    "dc": bench_dc,
    "headroom": bench_headroom,
    "offset": bench_offset,
    "thd": bench_thd,
    "noise": bench_noise,
    "supply": bench_supply,
    "pilot": bench_pilot,
    "pilot_ripple": bench_pilot,
    "psrr": bench_psrr,
    "startup": bench_startup,
    "darkup": bench_darkup,
    "trim": bench_trim,
    "tempco": bench_tempco,
    "lowlight": bench_lowlight,
    "overload": bench_overload,
    "loop": bench_loop,
    "range": bench_range,
    "photocurrent": bench_photocurrent,
    "replica": bench_replica,
}

# Rows of bias.dat, one for each operating point or bias copy that the bench simulates
BIAS_ROWS = {
    "ac": 1,
    "dc": 1,
    "headroom": 1,
    "offset": 2,
    "thd": 1,
    "noise": 1,
    "supply": 1,
    "pilot": 1,
    "pilot_ripple": 1,
    "psrr": 1,
    "startup": 2,
    "darkup": 1,
    "trim": TRIM_CODES,
    "tempco": len(TEMPCO_TEMPS),
    "lowlight": 1,
    "overload": 1,
    "loop": 2,
    "range": 2,
    "photocurrent": len(PHOTOCURRENTS),
    "replica": 1,
}

# The tempco bench sets each temperature itself, whatever the run's own.
BIAS_TEMPERATURES = {"tempco": list(TEMPCO_TEMPS.values())}


def figures_for(bench, run):
    check_bias_resistor_voltage(run, BIAS_ROWS[bench], BIAS_TEMPERATURES.get(bench))
    figures = BENCHES[bench](run)
    for name, value in figures:
        if not math.isfinite(value):
            raise PostError(f"{name} is not a finite number ({value})")
    return figures


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m tutti.post BENCH", file=sys.stderr)
        return 2
    bench = args[0]
    if bench not in BENCHES:
        print(f"post: unknown bench '{bench}' (known: {', '.join(BENCHES)})", file=sys.stderr)
        return 2

    # Print only after every figure is known, so a failure leaves no figure behind.
    try:
        figures = figures_for(bench, Run.from_environment())
    except (DataError, MeasureError, PostError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

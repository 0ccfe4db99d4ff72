import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tutti.datafile import DataError, read_table
from tutti.measure import MeasureError
from tutti.post import BIAS_ROWS, PostError, Run, figures_for, resistor_floor

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FC = 146e3
LN10 = math.log(10)


# Table writing and running

def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.atleast_1d(np.asarray(columns[name], dtype=float)) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e}  " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


# A live bias holds about 0.2 V across its ladder at tt; a dead one well under a millivolt.
LIVE_VRES = 0.2


def write_bias(directory, values):
    write_table(directory / "bias.dat", {"row": np.arange(len(values)), "vres": list(values)})


def write_live_bias(directory, bench):
    write_bias(directory, [LIVE_VRES] * BIAS_ROWS[bench])


def run_post(bench, directory, corner="tt", environment=None):
    env = dict(os.environ)
    env.update(SIGNOFF_DIR=str(directory), SIGNOFF_CORNER=corner, SIGNOFF_TEMP="27", OPENBLAS_NUM_THREADS="1")
    for name, value in (environment or {}).items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    args = [sys.executable, "-m", "tutti.post"] + ([bench] if bench is not None else [])
    return subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray stdout line {line!r}"
        assert match.group(1) not in figures
        figures[match.group(1)] = float(match.group(2))
    return figures


def assert_fails(result, fragment):
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines()), result.stdout
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert fragment in message


# Analytic signals

def sweep(per_decade=50, start=100.0, stop=1e9):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def butterworth(f, fc=FC):
    return 1.0 / np.sqrt(1.0 + (f / fc) ** 4)


def butterworth_cutoff(fc=FC):
    return fc * (10 ** 0.3 * (1.0 + (1e3 / fc) ** 4) - 1.0) ** 0.25


def bandpass(f, q, f0=FC):
    s = 1j * f / f0
    return np.abs((s / q) / (s * s + s / q + 1.0))


def jittered_time(stop, points, seed):
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0.0, stop, points - 2)), [stop]))


def pole_loop(f, gain, poles):
    s = 2j * math.pi * f
    loop = gain * np.ones_like(s)
    for pole in poles:
        loop = loop / (1.0 + s / (2 * math.pi * pole))
    return loop


def bisect(rising, low=1.0, high=1e12):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if not rising(middle) else (low, middle)
    return math.sqrt(low * high)


def pole_margins(gain, poles):
    """Phase margin in degrees and gain margin in dB of gain over a product of real poles."""
    def magnitude(freq):
        return gain / math.prod(math.sqrt(1.0 + (freq / pole) ** 2) for pole in poles)

    def lag(freq):
        return sum(math.degrees(math.atan(freq / pole)) for pole in poles)

    unity = bisect(lambda freq: magnitude(freq) < 1)
    reversal = bisect(lambda freq: lag(freq) > 180)
    return 180.0 - lag(unity), -20 * math.log10(magnitude(reversal))


def write_lowpass(path, fc):
    f = sweep(per_decade=200)
    write_table(path, {"frequency": f, "lp": butterworth(f, fc)})


def write_startup(path, ramp_start, ramp_stop, begin, tau, stop=300e-6):
    t = np.linspace(0.0, stop, 6001)
    vdd = 1.8 * np.clip((t - ramp_start) / (ramp_stop - ramp_start), 0.0, 1.0)
    iin = 1e-6 * vdd / 1.8
    ilp = np.where(t > begin, 1e-6 * (1.0 - np.exp(-(t - begin) / tau)), 0.0)
    write_table(path, {"time": t, "vdd": vdd, "ilp": ilp, "iin": iin})
    ramp_end = ramp_start + 0.99 * (ramp_stop - ramp_start)
    return 1e6 * (begin + tau * LN10 - ramp_end)


# Good runs of every bench

def make_ac(directory):
    f = sweep()
    write_table(directory / "ac.dat", {
        "frequency": f,
        "lp": butterworth(f),
        "bp": bandpass(f, 2.0),
        "g3": 1.0 / np.sqrt(1.0 + (f / 3e6) ** 2),
    })
    write_live_bias(directory, "ac")


def make_dc(directory):
    write_table(directory / "dc.dat", {"iin": 1e-6, "ilp": 0.5e-6})
    write_live_bias(directory, "dc")


def make_headroom(directory):
    write_table(directory / "headroom.dat", {"x2_gain": 1980.0, "headroom_v": -0.021})
    write_live_bias(directory, "headroom")


def make_offset(directory):
    iin = np.array([1e-6, 4e-6])
    write_table(directory / "offset.dat", {"iin": iin, "ilp": 0.9 * iin + 12e-9})
    write_live_bias(directory, "offset")


def make_thd(directory, periods=15):
    t = jittered_time(periods / 10e3, int(periods * 400), 21)
    ilp = 1e-6 + 0.8e-6 * np.sin(2 * math.pi * 10e3 * t) + 0.024e-6 * np.sin(4 * math.pi * 10e3 * t + 0.3)
    write_table(directory / "thd.dat", {"time": t, "ilp": ilp})
    write_live_bias(directory, "thd")


def make_noise(directory, start=100.0):
    f = sweep(per_decade=10, start=start, stop=1e6)
    write_table(directory / "noise.dat", {"frequency": f, "inoise": np.full_like(f, 20e-12)})
    write_live_bias(directory, "noise")


def make_supply(directory, stop=200e-6):
    t = jittered_time(stop, 20000, 23)
    idd = np.where(t < stop - 50e-6, 55e-6, 42e-6) + 1e-6 * np.sin(2 * math.pi * 1e6 * t)
    write_table(directory / "supply.dat", {"time": t, "idd": idd})
    write_live_bias(directory, "supply")


def make_pilot(directory, periods=15):
    t = jittered_time(periods / 150e3, int(periods * 400), 25)
    iin = 2e-6 + 1e-6 * np.sin(2 * math.pi * 150e3 * t)
    ibp = 0.3e-6 + 0.5e-6 * np.sin(2 * math.pi * 150e3 * t - 1.2)
    write_table(directory / "pilot.dat", {"time": t, "iin": iin, "ibp": ibp})
    write_live_bias(directory, "pilot")


def make_pilot_ripple(directory):
    make_pilot(directory)
    write_live_bias(directory, "pilot_ripple")


def supply_response(f, peak, centre, floor):
    # a resonance of the given height over a flat floor, in A/V
    detune = f / centre - centre / f
    return floor + peak / np.sqrt(1.0 + (2.0 * detune) ** 2)


def make_psrr(directory, ilp=(3e-6, 150e3), ibp=(2e-6, 400e3)):
    f = sweep(start=1e3, stop=1e7)
    write_table(directory / "psrr.dat", {
        "frequency": f,
        "ilp": supply_response(f, *ilp, 1e-8),
        "ibp": supply_response(f, *ibp, 1e-8),
    })
    write_live_bias(directory, "psrr")


def make_startup(directory):
    write_startup(directory / "startup_fast.dat", 10e-6, 60e-6, 30e-6, 20e-6)
    write_startup(directory / "startup_slow.dat", 10e-6, 110e-6, 60e-6, 30e-6)
    write_live_bias(directory, "startup")


def make_overload(directory):
    t = np.linspace(0.0, 400e-6, 8001)
    target = np.where(t > 150.05e-6, 2.5e-6, 0.0)
    ilp = np.where(t < 150e-6, 20e-6, 2.5e-6 + 17.5e-6 * np.exp(-(t - 150e-6) / 3e-6))
    vpd = np.where((t > 50e-6) & (t < 150e-6), -0.2, 0.8)
    write_table(directory / "overload.dat", {"time": t, "ilp": ilp, "target": target, "vpd": vpd})
    write_live_bias(directory, "overload")


def make_darkup(directory):
    write_startup(directory / "darkup.dat", 0.0, 1e-6, 5e-6, 4e-6)
    write_live_bias(directory, "darkup")


TRIM_FC = [120e3, 126e3, 132e3, 139e3, 146e3, 153e3, 161e3, 169e3]


def make_trim(directory):
    for code, fc in enumerate(TRIM_FC):
        write_lowpass(directory / f"trim_{code}.dat", fc)
    write_live_bias(directory, "trim")


def make_tempco(directory, fc=(140e3, 146e3, 150e3)):
    for name, value in zip(("tempco_m40.dat", "tempco_27.dat", "tempco_105.dat"), fc):
        write_lowpass(directory / name, value)
    write_bias(directory, [0.12, 0.2, 0.33])


def make_lowlight(directory, stop=100e-6):
    t = np.linspace(0.0, stop, 5001)
    iin = 0.5e-6 * np.clip((t - 20e-6) / 0.2e-6, 0.0, 1.0)
    ilp = np.where(t > 20.1e-6, 0.5e-6 * (1.0 - np.exp(-(t - 20.1e-6) / 8e-6)), 0.0)
    write_table(directory / "lowlight.dat", {"time": t, "ilp": ilp, "iin": iin})
    write_live_bias(directory, "lowlight")


LOOP_MP3 = (100.0, [1e3, 150e3, 3e6])
LOOP_VBP = (300.0, [1e3, 2e6, 20e6])


def make_loop(directory, mp3=LOOP_MP3, vbp=LOOP_VBP):
    f = sweep(start=1.0, stop=1e9)
    for name, (gain, poles) in (("loop_mp3.dat", mp3), ("loop_vbp.dat", vbp)):
        loop = pole_loop(f, gain, poles)
        write_table(directory / name, {"frequency": f, "re": loop.real, "im": loop.imag})
    write_live_bias(directory, "loop")


def make_range(directory):
    write_table(directory / "range.dat", {
        "ilp_load": 1.0e-6, "ilp_low": 0.97e-6, "ibp_load": 0.8e-6, "ibp_low": 0.82e-6,
    })
    write_live_bias(directory, "range")


# LP cutoff, BP Q and BP centre at each photocurrent, no two alike
PHOTOCURRENT_RESPONSE = {
    "0": (96e3, 1.3, 119e3),
    "0p5": (121e3, 0.65, 133e3),
    "2p5": (128e3, 0.7, 141e3),
    "5": (140e3, 0.8, 150e3),
}


def make_photocurrent(directory):
    f = sweep(per_decade=40, stop=1e7)
    for label, (fc, q, centre) in PHOTOCURRENT_RESPONSE.items():
        write_table(directory / f"photocurrent_{label}ua.dat",
                    {"frequency": f, "lp": butterworth(f, fc), "bp": bandpass(f, q, centre)})
    write_live_bias(directory, "photocurrent")


MAKERS = {
    "ac": make_ac,
    "dc": make_dc,
    "headroom": make_headroom,
    "offset": make_offset,
    "thd": make_thd,
    "noise": make_noise,
    "supply": make_supply,
    "pilot": make_pilot,
    "pilot_ripple": make_pilot_ripple,
    "psrr": make_psrr,
    "startup": make_startup,
    "darkup": make_darkup,
    "overload": make_overload,
    "trim": make_trim,
    "tempco": make_tempco,
    "lowlight": make_lowlight,
    "loop": make_loop,
    "range": make_range,
    "photocurrent": make_photocurrent,
}


def test_ac(tmp_path):
    make_ac(tmp_path)
    figures = figures_of(run_post("ac", tmp_path))
    assert set(figures) == {"lp_fc_khz", "bp_q", "mp3_pole_mhz"}
    assert figures["lp_fc_khz"] == pytest.approx(butterworth_cutoff() / 1e3, rel=1e-3)
    assert figures["bp_q"] == pytest.approx(2.0 / math.sqrt(10 ** 0.3 - 1), rel=3e-3)
    expected_pole = 3e6 * math.sqrt(10 ** 0.3 * (1 + (1e3 / 3e6) ** 2) - 1)
    assert figures["mp3_pole_mhz"] == pytest.approx(expected_pole / 1e6, rel=1e-3)


def test_dc(tmp_path):
    make_dc(tmp_path)
    figures = figures_of(run_post("dc", tmp_path))
    assert figures == pytest.approx({"lp_gain_db": -6.0206}, abs=1e-3)


def test_headroom(tmp_path):
    make_headroom(tmp_path)
    figures = figures_of(run_post("headroom", tmp_path))
    assert figures == pytest.approx({"x2_gain": 1980.0, "headroom_mv": -21.0}, abs=1e-6)


def test_offset(tmp_path):
    make_offset(tmp_path)
    assert figures_of(run_post("offset", tmp_path)) == pytest.approx({"lp_offset_na": 12.0 / 0.9}, rel=1e-5)


def test_offset_negative(tmp_path):
    make_offset(tmp_path)
    iin = np.array([1e-6, 4e-6, 4e-6])
    write_table(tmp_path / "offset.dat", {"iin": iin, "ilp": 1.1 * iin - 5e-9})
    assert figures_of(run_post("offset", tmp_path)) == pytest.approx({"lp_offset_na": -5.0 / 1.1}, rel=1e-5)


def test_thd(tmp_path):
    make_thd(tmp_path)
    assert figures_of(run_post("thd", tmp_path)) == pytest.approx({"lp_thd_pct": 3.0}, abs=0.03)


def test_noise(tmp_path):
    make_noise(tmp_path)
    expected = 1e9 * 20e-12 * math.sqrt(149e3)
    assert figures_of(run_post("noise", tmp_path)) == pytest.approx({"in_noise_na": expected}, rel=1e-5)


def test_supply(tmp_path):
    make_supply(tmp_path)
    assert figures_of(run_post("supply", tmp_path)) == pytest.approx({"idd_ua": 42.0}, rel=1e-3)


@pytest.mark.parametrize("stop, passes", [(40e-6, False), (99e-6, False), (100e-6, True)])
def test_supply_needs_100us_of_record(tmp_path, stop, passes):
    make_supply(tmp_path, stop=stop)
    result = run_post("supply", tmp_path)
    if passes:
        assert figures_of(result) == pytest.approx({"idd_ua": 42.0}, rel=1e-3)
    else:
        assert_fails(result, f"supply.dat: record spans {stop * 1e6:.4g} us, at least 100 us needed")


def test_pilot(tmp_path):
    make_pilot(tmp_path)
    assert figures_of(run_post("pilot", tmp_path)) == pytest.approx({"bp_tone_db": -6.0206}, abs=0.02)


@pytest.mark.parametrize("fast_case, slow_case", [
    ((10e-6, 60e-6, 30e-6, 20e-6), (10e-6, 110e-6, 60e-6, 30e-6)),
    ((10e-6, 60e-6, 50e-6, 30e-6), (10e-6, 110e-6, 100e-6, 10e-6)),
])
def test_startup_takes_larger(tmp_path, fast_case, slow_case):
    fast = write_startup(tmp_path / "startup_fast.dat", *fast_case)
    slow = write_startup(tmp_path / "startup_slow.dat", *slow_case)
    write_live_bias(tmp_path, "startup")
    figures = figures_of(run_post("startup", tmp_path))

    assert abs(fast - slow) > 2
    assert figures["settle_fast_us"] == pytest.approx(fast, abs=0.05)
    assert figures["settle_slow_us"] == pytest.approx(slow, abs=0.05)
    assert figures["settle_us"] == pytest.approx(max(fast, slow), abs=0.05)


def test_darkup(tmp_path):
    expected = write_startup(tmp_path / "darkup.dat", 0.0, 1e-6, 5e-6, 4e-6)
    write_live_bias(tmp_path, "darkup")
    assert figures_of(run_post("darkup", tmp_path)) == pytest.approx({"settle_us": expected}, abs=0.05)


def test_overload(tmp_path):
    make_overload(tmp_path)
    figures = figures_of(run_post("overload", tmp_path))
    # 17.5 uA decaying to within 0.25 uA takes 3 us times ln(70) after the release at 150.05 us
    assert figures["recovery_us"] == pytest.approx(3.0 * math.log(70.0) - 0.05, abs=0.05)
    assert figures["vpd_min_v"] == pytest.approx(-0.2)


def test_startup_settled_before_ramp_end(tmp_path):
    write_startup(tmp_path / "startup_fast.dat", 10e-6, 60e-6, 5e-6, 2e-6)
    write_startup(tmp_path / "startup_slow.dat", 10e-6, 110e-6, 60e-6, 30e-6)
    write_live_bias(tmp_path, "startup")
    assert figures_of(run_post("startup", tmp_path))["settle_fast_us"] == 0.0


def test_trim(tmp_path):
    make_trim(tmp_path)
    figures = figures_of(run_post("trim", tmp_path))
    expected = [butterworth_cutoff(fc) / 1e3 for fc in TRIM_FC]
    for code, value in enumerate(expected):
        assert figures[f"fc_code{code}_khz"] == pytest.approx(value, rel=1e-3)
    steps = [100 * abs(TRIM_FC[code + 1] / TRIM_FC[code] - 1) for code in range(7)]
    assert figures["max_step_pct"] == pytest.approx(max(steps), abs=0.02)
    assert figures["low_pct"] == pytest.approx(100 * (120 / 146 - 1), abs=0.02)
    assert figures["high_pct"] == pytest.approx(100 * (169 / 146 - 1), abs=0.02)


@pytest.mark.parametrize("fc, drift", [
    ((140e3, 146e3, 150e3), 100 * (1 - 140 / 146)),
    ((150e3, 146e3, 140e3), 100 * (1 - 140 / 146)),
    ((145e3, 146e3, 153e3), 100 * (153 / 146 - 1)),
    ((153e3, 146e3, 145e3), 100 * (153 / 146 - 1)),
])
def test_tempco_takes_largest(tmp_path, fc, drift):
    make_tempco(tmp_path, fc)
    figures = figures_of(run_post("tempco", tmp_path))
    assert figures["fc_drift_pct"] == pytest.approx(drift, abs=0.02)
    assert figures["fc_m40_khz"] == pytest.approx(butterworth_cutoff(fc[0]) / 1e3, rel=1e-3)
    assert figures["fc_27_khz"] == pytest.approx(butterworth_cutoff(fc[1]) / 1e3, rel=1e-3)
    assert figures["fc_105_khz"] == pytest.approx(butterworth_cutoff(fc[2]) / 1e3, rel=1e-3)


def test_lowlight(tmp_path):
    make_lowlight(tmp_path)
    assert figures_of(run_post("lowlight", tmp_path)) == pytest.approx({"settle_us": 8 * LN10}, abs=0.03)


# (gain, poles): margins 59.0 deg and 30.0 dB, 71.5 deg and 23.0 dB, 80.9 deg and 37.3 dB
WORSE_PM = (100.0, [1e3, 150e3, 3e6])
WORSE_GM = (100.0, [1e3, 400e3, 1e6])
BETTER = (300.0, [1e3, 2e6, 20e6])


@pytest.mark.parametrize("mp3, vbp", [
    (WORSE_PM, WORSE_GM),
    (WORSE_GM, WORSE_PM),
    (WORSE_PM, BETTER),
    (BETTER, WORSE_PM),
])
def test_loop_takes_smaller(tmp_path, mp3, vbp):
    make_loop(tmp_path, mp3, vbp)
    figures = figures_of(run_post("loop", tmp_path))
    pm_mp3, gm_mp3 = pole_margins(*mp3)
    pm_vbp, gm_vbp = pole_margins(*vbp)
    assert abs(pm_mp3 - pm_vbp) > 5 and abs(gm_mp3 - gm_vbp) > 3
    assert set(figures) == {"pm_mp3_deg", "pm_vbp_deg", "pm_deg", "gm_mp3_db", "gm_vbp_db", "gm_db"}
    assert figures["pm_mp3_deg"] == pytest.approx(pm_mp3, abs=0.3)
    assert figures["pm_vbp_deg"] == pytest.approx(pm_vbp, abs=0.3)
    assert figures["pm_deg"] == pytest.approx(min(pm_mp3, pm_vbp), abs=0.3)
    assert figures["gm_mp3_db"] == pytest.approx(gm_mp3, abs=0.05)
    assert figures["gm_vbp_db"] == pytest.approx(gm_vbp, abs=0.05)
    assert figures["gm_db"] == pytest.approx(min(gm_mp3, gm_vbp), abs=0.05)


def test_loop_without_phase_reversal_fails(tmp_path):
    make_loop(tmp_path, vbp=(300.0, [1e3, 2e6]))
    assert_fails(run_post("loop", tmp_path), "loop_vbp.dat: loop phase never reaches -180 degrees")


def test_photocurrent(tmp_path):
    make_photocurrent(tmp_path)
    figures = figures_of(run_post("photocurrent", tmp_path))
    assert len(figures) == 2 * len(PHOTOCURRENT_RESPONSE)
    for label, (fc, q, _) in PHOTOCURRENT_RESPONSE.items():
        assert figures[f"lp_fc_khz_{label}ua"] == pytest.approx(butterworth_cutoff(fc) / 1e3, rel=2e-3)
        assert figures[f"bp_q_{label}ua"] == pytest.approx(q / math.sqrt(10 ** 0.3 - 1), rel=5e-3)


def test_photocurrent_dark_lp_without_a_cutoff_fails(tmp_path):
    # no zero in place of a figure the finder cannot find
    make_photocurrent(tmp_path)
    f = sweep(per_decade=40, stop=1e7)
    write_table(tmp_path / "photocurrent_0ua.dat", {"frequency": f, "lp": np.full_like(f, 0.78),
                                                    "bp": bandpass(f, 1.3, 119e3)})
    assert_fails(run_post("photocurrent", tmp_path), "photocurrent_0ua.dat column lp: response never falls")


def test_photocurrent_bp_peak_at_the_sweep_end_fails(tmp_path):
    make_photocurrent(tmp_path)
    f = sweep(per_decade=40, stop=1e7)
    write_table(tmp_path / "photocurrent_5ua.dat", {"frequency": f, "lp": butterworth(f, 140e3), "bp": f / f[-1]})
    assert_fails(run_post("photocurrent", tmp_path), "photocurrent_5ua.dat column bp: band-pass peak lies at the sweep end")


def test_psrr(tmp_path):
    make_psrr(tmp_path)
    figures = figures_of(run_post("psrr", tmp_path))
    assert figures["ilp_ua_per_v"] == pytest.approx(3.01, rel=2e-3)
    assert figures["ilp_worst_khz"] == pytest.approx(150.0, rel=0.05)
    assert figures["ibp_ua_per_v"] == pytest.approx(2.01, rel=2e-3)
    assert figures["ibp_worst_khz"] == pytest.approx(400.0, rel=0.05)
    assert figures["worst_ua_per_v"] == pytest.approx(3.01, rel=2e-3)


def test_psrr_worst_of_either_output(tmp_path):
    make_psrr(tmp_path, ilp=(1e-6, 150e3), ibp=(4e-6, 300e3))
    figures = figures_of(run_post("psrr", tmp_path))
    assert figures["worst_ua_per_v"] == pytest.approx(figures["ibp_ua_per_v"])
    assert figures["worst_ua_per_v"] == pytest.approx(4.01, rel=2e-3)


def test_psrr_peak_outside_the_band_is_not_read(tmp_path):
    # a resonance at 3 MHz reads at the band edge, 1 MHz, not at its own height
    make_psrr(tmp_path, ilp=(5e-6, 3e6))
    figures = figures_of(run_post("psrr", tmp_path))
    assert figures["ilp_worst_khz"] == pytest.approx(1000.0)
    assert figures["ilp_ua_per_v"] < 5.0 / 3


def test_psrr_sweep_short_of_the_band_fails(tmp_path):
    make_psrr(tmp_path)
    f = sweep(start=1e3, stop=5e5)
    write_table(tmp_path / "psrr.dat", {"frequency": f, "ilp": f / f, "ibp": f / f})
    assert_fails(run_post("psrr", tmp_path), "psrr.dat column ilp: sweep")


def test_pilot_ripple_reads_like_the_pilot(tmp_path):
    make_pilot_ripple(tmp_path)
    assert figures_of(run_post("pilot_ripple", tmp_path)) == pytest.approx({"bp_tone_db": -6.0206}, abs=2e-3)


def test_range(tmp_path):
    make_range(tmp_path)
    assert figures_of(run_post("range", tmp_path)) == pytest.approx({"lp_range_pct": -3.0, "bp_range_pct": 2.5}, abs=1e-4)


# Bias check

def test_resistor_floor_is_ut_ln4():
    # k/q from the SI constants
    ut = 1.380649e-23 / 1.602176634e-19 * (27 + 273.15)
    assert resistor_floor(27.0) == pytest.approx(ut * math.log(4), rel=1e-6)
    assert resistor_floor(27.0) == pytest.approx(35.86e-3, abs=0.01e-3)
    assert resistor_floor(-40.0) == pytest.approx(27.85e-3, abs=0.01e-3)
    assert resistor_floor(105.0) == pytest.approx(45.17e-3, abs=0.01e-3)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 105.0])
@pytest.mark.parametrize("factor, passes", [(1.02, True), (0.98, False)])
def test_bias_floor_follows_run_temperature(tmp_path, temp, factor, passes):
    vres = factor * resistor_floor(temp)
    make_dc(tmp_path)
    write_bias(tmp_path, [vres])
    result = run_post("dc", tmp_path, environment={"SIGNOFF_TEMP": f"{temp:g}"})
    if passes:
        figures_of(result)
    else:
        assert_fails(result, f"bias.dat row 1: bias dead: {1e3 * vres:.4g} mV across the bias resistor, "
                             f"under the {1e3 * resistor_floor(temp):.4g} mV of Ut ln 4 at {temp:g} C")


def test_bias_floor_is_higher_when_hot(tmp_path):
    # 40 mV is live at -40 C and at 27 C, but too little for a live bias at 105 C
    make_dc(tmp_path)
    write_bias(tmp_path, [0.040])
    figures_of(run_post("dc", tmp_path, environment={"SIGNOFF_TEMP": "-40"}))
    figures_of(run_post("dc", tmp_path, environment={"SIGNOFF_TEMP": "27"}))
    assert_fails(run_post("dc", tmp_path, environment={"SIGNOFF_TEMP": "105"}), "bias dead")


@pytest.mark.parametrize("vres", [0.0, 3e-4, -1e-5, -0.2])
def test_bias_dead_values_fail(tmp_path, vres):
    make_dc(tmp_path)
    write_bias(tmp_path, [vres])
    assert_fails(run_post("dc", tmp_path), "bias.dat row 1: bias dead")


@pytest.mark.parametrize("bench, row", [("trim", 1), ("trim", 8), ("offset", 1), ("offset", 2),
                                        ("loop", 1), ("loop", 2), ("range", 2), ("startup", 2)])
def test_bias_dead_row_anywhere_fails(tmp_path, bench, row):
    MAKERS[bench](tmp_path)
    rows = [LIVE_VRES] * BIAS_ROWS[bench]
    rows[row - 1] = 2e-4
    write_bias(tmp_path, rows)
    assert_fails(run_post(bench, tmp_path), f"bias.dat row {row}: bias dead")


@pytest.mark.parametrize("corner", ["nocorner", "ss_cold", "ff_hot_1v62", None])
def test_bias_check_does_not_read_the_corner(tmp_path, corner):
    make_ac(tmp_path)
    assert figures_of(run_post("ac", tmp_path, environment={"SIGNOFF_CORNER": corner}))


def test_slow_corner_at_105_is_live(tmp_path):
    # the ss corner at 105 C holds 174 mV at code 0 to 326 mV at code 7
    make_trim(tmp_path)
    write_bias(tmp_path, [0.174 + 0.0217 * code for code in range(8)])
    assert figures_of(run_post("trim", tmp_path, corner="ss_cold", environment={"SIGNOFF_TEMP": "105"}))


def test_tempco_rows_use_their_own_temperatures(tmp_path):
    # rows at -40, 27 and 105 C whatever the run's temperature
    make_tempco(tmp_path)
    write_bias(tmp_path, [1.02 * resistor_floor(-40), 1.02 * resistor_floor(27), 1.02 * resistor_floor(105)])
    for temp in ("-40", "27", "105"):
        figures_of(run_post("tempco", tmp_path, environment={"SIGNOFF_TEMP": temp}))
    write_bias(tmp_path, [0.2, 0.2, 0.98 * resistor_floor(105)])
    assert_fails(run_post("tempco", tmp_path, environment={"SIGNOFF_TEMP": "-40"}),
                 "bias.dat row 3: bias dead")
    assert "at 105 C" in run_post("tempco", tmp_path, environment={"SIGNOFF_TEMP": "-40"}).stderr


@pytest.mark.parametrize("value, fragment", [
    (None, "SIGNOFF_TEMP is not set"),
    ("", "SIGNOFF_TEMP is not set"),
    ("hot", "SIGNOFF_TEMP 'hot' is not a number"),
    ("nan", "SIGNOFF_TEMP nan is not a temperature"),
    ("inf", "SIGNOFF_TEMP inf is not a temperature"),
    ("-300", "SIGNOFF_TEMP -300 is not a temperature"),
])
def test_run_temperature_must_be_given(tmp_path, value, fragment):
    make_dc(tmp_path)
    assert_fails(run_post("dc", tmp_path, environment={"SIGNOFF_TEMP": value}), fragment)


@pytest.mark.parametrize("bench", sorted(BIAS_ROWS))
def test_bias_row_count_is_exact(tmp_path, bench):
    MAKERS[bench](tmp_path)
    assert figures_for(bench, Run(tmp_path, 27.0))
    count = BIAS_ROWS[bench]
    for rows in (count - 1, count + 1):
        if rows < 1:
            continue
        write_bias(tmp_path, [LIVE_VRES] * rows)
        with pytest.raises(DataError, match=f"bias.dat: {rows} rows, expected exactly {count}"):
            figures_for(bench, Run(tmp_path, 27.0))


def test_bias_file_of_the_ibp_current_fails(tmp_path):
    make_dc(tmp_path)
    write_table(tmp_path / "bias.dat", {"iref": [9.3e-6]})
    assert_fails(run_post("dc", tmp_path), "bias.dat: column 'vres' missing (found iref)")


# Failures

def remove(name):
    def change(directory):
        (directory / name).unlink()
    return change


def replace_line(name, number, text):
    def change(directory):
        lines = (directory / name).read_text().splitlines()
        lines[number] = text
        (directory / name).write_text("\n".join(lines) + "\n")
    return change


def keep_lines(name, count):
    def change(directory):
        lines = (directory / name).read_text().splitlines()
        (directory / name).write_text("\n".join(lines[:count]) + "\n")
    return change


def truncate_last_line(name):
    def change(directory):
        text = (directory / name).read_text().rstrip("\n")
        (directory / name).write_text(text[:-12])
    return change


def corrupt_last_field(name):
    def change(directory):
        lines = (directory / name).read_text().splitlines()
        lines[1] = " ".join(lines[1].split()[:-1] + ["1.0e-0x6"])
        (directory / name).write_text("\n".join(lines) + "\n")
    return change


def blank(name):
    def change(directory):
        (directory / name).write_text("\n  \n")
    return change


def rewrite(name, columns):
    def change(directory):
        write_table(directory / name, columns)
    return change


def short_ac(directory):
    f = sweep(stop=1e5)
    write_table(directory / "ac.dat", {"frequency": f, "lp": butterworth(f), "bp": bandpass(f, 2.0), "g3": f / f})


FAILURES = {
    "missing file": (make_ac, remove("ac.dat"), "ac.dat: file not found"),
    "missing bias": (make_dc, remove("bias.dat"), "bias.dat: file not found"),
    "empty file": (make_dc, blank("dc.dat"), "dc.dat: file is empty"),
    "header only": (make_noise, keep_lines("noise.dat", 1), "noise.dat: header only"),
    "non-numeric field": (make_ac, replace_line("ac.dat", 5, " 1.0e+03 abc 1.0 1.0"), "non-numeric field 'abc'"),
    "nan field": (make_offset, replace_line("offset.dat", 1, " 1.0e-06 nan"), "non-numeric field 'nan'"),
    "short row": (make_thd, replace_line("thd.dat", 7, " 1.0e-06"), "thd.dat: line 8 has the wrong field count (1 against 2 columns)"),
    "truncated": (make_supply, truncate_last_line("supply.dat"), "supply.dat: last line has no newline"),
    "missing column": (make_ac, rewrite("ac.dat", {"frequency": [1e3, 1e4], "lp": [1, 1], "bp": [1, 1]}),
                       "ac.dat: column 'g3' missing"),
    "no header": (make_dc, keep_lines("dc.dat", 0), "dc.dat: file is empty"),
    "numeric header": (make_offset, rewrite("offset.dat", {"1.0": [1e-6], "2.0": [2e-6]}),
                       "offset.dat: line 1 holds numbers"),
    "dc two rows": (make_dc, rewrite("dc.dat", {"iin": [1e-6, 1e-6], "ilp": [1e-6, 1e-6]}),
                    "dc.dat: 2 rows, expected exactly 1"),
    "dc negative ilp": (make_dc, rewrite("dc.dat", {"iin": 1e-6, "ilp": -0.5e-6}),
                        "dc.dat: ilp = -5e-07 is not positive"),
    "lp never falls": (make_ac, short_ac, "ac.dat column lp: response never falls"),
    "offset one input": (make_offset, rewrite("offset.dat", {"iin": [1e-6, 1e-6], "ilp": [1e-6, 1.1e-6]}),
                         "offset.dat: line fit needs at least two distinct"),
    "thd short": (make_thd, lambda directory: make_thd(directory, periods=11), "thd.dat: record spans"),
    "noise short": (make_noise, lambda directory: make_noise(directory, start=2e3), "noise.dat: sweep"),
    "supply short": (make_supply, lambda directory: make_supply(directory, stop=90e-6), "supply.dat: record spans"),
    "pilot short": (make_pilot, lambda directory: make_pilot(directory, periods=11.5), "pilot.dat: record spans"),
    "startup unsettled": (make_startup, lambda directory: write_startup(directory / "startup_slow.dat",
                                                                         10e-6, 110e-6, 250e-6, 30e-6),
                          "startup_slow.dat: signal ends at"),
    "startup short": (make_startup, lambda directory: write_startup(directory / "startup_fast.dat",
                                                                     10e-6, 295e-6, 30e-6, 20e-6),
                      "startup_fast.dat: only"),
    "lowlight short": (make_lowlight, lambda directory: make_lowlight(directory, stop=28e-6), "lowlight.dat: only"),
    "trim missing code": (make_trim, remove("trim_5.dat"), "trim_5.dat: file not found"),
    "trim bias rows": (make_trim, lambda directory: write_bias(directory, [LIVE_VRES] * 7),
                       "bias.dat: 7 rows, expected exactly 8"),
    "garbled bias": (make_ac, replace_line("bias.dat", 1, " 0.2"), "bias.dat: line 2 has the wrong field count"),
    "bias nan": (make_ac, replace_line("bias.dat", 1, " 0 nan"), "bias.dat: line 2 has the non-numeric field 'nan'"),
    "tempco missing": (make_tempco, remove("tempco_105.dat"), "tempco_105.dat: file not found"),
    "loop below one": (make_loop, lambda directory: make_loop(directory, vbp=(0.5, [2e6, 3e6, 4e6])),
                       "loop_vbp.dat: loop gain is not above 1"),
    "loop inverted": (make_loop, rewrite("loop_mp3.dat", {"frequency": [1e2, 1e3, 1e4], "re": [-10, -5, -0.5],
                                                          "im": [0, 0, 0]}),
                      "loop_mp3.dat: loop gain is not positive real"),
    "range zero load": (make_range, rewrite("range.dat", {"ilp_load": 0, "ilp_low": 1e-6,
                                                          "ibp_load": 1e-6, "ibp_low": 1e-6}),
                        "range.dat: ilp_load = 0 is not positive"),
}


def swap_columns(name, first, second):
    def change(directory):
        lines = (directory / name).read_text().splitlines()
        header = lines[0].split()
        a, b = header.index(first), header.index(second)
        header[a], header[b] = header[b], header[a]
        lines[0] = " " + "  ".join(header)
        (directory / name).write_text("\n".join(lines) + "\n")
    return change


SWAPS = {
    "ac lp and bp": (make_ac, swap_columns("ac.dat", "lp", "bp"), "ac.dat column lp: response rises"),
    "ac frequency and lp": (make_ac, swap_columns("ac.dat", "frequency", "lp"), "strictly increasing"),
    "ac bp and g3": (make_ac, swap_columns("ac.dat", "bp", "g3"), "ac.dat column bp: band-pass peak lies at the sweep end"),
    "thd time and ilp": (make_thd, swap_columns("thd.dat", "time", "ilp"), "thd.dat: record time runs backwards"),
    "noise frequency and inoise": (make_noise, swap_columns("noise.dat", "frequency", "inoise"),
                                   "noise.dat: sweep frequencies are not strictly increasing"),
    "supply time and idd": (make_supply, swap_columns("supply.dat", "time", "idd"), "supply.dat: record time runs backwards"),
    "pilot time and ibp": (make_pilot, swap_columns("pilot.dat", "time", "ibp"), "pilot.dat: record time runs backwards"),
    "startup time and vdd": (make_startup, swap_columns("startup_fast.dat", "time", "vdd"),
                             "startup_fast.dat: only 0 us of record"),
    "startup vdd and ilp": (make_startup, swap_columns("startup_slow.dat", "vdd", "ilp"),
                            "startup_slow.dat: signal ends at 1.8, outside the 10% band"),
    "lowlight time and ilp": (make_lowlight, swap_columns("lowlight.dat", "time", "ilp"),
                              "lowlight.dat: only 0.5 us of record"),
    "trim band-pass": (make_trim, rewrite("trim_3.dat", {"frequency": sweep(), "lp": bandpass(sweep(), 0.7)}),
                       "trim_3.dat: response rises"),
    "tempco frequency and lp": (make_tempco, swap_columns("tempco_27.dat", "frequency", "lp"),
                                "tempco_27.dat: sweep frequencies are not strictly increasing"),
    "loop re and im": (make_loop, swap_columns("loop_vbp.dat", "re", "im"), "loop_vbp.dat: loop gain is not positive real"),
    "loop frequency and re": (make_loop, swap_columns("loop_mp3.dat", "frequency", "re"), "loop_mp3.dat: sweep"),
}


def check_broken_run(directory, make, change, fragment):
    bench = make.__name__.removeprefix("make_")
    make(directory)
    assert figures_for(bench, Run(directory, 27.0))
    change(directory)
    assert_fails(run_post(bench, directory), fragment)


@pytest.mark.parametrize("case", list(SWAPS))
def test_swapped_columns_fail(tmp_path, case):
    check_broken_run(tmp_path, *SWAPS[case])


@pytest.mark.parametrize("bench, first, second, figure, expected", [
    ("dc", "iin", "ilp", "lp_gain_db", 6.0206),
    ("offset", "iin", "ilp", "lp_offset_na", -12.0),
    ("range", "ilp_load", "ilp_low", "lp_range_pct", 100 * (1.0 / 0.97 - 1)),
    ("pilot", "iin", "ibp", "bp_tone_db", 6.0206),
])
def test_swapped_columns_move_the_figure(tmp_path, bench, first, second, figure, expected):
    MAKERS[bench](tmp_path)
    swap_columns(f"{bench}.dat", first, second)(tmp_path)
    assert figures_of(run_post(bench, tmp_path))[figure] == pytest.approx(expected, abs=0.02)


BENCH_FILES = {
    "ac": ["ac.dat"],
    "dc": ["dc.dat"],
    "headroom": ["headroom.dat"],
    "offset": ["offset.dat"],
    "thd": ["thd.dat"],
    "noise": ["noise.dat"],
    "supply": ["supply.dat"],
    "pilot": ["pilot.dat"],
    "pilot_ripple": ["pilot.dat"],
    "psrr": ["psrr.dat"],
    "startup": ["startup_fast.dat", "startup_slow.dat"],
    "darkup": ["darkup.dat"],
    "overload": ["overload.dat"],
    "trim": [f"trim_{code}.dat" for code in range(8)],
    "tempco": ["tempco_m40.dat", "tempco_27.dat", "tempco_105.dat"],
    "lowlight": ["lowlight.dat"],
    "loop": ["loop_mp3.dat", "loop_vbp.dat"],
    "range": ["range.dat"],
    "photocurrent": [f"photocurrent_{label}ua.dat" for label in PHOTOCURRENT_RESPONSE],
}
GARBLES = {
    "missing": (remove, "file not found"),
    "non-numeric": (corrupt_last_field, "line 2 has the non-numeric field '1.0e-0x6'"),
    "short row": (lambda name: replace_line(name, 1, " 1.0"), "line 2 has the wrong field count"),
    "truncated": (truncate_last_line, "last line has no newline"),
    "empty": (blank, "file is empty"),
    "header only": (lambda name: keep_lines(name, 1), "header only"),
}


@pytest.mark.parametrize("garble", list(GARBLES))
@pytest.mark.parametrize("bench, name", [(bench, name) for bench, names in BENCH_FILES.items()
                                         for name in [*names, "bias.dat"]])
def test_garbled_file_fails(tmp_path, bench, name, garble):
    MAKERS[bench](tmp_path)
    assert figures_for(bench, Run(tmp_path, 27.0))
    change, fragment = GARBLES[garble]
    change(name)(tmp_path)
    with pytest.raises((DataError, MeasureError, PostError), match=f"^{re.escape(name)}: .*{re.escape(fragment)}"):
        figures_for(bench, Run(tmp_path, 27.0))


@pytest.mark.parametrize("case", list(FAILURES))
def test_failure(tmp_path, case):
    check_broken_run(tmp_path, *FAILURES[case])


def test_figure_that_overflows_fails(tmp_path):
    # a subnormal load current passes the positive check and overflows the ratio
    make_range(tmp_path)
    rewrite("range.dat", {"ilp_load": 1e-320, "ilp_low": 1e-6, "ibp_load": 1e-6, "ibp_low": 1e-6})(tmp_path)
    with np.errstate(over="ignore"), pytest.raises(PostError, match=r"lp_range_pct is not a finite number \(inf\)"):
        figures_for("range", Run(tmp_path, 27.0))


def test_unknown_bench(tmp_path):
    make_dc(tmp_path)
    assert_fails(run_post("nobench", tmp_path), "unknown bench 'nobench'")


def test_no_bench(tmp_path):
    make_dc(tmp_path)
    assert_fails(run_post(None, tmp_path), "usage")


def test_directory_unset(tmp_path):
    make_dc(tmp_path)
    assert_fails(run_post("dc", tmp_path, environment={"SIGNOFF_DIR": None}), "SIGNOFF_DIR is not set")


def test_directory_missing(tmp_path):
    assert_fails(run_post("dc", tmp_path / "absent"), "is not a directory")


# Table reader

def test_read_table_ngspice_layout(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(
        "\n frequency       LP              bp             \n"
        " 1.00000000e+03  9.99980261e-01  1.0e-03 \n"
        "\n"
        " 1.58489319e+03  9.99950421e-01  2.0e-03 \n"
    )
    table = read_table(path, ["bp", "frequency"])
    assert list(table) == ["bp", "frequency"]
    assert table["frequency"] == pytest.approx([1e3, 1.58489319e3])
    assert table["bp"] == pytest.approx([1e-3, 2e-3])


def test_read_table_unreadable(tmp_path):
    (tmp_path / "x.dat").mkdir()
    with pytest.raises(DataError, match="x.dat: cannot be read"):
        read_table(tmp_path / "x.dat", ["lp"])


def test_read_table_duplicate_column(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("time lp lp\n0 1 2\n")
    with pytest.raises(DataError, match="x.dat: column 'lp' appears 2 times"):
        read_table(path, ["lp"])
    assert read_table(path, ["time"])["time"] == pytest.approx([0.0])


def test_read_table_min_rows(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("frequency lp\n1 1\n2 1\n")
    with pytest.raises(DataError, match="x.dat: 2 rows, too short"):
        read_table(path, ["lp"], min_rows=3)


@pytest.mark.parametrize("field", ["inf", "-nan", "1_000", "0x10", "1.0.0", "1e999"])
def test_read_table_refuses_odd_numbers(tmp_path, field):
    path = tmp_path / "x.dat"
    path.write_text(f"frequency lp\n1 {field}\n")
    with pytest.raises(DataError, match=f"x.dat: line 2 has the non-numeric field '{field}'"):
        read_table(path, ["lp"])


@pytest.mark.parametrize("field, value", [("1e3", 1e3), ("-2.5E-06", -2.5e-6), (".5", 0.5), ("+7.", 7.0)])
def test_read_table_number_forms(tmp_path, field, value):
    path = tmp_path / "x.dat"
    path.write_text(f"frequency lp\n1 {field}\n")
    assert read_table(path, ["lp"])["lp"] == pytest.approx([value])


# Replica against the main filter

def complex_biquad(f, f0, q=0.75, gain=1.0):
    s = 1j * np.asarray(f) / f0
    return gain / (s * s + s / q + 1.0)


def make_replica(directory, main_f0=140e3, replica_f0=142.8e3, coupling=3e-4):
    f = sweep(start=1e4, stop=1e6)
    main = complex_biquad(f, main_f0)
    replica = -complex_biquad(f, replica_f0)
    write_table(directory / "main.dat", {"frequency": f, "re": main.real, "im": main.imag})
    write_table(directory / "replica.dat", {"frequency": f, "re": replica.real, "im": replica.imag,
                                            "ibp": np.full_like(f, coupling)})
    write_live_bias(directory, "replica")


MAKERS["replica"] = make_replica


def test_replica(tmp_path):
    make_replica(tmp_path)
    figures = figures_of(run_post("replica", tmp_path))
    assert figures["f90_main_khz"] == pytest.approx(140.0, rel=1e-3)
    assert figures["f90_replica_khz"] == pytest.approx(142.8, rel=1e-3)
    assert figures["f90_ratio_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["coupling_db"] == pytest.approx(20 * math.log10(3e-4), abs=1e-3)


def test_replica_ratio_sign_follows_the_replica(tmp_path):
    make_replica(tmp_path, main_f0=150e3, replica_f0=147e3)
    assert figures_of(run_post("replica", tmp_path))["f90_ratio_pct"] == pytest.approx(-2.0, abs=0.02)


def test_replica_missing_file_fails(tmp_path):
    make_replica(tmp_path)
    (tmp_path / "main.dat").unlink()
    result = run_post("replica", tmp_path)
    assert result.returncode != 0 and "main.dat" in result.stderr


def test_replica_without_quadrature_fails(tmp_path):
    make_replica(tmp_path, main_f0=5e6)
    result = run_post("replica", tmp_path)
    assert result.returncode != 0 and "never 90" in result.stderr

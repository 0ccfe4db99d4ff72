import math
from pathlib import Path

import numpy as np
import pytest

from tools.model_records import (
    RecordError,
    amplitude_at_thd,
    check_operating_point,
    density_at,
    dynamic_range_db,
    logged_figures,
    noise_samples,
    parse_signoff,
    pwl_edge,
    read_parameters,
    spread,
    window_tones,
)
from tutti.datafile import DataError
from tutti.measure import MeasureError
from tutti.model_bench import PARAMETERS

CASES = Path(__file__).resolve().parent / "cases" / "model_records"
PILOT = 150e3
WINDOW = 1e-3


def power_law_sweep(points=12):
    amplitudes = np.geomspace(0.1e-6, 3.0e-6, points)
    return amplitudes, 0.5 * (amplitudes / 1e-6) ** 2


def jittered_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, stop + 0.5 * step, step) + rng.uniform(-0.3, 0.3, int(round(stop / step)) + 1) * step
    t[0], t[-1] = 0.0, stop
    return np.sort(t)


# Amplitude at a THD level

def test_thd_points_of_a_power_law():
    amplitudes, thd = power_law_sweep()
    assert amplitude_at_thd(amplitudes, thd, 1.0) == pytest.approx(math.sqrt(2.0) * 1e-6, rel=1e-9)
    assert amplitude_at_thd(amplitudes, thd, 2.0) == pytest.approx(2.0e-6, rel=1e-9)


def test_thd_point_not_reached():
    amplitudes, thd = power_law_sweep()
    assert amplitude_at_thd(amplitudes, thd / 10.0, 2.0) is None


def test_thd_point_is_the_first_crossing():
    amplitudes = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-6
    thd = np.array([0.5, 1.5, 0.8, 0.9, 4.0])
    share = math.log(1.0 / 0.5) / math.log(1.5 / 0.5)
    assert amplitude_at_thd(amplitudes, thd, 1.0) == pytest.approx(1e-6 * 2.0 ** share, rel=1e-9)


def test_thd_point_refuses_a_sweep_already_above():
    amplitudes, thd = power_law_sweep()
    with pytest.raises(MeasureError, match="smallest amplitude"):
        amplitude_at_thd(amplitudes, thd + 1.0, 1.0)


@pytest.mark.parametrize("change", ["reversed", "short", "nan", "zero", "length"])
def test_thd_point_refuses_garbled_sweeps(change):
    amplitudes, thd = power_law_sweep()
    if change == "reversed":
        amplitudes, thd = amplitudes[::-1], thd[::-1]
    elif change == "short":
        amplitudes, thd = amplitudes[:1], thd[:1]
    elif change == "nan":
        thd[3] = np.nan
    elif change == "zero":
        thd[0] = 0.0
    else:
        thd = thd[:-1]
    with pytest.raises(MeasureError):
        amplitude_at_thd(amplitudes, thd, 1.0)


def test_dynamic_range_takes_the_rms_input():
    assert dynamic_range_db(math.sqrt(2.0) * 1e-6, 1e-9) == pytest.approx(60.0, abs=1e-9)
    assert dynamic_range_db(2.0e-6, 1e-9) == pytest.approx(63.0103, abs=1e-3)


def test_dynamic_range_refuses_zero_noise():
    with pytest.raises(MeasureError):
        dynamic_range_db(1e-6, 0.0)


# Windowed tone recovery

def test_window_tones_follow_a_stepped_amplitude():
    t = jittered_time(6e-3, 25e-9, seed=3)
    amplitude = 0.3e-6 * (1.0 + 0.01 * np.floor((t - 1e-3) / WINDOW).clip(0, 4))
    y = 2.5e-6 + amplitude * np.sin(2 * np.pi * PILOT * t + 0.4) + 0.05e-6 * np.sin(2 * np.pi * 2 * PILOT * t)
    tones = window_tones(t, y, PILOT, 1e-3, WINDOW, 5)
    assert tones == pytest.approx(0.3e-6 * (1.0 + 0.01 * np.arange(5)), rel=2e-4)


def test_window_tones_spread_from_known_noise():
    density = 10e-12
    step = 0.1e-6
    windows = 40
    t = np.arange(int(round(windows * WINDOW / step)) + 1) * step
    noise = noise_samples(density, step, len(t), seed=7, frequency=PILOT)
    y = 0.3e-6 * np.sin(2 * np.pi * PILOT * t) + noise
    tones = window_tones(t, y, PILOT, 0.0, WINDOW, windows)
    expected = density / math.sqrt(WINDOW)
    assert np.std(tones, ddof=1) == pytest.approx(expected, rel=0.35)
    assert np.mean(tones) == pytest.approx(0.3e-6, rel=1e-3)


def test_noise_samples_are_seeded_and_scale_with_density():
    first = noise_samples(1e-12, 0.2e-6, 1000, seed=150, frequency=PILOT)
    again = noise_samples(2e-12, 0.2e-6, 1000, seed=150, frequency=PILOT)
    assert again == pytest.approx(2.0 * first, rel=1e-12)
    assert not np.allclose(first, noise_samples(1e-12, 0.2e-6, 1000, seed=151, frequency=PILOT), rtol=1e-3, atol=0.0)


def test_pwl_edge_of_a_fine_step():
    edge = pwl_edge(0.2e-6, PILOT, 1.0)
    assert 900e3 < edge < 950e3
    drop = 10 * math.log10(np.sinc(edge * 0.2e-6) ** 4 / np.sinc(PILOT * 0.2e-6) ** 4)
    assert drop == pytest.approx(-1.0, abs=0.01)
    assert pwl_edge(0.2e-6, PILOT, 3.0) > edge


def test_window_tones_refuse_a_short_record():
    t = np.linspace(0.0, 3e-3, 60001)
    y = np.sin(2 * np.pi * PILOT * t)
    with pytest.raises(MeasureError, match="does not cover"):
        window_tones(t, y, PILOT, 1e-3, WINDOW, 3)


def test_window_tones_refuse_a_window_of_broken_periods():
    t = np.linspace(0.0, 3e-3, 60001)
    with pytest.raises(MeasureError, match="whole number"):
        window_tones(t, np.zeros_like(t), PILOT, 0.0, 1.01e-3, 2)


@pytest.mark.parametrize("change", ["backwards", "length"])
def test_window_tones_refuse_garbled_records(change):
    t = np.linspace(0.0, 3e-3, 60001)
    y = np.sin(2 * np.pi * PILOT * t)
    if change == "backwards":
        t[100], t[101] = t[101], t[100]
    else:
        y = y[:-1]
    with pytest.raises(MeasureError):
        window_tones(t, y, PILOT, 0.0, WINDOW, 2)


def test_spread_of_known_tones():
    result = spread([1.0, 1.02, 0.98, 1.0])
    assert result.mean == pytest.approx(1.0)
    assert result.std_pct == pytest.approx(100.0 * math.sqrt(8e-4 / 3), rel=1e-9)
    assert result.worst_pct == pytest.approx(2.0, rel=1e-9)
    assert result.worst_db == pytest.approx(-20 * math.log10(0.98), rel=1e-9)


@pytest.mark.parametrize("tones", [[1.0, 1.03, 0.98, 0.99], [0.98, 0.99, 1.03, 1.0]])
def test_spread_worst_in_either_order(tones):
    result = spread(tones)
    assert result.worst_pct == pytest.approx(100.0 * (1.03 / result.mean - 1.0), rel=1e-9)


@pytest.mark.parametrize("tones", [[1.0], [1.0, 0.0], [1.0, np.nan]])
def test_spread_refuses_bad_tones(tones):
    with pytest.raises(MeasureError):
        spread(tones)


# Noise density at the pilot

def test_density_at_on_a_power_law():
    f = np.geomspace(500.0, 300e3, 56)
    assert density_at(f, 1e-9 / np.sqrt(f), PILOT) == pytest.approx(1e-9 / math.sqrt(PILOT), rel=1e-9)


@pytest.mark.parametrize("change", ["outside", "reversed", "zero"])
def test_density_at_refuses(change):
    f = np.geomspace(500.0, 300e3, 56)
    density = np.full_like(f, 5e-12)
    frequency = PILOT
    if change == "outside":
        frequency = 400e3
    elif change == "reversed":
        f = f[::-1]
    else:
        density[10] = 0.0
    with pytest.raises(MeasureError):
        density_at(f, density, frequency)


# Model parameters and the operating point

def test_parameters_of_a_model_bench_run():
    values = read_parameters(CASES / "parameters_tt.txt")
    assert list(values) == PARAMETERS
    assert values["k"] == pytest.approx(0.2491836610)
    assert values["tau5"] == pytest.approx(1.028413205e-07)


@pytest.mark.parametrize("case, message", [
    ("parameters_missing.txt", "no value for tau5"),
    ("parameters_garbled.txt", "line 12"),
    ("parameters_unknown.txt", "gm9"),
    ("parameters_twice.txt", "k appears twice"),
    ("parameters_nan.txt", "line 17"),
    ("parameters_absent.txt", "cannot be read"),
])
def test_parameters_refused(case, message):
    with pytest.raises(DataError, match=message):
        read_parameters(CASES / case)


def test_operating_point_window():
    check_operating_point(2.508e-6)
    with pytest.raises(RecordError, match="operating point"):
        check_operating_point(2.9e-6)
    with pytest.raises(RecordError, match="operating point"):
        check_operating_point(-2.5e-6)


# signoff sim output

def signoff_output(name):
    return (CASES / name).read_text()


def test_signoff_figures_and_rows():
    figures, rows, hidden = parse_signoff("model", "tt", 0, signoff_output("signoff_model_tt.txt"), "")
    assert hidden == 0
    assert figures["fc_error_pct"] == pytest.approx(0.98428)
    assert figures["x2_white_pa"] == pytest.approx(1.3682)
    assert rows == [("model_cutoff", "met on the schematic: 0.984279 % (at most 3) at tt")]


def test_signoff_missed_row_with_exit_one():
    text = signoff_output("signoff_thd_tt.txt").replace("row lp_thd_stretch, met", "row lp_thd_stretch, missed")
    figures, rows, _ = parse_signoff("thd", "tt", 1, text, "")
    assert figures == {"lp_thd_pct": pytest.approx(0.15849)}
    assert rows[1][1].startswith("missed")


def test_signoff_shortened_line_is_filled_from_the_log():
    figures, rows, hidden = parse_signoff("model", "tt", 0, signoff_output("signoff_model_tt_shortened.txt"), "")
    assert (len(figures), hidden) == (30, 1)
    assert [name for name, _ in rows] == ["model_cutoff", "model_q"]
    full = logged_figures(CASES / "model_tt_command.log", figures, hidden)
    assert len(full) == 31
    assert full["f_white_pa"] == pytest.approx(3.76386)
    assert full["q_error_pct"] == pytest.approx(0.25471)


def test_logged_figures_must_agree_with_signoff(tmp_path):
    figures, _, hidden = parse_signoff("model", "tt", 0, signoff_output("signoff_model_tt_shortened.txt"), "")
    log = (CASES / "model_tt_command.log").read_text()

    for edit, message in [
        (("q_error_pct = 0.25471", "q_error_pct = 0.52471"), "q_error_pct disagrees"),
        (("f_white_pa = 3.76386\n", ""), "30 figures, signoff showed 30 and 1 more"),
        (("f_white_pa = 3.76386", "f_white_pa = 3.76386\nf_white_pa = 3.8"), "f_white_pa printed twice"),
        (("k = 0.249224", "k = 0.2492x4"), "is not 'name = number'"),
    ]:
        path = tmp_path / "command.log"
        path.write_text(log.replace(*edit))
        with pytest.raises(RecordError, match=message):
            logged_figures(path, figures, hidden)

    with pytest.raises(RecordError, match="cannot be read"):
        logged_figures(tmp_path / "missing.log", figures, hidden)


@pytest.mark.parametrize("bench, corner, returncode, edit, stderr, message", [
    ("thd", "tt", 1, None, "", "exit status 1"),
    ("thd", "tt", 2, None, "", "exit status 2"),
    ("thd", "tt", 0, None, "Traceback", "stderr"),
    ("thd", "ss_cold", 0, None, "", "no figures for thd at ss_cold"),
    ("noise", "tt", 0, None, "", "no figures"),
    ("thd", "tt", 0, ("lp_thd_pct=0.15849", "lp_thd_pct=none"), "", "unreadable figure"),
    ("thd", "tt", 0, ("Not a sign-off.", "Something else."), "", "unparsed line"),
])
def test_signoff_output_refused(bench, corner, returncode, edit, stderr, message):
    text = signoff_output("signoff_thd_tt.txt")
    if edit:
        text = text.replace(*edit)
    with pytest.raises(RecordError, match=message):
        parse_signoff(bench, corner, returncode, text, stderr)

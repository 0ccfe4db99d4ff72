import math

import numpy as np
import pytest

from tutti.datafile import DataError
from tutti.measure import MeasureError
from tutti.model_bench import Bench, BenchError, error_pct, response
from tutti.model_fit import (
    Law,
    _nonnegative_lstsq,
    admittances,
    fit_law,
    fit_noise,
    loop_noise_shares,
    thermal_voltage,
    value_at,
)
from tutti.post import PostError

UT = thermal_voltage(27.0)


# device laws

def test_law_slope_matches_difference():
    law = Law(1e-6, 0.6, 1.3)
    v = 0.75
    step = 1e-6
    numeric = (law.current(v + step, UT) - law.current(v - step, UT)) / (2 * step)
    assert law.conductance(v, UT) == pytest.approx(float(numeric), rel=1e-5)


def test_fit_law_recovers_moderate_inversion_device():
    truth = Law(0.8e-6, 0.62, 1.35)
    v = np.linspace(0.70, 0.90, 21)
    fitted = fit_law(v, truth.current(v, UT), UT)
    assert fitted.current(v, UT) == pytest.approx(truth.current(v, UT), rel=2e-3)
    assert fitted.conductance(0.8, UT) == pytest.approx(truth.conductance(0.8, UT), rel=5e-3)


def test_fit_law_recovers_half_current_above_offset():
    truth = Law(1.2e-6, 0.58, 1.2, offset=27e-6)
    v = np.linspace(0.78, 0.86, 30)
    measured = 0.5 * (truth.current(v, UT) - truth.offset)
    fitted = fit_law(v, measured, UT, scale=0.5, with_offset=True)
    assert fitted.offset == pytest.approx(27e-6, rel=0.02)
    assert fitted.conductance(0.82, UT) == pytest.approx(truth.conductance(0.82, UT), rel=0.01)


def test_fit_law_half_scale_is_not_read_as_whole():
    # A fit that ignored the scale of 0.5 would report half the conductance.
    truth = Law(1.0e-6, 0.6, 1.3)
    v = np.linspace(0.75, 0.85, 21)
    fitted = fit_law(v, 0.5 * truth.current(v, UT), UT, scale=0.5)
    assert fitted.conductance(0.8, UT) == pytest.approx(truth.conductance(0.8, UT), rel=5e-3)


def test_fit_law_refuses_a_step():
    v = np.linspace(0.7, 0.9, 21)
    current = np.where(v > 0.8, 10e-6, 1e-6)
    with pytest.raises(MeasureError, match="misses its sweep"):
        fit_law(v, current, UT)


@pytest.mark.parametrize(
    "v, current, message",
    [
        (np.linspace(0.7, 0.9, 4), np.linspace(1e-6, 4e-6, 4), "at least 5"),
        (np.linspace(0.7, 0.9, 8), np.linspace(1e-6, 4e-6, 7), "at least 5"),
        (np.array([0.7, 0.8, 0.75, 0.9, 0.85, 0.95]), np.linspace(1e-6, 6e-6, 6), "not monotonic"),
        (np.linspace(0.7, 0.9, 6), np.array([1e-6, 2e-6, np.nan, 4e-6, 5e-6, 6e-6]), "not finite"),
        (np.linspace(0.7, 0.9, 6), np.zeros(6), "no current"),
    ],
)
def test_fit_law_refuses_bad_sweeps(v, current, message):
    with pytest.raises(MeasureError, match=message):
        fit_law(v, current, UT)


# noise

def test_fit_noise_recovers_white_and_flicker():
    f = np.logspace(1, 6, 26)
    white, flicker = 1.1e-22, 1.1e-19
    density = np.sqrt(white + flicker / f)
    fitted_white, fitted_flicker = fit_noise(f, density, 100e3)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)


def test_fit_noise_ignores_points_above_the_band():
    f = np.logspace(1, 6, 26)
    density = np.sqrt(1e-22 + 1e-19 / f)
    density[f > 200e3] *= 0.1
    fitted_white, _ = fit_noise(f, density, 100e3)
    assert fitted_white == pytest.approx(1e-22, rel=1e-6)


@pytest.mark.parametrize(
    "density, message",
    [
        (np.full(6, -1e-11), "zero, negative"),
        (np.array([1e-11, 1e-11, 0.0, 1e-11, 1e-11, 1e-11]), "zero, negative"),
        (np.array([1e-11, np.inf, 1e-11, 1e-11, 1e-11, 1e-11]), "zero, negative"),
    ],
)
def test_fit_noise_refuses_bad_densities(density, message):
    with pytest.raises(MeasureError, match=message):
        fit_noise(np.logspace(1, 4, 6), density, 1e5)


def test_fit_noise_needs_points_in_band():
    with pytest.raises(MeasureError, match="fewer than 4"):
        fit_noise(np.logspace(5, 6, 6), np.full(6, 1e-11), 1e5)


# admittances

def _two_node_runs(gm1, g1, k, gm5_half, g2, c1, c2, cff, tau5):
    f = np.logspace(2, 5, 31)
    s = 2j * np.pi * f
    y11 = gm1 + g1 + s * (c1 + cff)
    y21 = k * gm1 + s * cff
    y22 = g2 + s * (c2 + cff)
    y12 = -gm5_half / (1 + s * tau5) + s * cff
    x1 = {"frequency": f, "y11_re": y11.real, "y11_im": y11.imag, "ybp_re": np.full_like(f, gm1),
          "y21_re": y21.real, "y21_im": y21.imag}
    x2 = {"frequency": f, "y22_re": y22.real, "y22_im": y22.imag,
          "y12_re": y12.real, "y12_im": y12.imag}
    return x1, x2


def test_admittances_read_each_term():
    x1, x2 = _two_node_runs(gm1=42e-6, g1=0.1e-6, k=0.25, gm5_half=94e-6, g2=21e-9,
                            c1=32e-12, c2=36e-12, cff=0.6e-12, tau5=100e-9)
    y = admittances(x1, x2, 1e3, 10e3)
    assert y.x1_total == pytest.approx(42.1e-6, rel=1e-9)
    assert y.x1_to_x2 == pytest.approx(0.25 * 42e-6, rel=1e-9)
    assert y.x2_total == pytest.approx(21e-9, rel=1e-9)
    assert y.x2_to_x1 == pytest.approx(94e-6, rel=1e-3)
    assert y.c_x1 == pytest.approx(32.6e-12, rel=1e-9)
    assert y.c_x2 == pytest.approx(36.6e-12, rel=1e-9)
    assert y.c_x1_to_x2 == pytest.approx(0.6e-12, rel=1e-9)
    assert y.c_x2_to_x1 == pytest.approx(0.6e-12 + 94e-6 * 100e-9, rel=1e-3)


def test_admittances_keep_the_two_nodes_apart():
    x1, x2 = _two_node_runs(gm1=42e-6, g1=0.0, k=0.25, gm5_half=94e-6, g2=21e-9,
                            c1=20e-12, c2=50e-12, cff=0.6e-12, tau5=0.0)
    y = admittances(x1, x2, 1e3, 10e3)
    assert y.c_x1 < y.c_x2
    x1, x2 = _two_node_runs(gm1=42e-6, g1=0.0, k=0.25, gm5_half=94e-6, g2=21e-9,
                            c1=50e-12, c2=20e-12, cff=0.6e-12, tau5=0.0)
    y = admittances(x1, x2, 1e3, 10e3)
    assert y.c_x1 > y.c_x2


def test_value_at_refuses_a_missing_frequency():
    f = np.array([100.0, 200.0, 400.0])
    assert value_at(f, [1.0, 2.0, 3.0], 200.0) == 2.0
    with pytest.raises(MeasureError, match="no point at 1000 Hz"):
        value_at(f, [1.0, 2.0, 3.0], 1e3)


# LP cutoff and BP Q

def _biquad(q, f0=150e3):
    f = np.logspace(2, 9, 141)
    s = 1j * f / f0
    denominator = 1.0 + s / q + s * s
    a = 1.0 - 1.0 / (2.0 * q * q)
    cutoff = f0 * math.sqrt(a + math.sqrt(a * a + 1.0))
    columns = {"frequency": f, "lp": np.abs(1.0 / denominator), "bp": np.abs(s / q / denominator)}
    return columns, cutoff


@pytest.mark.parametrize("q", [0.5, 0.75])
def test_response_of_a_known_biquad(q):
    columns, cutoff = _biquad(q)
    fc, measured_q = response(columns)
    assert fc == pytest.approx(cutoff, rel=5e-3)
    assert measured_q == pytest.approx(q, rel=5e-3)


def test_response_refuses_swapped_columns():
    columns, _ = _biquad(0.75)
    swapped = {"frequency": columns["frequency"], "lp": columns["bp"], "bp": columns["lp"]}
    with pytest.raises(MeasureError):
        response(swapped)


def _write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))


def test_response_from_a_run_table(tmp_path):
    columns, cutoff = _biquad(0.75)
    _write_table(tmp_path / "lp.dat", columns)
    bench = Bench(tmp_path, tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 27.0)
    fc, q = response(bench.table("lp.dat", ["frequency", "lp", "bp"], min_rows=10))
    assert (fc, q) == (pytest.approx(cutoff, rel=5e-3), pytest.approx(0.75, rel=5e-3))

    _write_table(tmp_path / "lp.dat", {"frequency": columns["frequency"], "lp": columns["lp"]})
    with pytest.raises(DataError, match="column 'bp' missing"):
        bench.table("lp.dat", ["frequency", "lp", "bp"], min_rows=10)
    text = (tmp_path / "lp.dat").read_text().replace("e-", "x-", 1)
    (tmp_path / "lp.dat").write_text(text)
    with pytest.raises(DataError, match="non-numeric"):
        bench.table("lp.dat", ["frequency", "lp"], min_rows=10)


def test_error_is_signed_percent_of_the_transistors():
    assert error_pct(0.77, 0.75) == pytest.approx(2.6667, rel=1e-4)
    assert error_pct(0.73, 0.75) == pytest.approx(-2.6667, rel=1e-4)
    assert error_pct(1.5, 0.75) == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistors", [(0.75, 0.0), (0.0, 0.75), (-0.7, 0.75), (math.nan, 0.75)])
def test_error_refuses_a_figure_that_is_not_positive(model, transistors):
    with pytest.raises(MeasureError, match="not both positive"):
        error_pct(model, transistors)


# bench plumbing

def test_bench_needs_its_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(PostError, match="SIGNOFF_DIR is not set"):
        Bench.from_environment()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(PostError, match="is not a file"):
        Bench.from_environment()


def test_bench_refuses_an_unfilled_deck(tmp_path):
    root = tmp_path / "root"
    (root / "model").mkdir(parents=True)
    (root / "model" / "deck.sp").write_text("* deck\nIPD vpd iin DC @IIN@\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    bench = Bench(root, run, tmp_path / "h.spice", tmp_path / "n.spice", 27.0)
    with pytest.raises(BenchError, match="@IIN@ left unfilled"):
        bench._fill("deck.sp", {})
    bench._fill("deck.sp", {"IIN": "2.5e-06"})
    assert "DC 2.5e-06" in (run / "deck.sp").read_text()


def test_thermal_voltage_at_room_temperature():
    assert thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert math.isclose(thermal_voltage(-273.15), 0.0, abs_tol=1e-12)


# closed-loop noise

def _loop_case(white_share, flicker_share, f_white):
    f = np.logspace(1, 6, 26)
    x1, x2 = (1.1e-22, 1.1e-19), (1.9e-24, 1.7e-21)

    def x2_to_input(freq):
        return 16.0 * (1.0 + (np.asarray(freq) / 2e5) ** 2)

    def lowpass(freq):
        s = 1j * np.asarray(freq) / 1.5e5
        return 1.0 / (1.0 + 1.4 * s + s * s)

    gain = x2_to_input(f)
    power = (white_share * (x1[0] + gain * x2[0])
             + flicker_share * (x1[1] + gain * x2[1]) / f
             + f_white * np.abs(1.0 / lowpass(f) - 1.0) ** 2 / 4.0)
    return f, np.sqrt(power), x1, x2, x2_to_input, lowpass


def test_loop_noise_recovers_shares_at_real_magnitudes():
    # Columns twenty decades apart would lose the small ones to an unscaled least squares.
    f, density, x1, x2, x2_to_input, lowpass = _loop_case(0.15, 0.11, 8.5e-23)
    fitted = loop_noise_shares(f, density, x1, x2, x2_to_input, lowpass, 3e5)
    assert fitted.white_share == pytest.approx(0.15, rel=1e-6)
    assert fitted.flicker_share == pytest.approx(0.11, rel=1e-6)
    assert fitted.f_white == pytest.approx(8.5e-23, rel=1e-6)


def test_loop_noise_tells_white_from_flicker():
    f, density, x1, x2, x2_to_input, lowpass = _loop_case(0.4, 0.05, 1e-23)
    fitted = loop_noise_shares(f, density, x1, x2, x2_to_input, lowpass, 3e5)
    assert fitted.white_share > fitted.flicker_share
    f, density, x1, x2, x2_to_input, lowpass = _loop_case(0.05, 0.4, 1e-23)
    fitted = loop_noise_shares(f, density, x1, x2, x2_to_input, lowpass, 3e5)
    assert fitted.white_share < fitted.flicker_share


def test_loop_noise_refuses_a_garbled_density():
    f, density, x1, x2, x2_to_input, lowpass = _loop_case(0.15, 0.11, 8.5e-23)
    density[3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        loop_noise_shares(f, density, x1, x2, x2_to_input, lowpass, 3e5)
    with pytest.raises(MeasureError, match="fewer than 6"):
        loop_noise_shares(f, np.sqrt(np.abs(density)), x1, x2, x2_to_input, lowpass, 20.0)


def test_nonnegative_fit_holds_a_coefficient_at_zero():
    # The free fit is (1, -1); with the second held at zero the first is 0.5.
    matrix = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
    assert _nonnegative_lstsq(matrix, np.array([1.0, -1.0, 0.0])) == pytest.approx([0.5, 0.0])
    assert _nonnegative_lstsq(matrix, np.array([2.0, 3.0, 5.0])) == pytest.approx([2.0, 3.0])


def test_loop_noise_takes_no_negative_noise_at_f():
    f, density, x1, x2, x2_to_input, lowpass = _loop_case(0.15, 0.11, 0.0)
    band = f <= 2e5
    f = f[band]
    power = density[band] ** 2 - 3e-24 * np.abs(1.0 / lowpass(f) - 1.0) ** 2 / 4.0
    fitted = loop_noise_shares(f, np.sqrt(power), x1, x2, x2_to_input, lowpass, 2e5)
    assert fitted.f_white == 0.0
    assert fitted.white_share == pytest.approx(0.15, rel=0.1)
    assert fitted.flicker_share == pytest.approx(0.11, rel=0.1)

import math

import numpy as np
import pytest

from tutti.measure import (
    MeasureError,
    _fall_through,
    band_peak,
    bandpass_peak,
    bandpass_q,
    cutoff_3db,
    drift_percent,
    first_crossing,
    gain_margin,
    integrate_noise,
    line_intercept,
    phase_margin,
    settle_time,
    thd_percent,
    to_db,
    tone_amplitude,
    trim_steps,
    window_average,
)

FC = 146e3
# A drop of exactly 3 dB sits a little inside the 1/sqrt(2) point.
EXCESS = 10 ** 0.3 - 1.0


def sweep(per_decade=50, start=100.0, stop=1e8):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def butterworth(f, fc=FC):
    return 1.0 / np.sqrt(1.0 + (f / fc) ** 4)


def butterworth_cutoff(fc=FC, ref_freq=1e3):
    return fc * (10 ** 0.3 * (1.0 + (ref_freq / fc) ** 4) - 1.0) ** 0.25


def bandpass(f, q, f0=FC):
    s = 1j * f / f0
    return np.abs((s / q) / (s * s + s / q + 1.0))


def jittered_time(stop, points, seed):
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(0.0, stop, points - 2))
    return np.concatenate(([0.0], inner, [stop]))


# Low-pass cutoff

def test_cutoff_butterworth():
    f = sweep()
    assert cutoff_3db(f, butterworth(f)) == pytest.approx(butterworth_cutoff(), rel=1e-3)


def test_cutoff_is_relative_to_reference_value():
    f = sweep()
    assert cutoff_3db(f, 0.25 * butterworth(f)) == pytest.approx(butterworth_cutoff(), rel=1e-3)


def test_cutoff_reference_is_interpolated_at_1khz():
    # Straight in dB against log f, so interpolation is exact. It rises
    # 1 dB/decade through 1 kHz (not a grid point) and falls 40 dB/decade above 4 kHz.
    f = np.concatenate(([300.0, 600.0, 2e3], sweep(start=4e3, stop=1e6)))
    peak_db = math.log10(4)
    level_db = np.where(f <= 4e3, np.log10(f / 1e3), peak_db - 40 * np.log10(f / 4e3))
    expected = 4e3 * 10 ** ((peak_db + 3.0) / 40)
    assert cutoff_3db(f, 10 ** (level_db / 20)) == pytest.approx(expected, rel=1e-9)


def straight_peak(rise_db, peak=10 ** 4.6):
    # flat to 10 kHz, up by rise_db at peak, then down 40 dB/decade
    f = sweep(start=100.0, stop=1e7)
    level_db = np.interp(np.log10(f), [2, 4, math.log10(peak), 7],
                         [0, 0, rise_db, rise_db - 40 * (7 - math.log10(peak))])
    return f, 10 ** (level_db / 20)


def test_cutoff_accepts_mild_peaking():
    f, mag = straight_peak(2.9)
    expected = 10 ** 4.6 * 10 ** ((2.9 + 3.0) / 40)
    assert cutoff_3db(f, mag) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("rise", [3.1, 20.0])
def test_cutoff_refuses_a_peak_above_reference(rise):
    f, mag = straight_peak(rise)
    with pytest.raises(MeasureError, match=f"rises {rise:.3g} dB above .* not a low-pass"):
        cutoff_3db(f, mag)


@pytest.mark.parametrize("q", [0.5, 0.707, 2.0])
def test_cutoff_refuses_bandpass(q):
    f = sweep()
    with pytest.raises(MeasureError, match="not a low-pass"):
        cutoff_3db(f, bandpass(f, q))


def test_cutoff_refuses_swapped_columns():
    f = sweep()
    with pytest.raises(MeasureError, match="strictly increasing"):
        cutoff_3db(butterworth(f), f)


def test_cutoff_other_reference():
    f = sweep()
    mag = butterworth(f, fc=10e6)
    expected = 10e6 * (10 ** 0.3 * (1.0 + (1e3 / 10e6) ** 4) - 1.0) ** 0.25
    assert cutoff_3db(f, mag) == pytest.approx(expected, rel=1e-3)


def test_cutoff_never_falls():
    f = sweep(stop=1e5)
    with pytest.raises(MeasureError, match="never falls"):
        cutoff_3db(f, butterworth(f))


def test_cutoff_reference_outside_sweep():
    f = sweep(start=2e3)
    with pytest.raises(MeasureError, match="does not contain"):
        cutoff_3db(f, butterworth(f))


def test_sweep_needs_two_points_of_equal_columns():
    with pytest.raises(MeasureError, match="at least two points"):
        cutoff_3db([1e3], [1.0])
    f = sweep()
    with pytest.raises(MeasureError, match="differ in length"):
        cutoff_3db(f, butterworth(f)[:-1])
    with pytest.raises(MeasureError, match="differ in length"):
        phase_margin(f, np.ones_like(f), np.zeros(len(f) - 1))


def test_fall_through_refuses_a_start_below_the_level():
    x = np.arange(5.0)
    y = np.array([0.0, -1.0, -5.0, -6.0, -7.0])
    assert _fall_through(x, y, -3.0, 1, 1) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="already below"):
        _fall_through(x, y, -3.0, 3, 1)
    with pytest.raises(MeasureError, match="already below"):
        _fall_through(x, y, 1.0, 0, 1)
    assert _fall_through(x, y, -9.0, 1, 1) is None


def test_cutoff_rejects_unsorted_and_zero():
    f = sweep()
    with pytest.raises(MeasureError, match="strictly increasing"):
        cutoff_3db(f[::-1], butterworth(f))
    mag = butterworth(f)
    mag[10] = 0.0
    with pytest.raises(MeasureError, match="at or below zero"):
        cutoff_3db(f, mag)


# Band-pass

@pytest.mark.parametrize("q", [0.707, 2.0])
def test_bandpass_q(q):
    f = sweep()
    assert bandpass_q(f, bandpass(f, q)) == pytest.approx(q / math.sqrt(EXCESS), rel=2e-3)


@pytest.mark.parametrize("q", [0.707, 2.0])
def test_bandpass_q_coarse_sweep(q):
    f = sweep(per_decade=20)
    assert bandpass_q(f, 3.0 * bandpass(f, q)) == pytest.approx(q / math.sqrt(EXCESS), rel=5e-3)


def test_bandpass_peak_refined():
    f = sweep(per_decade=20)
    freq, level = bandpass_peak(f, 2.0 * bandpass(f, 2.0))
    assert freq == pytest.approx(FC, rel=3e-3)
    assert level == pytest.approx(20 * math.log10(2.0), abs=0.03)


def test_bandpass_peak_at_edge():
    f = sweep(start=200e3)
    with pytest.raises(MeasureError, match="sweep end"):
        bandpass_q(f, bandpass(f, 2.0))


def test_bandpass_missing_low_edge():
    f = sweep(start=120e3)
    with pytest.raises(MeasureError, match="low end"):
        bandpass_q(f, bandpass(f, 2.0))


def test_bandpass_missing_high_edge():
    f = sweep(stop=180e3)
    with pytest.raises(MeasureError, match="high end"):
        bandpass_q(f, bandpass(f, 2.0))


def test_bandpass_refuses_lowpass():
    f = sweep()
    with pytest.raises(MeasureError, match="sweep end"):
        bandpass_q(f, butterworth(f))


def test_bandpass_refuses_swapped_columns():
    f = sweep()
    with pytest.raises(MeasureError, match="strictly increasing"):
        bandpass_q(bandpass(f, 2.0), f)


def test_to_db():
    assert to_db([10.0, 0.5]) == pytest.approx([20.0, -6.0206], abs=1e-4)


# Loop gain

def loop_gain(f, gain, poles):
    s = 2j * math.pi * f
    loop = gain * np.ones_like(s)
    for pole in poles:
        loop = loop / (1.0 + s / (2 * math.pi * pole))
    return loop


def analytic_margin(gain, poles):
    def magnitude(freq):
        return gain / math.prod(math.sqrt(1.0 + (freq / pole) ** 2) for pole in poles)

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    return 180.0 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles)


@pytest.mark.parametrize(
    "gain, poles",
    [
        (100.0, [1e3, 150e3]),
        (100.0, [1e3, 400e3]),
        (100.0, [1e3, 10e3, 20e3]),
    ],
)
def test_phase_margin(gain, poles):
    f = sweep(start=10.0, stop=1e9)
    loop = loop_gain(f, gain, poles)
    expected = analytic_margin(gain, poles)
    assert phase_margin(f, loop.real, loop.imag) == pytest.approx(expected, abs=0.3)


def two_pole_closed_form(gain, first, second):
    # Unity gain where x = (f/p1)^2 solves (1 + x)(1 + x r^2) = A^2 with r = p1/p2.
    ratio = first / second
    x = (-(1 + ratio**2) + math.sqrt((1 + ratio**2) ** 2 - 4 * ratio**2 * (1 - gain**2))) / (2 * ratio**2)
    crossing = first * math.sqrt(x)
    return 180.0 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


@pytest.mark.parametrize("gain, second", [(100.0, 150e3), (100.0, 400e3), (30.0, 20e3)])
def test_phase_margin_two_pole_closed_form(gain, second):
    f = sweep(start=10.0, stop=1e9)
    loop = loop_gain(f, gain, [1e3, second])
    assert phase_margin(f, loop.real, loop.imag) == pytest.approx(two_pole_closed_form(gain, 1e3, second), abs=0.05)


def piecewise_loop(x_points, gain_points, phase_points, count=6001):
    # gain in dB and phase in degrees, straight against log f between the points
    x = np.linspace(x_points[0], x_points[-1], count)
    gain_db = np.interp(x, x_points, gain_points)
    phase = np.radians(np.interp(x, x_points, phase_points))
    loop = 10 ** (gain_db / 20) * np.exp(1j * phase)
    return 10 ** x, loop


def test_phase_margin_counts_a_second_crossing():
    # abs(T) falls through 1, rises above it again and falls once more; the worst crossing counts
    f, loop = piecewise_loop([3, 7, 7.6, 9], [60, -6, 6, -20], [0, -120, -200, -260])
    assert phase_margin(f, loop.real, loop.imag) == pytest.approx(-200 - 60 * (6 / 26) + 180, abs=0.05)


def test_phase_margin_counts_the_first_crossing_when_worse():
    # the same shape with the phase bent back up, so the first fall through 1 is the worst
    f, loop = piecewise_loop([3, 7, 7.6, 9], [60, -6, 6, -20], [0, -150, -60, -100])
    at_first = 3 + 4 * 60 / 66
    first = 180 - 150 * (at_first - 3) / 4
    third = 180 - 60 - 40 * (6 / 26)
    assert first < 180 - 105 < third
    assert phase_margin(f, loop.real, loop.imag) == pytest.approx(first, abs=0.05)


def test_phase_margin_counts_the_middle_crossing_when_worse():
    # the phase dips to -170 degrees just where abs(T) climbs back through 1
    f, loop = piecewise_loop([3, 7, 7.3, 7.6, 9], [60, -6, 0, 6, -20], [0, -100, -170, -100, -60])
    assert phase_margin(f, loop.real, loop.imag) == pytest.approx(10.0, abs=0.05)


def test_phase_margin_needs_gain_above_one():
    f = sweep(start=10.0, stop=1e9)
    loop = loop_gain(f, 0.5, [1e3])
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(f, loop.real, loop.imag)


def test_phase_margin_never_crosses():
    f = sweep(start=10.0, stop=1e4)
    loop = loop_gain(f, 1e4, [1e3])
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(f, loop.real, loop.imag)


def test_phase_margin_rejects_inverted_loop():
    f = sweep(start=10.0, stop=1e9)
    loop = -loop_gain(f, 100.0, [1e3, 150e3])
    with pytest.raises(MeasureError, match="positive real"):
        phase_margin(f, loop.real, loop.imag)


def test_phase_margin_refuses_swapped_columns():
    f = sweep(start=10.0, stop=1e9)
    loop = loop_gain(f, 100.0, [1e3, 150e3])
    with pytest.raises(MeasureError, match="positive real"):
        phase_margin(f, loop.imag, loop.real)
    with pytest.raises(MeasureError, match="at or below zero"):
        phase_margin(loop.real, f, loop.imag)


# Gain margin

def three_equal_poles(gain, pole=1e3):
    # the phase reaches -180 degrees where f = sqrt(3) pole, and abs(T) is gain / 8 there
    f = sweep(per_decade=200, start=1.0, stop=1e8)
    return f, loop_gain(f, gain, [pole] * 3)


@pytest.mark.parametrize("gain", [4.0, 2.0, 16.0])
def test_gain_margin_three_equal_poles(gain):
    f, loop = three_equal_poles(gain)
    assert gain_margin(f, loop.real, loop.imag) == pytest.approx(20 * math.log10(8 / gain), abs=0.01)


def test_gain_margin_three_poles_by_bisection():
    gain, poles = 100.0, [1e3, 150e3, 3e6]
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        phase = sum(math.degrees(math.atan(middle / pole)) for pole in poles)
        low, high = (middle, high) if phase < 180 else (low, middle)
    expected = -20 * math.log10(gain / math.prod(math.sqrt(1 + (low / pole) ** 2) for pole in poles))
    f = sweep(start=1.0, stop=1e9)
    loop = loop_gain(f, gain, poles)
    assert gain_margin(f, loop.real, loop.imag) == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(30.03, abs=0.01)


def test_gain_margin_interpolates_at_the_crossing():
    # phase straight from -170 to -190 degrees and gain from -4 to -8 dB over one step
    f, loop = piecewise_loop([0, 1, 2, 3], [20, -4, -8, -20], [0, -170, -190, -200], count=4)
    assert gain_margin(f, loop.real, loop.imag) == pytest.approx(6.0, abs=1e-9)


@pytest.mark.parametrize("phase_points, gain_points, expected", [
    # down through -180 at -10 dB, back up at -4 dB, down again at -12 dB
    ([0, -170, -190, -170, -190], [40, 0, -20, 12, -36], 4.0),
    # the same crossings with the worst one last
    ([0, -170, -190, -170, -190], [40, 0, -20, -20, 4], 8.0),
    # the worst one first
    ([0, -170, -190, -170, -190], [40, -4, -12, -20, -20], 8.0),
])
def test_gain_margin_takes_the_worst_crossing(phase_points, gain_points, expected):
    f, loop = piecewise_loop([0, 1, 2, 3, 4], gain_points, phase_points, count=5)
    assert gain_margin(f, loop.real, loop.imag) == pytest.approx(expected, abs=1e-9)


def test_gain_margin_counts_odd_multiples_of_180():
    # past -180 at -20 dB and on past -540 at -3.6 dB
    f, loop = piecewise_loop([0, 1, 2, 3, 4], [40, -10, -30, -2, -6], [0, -90, -270, -500, -600], count=401)
    assert gain_margin(f, loop.real, loop.imag) == pytest.approx(3.6, abs=1e-9)


def test_gain_margin_is_negative_above_unity():
    f, loop = piecewise_loop([0, 1, 2], [40, 10, -30], [0, -180 + 1e-6, -300], count=3)
    assert gain_margin(f, loop.real, loop.imag) == pytest.approx(-10.0, abs=1e-3)


def test_gain_margin_needs_the_phase_to_reach_180():
    f = sweep(start=10.0, stop=1e9)
    loop = loop_gain(f, 100.0, [1e3, 150e3])
    with pytest.raises(MeasureError, match="never reaches -180 degrees"):
        gain_margin(f, loop.real, loop.imag)


def test_gain_margin_needs_the_sweep_to_reach_the_crossing():
    f, loop = three_equal_poles(4.0)
    short = f < 1.5e3
    with pytest.raises(MeasureError, match="never reaches -180 degrees"):
        gain_margin(f[short], loop.real[short], loop.imag[short])


def test_gain_margin_refuses_swapped_and_inverted():
    f, loop = three_equal_poles(4.0)
    with pytest.raises(MeasureError, match="positive real"):
        gain_margin(f, -loop.real, -loop.imag)
    with pytest.raises(MeasureError, match="positive real"):
        gain_margin(f, loop.imag, loop.real)
    with pytest.raises(MeasureError, match="at or below zero"):
        gain_margin(loop.real, f, loop.imag)


# Tones and distortion

def tone_record(periods=15, freq=10e3, harmonics=((2, 0.03),), amplitude=1e-6, seed=3):
    t = jittered_time(periods / freq, int(periods * 400), seed)
    y = 2e-6 + amplitude * np.sin(2 * math.pi * freq * t + 0.4)
    for order, ratio in harmonics:
        y = y + ratio * amplitude * np.sin(2 * math.pi * order * freq * t + 1.1 * order)
    return t, y


def test_thd_second_harmonic():
    t, y = tone_record()
    assert thd_percent(t, y, 10e3) == pytest.approx(3.0, abs=0.03)


def test_thd_sums_harmonics():
    t, y = tone_record(harmonics=((2, 0.03), (3, 0.02), (7, 0.01)))
    assert thd_percent(t, y, 10e3) == pytest.approx(100 * math.sqrt(0.03**2 + 0.02**2 + 0.01**2), abs=0.04)


@pytest.mark.parametrize("order", range(2, 11))
def test_thd_counts_each_harmonic_to_the_tenth(order):
    t, y = tone_record(harmonics=((order, 0.02),))
    assert thd_percent(t, y, 10e3) == pytest.approx(2.0, abs=0.03)


def test_thd_ignores_harmonics_above_tenth():
    t, y = tone_record(harmonics=((2, 0.03), (11, 0.05)))
    assert thd_percent(t, y, 10e3) == pytest.approx(3.0, abs=0.05)


def test_tone_amplitude_uses_last_periods():
    t, y = tone_record(freq=150e3, amplitude=1e-6, harmonics=())
    early = t < 4 / 150e3
    y[early] = 3.0 * (y[early] - 2e-6) + 2e-6
    assert tone_amplitude(t, y, 150e3) == pytest.approx(1e-6, rel=2e-3)


@pytest.mark.parametrize("name, signal", [
    ("flat", lambda t: np.full_like(t, 2e-6)),
    ("second harmonic only", lambda t: 2e-6 + 1e-6 * np.sin(4 * math.pi * 10e3 * t)),
    ("third harmonic only", lambda t: 2e-6 + 1e-6 * np.sin(6 * math.pi * 10e3 * t)),
])
def test_thd_needs_a_fundamental(name, signal):
    t = jittered_time(15 / 10e3, 6000, 3)
    with pytest.raises(MeasureError, match="no fundamental at 1e\\+04 Hz"):
        thd_percent(t, signal(t), 10e3)


def test_thd_of_a_large_distortion_still_reads():
    t, y = tone_record(harmonics=((2, 3.0),))
    assert thd_percent(t, y, 10e3) == pytest.approx(300.0, rel=2e-3)


def backwards_record():
    t, y = tone_record()
    t[100], t[101] = t[101], t[100]
    return t, y, 2e-6, 0.5


def swapped_record():
    t, y = tone_record()
    return y, t, 1e-3, 0.1


@pytest.mark.parametrize("record", [backwards_record, swapped_record])
def test_record_time_runs_backwards(record):
    t, y, level, band = record()
    for measure in (thd_percent, tone_amplitude):
        with pytest.raises(MeasureError, match="runs backwards"):
            measure(t, y, 10e3)
    with pytest.raises(MeasureError, match="runs backwards"):
        window_average(t, y, 10e-6)
    with pytest.raises(MeasureError, match="runs backwards"):
        settle_time(t, y, level, band, 0.0)
    with pytest.raises(MeasureError, match="runs backwards"):
        first_crossing(t, y, level)


def test_record_needs_two_points():
    with pytest.raises(MeasureError, match="at least two points"):
        first_crossing([0.0], [1.0], 0.5)


def test_harmonic_beyond_resampling_limit():
    t, y = tone_record()
    with pytest.raises(MeasureError, match="harmonic 128 is beyond the resampling limit"):
        thd_percent(t, y, 10e3, harmonics=range(2, 129))
    assert thd_percent(t, y, 10e3, harmonics=range(2, 128)) == pytest.approx(3.0, abs=0.05)


def test_record_columns_differ():
    t, y = tone_record()
    with pytest.raises(MeasureError, match="differ in length"):
        thd_percent(t, y[:-1], 10e3)
    with pytest.raises(MeasureError, match="spans no time"):
        window_average(np.zeros(5), np.ones(5), 10e-6)


def test_tone_record_too_short():
    t, y = tone_record(periods=11.5)
    with pytest.raises(MeasureError, match="shorter than 12 periods"):
        thd_percent(t, y, 10e3)
    with pytest.raises(MeasureError, match="shorter than 12 periods"):
        tone_amplitude(t, y, 10e3)


def test_tone_record_of_twelve_periods_passes():
    t, y = tone_record(periods=12)
    assert thd_percent(t, y, 10e3) == pytest.approx(3.0, abs=0.03)


# Settling

TAU = 5e-6


def exponential_step(target=2e-6, start=1e-6, stop=100e-6, seed=5):
    t = jittered_time(stop, 4000, seed)
    y = np.where(t > start, target * (1.0 - np.exp(-(t - start) / TAU)), 0.0)
    return t, y


def test_settle_first_order():
    t, y = exponential_step()
    assert settle_time(t, y, 2e-6, 0.1, 1e-6) == pytest.approx(TAU * math.log(10), rel=5e-3)


def test_settle_measured_from_start():
    t, y = exponential_step(start=1e-6)
    assert settle_time(t, y, 2e-6, 0.1, 4e-6) == pytest.approx(TAU * math.log(10) - 3e-6, rel=5e-3)


def test_settle_band_is_relative_to_target():
    t, y = exponential_step(target=2e-6)
    assert settle_time(t, y, 2e-6, 0.05, 1e-6) == pytest.approx(TAU * math.log(20), rel=5e-3)


def test_settle_band_around_target_not_signal_start():
    t = np.array([0.0, 10e-6, 20e-6, 30e-6, 40e-6])
    y = np.array([1.0, 0.95, 0.95, 0.5, 0.5])
    assert settle_time(t, y, 0.5, 0.1, 0.0) == pytest.approx(20e-6 + 10e-6 * 0.4 / 0.45, rel=1e-9)


def test_settle_counts_last_exit():
    t = np.array([0.0, 10e-6, 20e-6, 25e-6, 30e-6, 60e-6])
    y = np.array([0.0, 1.0, 1.0, 1.5, 1.0, 1.0])
    assert settle_time(t, y, 1.0, 0.1, 0.0) == pytest.approx(25e-6 + 5e-6 * 0.4 / 0.5, rel=1e-9)


def test_settle_from_above():
    t = np.array([0.0, 10e-6, 40e-6])
    y = np.array([3.0, 1.0, 1.0])
    assert settle_time(t, y, 1.0, 0.1, 0.0) == pytest.approx(10e-6 * 1.9 / 2.0, rel=1e-9)


def test_settle_before_start_is_zero():
    t, y = exponential_step()
    assert settle_time(t, y, 2e-6, 0.1, 50e-6) == 0.0


def test_settle_outside_band_at_end():
    t, y = exponential_step()
    with pytest.raises(MeasureError, match="outside the 10% band"):
        settle_time(t, y, 2.5e-6, 0.1, 1e-6)


def test_settle_needs_record_after_start():
    t, y = exponential_step(stop=100e-6)
    with pytest.raises(MeasureError, match="at least 10 us"):
        settle_time(t, y, 2e-6, 0.1, 95e-6)
    assert settle_time(t, y, 2e-6, 0.1, 89e-6) == 0.0


def test_settle_zero_target():
    t, y = exponential_step()
    with pytest.raises(MeasureError, match="zero"):
        settle_time(t, y, 0.0, 0.1, 0.0)


def test_first_crossing_finds_ramp_end():
    t = np.array([0.0, 1e-6, 11e-6, 100e-6])
    vdd = np.array([0.0, 0.0, 1.8, 1.8])
    assert first_crossing(t, vdd, 0.99 * 1.8) == pytest.approx(10.9e-6, rel=1e-9)
    assert first_crossing(t, vdd, 0.5 * 1.8) == pytest.approx(6e-6, rel=1e-9)


def test_first_crossing_takes_the_earlier_of_two():
    t = np.array([0.0, 10e-6, 20e-6, 30e-6, 40e-6])
    assert first_crossing(t, np.array([0.0, 2.0, 0.0, 4.0, 4.0]), 1.0) == pytest.approx(5e-6, rel=1e-9)
    assert first_crossing(t, np.array([0.0, 0.5, 0.0, 4.0, 4.0]), 1.0) == pytest.approx(22.5e-6, rel=1e-9)


def test_first_crossing_never():
    t = np.array([0.0, 1e-6])
    with pytest.raises(MeasureError, match="never reaches"):
        first_crossing(t, np.array([0.0, 1.0]), 2.0)


# Averages, noise, fits

def test_window_average_last_window():
    t = jittered_time(200e-6, 20000, 11)
    y = np.where(t < 150e-6, 50e-6, 5e-6) + 1e-6 * np.sin(2 * math.pi * 1e6 * t)
    assert window_average(t, y, 10e-6, min_record=100e-6) == pytest.approx(5e-6, rel=1e-3)


def test_window_average_of_ramp():
    t = jittered_time(120e-6, 500, 13)
    y = 1e-3 * t
    assert window_average(t, y, 10e-6) == pytest.approx(1e-3 * 115e-6, rel=1e-9)


@pytest.mark.parametrize("span", [40e-6, 90e-6, 99.9e-6])
def test_window_average_record_too_short(span):
    t = np.linspace(0.0, span, 100)
    with pytest.raises(MeasureError, match="at least 100 us"):
        window_average(t, np.ones_like(t), 10e-6, min_record=100e-6)


def test_window_average_record_of_the_minimum_passes():
    t = np.linspace(0.0, 100e-6, 1001)
    assert window_average(t, 2.0 * np.ones_like(t), 10e-6, min_record=100e-6) == pytest.approx(2.0)


def test_window_average_record_shorter_than_window():
    t = np.linspace(0.0, 8e-6, 100)
    with pytest.raises(MeasureError, match="at least 10 us"):
        window_average(t, np.ones_like(t), 10e-6)


def test_noise_white():
    f = sweep(per_decade=10, start=100.0, stop=1e6)
    density = np.full_like(f, 20e-12)
    assert integrate_noise(f, density, 1e3, 150e3) == pytest.approx(20e-12 * math.sqrt(149e3), rel=1e-9)


def test_noise_flicker():
    f = sweep(per_decade=50, start=100.0, stop=1e6)
    density = np.sqrt(1e-20 / f)
    assert integrate_noise(f, density, 1e3, 150e3) == pytest.approx(math.sqrt(1e-20 * math.log(150)), rel=2e-3)


def test_noise_band_excludes_outside():
    f = sweep(per_decade=10, start=100.0, stop=1e6)
    density = np.where((f > 500.0) & (f < 300e3), 10e-12, 1e-9)
    assert integrate_noise(f, density, 1e3, 150e3) == pytest.approx(10e-12 * math.sqrt(149e3), rel=1e-9)


def test_noise_sweep_must_cover_band():
    f = sweep(per_decade=10, start=2e3, stop=1e6)
    with pytest.raises(MeasureError, match="does not cover"):
        integrate_noise(f, np.ones_like(f), 1e3, 150e3)
    f = sweep(per_decade=10, start=100.0, stop=100e3)
    with pytest.raises(MeasureError, match="does not cover"):
        integrate_noise(f, np.ones_like(f), 1e3, 150e3)


def test_noise_refuses_swapped_columns():
    f = sweep(per_decade=10, start=100.0, stop=1e6)
    with pytest.raises(MeasureError, match="strictly increasing"):
        integrate_noise(np.full_like(f, 20e-12), f, 1e3, 150e3)


def test_noise_empty_band():
    f = sweep(per_decade=10, start=100.0, stop=1e6)
    with pytest.raises(MeasureError, match="band is empty"):
        integrate_noise(f, np.ones_like(f), 150e3, 1e3)


def test_band_peak_inside():
    f = sweep(per_decade=40, start=1e3, stop=1e7)
    mag = 1e-6 / np.sqrt(1.0 + (2.0 * (f / 150e3 - 150e3 / f)) ** 2)
    peak, where = band_peak(f, mag, 10e3, 1e6)
    assert peak == pytest.approx(1e-6, rel=1e-3)
    assert where == pytest.approx(150e3, rel=0.03)


def test_band_peak_at_an_edge_is_interpolated():
    # rising through the top edge, so the worst sits at 1 MHz between two points
    f = sweep(per_decade=7, start=1e3, stop=1e7)
    peak, where = band_peak(f, f * 1e-12, 10e3, 1e6)
    assert where == pytest.approx(1e6)
    assert peak == pytest.approx(1e-6, rel=1e-9)


def test_band_peak_picks_the_larger_of_two():
    f = sweep(per_decade=40, start=1e3, stop=1e7)
    near_30k = np.abs(f / 30e3 - 1) < 0.05
    near_300k = np.abs(f / 300e3 - 1) < 0.05
    for low, high in ((2e-6, 3e-6), (3e-6, 2e-6)):
        mag = np.where(near_30k, low, np.where(near_300k, high, 1e-7))
        peak, where = band_peak(f, mag, 10e3, 1e6)
        assert peak == pytest.approx(3e-6)
        assert where == pytest.approx(300e3 if high > low else 30e3, rel=0.05)


def test_band_peak_sweep_must_cover_band():
    f = sweep(per_decade=10, start=20e3, stop=1e7)
    with pytest.raises(MeasureError, match="does not cover"):
        band_peak(f, np.ones_like(f), 10e3, 1e6)


def test_band_peak_refuses_swapped_columns():
    f = sweep(per_decade=10, start=1e3, stop=1e7)
    with pytest.raises(MeasureError, match="strictly increasing"):
        band_peak(np.full_like(f, 1e-6), f, 10e3, 1e6)


def test_band_peak_empty_band():
    f = sweep(per_decade=10, start=1e3, stop=1e7)
    with pytest.raises(MeasureError, match="band is empty"):
        band_peak(f, np.ones_like(f), 1e6, 10e3)


def test_line_intercept_sign():
    x = np.array([1e-6, 4e-6])
    assert line_intercept(x, 0.9 * x + 12e-9) == pytest.approx(12e-9 / 0.9, rel=1e-9)
    assert line_intercept(x, 0.9 * x - 12e-9) == pytest.approx(-12e-9 / 0.9, rel=1e-9)


def test_line_intercept_least_squares():
    x = np.array([1e-6, 1e-6, 4e-6, 4e-6])
    y = np.array([1.0e-6, 1.2e-6, 4.0e-6, 4.2e-6])
    assert line_intercept(x, y) == pytest.approx(0.1e-6, rel=1e-6)


def test_line_intercept_swapped_reads_the_other_axis():
    # with x and y exchanged the fit returns -b on the y scale instead of b / a on the x scale
    x = np.array([1e-6, 4e-6])
    assert line_intercept(0.9 * x + 12e-9, x) == pytest.approx(-12e-9, rel=1e-9)


def test_line_intercept_columns_differ():
    with pytest.raises(MeasureError, match="differ in length"):
        line_intercept([1e-6, 4e-6], [1e-6, 4e-6, 5e-6])


@pytest.mark.parametrize("level", [0.0, 0.7e-6, 3.3e-7])
def test_line_intercept_flat_output(level):
    x = np.array([1e-6, 2e-6, 4e-6])
    with pytest.raises(MeasureError, match="slope is zero"):
        line_intercept(x, np.full_like(x, level))


def test_line_intercept_needs_two_inputs():
    with pytest.raises(MeasureError, match="two distinct"):
        line_intercept([1e-6, 1e-6], [1e-6, 1.1e-6])


# Worst-of picks

def test_trim_steps():
    steps = trim_steps([100.0, 110.0, 120.0, 130.0, 140.0, 150.0, 160.0, 170.0])
    assert steps.max_step_pct == pytest.approx(10.0)
    assert steps.low_pct == pytest.approx(100 * (100 / 140 - 1))
    assert steps.high_pct == pytest.approx(100 * (170 / 140 - 1))


@pytest.mark.parametrize(
    "fc, largest",
    [
        ([100.0, 101.0, 102.0, 103.0, 104.0, 105.0, 106.0, 120.0], 100 * (120 / 106 - 1)),
        ([120.0, 106.0, 105.0, 104.0, 103.0, 102.0, 101.0, 100.0], 100 * (1 - 106 / 120)),
        ([100.0, 120.0, 121.0, 122.0, 123.0, 124.0, 125.0, 126.0], 20.0),
    ],
)
def test_trim_largest_step_anywhere(fc, largest):
    assert trim_steps(fc).max_step_pct == pytest.approx(largest)


def test_trim_steps_in_reverse_order():
    steps = trim_steps([170.0, 160.0, 150.0, 140.0, 130.0, 120.0, 110.0, 100.0])
    assert steps.low_pct == pytest.approx(100 * (170 / 130 - 1))
    assert steps.high_pct == pytest.approx(100 * (100 / 130 - 1))


def test_trim_needs_two_positive_codes():
    with pytest.raises(MeasureError, match="at least two codes"):
        trim_steps([146.0], centre=0)
    with pytest.raises(MeasureError, match="at or below zero"):
        trim_steps([100.0, 110.0, 0.0, 130.0, 140.0, 150.0, 160.0, 170.0])


def test_trim_centre_code():
    fc = [100.0, 110.0, 120.0, 130.0, 140.0, 150.0, 160.0, 170.0]
    assert trim_steps(fc, centre=3).low_pct == pytest.approx(100 * (100 / 130 - 1))
    with pytest.raises(MeasureError, match="outside codes"):
        trim_steps(fc, centre=8)


@pytest.mark.parametrize("values", [[140.0, 150.0], [150.0, 140.0]])
def test_drift_takes_largest(values):
    assert drift_percent(146.0, values) == pytest.approx(100 * (1 - 140 / 146))


@pytest.mark.parametrize("values", [[152.0, 145.0], [145.0, 152.0]])
def test_drift_takes_largest_above(values):
    assert drift_percent(146.0, values) == pytest.approx(100 * (152 / 146 - 1))


def test_drift_needs_a_reference_and_values():
    with pytest.raises(MeasureError, match="reference at or below zero"):
        drift_percent(0.0, [140.0])
    with pytest.raises(MeasureError, match="no values"):
        drift_percent(146.0, [])

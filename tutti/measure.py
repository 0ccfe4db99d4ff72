"""Measurements on simulated sweeps and transients."""

from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """A measurement finds no answer in the data it was given."""


class TrimSteps(NamedTuple):
    max_step_pct: float
    low_pct: float
    high_pct: float


# Input checks

def _sweep(f, *curves):
    f = np.asarray(f, dtype=float)
    curves = [np.asarray(curve, dtype=float) for curve in curves]
    if f.ndim != 1 or len(f) < 2:
        raise MeasureError("sweep needs at least two points")
    if any(curve.shape != f.shape for curve in curves):
        raise MeasureError("sweep columns differ in length")
    if np.any(f <= 0):
        raise MeasureError("sweep has a frequency at or below zero")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("sweep frequencies are not strictly increasing")
    return (f, *curves)


def _record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("record needs at least two points")
    if y.shape != t.shape:
        raise MeasureError("record columns differ in length")
    if np.any(np.diff(t) < 0):
        raise MeasureError("record time runs backwards")
    if t[-1] <= t[0]:
        raise MeasureError("record spans no time")
    return t, y


def _trapezoid(x, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def _format_hz(frequency):
    return f"{frequency:.4g} Hz"


# Frequency response

def to_db(mag):
    mag = np.asarray(mag, dtype=float)
    if np.any(mag <= 0):
        raise MeasureError("magnitude at or below zero, no dB value")
    return 20.0 * np.log10(mag)


def _fall_through(x, y, level, start, step):
    """Walk from index `start` by `step` to where y first drops to `level`.

    Returns x interpolated between that point and the one before it, or None
    when the walk runs off the end.
    """
    index = start
    while 0 <= index < len(y):
        if y[index] <= level:
            before = index - step
            if not 0 <= before < len(y) or y[before] <= level:
                raise MeasureError("response is already below the level where the search starts")
            fraction = (level - y[before]) / (y[index] - y[before])
            return x[before] + fraction * (x[index] - x[before])
        index += step
    return None


def cutoff_3db(f, mag, ref_freq=1e3, drop_db=3.0):
    """First frequency above ref_freq where mag is drop_db below its value there."""
    f, mag = _sweep(f, mag)
    log_f = np.log10(f)
    level_db = to_db(mag)

    if not f[0] <= ref_freq <= f[-1]:
        raise MeasureError(
            f"sweep {_format_hz(f[0])} to {_format_hz(f[-1])} does not contain "
            f"the reference {_format_hz(ref_freq)}"
        )
    ref_db = np.interp(np.log10(ref_freq), log_f, level_db)
    target = ref_db - drop_db

    start = int(np.searchsorted(f, ref_freq, side="right"))
    crossing = _fall_through(log_f, level_db, target, start, 1)
    if crossing is None:
        raise MeasureError(
            f"response never falls {drop_db:g} dB below its value at {_format_hz(ref_freq)}"
        )

    # A band-pass or a peaking response also falls through the level somewhere, far from any
    # low-pass edge, so a rise of more than drop_db above the reference is refused.
    before = f < 10.0 ** crossing
    rise = float(np.max(level_db[before]) - ref_db)
    if rise > drop_db:
        raise MeasureError(
            f"response rises {rise:.3g} dB above its value at {_format_hz(ref_freq)}, not a low-pass"
        )
    return float(10.0 ** crossing)


def quadrature_frequency(f, re, im):
    """Frequency where a low-pass lags its value at the sweep's start by 90 degrees.

    The lag counts from the nearest of 0 and 180 degrees at the sweep's start, so a response that
    starts inverted reads the same. Interpolated in log frequency.
    """
    f, re, im = _sweep(f, re, im)
    response = re + 1j * im
    if np.any(np.abs(response) == 0):
        raise MeasureError("response is zero at some frequency")
    start = float(np.angle(response[0]))
    reference = np.pi * round(start / np.pi)
    lag = -np.degrees(np.unwrap(np.angle(response)) - reference)
    if abs(lag[0]) > 20.0:
        raise MeasureError(f"sweep starts {lag[0]:.3g} degrees from a low-pass phase, too close to quadrature")
    above = np.flatnonzero(lag >= 90.0)
    if len(above) == 0:
        raise MeasureError(f"phase lag reaches only {np.max(lag):.3g} degrees, never 90")
    index = int(above[0])
    log_f = np.log10(f)
    fraction = (90.0 - lag[index - 1]) / (lag[index] - lag[index - 1])
    return float(10.0 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1])))


def bandpass_peak(f, mag):
    """Peak of a band-pass response as (frequency, dB), refined by a parabola."""
    f, mag = _sweep(f, mag)
    log_f = np.log10(f)
    level_db = to_db(mag)

    index = int(np.argmax(level_db))
    if index == 0 or index == len(f) - 1:
        raise MeasureError(f"band-pass peak lies at the sweep end ({_format_hz(f[index])})")

    # Centre on the maximum to keep the fit well conditioned. argmax takes the first of equal
    # values, so the point before it is strictly lower and the parabola always opens downwards.
    x = log_f[index - 1:index + 2] - log_f[index]
    y = level_db[index - 1:index + 2]
    curvature, slope, offset = np.polyfit(x, y, 2)
    vertex = -slope / (2.0 * curvature)
    peak_db = offset - slope * slope / (4.0 * curvature)
    return float(10.0 ** (log_f[index] + vertex)), float(peak_db)


def bandpass_q(f, mag, drop_db=3.0):
    """Peak frequency over the bandwidth between the two drop_db edges."""
    f, mag = _sweep(f, mag)
    log_f = np.log10(f)
    level_db = to_db(mag)

    peak_freq, peak_db = bandpass_peak(f, mag)
    target = peak_db - drop_db
    index = int(np.argmax(level_db))

    lower = _fall_through(log_f, level_db, target, index, -1)
    upper = _fall_through(log_f, level_db, target, index, 1)
    if lower is None:
        raise MeasureError(f"band-pass response never falls {drop_db:g} dB below its peak at the low end")
    if upper is None:
        raise MeasureError(f"band-pass response never falls {drop_db:g} dB below its peak at the high end")
    return float(peak_freq / (10.0 ** upper - 10.0 ** lower))


def _loop_gain(f, re, im):
    f, re, im = _sweep(f, re, im)
    if re[0] <= 0:
        raise MeasureError(f"loop gain is not positive real at {_format_hz(f[0])} (re = {re[0]:.4g})")
    loop = re + 1j * im
    return f, loop, to_db(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def phase_margin(f, re, im):
    """Smallest phase margin in degrees over every crossing of abs(T) through 1.

    A loop gain that rises back above 1 at high frequency counts again there, because a phase past
    -180 degrees at such a crossing oscillates as surely as one at the first fall.
    """
    f, loop, gain_db, phase = _loop_gain(f, re, im)
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain is not above 1 at {_format_hz(f[0])} (abs = {abs(loop[0]):.4g})")
    if gain_db[-1] >= 0:
        raise MeasureError(
            f"loop gain never falls below 1 for good up to {_format_hz(f[-1])} (abs = {abs(loop[-1]):.4g})"
        )

    log_f = np.log10(f)
    margins = []
    for index in np.flatnonzero(np.sign(gain_db[:-1]) != np.sign(gain_db[1:])):
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        at = log_f[index] + share * (log_f[index + 1] - log_f[index])
        margins.append(180.0 + np.interp(at, log_f, phase))
    return float(min(margins))


def gain_margin(f, re, im):
    """Smallest gain margin in dB over every crossing of the phase of T through -180 degrees.

    Every odd multiple of 180 degrees counts, so a phase that wraps past -540 degrees is judged
    there too. A sweep whose phase never gets there cannot show a margin, and is refused rather
    than passed.
    """
    f, loop, gain_db, phase = _loop_gain(f, re, im)

    # np.unwrap keeps each step within 180 degrees, so a step passes one odd multiple at most.
    turns = np.floor((phase + 180.0) / 360.0)
    margins = []
    for index in np.flatnonzero(turns[:-1] != turns[1:]):
        level = 360.0 * max(turns[index], turns[index + 1]) - 180.0
        share = (level - phase[index]) / (phase[index + 1] - phase[index])
        margins.append(-(gain_db[index] + share * (gain_db[index + 1] - gain_db[index])))
    if not margins:
        raise MeasureError(
            f"loop phase never reaches -180 degrees up to {_format_hz(f[-1])} "
            f"(last {phase[-1]:.4g} degrees), so the sweep shows no gain margin"
        )
    return float(min(margins))


# Time records

def _harmonic_amplitudes(t, y, freq, orders, periods, min_periods, points_per_period):
    """Amplitudes of the given harmonics and the ac rms over the last whole periods."""
    t, y = _record(t, y)
    orders = list(orders)
    period = 1.0 / freq
    span = t[-1] - t[0]

    if span < min_periods * period * (1.0 - 1e-9):
        raise MeasureError(
            f"record spans {span * 1e6:.4g} us, shorter than {min_periods} periods "
            f"of {_format_hz(freq)}"
        )
    if max(orders) >= points_per_period // 2:
        raise MeasureError(f"harmonic {max(orders)} is beyond the resampling limit")

    # Resample the last whole periods, so every harmonic falls on its own DFT bin.
    count = periods * points_per_period
    grid = t[-1] - periods * period + np.arange(count) * (period / points_per_period)
    window = np.interp(grid, t, y)
    spectrum = np.fft.rfft(window)
    amplitudes = np.array([2.0 * abs(spectrum[periods * order]) / count for order in orders])
    return amplitudes, float(np.std(window))


def tone_amplitude(t, y, freq, periods=10, min_periods=12, points_per_period=256):
    """Amplitude of the component at freq over the last whole periods."""
    amplitudes, _ = _harmonic_amplitudes(t, y, freq, [1], periods, min_periods, points_per_period)
    return float(amplitudes[0])


# Below this share of the record's ac rms the tone at freq is not the fundamental of anything, and
# a THD relative to it would only measure leakage.
FUNDAMENTAL_SHARE = 0.1


def thd_percent(t, y, freq, harmonics=range(2, 11), periods=10, min_periods=12,
                points_per_period=256):
    """Total harmonic distortion in percent of the fundamental."""
    orders = [1, *harmonics]
    amplitudes, ac_rms = _harmonic_amplitudes(t, y, freq, orders, periods, min_periods, points_per_period)
    fundamental = amplitudes[0]
    if fundamental / np.sqrt(2.0) <= FUNDAMENTAL_SHARE * ac_rms:
        raise MeasureError(
            f"no fundamental at {_format_hz(freq)} (amplitude {fundamental:.4g} "
            f"against {ac_rms:.4g} rms in the record)"
        )
    return float(100.0 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental)


def first_crossing(t, y, level):
    """First time y reaches level from below, interpolated."""
    t, y = _record(t, y)
    reached = np.nonzero(y >= level)[0]
    if len(reached) == 0:
        raise MeasureError(f"signal never reaches {level:.4g} (largest value {np.max(y):.4g})")
    index = int(reached[0])
    if index == 0:
        return float(t[0])
    fraction = (level - y[index - 1]) / (y[index] - y[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def settle_time(t, y, target, band, start, min_after=10e-6):
    """Time from start until y stays within band * abs(target) of target.

    The settling instant is the last exit from the band, interpolated to the
    band edge. A result before start counts as zero.
    """
    t, y = _record(t, y)
    if target == 0:
        raise MeasureError("settling target is zero, so the band is empty")
    tolerance = band * abs(target)

    remaining = t[-1] - start
    if remaining < min_after * (1.0 - 1e-9):
        raise MeasureError(
            f"only {remaining * 1e6:.4g} us of record after {start * 1e6:.4g} us, "
            f"at least {min_after * 1e6:.4g} us needed"
        )

    outside = np.abs(y - target) > tolerance
    if outside[-1]:
        raise MeasureError(
            f"signal ends at {y[-1]:.4g}, outside the {100 * band:g}% band around {target:.4g}"
        )
    if not outside.any():
        return max(0.0, float(t[0] - start))

    index = int(np.nonzero(outside)[0][-1])
    edge = target + np.sign(y[index] - target) * tolerance
    fraction = (edge - y[index]) / (y[index + 1] - y[index])
    settled = t[index] + fraction * (t[index + 1] - t[index])
    return max(0.0, float(settled - start))


def window_average(t, y, window, min_record=0.0):
    """Trapezoidal mean of y over the last `window` seconds of the record."""
    t, y = _record(t, y)
    span = t[-1] - t[0]
    if span < max(window, min_record) * (1.0 - 1e-9):
        raise MeasureError(
            f"record spans {span * 1e6:.4g} us, at least {max(window, min_record) * 1e6:.4g} us needed"
        )

    begin = max(t[-1] - window, t[0])
    later = t > begin
    grid = np.concatenate(([begin], t[later]))
    values = np.concatenate(([np.interp(begin, t, y)], y[later]))
    return _trapezoid(grid, values) / (t[-1] - begin)


def _in_band(f, y, f_low, f_high, band):
    """y on the sweep points inside f_low to f_high, interpolated at both edges."""
    if f_low >= f_high:
        raise MeasureError(f"{band} is empty")
    if f[0] > f_low * (1.0 + 1e-9) or f[-1] < f_high * (1.0 - 1e-9):
        raise MeasureError(
            f"sweep {_format_hz(f[0])} to {_format_hz(f[-1])} does not cover "
            f"{_format_hz(f_low)} to {_format_hz(f_high)}"
        )
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate(([f_low], f[inside], [f_high]))
    return grid, np.interp(grid, f, y)


def band_peak(f, mag, f_low, f_high):
    """Largest magnitude over f_low to f_high, with its frequency, interpolated at the band edges."""
    f, mag = _sweep(f, mag)
    if np.any(mag < 0):
        raise MeasureError("magnitude below zero")
    grid, values = _in_band(f, mag, f_low, f_high, "band")
    index = int(np.argmax(values))
    return float(values[index]), float(grid[index])


# Spectra and fits

def integrate_noise(f, density, f_low, f_high):
    """RMS value of a spectral density integrated from f_low to f_high."""
    f, density = _sweep(f, density)
    grid, power = _in_band(f, density ** 2, f_low, f_high, "noise band")
    return float(np.sqrt(_trapezoid(grid, power)))


def line_intercept(x, y):
    """Least-squares line y = a x + b, returned as the intercept b / a on the x scale."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape:
        raise MeasureError("fit columns differ in length")
    if len(np.unique(x)) < 2:
        raise MeasureError("line fit needs at least two distinct x values")

    design = np.column_stack((x, np.ones_like(x)))
    (slope, intercept), *_ = np.linalg.lstsq(design, y, rcond=None)

    # A flat y leaves a slope of rounding noise, not an exact zero.
    if abs(slope) * np.ptp(x) <= 1e-9 * np.max(np.abs(y)):
        raise MeasureError("fitted slope is zero: y does not follow x")
    return float(intercept / slope)


# Worst-of picks

def trim_steps(fc_by_code, centre=4):
    """Largest adjacent step and the span of the end codes around the centre code."""
    fc = np.asarray(fc_by_code, dtype=float)
    if len(fc) < 2:
        raise MeasureError("trim needs at least two codes")
    if not 0 <= centre < len(fc):
        raise MeasureError(f"centre code {centre} is outside codes 0 to {len(fc) - 1}")
    if np.any(fc <= 0):
        raise MeasureError("trim cutoff at or below zero")

    steps = 100.0 * np.abs(fc[1:] / fc[:-1] - 1.0)
    return TrimSteps(
        max_step_pct=float(np.max(steps)),
        low_pct=float(100.0 * (fc[0] / fc[centre] - 1.0)),
        high_pct=float(100.0 * (fc[-1] / fc[centre] - 1.0)),
    )


def drift_percent(reference, values):
    """Largest deviation of values from reference, in percent."""
    if reference <= 0:
        raise MeasureError("drift reference at or below zero")
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("no values to compare")
    return float(np.max(100.0 * np.abs(values / reference - 1.0)))

"""Parameters of the Verilog-A model from block runs of the transistors."""

import itertools
import math
from typing import NamedTuple

import numpy as np

from tutti.measure import MeasureError
from tutti.post import BOLTZMANN_OVER_CHARGE, ZERO_CELSIUS

# A law must follow its sweep this closely, as a share of the sweep's largest current.
LAW_FIT_TOLERANCE = 0.01


class Law(NamedTuple):
    """EKV drain current of one device: is * ln(1 + exp((v - vt) / (2 n ut)))^2."""

    specific_current: float
    threshold: float
    slope_factor: float
    offset: float = 0.0

    def current(self, v, ut):
        x = (np.asarray(v, dtype=float) - self.threshold) / (2.0 * self.slope_factor * ut)
        f = np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))
        return self.specific_current * f * f

    def conductance(self, v, ut):
        x = (float(v) - self.threshold) / (2.0 * self.slope_factor * ut)
        f = x if x > 40.0 else math.log1p(math.exp(x))
        sigmoid = 1.0 / (1.0 + math.exp(-x)) if x > -700 else 0.0
        return self.specific_current * 2.0 * f * sigmoid / (2.0 * self.slope_factor * ut)


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + ZERO_CELSIUS)


def _simplex(cost, start, steps, iterations=400):
    # Nelder-Mead with a fixed count, enough for the two shape parameters of a law
    points = [np.asarray(start, dtype=float)]
    for axis, step in enumerate(steps):
        point = points[0].copy()
        point[axis] += step
        points.append(point)
    values = [cost(p) for p in points]

    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        worst = points[-1]

        reflected = centre + (centre - worst)
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2.0 * (centre - worst)
            expanded_value = cost(expanded)
            if expanded_value < value:
                reflected, value = expanded, expanded_value
            points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (worst - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                best = points[0]
                points = [best] + [best + 0.5 * (p - best) for p in points[1:]]
                values = [values[0]] + [cost(p) for p in points[1:]]

    best = int(np.argmin(values))
    return points[best], values[best]


def fit_law(v, current, ut, scale=1.0, with_offset=False):
    """Fit an EKV law so that scale * (law(v) - offset) follows the measured current.

    For a given threshold and slope factor the specific current and the offset are a linear
    least-squares fit, so the simplex searches two parameters only.
    """
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.shape != current.shape or v.size < 5:
        raise MeasureError(f"a law needs at least 5 matching points, got {v.size} and {current.size}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise MeasureError("a law sweep holds a value that is not finite")
    if np.any(np.diff(v) <= 0) and np.any(np.diff(v) >= 0):
        raise MeasureError("a law sweep is not monotonic in voltage")
    span = float(np.max(np.abs(current)))
    if not span > 0:
        raise MeasureError("a law sweep carries no current")

    # In strong inversion the slope factor trades against the specific current, so it is held
    # to its physical range and may come to rest at an end of it.
    def solve(params):
        threshold, slope_factor = params
        if not 1.0 <= slope_factor <= 3.0:
            return None
        shape = Law(1.0, threshold, slope_factor).current(v, ut) * scale
        columns = [shape, -np.full_like(v, scale)] if with_offset else [shape]
        matrix = np.stack(columns, axis=1)
        coefficients, *_ = np.linalg.lstsq(matrix, current, rcond=None)
        residual = matrix @ coefficients - current
        return coefficients, float(np.sqrt(np.mean(residual**2)))

    def cost(params):
        solved = solve(params)
        return math.inf if solved is None else solved[1]

    start = [float(np.min(v)) - 0.05, 1.4]
    params, rms = _simplex(cost, start, [0.05, 0.2])
    params, rms = _simplex(cost, params, [0.01, 0.05])
    solved = solve(params)
    if solved is None or not math.isfinite(rms):
        raise MeasureError("the law fit did not converge")
    coefficients, rms = solved
    if rms > LAW_FIT_TOLERANCE * span:
        raise MeasureError(
            f"the law misses its sweep by {100 * rms / span:.3g}% rms of the largest current"
        )
    if not coefficients[0] > 0:
        raise MeasureError("the law fit gives no specific current")
    offset = float(coefficients[1]) if with_offset else 0.0
    return Law(float(coefficients[0]), float(params[0]), float(params[1]), offset)


def _noise_band(f, density, f_high, least):
    # frequencies and noise powers up to f_high, refusing a short or garbled sweep
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape:
        raise MeasureError("noise frequencies and densities differ in length")
    band = f <= f_high
    if np.count_nonzero(band) < least:
        raise MeasureError(f"fewer than {least} noise points at or below {f_high:g} Hz")
    f, density = f[band], density[band]
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(f > 0)):
        raise MeasureError("a noise density is zero, negative or not finite")
    return f, density**2


def _column_norms(matrix):
    # Columns differ by twenty decades, so each is brought to unit length before a fit.
    norms = np.linalg.norm(matrix, axis=0)
    if not np.all(norms > 0):
        raise MeasureError("a noise fit column is all zero")
    return norms


def _scaled_lstsq(matrix, target):
    norms = _column_norms(matrix)
    solution, *_ = np.linalg.lstsq(matrix / norms, target, rcond=None)
    return solution / norms


def _nonnegative_lstsq(matrix, target):
    """Least squares with every coefficient at or above zero, for a handful of columns.

    Every subset of columns is solved on its own, and the best one whose coefficients are all
    positive wins, with the columns left out at zero.
    """
    norms = _column_norms(matrix)
    scaled = matrix / norms
    count = scaled.shape[1]
    best, best_residual = np.zeros(count), float(np.linalg.norm(target))
    for size in range(1, count + 1):
        for columns in itertools.combinations(range(count), size):
            part, *_ = np.linalg.lstsq(scaled[:, columns], target, rcond=None)
            if not np.all(part > 0):
                continue
            solution = np.zeros(count)
            solution[list(columns)] = part
            residual = float(np.linalg.norm(scaled @ solution - target))
            if residual < best_residual:
                best, best_residual = solution, residual
    return best / norms


def fit_noise(f, density, f_high):
    """White and flicker parts of a current noise density in A/sqrt(Hz), up to f_high.

    Returns (white in A^2/Hz, flicker in A^2 at 1 Hz) from a fit of S = white + flicker / f
    that weighs every point by its own size.
    """
    f, power = _noise_band(f, density, f_high, 4)

    matrix = np.stack([1.0 / power, 1.0 / (f * power)], axis=1)
    white, flicker = _scaled_lstsq(matrix, np.ones_like(f))
    if not (white > 0 and flicker >= 0):
        raise MeasureError("the noise fit gives a negative density")
    return float(white), float(flicker)


def value_at(f, y, frequency):
    """The value of a sweep at one of its own frequencies."""
    f = np.asarray(f, dtype=float)
    index = int(np.argmin(np.abs(np.log(f / frequency))))
    if abs(f[index] / frequency - 1.0) > 1e-3:
        raise MeasureError(f"sweep holds no point at {frequency:g} Hz")
    return float(np.asarray(y, dtype=float)[index])


class Admittances(NamedTuple):
    """Small-signal terms of the two nodes, in siemens and farads."""

    x1_total: float
    x1_to_x2: float
    x2_total: float
    x2_to_x1: float
    c_x1: float
    c_x2: float
    c_x1_to_x2: float
    c_x2_to_x1: float


def admittances(x1, x2, f_low, f_mid):
    """Node terms from the X1 run (X2 shorted) and the X2 run (X1 shorted).

    Conductances are read at f_low and capacitances at f_mid, from the imaginary parts over
    omega. x1 and x2 hold the columns of the two runs as dictionaries of arrays.
    """
    w = 2.0 * math.pi * f_mid
    return Admittances(
        x1_total=value_at(x1["frequency"], x1["y11_re"], f_low),
        x1_to_x2=value_at(x1["frequency"], x1["y21_re"], f_low),
        x2_total=value_at(x2["frequency"], x2["y22_re"], f_low),
        x2_to_x1=-value_at(x2["frequency"], x2["y12_re"], f_low),
        c_x1=value_at(x1["frequency"], x1["y11_im"], f_mid) / w,
        c_x2=value_at(x2["frequency"], x2["y22_im"], f_mid) / w,
        c_x1_to_x2=value_at(x1["frequency"], x1["y21_im"], f_mid) / w,
        c_x2_to_x1=value_at(x2["frequency"], x2["y12_im"], f_mid) / w,
    )




class LoopNoise(NamedTuple):
    """Fit of the closed-loop input noise: shares of the node sources and the F source."""

    white_share: float
    flicker_share: float
    f_white: float


def loop_noise_shares(f, input_density, x1, x2, x2_to_input, lowpass, f_high):
    """Shares of the node noise that reach the input in the closed loop, and the noise at F.

    x1 and x2 are (white, flicker) pairs of the two nodes' short-circuit noise, x2_to_input(f)
    the squared gain from X2 to the input and lowpass(f) the complex LP gain. A current at F
    splits between the feedback and ilp, so it reaches the input as half of (1/H - 1). Fits
    S_in = a_w (w1 + |H2|^2 w2) + a_f (k1 + |H2|^2 k2) / f + w_f |1/H - 1|^2 / 4 up to f_high.
    The shares are held at or above zero. The noise of the filtered bias lines follows none of the
    three terms and can pull a free fit below zero, which the model would take as negative noise.
    """
    f, power = _noise_band(f, input_density, f_high, 6)
    gain = np.asarray(x2_to_input(f), dtype=float)
    columns = [
        x1[0] + gain * x2[0],
        (x1[1] + gain * x2[1]) / f,
        np.abs(1.0 / np.asarray(lowpass(f)) - 1.0) ** 2 / 4.0,
    ]
    matrix = np.stack([column / power for column in columns], axis=1)
    white_share, flicker_share, f_white = _nonnegative_lstsq(matrix, np.ones_like(f))
    if not (white_share > 0 and flicker_share > 0 and f_white >= 0):
        raise MeasureError("the closed-loop noise fit gives a share at or below zero")
    return LoopNoise(float(white_share), float(flicker_share), float(f_white))

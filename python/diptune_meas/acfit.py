"""Centre frequency, gain and -3 dB bandwidth of a bandpass from AC data."""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, minimize_scalar


class FitError(ValueError):
    pass


def _checked(frequency, response):
    frequency = np.asarray(frequency)
    response = np.asarray(response)
    if frequency.ndim != 1 or response.ndim != 1 or len(frequency) != len(response):
        raise FitError("frequency and response must be 1-D arrays of one length")
    if len(frequency) < 5:
        raise FitError(f"{len(frequency)} points are too few for a fit")
    if np.iscomplexobj(frequency):
        if np.any(np.abs(frequency.imag) > 0):
            raise FitError("frequency is complex: are the arguments swapped?")
        frequency = frequency.real
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise FitError("frequency or response holds NaN or infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequency must be positive and strictly increasing: are the arguments swapped?")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise FitError("response has zero magnitude")
    return frequency, 20 * np.log10(magnitude)


def _spline(frequency, decibels):
    return CubicSpline(np.log(frequency), decibels)


def fit(frequency, response):
    """f0 (peak of |H|), peak gain, -3 dB edges and bandwidth, all in the input's units."""
    frequency, decibels = _checked(frequency, response)
    spline = _spline(frequency, decibels)
    top = int(np.argmax(decibels))
    if top in (0, len(frequency) - 1):
        raise FitError(f"the peak lies at the end of the sweep ({frequency[top]:g})")
    x = np.log(frequency)
    found = minimize_scalar(lambda value: -spline(value), bounds=(x[top - 1], x[top + 1]), method="bounded",
                            options={"xatol": 1e-9})
    centre, peak = float(found.x), float(-found.fun)
    level = peak - 10 * np.log10(2)
    edges = []
    for side in (range(top, -1, -1), range(top, len(x))):
        beyond = next((index for index in side if decibels[index] < level), None)
        if beyond is None:
            raise FitError("the response does not fall by 3 dB on both sides of the peak within the sweep")
        inside = beyond + 1 if beyond < top else beyond - 1
        low, high = sorted((x[beyond], x[inside]))
        edges.append(brentq(lambda value: spline(value) - level, low, high, xtol=1e-12))
    f_low, f_high = float(np.exp(edges[0])), float(np.exp(edges[1]))
    return {"f0": float(np.exp(centre)), "peak_db": peak, "f_low": f_low, "f_high": f_high, "bandwidth": f_high - f_low}


def gain_db(frequency, response, at):
    """|H| in dB at one frequency inside the sweep."""
    frequency, decibels = _checked(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at:g} lies outside the sweep {frequency[0]:g} to {frequency[-1]:g}")
    return float(_spline(frequency, decibels)(np.log(at)))


def phase_at(frequency, response, at):
    """Phase in radians at one frequency, from the unwrapped phase."""
    frequency, _ = _checked(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at:g} lies outside the sweep {frequency[0]:g} to {frequency[-1]:g}")
    phase = np.unwrap(np.angle(np.asarray(response)))
    return float(CubicSpline(np.log(frequency), phase)(np.log(at)))


def nearest(values, target):
    """Index of the value nearest the target; the lower index wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise FitError("values must be a non-empty 1-D finite array")
    return int(np.argmin(np.abs(values - target)))


def monotonic(values):
    """1 if every value is above the one before it, else 0, and the smallest step."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise FitError("values must be a 1-D finite array of two or more")
    steps = np.diff(values)
    return int(np.all(steps > 0)), float(np.min(steps))

"""Worst-case picks over a scale, shared by every measurement."""

import numpy as np

from .errors import MeasureError


def worst(scale, values, pick):
    """Lowest (pick='min') or highest (pick='max') value and its scale point.

    Ties go to the first point.
    """
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.shape != values.shape or scale.ndim != 1 or scale.size == 0:
        raise MeasureError("worst-case pick needs two equal, non-empty vectors")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(scale))):
        raise MeasureError("worst-case pick over NaN or infinite values")
    if pick == "min":
        index = int(np.argmin(values))
    elif pick == "max":
        index = int(np.argmax(values))
    else:
        raise ValueError(f"unknown pick {pick!r}")
    return float(values[index]), float(scale[index])


def nearest(scale, target, tolerance=None):
    """Index of the point nearest target, optionally no further than tolerance."""
    scale = np.asarray(scale, dtype=float)
    index = int(np.argmin(np.abs(scale - target)))
    if tolerance is not None and abs(scale[index] - target) > tolerance:
        raise MeasureError(f"no point within {tolerance:g} of {target:g} "
                           f"(nearest is {scale[index]:g})")
    return index


def check_increasing(scale, what, path):
    if scale.size < 2 or np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: {what} scale is not strictly increasing")


def check_covers(scale, low, high, what, path):
    """Fail unless the scale spans low..high, allowing float rounding."""
    slack = 1e-9 * max(abs(low), abs(high))
    if scale[0] > low + slack or scale[-1] < high - slack:
        raise MeasureError(f"{path}: {what} runs {scale[0]:g} to {scale[-1]:g}, "
                           f"which does not cover {low:g} to {high:g}")


def inside(scale, low, high):
    """Mask of the points within low..high inclusive, allowing float rounding."""
    slack = 1e-9 * max(abs(low), abs(high))
    return (scale >= low - slack) & (scale <= high + slack)

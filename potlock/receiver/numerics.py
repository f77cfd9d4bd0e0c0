"""The model's error, and the root finding and interpolation that it repeats most."""

import math
from bisect import bisect_right

import numpy as np
from scipy.optimize._zeros import _brentq


class ModelError(ValueError):
    pass


def exponential(x):
    return float(np.exp(x))


# The locked cycle solves two edges and reads five tables for every start it tries, one value at a time. There
# scipy's brentq spends more in its wrapper, which tests every value for NaN with numpy, than in its loop,
# and numpy's interp more in its set-up than in its arithmetic. So root calls brentq's C loop directly,
# and interpolate repeats interp's arithmetic step for step; both return the same bits as the originals.
# The C loop's name is private, so pyproject.toml admits only the scipy releases that the model's tests
# and a fresh sizing have been run against. The public brentq made the sizing a third slower, and Brent's
# method in plain Python 60 % slower.

BRENT_RTOL = 4 * np.finfo(float).eps
BRENT_ITERATIONS = 100


def root(function, low, high, xtol):
    """brentq(function, low, high, xtol) through its C loop; function must raise on NaN itself."""
    return _brentq(function, low, high, xtol, BRENT_RTOL, BRENT_ITERATIONS, (), False, True)


def spaced(start, stop, count):
    """np.linspace for two floats, as a list of floats, since numpy's scalars would carry their slower
    arithmetic into every run of the cycle."""
    division = count - 1
    step = (stop - start) / division
    if step == 0:
        values = [index / division * (stop - start) + start for index in range(count)]
    else:
        values = [index * step + start for index in range(count)]
    values[-1] = stop
    return values


def interpolate(x, points, values):
    """np.interp at one point, over lists."""
    if math.isnan(x):
        return x
    index = bisect_right(points, x) - 1
    if index < 0:
        return values[0]
    if index == len(points) - 1 or points[index] == x:
        return values[index]
    slope = (values[index + 1] - values[index]) / (points[index + 1] - points[index])
    result = slope * (x - points[index]) + values[index]

    # numpy's retry where one side gives NaN
    if math.isnan(result):
        result = slope * (x - points[index + 1]) + values[index + 1]
        if math.isnan(result) and values[index] == values[index + 1]:
            result = values[index]
    return result


def bisect(function, low, high, steps=32):
    """Vectorised bisection of an increasing function of its argument."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    for _ in range(steps):
        middle = (low + high) / 2
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2

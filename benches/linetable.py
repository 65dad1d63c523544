"""D(vctrl) between the line table's points, read exactly as the model reads it."""

import numpy as np

from benchcommon import BenchError


def knot_slopes(x, y):
    """dy/dx at every point of the monotone cubic (Fritsch and Carlson) through x, y.

    y may carry more axes after the first (one column per band). Inner slopes are the weighted
    harmonic mean of the two secants, or zero where the secants differ in sign. End slopes come
    from the three-point formula, held to the end secant's sign and to three times it. Two points
    give the straight line.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.size < 2 or y.shape[0] != x.size:
        raise BenchError(f"a line table needs at least two vctrl points, not {x.size}")
    width = np.diff(x)
    if np.any(width <= 0) or not np.all(np.isfinite(x)):
        raise BenchError("the table's vctrl points must rise")
    if not np.all(np.isfinite(y)):
        raise BenchError("the table holds a value that is not a number")
    shape = (-1,) + (1,) * (y.ndim - 1)
    width = width.reshape(shape)
    secant = np.diff(y, axis=0) / width
    if x.size == 2:
        return np.concatenate([secant, secant])
    slopes = np.zeros_like(y)

    near, far = width[:-1], width[1:]
    first, second = 2 * far + near, far + 2 * near
    same = secant[:-1] * secant[1:] > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        inner = (first + second) / (first / secant[:-1] + second / secant[1:])
    slopes[1:-1] = np.where(same, inner, 0.0)

    def end(near, far, slope, next_slope):
        value = ((2 * near + far) * slope - near * next_slope) / (near + far)
        value = np.where(np.sign(value) != np.sign(slope), 0.0, value)
        steep = (np.sign(slope) != np.sign(next_slope)) & (np.abs(value) > np.abs(3 * slope))
        return np.where(steep, 3 * slope, value)

    slopes[0] = end(width[0], width[1], secant[0], secant[1])
    slopes[-1] = end(width[-1], width[-2], secant[-1], secant[-2])
    return slopes


def segment(x, at):
    """Segment index and position 0..1 in it, held at the table's ends."""
    x = np.asarray(x, dtype=float)
    at = np.clip(at, x[0], x[-1])
    i = np.clip(np.searchsorted(x, at) - 1, 0, x.size - 2)
    return i, (at - x[i]) / (x[i + 1] - x[i])


def value(x, y, slopes, at):
    """y at `at` on the cubic, flat past the table's ends as in the model."""
    x = np.asarray(x, dtype=float)
    i, t = segment(x, at)
    width = x[i + 1] - x[i]
    return ((2 * t**3 - 3 * t**2 + 1) * y[i] + (t**3 - 2 * t**2 + t) * width * slopes[i]
            + (3 * t**2 - 2 * t**3) * y[i + 1] + (t**3 - t**2) * width * slopes[i + 1])


def slope(x, y, slopes, at):
    """dy/dx at `at` on the cubic, zero past the table's ends."""
    x = np.asarray(x, dtype=float)
    i, t = segment(x, at)
    width = x[i + 1] - x[i]
    inside = (at >= x[0]) & (at <= x[-1])
    found = ((6 * t**2 - 6 * t) * (y[i] - y[i + 1]) / width
             + (3 * t**2 - 4 * t + 1) * slopes[i] + (3 * t**2 - 2 * t) * slopes[i + 1])
    return np.where(inside, found, 0.0)


class Line:
    """D(vctrl) of every band at the table's temperatures, and at temperatures between them
    linear in D, as the model interpolates.

    The cubic's slopes are fixed by the points alone, so Kd is continuous at every point, and a
    straight table stays straight.
    """

    def __init__(self, line_v, line_t, line_d):
        self.v = np.asarray(line_v, dtype=float)
        self.t = np.asarray(line_t, dtype=float)
        table = np.asarray(line_d, dtype=float)
        if table.ndim != 3 or table.shape[:2] != (self.t.size, self.v.size):
            raise BenchError("the line table has the wrong shape")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise BenchError("the line table must be positive")
        if np.any(np.diff(table, axis=1) >= 0):
            raise BenchError("the line table must fall with vctrl at every band")
        self.d = table
        self.slopes = np.array([knot_slopes(self.v, column) for column in table])

    def _weights(self, temp):
        if self.t.size == 1:
            return [(0, 1.0)]
        j = int(np.clip(np.searchsorted(self.t, temp) - 1, 0, self.t.size - 2))
        w = float(np.clip((temp - self.t[j]) / (self.t[j + 1] - self.t[j]), 0.0, 1.0))
        return [(j, 1.0 - w), (j + 1, w)]

    def delay(self, band, vctrl, temp):
        """D in s of `band` (an index or a slice) at vctrl and temp."""
        return sum(w * value(self.v, self.d[j][:, band], self.slopes[j][:, band], vctrl)
                   for j, w in self._weights(temp))

    def kd(self, band, vctrl, temp):
        """-dD/dvctrl in s/V."""
        return -sum(w * slope(self.v, self.d[j][:, band], self.slopes[j][:, band], vctrl)
                    for j, w in self._weights(temp))

    def crossing(self, band, period, temp, tolerance=1e-9):
        """vctrl in V where D = period, by bisection over the table's span, which holds the root
        since D falls monotonically."""
        low, high = self.v[0], self.v[-1]
        if not self.delay(band, high, temp) <= period <= self.delay(band, low, temp):
            raise BenchError(f"band {band} does not reach {period:g} s inside the line table")
        while high - low > tolerance:
            middle = 0.5 * (low + high)
            if self.delay(band, middle, temp) > period:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

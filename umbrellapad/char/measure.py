"""Measures on simulated waveforms (numpy), the way `meas` does them but with
every failure an error that names what was measured.

  cross(t, v, level, edge, after)   first crossing time after `after` (linear
                                    interpolation between the two samples)
  integ(t, y, a, b)                 trapezoidal integral over [a, b]
  peak(t, y, a, b, sign)            largest sample of sign*y over [a, b]
  value_at(t, v, at)                linear interpolation
A MeasureError carries cell, corner, vector and quantity."""
import math

import numpy as np


class MeasureError(Exception):
    def __init__(self, cell, corner, vector, quantity, why):
        self.cell, self.corner, self.vector, self.quantity, self.why = cell, corner, vector, quantity, why
        super().__init__(f"{cell} at {corner}, vector {vector}: {quantity}: {why}")

    def __reduce__(self):
        # rebuilt from its fields: raised in a pool worker, it reaches the parent intact
        # (the default pickling passes only the message and the pool breaks instead)
        return (MeasureError, (self.cell, self.corner, self.vector, self.quantity, self.why))


class Ctx:
    """Where a measure belongs (for its error message)."""

    def __init__(self, cell, corner, vector):
        self.cell, self.corner, self.vector = cell, corner, vector

    def fail(self, quantity, why):
        raise MeasureError(self.cell, self.corner, self.vector, quantity, why)

    def finite(self, quantity, x):
        if x is None or not math.isfinite(x):
            self.fail(quantity, f"not a number ({x})")
        return float(x)


def cross(ctx, q, t, v, level, edge, after=0.0, before=None):
    """Time of the first `edge` ('rise'/'fall') crossing of `level` after `after`."""
    i0 = int(np.searchsorted(t, after, side="left"))
    i1 = len(t) if before is None else int(np.searchsorted(t, before, side="right"))
    if i1 - i0 < 2:
        ctx.fail(q, f"no samples between {after:.4g} s and {before}")
    tt, vv = t[max(i0 - 1, 0):i1], v[max(i0 - 1, 0):i1]
    d = vv - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    idx = idx[tt[idx + 1] >= after]
    if not len(idx):
        ctx.fail(q, f"v never {edge}s through {level:.4g} V after {after:.4g} s"
                 + (f" before {before:.4g} s" if before is not None else ""))
    k = idx[0]
    t0, t1, a, b = tt[k], tt[k + 1], d[k], d[k + 1]
    x = t1 if b == a else t0 + (t1 - t0) * (-a) / (b - a)
    return ctx.finite(q, max(x, after))


def _window(t, a, b):
    i0 = int(np.searchsorted(t, a, side="left"))
    i1 = int(np.searchsorted(t, b, side="right"))
    return i0, i1


def integ(ctx, q, t, y, a, b):
    """Trapezoidal integral of y over [a, b] (end points interpolated)."""
    eps = 1e-9 * max(abs(t[-1]), 1e-12)
    b = min(b, t[-1]) if b <= t[-1] + eps else b
    if not (t[0] <= a < b <= t[-1]):
        ctx.fail(q, f"window [{a:.4g}, {b:.4g}] s outside the run [{t[0]:.4g}, {t[-1]:.4g}] s")
    i0, i1 = _window(t, a, b)
    ts = np.concatenate(([a], t[i0:i1], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[i0:i1], [np.interp(b, t, y)]))
    return ctx.finite(q, float(np.trapezoid(ys, ts)))


def peak(ctx, q, t, y, a, b, sign=1.0):
    i0, i1 = _window(t, a, b)
    if i1 <= i0:
        ctx.fail(q, f"no samples in [{a:.4g}, {b:.4g}] s")
    return ctx.finite(q, float(np.max(sign * y[i0:i1])))


def value_at(ctx, q, t, v, at):
    eps = 1e-9 * max(abs(t[-1]), 1e-12)
    if not (t[0] - eps <= at <= t[-1] + eps):
        ctx.fail(q, f"{at:.4g} s outside the run [{t[0]:.4g}, {t[-1]:.4g}] s")
    at = min(max(at, t[0]), t[-1])
    return ctx.finite(q, float(np.interp(at, t, v)))


def median_step(t, a, b):
    """Median time step of the samples in [a, b] (the step the solver took there)."""
    i0, i1 = _window(t, a, b)
    d = np.diff(t[max(i0 - 1, 0):i1 + 1])
    return float(np.median(d)) if len(d) else float("nan")

# ============================================================================
# numerics.py   Tables, splines, solvers and spectra of the model
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    """Values on a uniform grid, linear between points and held beyond the ends."""
    start:   float
    step:    float
    values:  np.ndarray

    def __post_init__(self):
        object.__setattr__(self, "rises", np.append(np.diff(self.values), 0.0))

    def segment(self, x):
        position = (x - self.start) * (1.0 / self.step)
        index = np.clip(position.astype(int), 0, len(self.values) - 2)
        return index, np.clip(position - index, 0.0, 1.0)

    def value(self, x):
        index, share = self.segment(np.asarray(x, dtype=float))
        return self.values[index] + share * self.rises[index]

    def grid(self):
        return self.start + self.step * np.arange(len(self.values))


def natural_spline(x, y, points):
    """Natural cubic spline through (x, y), evaluated at points inside x."""
    count = len(x)
    if count == 2:
        return np.interp(points, x, y)
    width = np.diff(x)
    system = np.zeros((count, count))
    right = np.zeros(count)
    system[0, 0] = system[-1, -1] = 1.0
    for index in range(1, count - 1):
        system[index, index - 1] = width[index - 1]
        system[index, index] = 2.0 * (width[index - 1] + width[index])
        system[index, index + 1] = width[index]
        right[index] = 6.0 * ((y[index + 1] - y[index]) / width[index]
                              - (y[index] - y[index - 1]) / width[index - 1])
    curvature = np.linalg.solve(system, right)
    segment = np.clip(np.searchsorted(x, points) - 1, 0, count - 2)
    left, span = x[segment], width[segment]
    share = (points - left) / span
    return ((1 - share) * y[segment] + share * y[segment + 1]
            + span ** 2 / 6.0 * (((1 - share) ** 3 - (1 - share)) * curvature[segment]
                                 + (share ** 3 - share) * curvature[segment + 1]))


def spline_table(x, y, step):
    """A curve through its natural spline, on a uniform grid of about step."""
    count = max(2, int(round((x[-1] - x[0]) / step)) + 1)
    grid = np.linspace(x[0], x[-1], count)
    return Table(float(grid[0]), float(grid[1] - grid[0]), natural_spline(x, y, grid))


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

BISECTION_STEPS = 50


def falling_crossing(magnitude, runs, drop_db, low_hz, high_hz, points=251):
    """First frequency above low_hz where magnitude(f) falls drop_db below its
    value at low_hz, for each of several runs.  magnitude takes a frequency
    array of shape (runs, k) and returns the same shape."""
    level = magnitude(np.full((runs, 1), float(low_hz)))[:, 0] * 10.0 ** (-drop_db / 20.0)
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
    below = magnitude(np.broadcast_to(grid, (runs, len(grid)))) < level[:, None]
    if not np.all(below.any(axis=1)):
        raise ValueError(f"response stays within {drop_db} dB of its {low_hz:g} Hz gain "
                         f"up to {high_hz:g} Hz")
    first = np.argmax(below, axis=1)

    # bisection on log frequency
    low = np.log(grid[first - 1])
    high = np.log(grid[first])
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        falls = magnitude(np.exp(middle)[:, None])[:, 0] < level
        high = np.where(falls, middle, high)
        low = np.where(falls, low, middle)
    return np.exp(0.5 * (low + high))


# ----------------------------------------------------------------------------
# Two-node Newton
# ----------------------------------------------------------------------------

def newton_pair(residuals, first, second, tolerance, fallback, limit, steps=100, probe=1e-6):
    """Solves residuals(first, second) = (0, 0) point by point, with a
    forward-difference Jacobian and each step clipped to +-limit.  residuals
    returns (f1, f2, state).  Where the Jacobian is not that of a stable node
    (determinant not positive or a diagonal term not negative), fallback(state)
    gives the four terms (j11, j12, j21, j22) to step with instead.  A point
    whose clipped step reverses the last one in both unknowns has its limit
    halved, because such a point can cycle between two states for ever."""
    reach = np.full(np.shape(first), float(limit))
    last_1 = last_2 = np.zeros(np.shape(first))
    for _ in range(steps):
        f1, f2, state = residuals(first, second)
        if max(np.max(np.abs(f1)), np.max(np.abs(f2))) < tolerance:
            return first, second

        f1_by_1, f2_by_1, _ = residuals(first + probe, second)
        f1_by_2, f2_by_2, _ = residuals(first, second + probe)
        j11, j21 = (f1_by_1 - f1) / probe, (f2_by_1 - f2) / probe
        j12, j22 = (f1_by_2 - f1) / probe, (f2_by_2 - f2) / probe
        determinant = j11 * j22 - j12 * j21

        plain = (determinant <= 0) | (j11 >= 0) | (j22 >= 0)
        safe = fallback(state)
        j11, j12, j21, j22 = (np.where(plain, replacement, term)
                              for replacement, term in zip(safe, (j11, j12, j21, j22)))
        determinant = j11 * j22 - j12 * j21
        step_1 = (f1 * j22 - f2 * j12) / determinant
        step_2 = (j11 * f2 - j21 * f1) / determinant
        clipped = (np.abs(step_1) >= reach) | (np.abs(step_2) >= reach)
        reverses = clipped & (step_1 * last_1 < 0) & (step_2 * last_2 < 0)
        reach = np.where(reverses, reach / 2, reach)
        last_1, last_2 = np.clip(step_1, -reach, reach), np.clip(step_2, -reach, reach)
        first, second = first - last_1, second - last_2
    raise ValueError("node equations did not converge")


# ----------------------------------------------------------------------------
# Time integration
# ----------------------------------------------------------------------------

def runge_kutta(slope, state, step, settle, record):
    """Fixed-step fourth-order Runge-Kutta of d(state)/dt = slope(t, state)
    for a tuple of arrays.  The first settle steps are dropped, and the last
    item of the state is recorded at each of the next record steps."""
    trace = np.empty((record,) + np.shape(state[-1]))
    for index in range(settle + record):
        if index >= settle:
            trace[index - settle] = state[-1]
        time = index * step
        k1 = slope(time, state)
        k2 = slope(time + step / 2, tuple(s + step / 2 * k for s, k in zip(state, k1)))
        k3 = slope(time + step / 2, tuple(s + step / 2 * k for s, k in zip(state, k2)))
        k4 = slope(time + step, tuple(s + step * k for s, k in zip(state, k3)))
        state = tuple(s + step / 6.0 * (a + 2 * b + 2 * c + d)
                      for s, a, b, c, d in zip(state, k1, k2, k3, k4))
    if not np.all(np.isfinite(trace)):
        raise ValueError("time integration diverged")
    return trace


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def harmonic_distortion_pct(record, periods, harmonics):
    """THD in percent from the FFT of a record (first axis) of whole periods,
    harmonics 2 to N."""
    spectrum = np.abs(np.fft.rfft(np.asarray(record, dtype=float), axis=0))
    if spectrum.shape[0] <= harmonics * periods:
        raise ValueError("record is too short for the harmonics asked")
    fundamental = spectrum[periods]
    if np.any(fundamental <= 0):
        raise ValueError("record holds no fundamental")
    power = sum(spectrum[order * periods] ** 2 for order in range(2, harmonics + 1))
    return 100.0 * np.sqrt(power) / fundamental

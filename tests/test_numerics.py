# ============================================================================
# test_numerics.py   Known answers for the model's numerics
# ============================================================================

import math

import numpy as np
import pytest

from geode import numerics


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_is_linear_between_points_and_held_beyond():
    table = numerics.Table(1.0, 0.5, np.array([0.0, 2.0, 3.0]))
    assert table.value(np.array([1.25, 1.75, 0.0, 9.0])) == pytest.approx([1.0, 2.5, 0.0, 3.0])
    assert table.grid() == pytest.approx([1.0, 1.5, 2.0])


def test_spline_through_a_line_is_the_line():
    x = np.array([0.0, 0.3, 1.0, 1.1, 2.0])
    points = np.linspace(0.0, 2.0, 41)
    assert numerics.natural_spline(x, 3.0 - 2.0 * x, points) == pytest.approx(3.0 - 2.0 * points, abs=1e-12)


def test_spline_of_a_sine_between_its_points():
    x = np.linspace(0.0, math.pi, 41)
    points = np.linspace(0.5, 2.5, 9)
    assert numerics.natural_spline(x, np.sin(x), points) == pytest.approx(np.sin(points), abs=1e-6)
    table = numerics.spline_table(x, np.sin(x), 1e-3)
    assert table.step == pytest.approx(math.pi / round(math.pi / 1e-3), rel=1e-12)
    assert table.value(points) == pytest.approx(np.sin(points), abs=1e-6)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_first_order_low_pass_crossings_of_two_runs():
    """|1 / (1 + j f / fc)| falls 3 dB below its 1 Hz value at
    fc sqrt((1 + 1 / fc^2) 10^0.3 - 1)."""
    corners = np.array([[100.0], [40.0]])
    found = numerics.falling_crossing(lambda f: 1 / np.abs(1 + 1j * f / corners), 2, 3.0, 1.0, 1e5)
    expected = [fc * math.sqrt((1 + 1 / fc ** 2) * 10 ** 0.3 - 1) for fc in (100.0, 40.0)]
    assert found == pytest.approx(expected, rel=1e-9)


def test_response_that_never_falls_fails():
    with pytest.raises(ValueError, match="stays within"):
        numerics.falling_crossing(lambda f: np.ones_like(f), 1, 3.0, 1.0, 1e5)
    with pytest.raises(ValueError, match="stays within"):
        numerics.falling_crossing(lambda f: np.where(f < 2e5, 1.0, 0.1), 1, 3.0, 1.0, 1e5)


# ----------------------------------------------------------------------------
# Solvers
# ----------------------------------------------------------------------------

def test_newton_pair_finds_the_root_two_ways():
    def residuals(x, y):
        return 2.0 - x * x, x - y, None

    def fallback(state):
        return -1.0, 0.0, 1.0, -1.0

    for start in (np.array([1.0, 3.0]), np.array([-0.5, 0.2])):
        x, y = numerics.newton_pair(residuals, start, np.zeros(2), 1e-12, fallback, 0.5)
        assert x == pytest.approx([math.sqrt(2)] * 2, rel=1e-9)
        assert y == pytest.approx([math.sqrt(2)] * 2, rel=1e-9)


def test_newton_pair_breaks_a_cycle_of_clipped_steps():
    """Steep steps, flat beyond +-0.05: from 0.3 every full step is clipped
    to 0.5 and the point jumps between 0.3 and -0.2 for ever unless the limit
    is halved.  A point started near the root is not held back."""
    def residuals(x, y):
        return -np.tanh(x / 0.01), -np.tanh(y / 0.01), None

    def fallback(state):
        return -1e-9, 0.0, 0.0, -1e-9

    x, y = numerics.newton_pair(residuals, np.array([0.3, 0.001]), np.array([0.3, -0.001]),
                                1e-12, fallback, 0.5)
    assert x == pytest.approx([0.0, 0.0], abs=1e-12)
    assert y == pytest.approx([0.0, 0.0], abs=1e-12)


def test_newton_pair_without_a_root_fails():
    with pytest.raises(ValueError, match="converge"):
        numerics.newton_pair(lambda x, y: (-2.0 - x * x, -y, None), np.array([1.0]), np.array([0.0]),
                             1e-12, lambda state: (-1.0, 0.0, 0.0, -1.0), 0.5)


def test_runge_kutta_of_an_oscillator():
    """x' = v, v' = -x from (1, 0): v = -sin t, recorded from t = 1."""
    step = 0.01
    trace = numerics.runge_kutta(lambda t, state: (state[1], -state[0]), (np.array(1.0), np.array(0.0)),
                                 step, 100, 201)
    time = 1.0 + step * np.arange(201)
    assert trace == pytest.approx(-np.sin(time), abs=1e-9)


def test_runge_kutta_that_diverges_fails():
    with pytest.raises(ValueError, match="diverged"), np.errstate(over="ignore", invalid="ignore"):
        numerics.runge_kutta(lambda t, state: (state[0] ** 2,), (np.array(1.0),), 0.5, 0, 40)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("periods", [1, 3])
def test_harmonic_distortion_of_a_known_record(periods):
    phase = 2 * math.pi * periods * np.arange(1000) / 1000
    record = np.sin(phase) + 0.03 * np.sin(2 * phase) + 0.04 * np.cos(3 * phase) + 0.5
    assert numerics.harmonic_distortion_pct(record, periods, 9) == pytest.approx(5.0, rel=1e-9)
    both = np.column_stack([record, np.sin(phase) + 0.01 * np.sin(5 * phase)])
    assert numerics.harmonic_distortion_pct(both, periods, 9) == pytest.approx([5.0, 1.0], rel=1e-9)


def test_short_or_empty_record_fails():
    with pytest.raises(ValueError, match="short"):
        numerics.harmonic_distortion_pct(np.sin(2 * math.pi * np.arange(12) / 12), 1, 9)
    with pytest.raises(ValueError, match="fundamental"):
        numerics.harmonic_distortion_pct(np.zeros(100), 1, 9)

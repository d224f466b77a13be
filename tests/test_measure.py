# ============================================================================
# test_measure.py   Known answers for the bench measurement code
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from geode import measure

ROOT = Path(__file__).resolve().parents[1]
STEP = 20e-6


def grid(duration, start=0.0):
    return start + STEP * np.arange(round(duration / STEP))


def butterworth(frequency, cutoff=100.0):
    s = 1j * np.asarray(frequency) / cutoff
    return 1.0 / (1.0 + math.sqrt(2) * s + s ** 2)


def two_pole_loop(frequency, crossover, margin_deg):
    """K / (s (1 + s/p)) with its single 0 dB crossing and margin placed."""
    pole = crossover / math.tan(math.radians(90.0 - margin_deg))
    gain = crossover * math.hypot(1.0, crossover / pole)
    s = 1j * np.asarray(frequency)
    return gain / (s * (1.0 + s / pole))


def write_columns(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "geode.post", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Tones and distortion
# ----------------------------------------------------------------------------

def test_tone_amplitude_and_phase():
    time = grid(0.2, start=0.05)
    signal = 0.3 + 0.37 * np.cos(2 * math.pi * 10 * (time - time[0]) - 0.4)
    value = measure.tone(time, signal, 10.0)
    assert abs(value) == pytest.approx(0.37, rel=1e-9)
    assert np.angle(value) == pytest.approx(-0.4, abs=1e-9)


def test_tone_needs_whole_periods():
    time = grid(0.105)
    with pytest.raises(ValueError):
        measure.tone(time, np.sin(2 * math.pi * 10 * time), 10.0)


def test_thd_known_harmonics():
    time = grid(0.1)
    phase = 2 * math.pi * 25 * time
    signal = 0.4 * np.sin(phase) + 0.008 * np.sin(2 * phase) + 0.004 * np.cos(3 * phase) - 0.12
    assert measure.thd_pct(time, signal, 25.0) == pytest.approx(math.sqrt(5.0), rel=1e-6)


def test_thd_drops_the_partial_period():
    time = grid(0.093)
    phase = 2 * math.pi * 25 * time
    signal = np.sin(phase) + 0.01 * np.sin(5 * phase)
    assert measure.thd_pct(time, signal, 25.0) == pytest.approx(1.0, rel=1e-6)


def test_thd_rejects_uneven_samples():
    time = grid(0.08)
    time[7] += 0.3 * STEP
    with pytest.raises(ValueError):
        measure.thd_pct(time, np.sin(2 * math.pi * 25 * time), 25.0)


def test_thd_rejects_a_short_record():
    time = grid(0.03)
    with pytest.raises(ValueError):
        measure.thd_pct(time, np.sin(2 * math.pi * 25 * time), 25.0)


# ----------------------------------------------------------------------------
# Rejection and tracking
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("passed_amplitude, stopped_amplitude, expected",
                         [(0.1, 0.001, 40.0), (0.001, 0.1, -40.0), (0.1, 0.05, 6.0206)])
def test_rejection_in_both_orders(passed_amplitude, stopped_amplitude, expected):
    time = grid(0.1, start=0.05)
    signal = (passed_amplitude * np.sin(2 * math.pi * 10 * time)
              + stopped_amplitude * np.sin(2 * math.pi * 1000 * time + 1.0))
    assert measure.rejection_db(time, signal, 10.0, 1000.0) == pytest.approx(expected, abs=1e-4)


def test_tracking_error_known_deviation():
    time = grid(0.1)
    ideal = 0.1 * np.sin(2 * math.pi * 10 * time)
    output = ideal + 0.004 * np.cos(2 * math.pi * 10 * time) + 0.25
    assert measure.tracking_error_pct(output, ideal) == pytest.approx(4.0, rel=1e-9)


def test_tracking_error_is_relative_to_the_ideal():
    time = grid(0.1)
    ideal = np.sin(2 * math.pi * 10 * time)
    assert measure.tracking_error_pct(2 * ideal, ideal) == pytest.approx(100.0, rel=1e-9)
    assert measure.tracking_error_pct(ideal, 2 * ideal) == pytest.approx(50.0, rel=1e-9)


def test_tracking_error_rejects_unequal_records():
    with pytest.raises(ValueError):
        measure.tracking_error_pct(np.ones(10), np.ones(11))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(-1, 5, 121)


@pytest.mark.parametrize("crossover, margin", [(141.0, 89.0), (64.0, 65.0), (500.0, 30.0)])
def test_phase_margin_known_answer(crossover, margin):
    loop = two_pole_loop(FREQUENCY, crossover, margin)
    [(found, _, _)] = measure.unity_crossings(FREQUENCY, loop)
    assert found == pytest.approx(crossover, rel=0.01)
    assert measure.phase_margin_deg(FREQUENCY, loop) == pytest.approx(margin, abs=0.3)


def test_phase_margin_sign_of_the_loop():
    loop = two_pole_loop(FREQUENCY, 64.0, 65.0)
    assert measure.phase_margin_deg(FREQUENCY, -loop) == pytest.approx(65.0 - 180.0, abs=0.3)


def test_crossings_in_both_directions():
    rising = np.where(FREQUENCY < 10.0, 0.5, 2.0)
    falling = np.where(FREQUENCY < 10.0, 2.0, 0.5)
    assert len(measure.unity_crossings(FREQUENCY, rising)) == 1
    assert len(measure.unity_crossings(FREQUENCY, falling)) == 1
    assert measure.unity_crossings(FREQUENCY, rising)[0][0] == pytest.approx(
        measure.unity_crossings(FREQUENCY, falling)[0][0])


def test_integrator_loop_with_biquad_closed_crosses_twice():
    # T = s Gm C1 / (s^2 C1 C2 + Gm^2) crosses 0 dB near 51.5 Hz and 192 Hz
    gm, c1, c2 = 31.8e-9, 72e-12, 36e-12
    s = 2j * math.pi * FREQUENCY
    loop = s * gm * c1 / (s ** 2 * c1 * c2 + gm ** 2)
    crossings = measure.unity_crossings(FREQUENCY, loop)
    assert [found for found, _, _ in crossings] == pytest.approx([51.45, 192.0], rel=0.01)
    with pytest.raises(ValueError, match="2 times"):
        measure.phase_margin_deg(FREQUENCY, loop)


def test_loop_without_crossing_fails():
    with pytest.raises(ValueError, match="0 times"):
        measure.phase_margin_deg(FREQUENCY, 0.5 * butterworth(FREQUENCY))


def test_loop_rejects_falling_frequency():
    loop = two_pole_loop(FREQUENCY, 64.0, 65.0)
    with pytest.raises(ValueError):
        measure.phase_margin_deg(FREQUENCY[::-1], loop[::-1])


# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

def test_post_thd_prints_the_figure(tmp_path):
    time = grid(0.08, start=0.04)
    phase = 2 * math.pi * 25 * time
    write_columns(tmp_path / "thd.txt", ["time", "output"], [time, np.sin(phase) + 0.02 * np.sin(3 * phase)])
    result = run_post("thd", tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "thd_pct = 2"


def test_post_transient_prints_both_figures(tmp_path):
    time = grid(0.1, start=0.05)
    ideal = 0.1 * np.sin(2 * math.pi * 10 * time) + 0.001 * np.sin(2 * math.pi * 1000 * time)
    output = ideal + 0.002 * np.cos(2 * math.pi * 10 * time)
    write_columns(tmp_path / "transient.txt", ["time", "output", "ideal"], [time, output, ideal])
    result = run_post("transient", tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["rejection_db"]) == pytest.approx(40.0, abs=0.01)
    assert float(figures["tracking_error_pct"]) == pytest.approx(2.0, rel=1e-3)


def test_post_loop_prints_both_margins(tmp_path):
    integrator = two_pole_loop(FREQUENCY, 141.0, 89.0)
    biquad = two_pole_loop(FREQUENCY, 64.0, 65.0)
    write_columns(tmp_path / "loop.txt", ["frequency"] + ["integrator"] * 2 + ["biquad"] * 2,
                  [FREQUENCY, integrator.real, integrator.imag, biquad.real, biquad.imag])
    result = run_post("loop", tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["integrator_margin_deg"]) == pytest.approx(89.0, abs=0.3)
    assert float(figures["biquad_margin_deg"]) == pytest.approx(65.0, abs=0.3)


def test_post_loop_voids_a_double_crossing(tmp_path):
    s = 2j * math.pi * FREQUENCY
    twice = s * 31.8e-9 * 72e-12 / (s ** 2 * 72e-12 * 36e-12 + 31.8e-9 ** 2)
    once = two_pole_loop(FREQUENCY, 64.0, 65.0)
    write_columns(tmp_path / "loop.txt", ["frequency"] + ["integrator"] * 2 + ["biquad"] * 2,
                  [FREQUENCY, twice.real, twice.imag, once.real, once.imag])
    result = run_post("loop", tmp_path)
    assert result.returncode != 0
    assert "Error:" in result.stdout


def test_post_fails_on_a_missing_file(tmp_path):
    result = run_post("thd", tmp_path)
    assert result.returncode != 0
    assert "Error:" in result.stdout


def test_post_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "thd.txt").write_text("time output\n0.0 0.1\n2e-5 nan-ish\n")
    result = run_post("thd", tmp_path)
    assert result.returncode != 0
    assert "Error:" in result.stdout


def test_post_fails_on_missing_columns(tmp_path):
    time = grid(0.1, start=0.05)
    write_columns(tmp_path / "transient.txt", ["time", "output"], [time, np.sin(time)])
    result = run_post("transient", tmp_path)
    assert result.returncode != 0


def test_post_fails_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "geode.post", "thd"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def test_post_fails_on_an_unknown_bench(tmp_path):
    assert run_post("fourier", tmp_path).returncode != 0

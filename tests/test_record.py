# ============================================================================
# test_record.py   Known answers for the output step figure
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
STEP = 10e-6
CUTOFF = 120.0


def grid(duration):
    return STEP * np.arange(round(duration / STEP) + 1)


def ramp_response(time, slope, cutoff, damping):
    """Second-order low-pass from rest, driven by slope * t."""
    omega = 2 * math.pi * cutoff
    damped = omega * math.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * omega * time)
    return slope * (time - 2 * damping / omega
                    + decay * (2 * damping / omega * np.cos(damped * time)
                               + (2 * damping ** 2 - 1) / damped * np.sin(damped * time)))


def write_columns(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "geode.post", "record"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Ideal low-pass
# ----------------------------------------------------------------------------

def test_matrix_exponential_of_a_rotation():
    angle = 2.0
    result = measure.matrix_exponential([[0.0, -angle], [angle, 0.0]])
    expected = [math.cos(angle), -math.sin(angle), math.sin(angle), math.cos(angle)]
    assert result.ravel() == pytest.approx(expected, abs=1e-12)


def test_lowpass_follows_the_exact_ramp_response():
    time = grid(0.03)
    found = measure.lowpass_response(time, 3.0 * time, CUTOFF)
    expected = ramp_response(time, 3.0, CUTOFF, 1 / math.sqrt(2))
    assert found == pytest.approx(expected, abs=1e-12)


def test_lowpass_lags_a_ramp_by_its_own_delay():
    time = grid(0.05)
    found = measure.lowpass_response(time, 2.0 * time, 100.0)
    delay = math.sqrt(2) / (2 * math.pi * 100.0)
    assert time[-1] - found[-1] / 2.0 == pytest.approx(delay, rel=1e-6)


@pytest.mark.parametrize("cutoff", [80.0, 120.0])
def test_lowpass_is_3_db_down_at_its_cutoff(cutoff):
    time = grid(0.2)
    found = measure.lowpass_response(time, np.sin(2 * math.pi * cutoff * time), cutoff)
    settled = time >= 0.1
    peak = 0.5 * np.ptp(found[settled])
    assert peak == pytest.approx(1 / math.sqrt(2), rel=2e-3)


def test_lowpass_step_overshoot_and_level():
    time = grid(0.05)
    level = np.where(time > 0.001, -0.25, 0.1)
    found = measure.lowpass_response(time, level, 100.0)
    assert found[0] == pytest.approx(0.1)
    assert found[-1] == pytest.approx(-0.25, abs=1e-9)
    assert found.min() == pytest.approx(-0.25 - 0.35 * 0.0432, rel=0.02)


# ----------------------------------------------------------------------------
# Largest step and its ratio
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.0, 0.3, 0.3, -0.2, -0.2], [0.0, -0.5, -0.5, -0.2, 0.0]])
def test_largest_step_in_either_direction(values):
    assert measure.largest_step(values) == pytest.approx(0.5)


def test_largest_step_picks_the_later_of_unequal_steps():
    assert measure.largest_step([0.0, 0.1, 0.1, 0.4]) == pytest.approx(0.3)
    assert measure.largest_step([0.0, 0.3, 0.3, 0.4]) == pytest.approx(0.3)


def test_step_ratio_of_the_ideal_itself_is_one():
    time = grid(0.05)
    signal = np.interp(time, [0, 0.01, 0.012, 0.05], [0, 0, 0.3, 0.1])
    ideal = measure.lowpass_response(time, signal, CUTOFF)
    assert measure.step_ratio(time, signal, ideal, CUTOFF) == pytest.approx(1.0, rel=1e-12)
    assert measure.step_ratio(time, signal, 2 * ideal, CUTOFF) == pytest.approx(2.0, rel=1e-12)


def test_step_ratio_catches_a_spike():
    time = grid(0.05)
    signal = np.interp(time, [0, 0.01, 0.012, 0.05], [0, 0, 0.3, 0.1])
    ideal = measure.lowpass_response(time, signal, CUTOFF)
    largest = measure.largest_step(ideal)
    spiked = ideal.copy()
    spiked[4000] += 0.01
    assert measure.step_ratio(time, signal, spiked, CUTOFF) == pytest.approx(
        (0.01 + abs(ideal[4001] - ideal[4000])) / largest, rel=1e-3)


def test_step_ratio_rises_with_the_cutoff_of_the_filter():
    time = grid(0.05)
    signal = np.interp(time, [0, 0.01, 0.011, 0.05], [0, 0, 0.3, 0.3])
    slow = measure.lowpass_response(time, signal, 80.0)
    fast = measure.lowpass_response(time, signal, 160.0)
    assert measure.step_ratio(time, signal, slow, CUTOFF) < 0.8
    assert measure.step_ratio(time, signal, fast, CUTOFF) > 1.2


@pytest.mark.parametrize("fault", ["uneven", "nan", "flat", "short_output"])
def test_step_ratio_rejects_bad_records(fault):
    time = grid(0.02)
    signal = np.interp(time, [0, 0.005, 0.006, 0.02], [0, 0, 0.2, 0.2])
    output = measure.lowpass_response(time, signal, CUTOFF)
    if fault == "uneven":
        time = time.copy()
        time[50] += 0.4 * STEP
    elif fault == "nan":
        output[10] = math.nan
    elif fault == "flat":
        signal = np.zeros_like(signal)
    else:
        output = output[:-1]
    with pytest.raises(ValueError):
        measure.step_ratio(time, signal, output, CUTOFF)


# ----------------------------------------------------------------------------
# Post script and record
# ----------------------------------------------------------------------------

def test_post_record_prints_both_figures(tmp_path):
    time = grid(0.05)
    signal = np.interp(time, [0, 0.01, 0.012, 0.05], [0, 0, 0.3, 0.1])
    ideal = measure.lowpass_response(time, signal, CUTOFF)
    write_columns(tmp_path / "record.txt", ["time", "input", "output"], [time, signal, 0.5 * ideal + 0.3])
    result = run_post(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_ratio"]) == pytest.approx(0.5, rel=1e-5)
    assert float(figures["largest_step_mv"]) == pytest.approx(500 * measure.largest_step(ideal), rel=1e-5)


def test_post_record_fails_on_a_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "Error:" in result.stdout


def test_post_record_fails_on_a_missing_column(tmp_path):
    time = grid(0.02)
    write_columns(tmp_path / "record.txt", ["time", "output"], [time, np.sin(time)])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "Error:" in result.stdout


def test_committed_record_is_the_generated_one(tmp_path):
    script = ROOT / "benches" / "records" / "ecg.py"
    subprocess.run([sys.executable, str(script), "--out", str(tmp_path / "ecg.spice")], check=True)
    assert (tmp_path / "ecg.spice").read_text() == (ROOT / "benches" / "records" / "ecg.spice").read_text()

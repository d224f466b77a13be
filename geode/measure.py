# ============================================================================
# measure.py   Tones, distortion, tracking and loop margins
# ============================================================================

import math

import numpy as np

# share of one sample by which a record may miss a whole period
PERIOD_TOLERANCE = 1e-3


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_columns(path, count):
    """Numeric columns of an ngspice wrdata file with its header of names."""
    with open(path) as handle:
        header = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if len(header) != count or table.shape[1] != count:
        raise ValueError(f"{path}: expected {count} columns, found {table.shape[1]}")
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: too few rows or values that are not numbers")
    return [table[:, column] for column in range(count)]


def sample_step(time):
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if len(steps) == 0 or np.any(steps <= 0):
        raise ValueError("time must rise through at least two samples")
    step = steps.mean()
    if np.ptp(steps) > 1e-6 * step:
        raise ValueError("samples are not evenly spaced")
    return step


def whole_periods(time, signal, frequency):
    """Leading part of a record that holds a whole number of periods."""
    step = sample_step(time)
    per_period = 1.0 / (frequency * step)
    if abs(per_period - round(per_period)) > PERIOD_TOLERANCE:
        raise ValueError(f"a period of {frequency} Hz is not a whole number of samples")
    per_period = round(per_period)
    periods = len(time) // per_period
    if periods < 1:
        raise ValueError(f"record is shorter than one period of {frequency} Hz")
    keep = periods * per_period
    return np.asarray(time[:keep], dtype=float), np.asarray(signal[:keep], dtype=float)


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def tone(time, signal, frequency):
    """Complex peak amplitude of one tone over a record of whole periods."""
    step = sample_step(time)
    periods = len(time) * step * frequency
    if abs(periods - round(periods)) / (frequency * step) > PERIOD_TOLERANCE or round(periods) < 1:
        raise ValueError(f"record does not hold whole periods of {frequency} Hz")
    phase = 2 * math.pi * frequency * (np.asarray(time) - time[0])
    return 2.0 / len(time) * np.sum(np.asarray(signal) * np.exp(-1j * phase))


def thd_pct(time, signal, frequency, harmonics=9):
    """Total harmonic distortion in percent, harmonics 2 to N below Nyquist."""
    time, signal = whole_periods(time, signal, frequency)
    nyquist = 0.5 / sample_step(time)
    fundamental = abs(tone(time, signal, frequency))
    if fundamental == 0:
        raise ValueError(f"no tone at {frequency} Hz")
    power = sum(abs(tone(time, signal, order * frequency)) ** 2
                for order in range(2, harmonics + 1) if order * frequency < nyquist)
    return 100.0 * math.sqrt(power) / fundamental


def rejection_db(time, signal, passed, stopped):
    """Output tone at the passed frequency over the one at the stopped frequency."""
    time, signal = whole_periods(time, signal, min(passed, stopped))
    stopped_amplitude = abs(tone(time, signal, stopped))
    if stopped_amplitude == 0:
        raise ValueError(f"no tone at {stopped} Hz")
    return 20.0 * math.log10(abs(tone(time, signal, passed)) / stopped_amplitude)


def tracking_error_pct(output, ideal):
    """Rms deviation from the ideal response, means removed, in percent of it."""
    output = np.asarray(output, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if output.shape != ideal.shape or len(ideal) < 2:
        raise ValueError("output and ideal must be records of the same length")
    deviation = output - ideal
    deviation -= deviation.mean()
    reference = ideal - ideal.mean()
    scale = math.sqrt(np.mean(reference ** 2))
    if scale == 0:
        raise ValueError("ideal response is flat")
    return 100.0 * math.sqrt(np.mean(deviation ** 2)) / scale


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def unity_crossings(frequency, loop):
    """Frequencies where |loop| passes 0 dB, interpolated on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = 20.0 * np.log10(np.abs(np.asarray(loop)))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise ValueError("frequency must rise through at least two positive points")
    if not np.all(np.isfinite(gain_db)):
        raise ValueError("loop gain holds values that are not numbers")
    above = gain_db >= 0
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        log_f = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
        crossings.append((10 ** log_f, index, share))
    return crossings


def phase_margin_deg(frequency, loop):
    """Phase margin of a loop gain that must cross 0 dB exactly once."""
    crossings = unity_crossings(frequency, loop)
    if len(crossings) != 1:
        raise ValueError(f"loop gain crosses 0 dB {len(crossings)} times, not once")
    _, index, share = crossings[0]
    phase = np.degrees(np.unwrap(np.angle(np.asarray(loop))))
    at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
    return (360.0 + at_crossing) % 360.0 - 180.0


# ----------------------------------------------------------------------------
# Output steps
# ----------------------------------------------------------------------------

def matrix_exponential(matrix):
    """exp(M) by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def lowpass_response(time, signal, cutoff, quality=1 / math.sqrt(2)):
    """Ideal second-order low-pass driven by a record that is linear between
    its samples, starting settled at the first sample."""
    step = sample_step(time)
    signal = np.asarray(signal, dtype=float)
    if len(signal) != len(time) or not np.all(np.isfinite(signal)):
        raise ValueError("signal must be finite and as long as time")
    if cutoff <= 0 or quality <= 0:
        raise ValueError("cutoff and quality must be positive")
    omega = 2 * math.pi * cutoff

    # exact hold of a linear ramp over one step
    augmented = np.zeros((4, 4))
    augmented[0, 1] = 1.0
    augmented[1, 0] = -omega ** 2
    augmented[1, 1] = -omega / quality
    augmented[1, 2] = omega ** 2
    augmented[2, 3] = 1.0 / step
    transition = matrix_exponential(augmented * step)
    state_part = transition[:2, :2]
    level_part = transition[:2, 2]
    ramp_part = transition[:2, 3]

    state = np.array([signal[0], 0.0])
    response = np.empty_like(signal)
    response[0] = state[0]
    for index in range(1, len(signal)):
        state = (state_part @ state + level_part * signal[index - 1]
                 + ramp_part * (signal[index] - signal[index - 1]))
        response[index] = state[0]
    return response


def largest_step(signal):
    signal = np.asarray(signal, dtype=float)
    if len(signal) < 2 or not np.all(np.isfinite(signal)):
        raise ValueError("record too short or not finite")
    return float(np.max(np.abs(np.diff(signal))))


def step_ratio(time, signal, output, cutoff):
    """Largest output change between samples over the largest that an ideal
    low-pass of the given cutoff makes on the same input record."""
    output = np.asarray(output, dtype=float)
    if len(output) != len(time):
        raise ValueError("output must be as long as time")
    ideal = largest_step(lowpass_response(time, signal, cutoff))
    if ideal == 0:
        raise ValueError("input record is flat")
    return largest_step(output) / ideal

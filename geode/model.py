# ============================================================================
# model.py   Transfer, noise and distortion equations of the filter
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from geode import large_signal
from geode.numerics import falling_crossing, harmonic_distortion_pct, runge_kutta

# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------
# Gm = a1 a2 gm_main from the cells alone (Geode-lowpass architecture,
# section 4).  The extracted core's own Gm is the check of this product,
# never its input.

def attenuator_ratio(cell):
    """One-third attenuator of four equal units, two outputs on each output
    node, each with output conductance go: a = gm / (3 gm + 2 go)."""
    return cell.gm_s / (3.0 * cell.gm_s + 2.0 * cell.gout_s)


def attenuator_ratios(params):
    return attenuator_ratio(params.unit_pair_50), attenuator_ratio(params.unit_pair_200)


def transconductance(params):
    """Gm = a1 a2 gm_main."""
    a1, a2 = attenuator_ratios(params)
    return a1 * a2 * params.main_ota.gm_s


# ----------------------------------------------------------------------------
# Biquad
# ----------------------------------------------------------------------------

def node_capacitances(params):
    """C1 and C2 with the core's node capacitances as X and OUTF see them:
    X holds gm1's output and gm2's positive input, OUTF holds gm2's output,
    gm2's negative input and gm1's negative input."""
    core = params.transconductor
    return (params.c1_f + core.cout_f + core.cin_f,
            params.c2_f + core.cout_f + 2.0 * core.cin_f)


def natural_frequency(gm1, gm2, go1, go2, c1, c2):
    """omega0^2 = (gm1 gm2 + go1 (gm2 + go2)) / (C1 C2), Gm / sqrt(C1 C2)
    for go = 0."""
    return np.sqrt((gm1 * gm2 + go1 * (gm2 + go2)) / (c1 * c2))


def quality_factor(gm1, gm2, go1, go2, c1, c2):
    """omega0 / Q = (gm2 + go2) / C2 + go1 / C1, so Q = sqrt(C2 / C1) for
    equal Gm and go = 0."""
    return natural_frequency(gm1, gm2, go1, go2, c1, c2) / ((gm2 + go2) / c2 + go1 / c1)


def side_transfers(gm1, gm2, go1, go2, c1, c2, s):
    """One side of the biquad with finite output conductances.  With
    D = C1 C2 (s^2 + s omega0 / Q + omega0^2) it returns OUT/IN = gm1 gm2 / D,
    OUT over gm2's input-referred noise, gm2 (s C1 + go1) / D, and
    X/IN = gm1 (s C2 + gm2 + go2) / D."""
    omega = natural_frequency(gm1, gm2, go1, go2, c1, c2)
    quality = quality_factor(gm1, gm2, go1, go2, c1, c2)
    denominator = c1 * c2 * (s * s + s * omega / quality + omega * omega)
    return (gm1 * gm2 / denominator,
            gm2 * (s * c1 + go1) / denominator,
            gm1 * (s * c2 + gm2 + go2) / denominator)


def nominal_transfers(params, frequency_hz, delay_s=0.0):
    """The side's transfers with Gm exp(-s delay) in both cores."""
    go = params.transconductor.gout_s
    c1, c2 = node_capacitances(params)
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    gm = transconductance(params)
    if delay_s:
        gm = gm * np.exp(-s * delay_s)
    return side_transfers(gm, gm, go, go, c1, c2, s)


def differential_response(params, frequency_hz, delay_s=0.0):
    """Differential output over differential input, g gm1 gm2 / D, the two
    sides driven by +v/2 and -v/2 and each followed by its source follower
    of gain g (reference paper on modular transconductance reduction,
    Sec. IV.A, with go and parasitics)."""
    return params.buffer_gain * nominal_transfers(params, frequency_hz, delay_s)[0]


def gain_db(params, frequency_hz=1.0):
    return float(20.0 * np.log10(np.abs(differential_response(params, frequency_hz))))


CUTOFF_SEARCH_HZ = (1.0, 1e5)
CUTOFF_DROP_DB   = 3.0


def cutoff_hz(params, delay_s=0.0):
    """-3 dB frequency relative to the 1 Hz gain, as the ac bench measures it.
    A delay of Gm raises it by about sqrt(2) omega0 delay."""
    return float(falling_crossing(lambda f: np.abs(differential_response(params, f, delay_s)), 1,
                                  CUTOFF_DROP_DB, *CUTOFF_SEARCH_HZ)[0])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# Each unit's input-referred noise appears at its attenuator's input with
# weight one, vo = (vi + ea - eb + ec - ed)/3 (reference paper on modular
# transconductance reduction, Sec. III.B).

NOISE_POINTS_PER_DECADE = 200


def noise_weights(a1, a2):
    """Power weights at the core's input of one unit of each attenuator and
    of the main pair: 4, 4 / a1^2 and 1 / (a1 a2)^2, 121 in all for a = 1/3."""
    return {"attenuator_1_units": 4.0,
            "attenuator_2_units": 4.0 / a1 ** 2,
            "main_pairs":         1.0 / (a1 * a2) ** 2}


def transconductor_noise_parts(params, frequency_hz):
    weights = noise_weights(*attenuator_ratios(params))
    return {
        "attenuator_1_units": weights["attenuator_1_units"] * params.unit_pair_50.noise.density(frequency_hz),
        "attenuator_2_units": weights["attenuator_2_units"] * params.unit_pair_200.noise.density(frequency_hz),
        "main_pairs":         weights["main_pairs"] * params.main_ota.noise.density(frequency_hz),
    }


def transconductor_noise_density(params, frequency_hz):
    return sum(transconductor_noise_parts(params, frequency_hz).values())


def filter_noise_weights(params, frequency_hz):
    """Power gain from a core's input-referred noise to the differential
    output, both sides: gm1's through OUT/IN and gm2's through its band-pass,
    and from each follower's input-referred noise straight to its output."""
    signal, second, _ = nominal_transfers(params, frequency_hz)
    gain = params.buffer_gain
    return 2.0 * gain ** 2 * (np.abs(signal) ** 2 + np.abs(second) ** 2), 2.0 * gain ** 2


@dataclass(frozen=True)
class NoiseBudget:
    total_uvrms:               float
    shares:                    dict
    frequency_hz:              np.ndarray
    input_density_v_per_rthz:  np.ndarray


def noise_budget(params, low_hz=0.1, high_hz=1000.0):
    """Differential output noise integrated from low_hz to high_hz and divided
    by the 1 Hz gain, as the noise bench defines it."""
    if not 0 < low_hz < high_hz:
        raise ValueError("noise band must satisfy 0 < low < high")
    decades = math.log10(high_hz / low_hz)
    frequency = np.logspace(math.log10(low_hz), math.log10(high_hz),
                            int(math.ceil(decades * NOISE_POINTS_PER_DECADE)) + 1)
    reference = abs(differential_response(params, 1.0)) ** 2

    cores, buffers = filter_noise_weights(params, frequency)
    output = {block: cores * density for block, density in transconductor_noise_parts(params, frequency).items()}
    output["buffers"] = buffers * params.buffer_noise.density(frequency)

    powers = {block: float(np.trapezoid(density, frequency)) for block, density in output.items()}
    total = sum(powers.values())
    if not total > 0:
        raise ValueError("integrated noise is not positive")
    return NoiseBudget(1e6 * math.sqrt(total / reference),
                       {block: power / total for block, power in powers.items()},
                       frequency, np.sqrt(sum(output.values()) / reference))


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------
# The core's current comes from the large-signal cells, scaled to Gm at its
# centre.  Both sides are integrated by fixed-step RK4 from their linear
# steady state, so that one period of the tone settles what is left, about
# 15 time constants of the poles (25 Hz against 100 Hz at BW = 10, and both
# in proportion at the other settings).  Each side's output then passes
# through its follower's DC transfer.

AMPLITUDE_RANGE_V   = (0.05, 1.2)
TONE_HZ             = 25.0
STEPS_PER_PERIOD    = 250
SETTLING_PERIODS    = 1
RECORD_PERIODS      = 1
HARMONICS           = 9
AMPLITUDE_TOLERANCE = 1e-3


def tone_hz(params, frequency_hz=None):
    """Frequency of the distortion tone, 25 Hz at BW = 10 and in proportion
    to the setting's share of IREF otherwise, so that the tone keeps its
    place in the passband at every setting."""
    return TONE_HZ * params.bandwidth_ratio if frequency_hz is None else frequency_hz


def transconductor_current(params, vd, vcm_v=None, vout_v=None):
    """Large-signal core current at differential input vd and input common
    mode vcm (VCM by default), with the output at vout (vcm by default)."""
    core = large_signal.core_table(params, transconductance(params))
    level = np.asarray(params.vcm_v if vcm_v is None else vcm_v, dtype=float)
    output = level if vout_v is None else np.asarray(vout_v, dtype=float)
    return core(np.asarray(vd, dtype=float), level, output)


def hd3_pct(params, amplitude_v, frequency_hz=None):
    """Third harmonic of the ideal tanh cascade, to third order.  Each core
    is Gm (v - k v^3), k = 1 / (3 s^2), s = 2 n UT / (a1 a2) of the main pair.
    gm1's input E1 = (1 - H) A/2 and gm2's E2 = (HX - H) A/2 give k E^3 / 4 at
    3 f, carried out by H and by gm2's own transfer."""
    frequency_hz = tone_hz(params, frequency_hz)
    a1, a2 = attenuator_ratios(params)
    scale = 2.0 * params.main_ota.slope_n * params.thermal_voltage_v / (a1 * a2)
    k = 1.0 / (3.0 * scale ** 2)
    signal, _, node_x = nominal_transfers(params, frequency_hz)
    third, second, _ = nominal_transfers(params, 3.0 * frequency_hz)
    amplitude = np.asarray(amplitude_v, dtype=float)
    first_input = amplitude / 2.0 * (1.0 - signal)
    second_input = amplitude / 2.0 * (node_x - signal)
    harmonic = k / 4.0 * (third * first_input ** 3 + second * second_input ** 3)
    return 100.0 * np.abs(harmonic) / np.abs(amplitude / 2.0 * signal)


def common_mode_swing(params, frequency_hz=None):
    """Peak common-mode excursion of either core per volt of peak differential
    input, (IN + OUT)/2 and (X + OUT)/2 of one side in the linear response."""
    signal, _, node_x = nominal_transfers(params, tone_hz(params, frequency_hz))
    return max(abs(1.0 + signal), abs(node_x + signal)) / 4.0


def largest_amplitude_v(params, frequency_hz=None):
    """Largest peak differential input whose core input common modes stay
    inside the gm_cm table, and at most the top of the amplitude range."""
    table = params.transconductor.gm_cm.x
    margin = min(table[-1] - params.vcm_v, params.vcm_v - table[0])
    return float(min(AMPLITUDE_RANGE_V[1], margin / common_mode_swing(params, frequency_hz)))


def follower_output(params, level_v):
    """Output of one follower for an input level, from its DC transfer."""
    follower = params.buffer_follower
    return np.interp(level_v, follower.x, follower.y)


def differential_record(params, amplitudes_v, frequency_hz):
    """Settled differential output of both sides' nonlinear state equations,
        C1 dX/dt = i(IN - OUT, (IN + OUT)/2, X),   C2 dOUT/dt = i(X - OUT, (X + OUT)/2, OUT),
    through the followers, one column for each amplitude."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes_v, dtype=float))
    largest = largest_amplitude_v(params, frequency_hz)
    if np.any(amplitudes <= 0) or np.any(amplitudes > largest * (1 + 1e-9)):
        raise ValueError(f"amplitudes must lie above 0 V and at most {largest:.4g} V, "
                         "the characterised common-mode range")
    core = large_signal.core_table(params, transconductance(params))
    c1, c2 = node_capacitances(params)
    vcm = params.vcm_v
    omega = 2.0 * math.pi * frequency_hz

    # sides P and N, driven by +v/2 and -v/2, levels about VCM
    peak = amplitudes[:, None] / 2.0 * np.array([1.0, -1.0])
    signal, _, node_x = nominal_transfers(params, frequency_hz)
    start = (vcm + peak * node_x.imag, vcm + peak * signal.imag)

    # both cores of both sides in one look-up
    def slope(time, state):
        x, out = state
        source = vcm + peak * math.sin(omega * time)
        first = np.stack((source, x))
        current = core(first - out, (first + out) / 2.0, np.stack((x, out)))
        return current[0] / c1, current[1] / c2

    record = runge_kutta(slope, start, 1.0 / (frequency_hz * STEPS_PER_PERIOD),
                         SETTLING_PERIODS * STEPS_PER_PERIOD, RECORD_PERIODS * STEPS_PER_PERIOD)
    buffered = follower_output(params, record)
    return buffered[..., 0] - buffered[..., 1]


def thd_sweep(params, amplitudes_v, frequency_hz=None):
    """THD in percent of the differential output at each peak differential
    input amplitude."""
    record = differential_record(params, amplitudes_v, tone_hz(params, frequency_hz))
    return harmonic_distortion_pct(record, RECORD_PERIODS, HARMONICS)


def thd_pct(params, amplitude_v, frequency_hz=None):
    return float(thd_sweep(params, [amplitude_v], frequency_hz)[0])


def amplitude_at_thd(params, limit_pct=1.0, frequency_hz=None):
    """Peak differential amplitude at limit_pct THD, by bisection between the
    bottom of the amplitude range and the largest characterised amplitude.
    Returns (amplitude, reached).  Where THD stays below the limit up to that
    largest amplitude, reached is False and the amplitude is only a bound."""
    frequency_hz = tone_hz(params, frequency_hz)
    low = AMPLITUDE_RANGE_V[0]
    high = largest_amplitude_v(params, frequency_hz)
    if high <= low:
        raise ValueError(f"gm_cm table allows no amplitude above {low} V")
    if thd_pct(params, high, frequency_hz) < limit_pct:
        return high, False
    if thd_pct(params, low, frequency_hz) >= limit_pct:
        raise ValueError(f"THD is already {limit_pct} % at {low} V")
    while high - low > AMPLITUDE_TOLERANCE:
        middle = 0.5 * (low + high)
        if thd_pct(params, middle, frequency_hz) < limit_pct:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), True


# ----------------------------------------------------------------------------
# Dynamic range
# ----------------------------------------------------------------------------

def range_db(amplitude_v, noise_uvrms):
    """20 log10((A / sqrt 2) / noise) for a peak amplitude A."""
    return 20.0 * math.log10(amplitude_v / math.sqrt(2.0) / (noise_uvrms * 1e-6))


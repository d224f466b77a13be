# ============================================================================
# model.py   Transfer, noise, distortion and mismatch model of the filter
# ============================================================================

import json
import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Noise:
    frequency_hz:     np.ndarray
    input_v2_per_hz:  np.ndarray
    white_v2_per_hz:  float
    flicker_v2:       float

    def density(self, frequency_hz):
        """Input-referred density, log-log between the simulated points and
        S(f) = Sw + Kf / f outside them."""
        frequency = np.asarray(frequency_hz, dtype=float)
        fitted = self.white_v2_per_hz + self.flicker_v2 / frequency
        inside = (frequency >= self.frequency_hz[0]) & (frequency <= self.frequency_hz[-1])
        table = np.exp(np.interp(np.log(np.clip(frequency, self.frequency_hz[0], self.frequency_hz[-1])),
                                 np.log(self.frequency_hz), np.log(self.input_v2_per_hz)))
        return np.where(inside, table, fitted)


@dataclass(frozen=True)
class Curve:
    x: np.ndarray
    y: np.ndarray


@dataclass(frozen=True)
class Cell:
    gm_s:      float
    gout_s:    float
    itail_a:   float
    slope_n:   float
    offset_v:  float
    transfer:  Curve
    gm_cm:     Curve
    noise:     Noise
    idle:      Curve | None = None
    steered:   Curve | None = None


@dataclass(frozen=True)
class Core:
    gm_s:      float
    gout_s:    float
    cin_f:     float
    cout_f:    float
    offset_v:  float
    transfer:  Curve
    gm_cm:     Curve
    noise:     Noise


@dataclass(frozen=True)
class Parameters:
    corner:               str
    process:              str
    vdd_v:                float
    temp_c:               float
    vcm_v:                float
    ib_a:                 np.ndarray
    ibuf_a:               float
    unit_pair_50:         Cell
    unit_pair_200:        Cell
    main_ota:             Cell
    ratio_1:              float
    ratio_2:              float
    attenuator_transfer:  dict
    transconductor:       Core
    buffer_gain:          float
    buffer_noise:         Noise
    c1_f:                 float
    c2_f:                 float
    buffer_follower:      Curve | None = None

    @property
    def thermal_voltage_v(self):
        return BOLTZMANN * (self.temp_c + 273.15) / CHARGE

    @cached_property
    def core_table(self):
        """The core's large-signal table, built once for the parameter set."""
        return large_signal_core(self)


class _Section:
    """One table of the parameter file, read with its dotted path for errors."""

    def __init__(self, data, path=""):
        if not isinstance(data, dict):
            raise ValueError(f"{path or 'parameter set'} is not a table")
        self.data = data
        self.path = path

    def name(self, key):
        return f"{self.path}.{key}" if self.path else key

    def raw(self, key):
        if key not in self.data:
            raise ValueError(f"parameter set lacks {self.name(key)}")
        return self.data[key]

    def section(self, key):
        return _Section(self.raw(key), self.name(key))

    def text(self, key):
        value = self.raw(key)
        if not isinstance(value, str) or not value:
            raise ValueError(f"{self.name(key)} is not a name")
        return value

    def number(self, key, sign=None):
        value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{self.name(key)} is not a number")
        return float(_checked(np.array([float(value)]), self.name(key), sign)[0])

    def array(self, key, sign=None, rising=False):
        value = self.raw(key)
        if not isinstance(value, list) or len(value) < 2:
            raise ValueError(f"{self.name(key)} is not a list of at least two numbers")
        if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
            raise ValueError(f"{self.name(key)} holds an item that is not a number")
        array = _checked(np.array(value, dtype=float), self.name(key), sign)
        if rising and np.any(np.diff(array) <= 0):
            raise ValueError(f"{self.name(key)} does not rise strictly")
        return array


def _checked(values, name, sign):
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is not finite")
    if sign == "positive" and np.any(values <= 0):
        raise ValueError(f"{name} must be positive")
    if sign == "nonnegative" and np.any(values < 0):
        raise ValueError(f"{name} must not be negative")
    return values


def _curve(section, x_key, y_key, y_sign=None):
    x = section.array(x_key, rising=True)
    y = section.array(y_key, sign=y_sign)
    if len(x) != len(y):
        raise ValueError(f"{section.name(x_key)} and {section.name(y_key)} differ in length")
    return Curve(x, y)


def _noise(section):
    curve = _curve(section, "freq_hz", "input_v2_per_hz", y_sign="positive")
    if curve.x[0] <= 0:
        raise ValueError(f"{section.name('freq_hz')} must be positive")
    return Noise(curve.x, curve.y, section.number("white_v2_per_hz", "nonnegative"),
                 section.number("flicker_v2", "nonnegative"))


def _gm_cm(section, vcm):
    curve = _curve(section.section("gm_cm"), "vcm_v", "gm_s", y_sign="positive")
    if not curve.x[0] <= vcm <= curve.x[-1]:
        raise ValueError(f"{section.name('gm_cm')} does not reach VCM ({vcm} V)")
    return curve


def _level_curve(section, key, sign=None):
    """A further column of the common-mode run (zero-input current iout_a,
    steered tail itail_a), where the run gives it."""
    table = section.section("gm_cm")
    if key not in table.data:
        return None
    return _curve(table, "vcm_v", key, y_sign=sign)


def _cell(section, vcm):
    return Cell(
        gm_s=section.number("gm_s", "positive"),
        gout_s=section.number("gout_s", "nonnegative"),
        itail_a=section.number("itail_a", "positive"),
        slope_n=section.number("slope_n", "positive"),
        offset_v=section.number("offset_v"),
        transfer=_curve(section.section("transfer"), "vd_v", "iout_a"),
        gm_cm=_gm_cm(section, vcm),
        noise=_noise(section.section("noise")),
        idle=_level_curve(section, "iout_a"),
        steered=_level_curve(section, "itail_a", "positive"))


def _follower(section):
    """DC transfer of one output follower, where the buffer run gives it."""
    if "follower" not in section.data:
        return None
    follower = _curve(section.section("follower"), "vin_v", "vout_v")
    if np.any(np.diff(follower.y) < 0):
        raise ValueError(f"{section.name('follower')} falls")
    return follower


def load_parameters(source):
    """Parameter set of one corner from parameters.json (a path) or its dict.
    Raises ValueError on a missing key, a value that is not finite, or a gm,
    capacitance or current that is not positive.  The zero-input currents of
    the common-mode runs (gm_cm.iout_a) and the follower's DC transfer
    (output_buffer.follower) may be absent, and the model then takes the
    cells' output conductance and the buffer's small-signal gain instead."""
    if isinstance(source, (str, Path)):
        try:
            data = json.loads(Path(source).read_text())
        except OSError as error:
            raise ValueError(f"cannot read {source}: {error}") from error
        except json.JSONDecodeError as error:
            raise ValueError(f"{source} is not JSON: {error}") from error
    else:
        data = source
    top = _Section(data)
    vcm = top.number("vcm_v", "positive")

    tree = top.section("bias_tree")
    ib = tree.array("ib_a", "positive")
    if len(ib) != 4:
        raise ValueError("bias_tree.ib_a must hold IB1 to IB4")

    attenuator = top.section("attenuator")
    transfer = attenuator.section("transfer")
    vd = transfer.array("vd_v", rising=True)
    levels = {"vd_v": vd}
    for key in ("a1_v", "a2_v"):
        levels[key] = transfer.array(key)
        if len(levels[key]) != len(vd):
            raise ValueError(f"{transfer.name(key)} and {transfer.name('vd_v')} differ in length")

    core = top.section("transconductor")
    buffer = top.section("output_buffer")
    capacitors = top.section("capacitors")
    return Parameters(
        corner=top.text("corner"),
        process=top.text("process"),
        vdd_v=top.number("vdd_v", "positive"),
        temp_c=top.number("temp_c"),
        vcm_v=vcm,
        ib_a=ib,
        ibuf_a=tree.number("ibuf_a", "positive"),
        unit_pair_50=_cell(top.section("unit_pair_50"), vcm),
        unit_pair_200=_cell(top.section("unit_pair_200"), vcm),
        main_ota=_cell(top.section("main_ota"), vcm),
        ratio_1=attenuator.number("ratio_1", "positive"),
        ratio_2=attenuator.number("ratio_2", "positive"),
        attenuator_transfer=levels,
        transconductor=Core(
            gm_s=core.number("gm_s", "positive"),
            gout_s=core.number("gout_s", "nonnegative"),
            cin_f=core.number("cin_f", "nonnegative"),
            cout_f=core.number("cout_f", "nonnegative"),
            offset_v=core.number("offset_v"),
            transfer=_curve(core.section("transfer"), "vd_v", "iout_a"),
            gm_cm=_gm_cm(core, vcm),
            noise=_noise(core.section("noise"))),
        buffer_gain=buffer.number("gain", "positive"),
        buffer_noise=_noise(buffer.section("noise")),
        c1_f=capacitors.number("c1_f", "positive"),
        c2_f=capacitors.number("c2_f", "positive"),
        buffer_follower=_follower(buffer))


# ----------------------------------------------------------------------------
# Transfer function
# ----------------------------------------------------------------------------

def node_capacitances(params):
    """C1 and C2 with the core's node capacitances as X and OUTF see them:
    X holds gm1's output and gm2's positive input, OUTF holds gm2's output,
    gm2's negative input and gm1's negative input."""
    core = params.transconductor
    return (params.c1_f + core.cout_f + core.cin_f,
            params.c2_f + core.cout_f + 2.0 * core.cin_f)


def side_transfers(gm1, gm2, go1, go2, c1, c2, s):
    """One side of the biquad with finite output conductances.  With
    D = (s C1 + go1)(s C2 + gm2 + go2) + gm1 gm2 it returns OUT/IN = gm1 gm2 / D,
    OUT over gm2's input-referred noise, gm2 (s C1 + go1) / D, and
    X/IN = gm1 (s C2 + gm2 + go2) / D."""
    denominator = (s * c1 + go1) * (s * c2 + gm2 + go2) + gm1 * gm2
    return (gm1 * gm2 / denominator,
            gm2 * (s * c1 + go1) / denominator,
            gm1 * (s * c2 + gm2 + go2) / denominator)


def _nominal_transfers(params, frequency_hz):
    core = params.transconductor
    c1, c2 = node_capacitances(params)
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    return side_transfers(core.gm_s, core.gm_s, core.gout_s, core.gout_s, c1, c2, s)


def differential_response(params, frequency_hz):
    """Differential output over differential input, g gm1 gm2 / D with the
    measured core Gm in both integrators, the two sides driven by +v/2 and
    -v/2 and each followed by its source follower of gain g (reference paper
    on modular transconductance reduction, Sec. IV.A, with go and parasitics)."""
    return params.buffer_gain * _nominal_transfers(params, frequency_hz)[0]


def gain_db(params, frequency_hz=1.0):
    """20 log10 |g gm1 gm2 / D| at one frequency."""
    return float(20.0 * np.log10(np.abs(differential_response(params, frequency_hz))))


CUTOFF_SEARCH_HZ = (1.0, 1e5)
CUTOFF_DROP_DB   = 3.0


def _falling_crossing(magnitude, runs):
    """First frequency above 1 Hz where magnitude(f) falls 3 dB below its
    1 Hz value, as the ac bench measures the cutoff.  magnitude takes a
    frequency array of shape (runs, k) and returns the same shape."""
    level = magnitude(np.ones((runs, 1)))[:, 0] * 10.0 ** (-CUTOFF_DROP_DB / 20.0)
    grid = np.logspace(math.log10(CUTOFF_SEARCH_HZ[0]), math.log10(CUTOFF_SEARCH_HZ[1]), 251)
    below = magnitude(np.broadcast_to(grid, (runs, len(grid)))) < level[:, None]
    if not np.all(below.any(axis=1)):
        raise ValueError(f"response stays within {CUTOFF_DROP_DB} dB of its 1 Hz gain "
                         f"up to {CUTOFF_SEARCH_HZ[1]:g} Hz")
    first = np.argmax(below, axis=1)
    if np.any(first == 0):
        raise ValueError("response is already 3 dB down at 1 Hz")

    # bisection on log frequency
    low = np.log(grid[first - 1])
    high = np.log(grid[first])
    for _ in range(50):
        middle = 0.5 * (low + high)
        falls = magnitude(np.exp(middle)[:, None])[:, 0] < level
        high = np.where(falls, middle, high)
        low = np.where(falls, low, middle)
    return np.exp(0.5 * (low + high))


def cutoff_hz(params):
    """-3 dB frequency of g gm1 gm2 / D relative to its 1 Hz gain."""
    return float(_falling_crossing(lambda f: np.abs(differential_response(params, f)), 1)[0])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# Each unit's input-referred noise appears at its attenuator's input with
# weight one, vo = (vi + ea - eb + ec - ed)/3 (reference paper on modular
# transconductance reduction, Sec. III.B).

NOISE_POINTS_PER_DECADE = 200


@dataclass(frozen=True)
class NoiseBudget:
    total_uvrms:               float
    shares:                    dict
    frequency_hz:              np.ndarray
    input_density_v_per_rthz:  np.ndarray


def transconductor_noise_parts(params, frequency_hz):
    """Input-referred density of one transconductor by block,
    4 S_u50 + 4 S_u200 / a1^2 + S_main / (a1 a2)^2 (Sec. III.B)."""
    a1, a2 = params.ratio_1, params.ratio_2
    return {
        "attenuator_1_units": 4.0 * params.unit_pair_50.noise.density(frequency_hz),
        "attenuator_2_units": 4.0 * params.unit_pair_200.noise.density(frequency_hz) / a1 ** 2,
        "main_pairs":         params.main_ota.noise.density(frequency_hz) / (a1 * a2) ** 2,
    }


def transconductor_noise_density(params, frequency_hz):
    """Sum of the three parts of Sec. III.B at the core's input."""
    return sum(transconductor_noise_parts(params, frequency_hz).values())


def noise_budget(params, low_hz=0.1, high_hz=1000.0):
    """Differential output noise integrated from low_hz to high_hz and divided
    by the 1 Hz gain, as the noise bench defines it.  gm1's noise passes
    through OUT/IN, gm2's through its own band-pass, and each follower's
    straight to its output."""
    if not 0 < low_hz < high_hz:
        raise ValueError("noise band must satisfy 0 < low < high")
    decades = math.log10(high_hz / low_hz)
    frequency = np.logspace(math.log10(low_hz), math.log10(high_hz),
                            int(math.ceil(decades * NOISE_POINTS_PER_DECADE)) + 1)
    signal, second, _ = _nominal_transfers(params, frequency)
    gain = params.buffer_gain
    reference = abs(differential_response(params, 1.0)) ** 2

    # two sides, two transconductors a side
    weight = 2.0 * gain ** 2 * (np.abs(signal) ** 2 + np.abs(second) ** 2)
    output = {block: weight * density
              for block, density in transconductor_noise_parts(params, frequency).items()}
    output["buffers"] = 2.0 * gain ** 2 * params.buffer_noise.density(frequency)

    powers = {block: float(np.trapezoid(density, frequency)) for block, density in output.items()}
    total = sum(powers.values())
    if not total > 0:
        raise ValueError("integrated noise is not positive")
    return NoiseBudget(
        total_uvrms=1e6 * math.sqrt(total / reference),
        shares={block: power / total for block, power in powers.items()},
        frequency_hz=frequency,
        input_density_v_per_rthz=np.sqrt(sum(output.values()) / reference))


# ----------------------------------------------------------------------------
# Large-signal pairs
# ----------------------------------------------------------------------------
# Every pair carries itail h(vd / (2 n UT)), with its tail current and slope
# factor taken at its own levels and h the shape of its measured transfer
# (tanh for an ideal pair), and its output adds the current j(vout) that it
# gives with no input.

LEVEL_STEP_V  = 1e-3
NORMAL_GM     = 0.9
SLOPE_PROBE_V = 1e-6


@dataclass(frozen=True)
class Table:
    """Values on a uniform grid, linear between points and held beyond the ends."""
    start:   float
    step:    float
    values:  np.ndarray

    def __post_init__(self):
        object.__setattr__(self, "rises", np.append(np.diff(self.values), 0.0))

    def _segment(self, x):
        position = (x - self.start) * (1.0 / self.step)
        index = np.clip(position.astype(int), 0, len(self.values) - 2)
        return index, np.clip(position - index, 0.0, 1.0)

    def value(self, x):
        index, share = self._segment(np.asarray(x, dtype=float))
        return self.values[index] + share * self.rises[index]

    def grid(self):
        return self.start + self.step * np.arange(len(self.values))


def _natural_spline(x, y, points):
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


def level_table(curve, step_v=LEVEL_STEP_V):
    """A common-mode curve through its natural spline, on a grid of about step_v."""
    count = max(2, int(round((curve.x[-1] - curve.x[0]) / step_v)) + 1)
    grid = np.linspace(curve.x[0], curve.x[-1], count)
    return Table(float(grid[0]), float(grid[1] - grid[0]), _natural_spline(curve.x, curve.y, grid))


@dataclass(frozen=True)
class PairLaw:
    rising:      Table
    falling:     Table
    scale:       Table
    rest:        Table
    deviation:   Table
    deviation_slope: Table
    conductance: float
    gm_s:        float
    vcm_v:       float

    def source_level(self, vd, vcm):
        """Level of the common source, vcm + n UT ln cosh(vd / (2 n UT)),
        which follows the larger input once the pair steers."""
        scale = self.scale.value(vcm)
        ratio = np.abs(vd / scale)
        return vcm + scale / 2.0 * (ratio + np.log1p(np.exp(-2.0 * ratio)) - math.log(2.0))

    def current(self, vd, vcm):
        """itail h(vd / (2 n UT)), its slope by vd at a fixed tail, and h.  Below
        the peak of the tail the tail device leaves saturation, so that part
        and n follow the common source.  Above it the loads lose their
        headroom, and that part follows the input common mode."""
        level = self.source_level(vd, vcm)
        scale = self.scale.value(level)
        tail = self.rising.value(level) * self.falling.value(vcm)
        ratio = vd / scale
        ideal = np.tanh(ratio)
        share = ideal + self.deviation.value(ratio)
        return tail * share, tail * (1.0 - ideal ** 2 + self.deviation_slope.value(ratio)) / scale, share

    def output(self, vout, gm, share):
        """Output current beyond the pair's own, -go (vout - VCM) gm / gm(VCM)
        plus the rest of j times 1 + h.  The output conductance follows the
        pair's gm, so it fades as the pair steers and as its tail collapses.
        The rest is the loss of the mirror near VDD, a share of the mirrored
        diode-side current, itail (1 + h) / 2."""
        return (self.conductance * (vout - self.vcm_v) * gm / self.gm_s
                + self.rest.value(vout) * (1.0 + share))


def pair_law(cell, vcm_v, thermal_voltage_v):
    """Tail current and slope factor over the common mode, with j(vout).
    Where the common-mode run gives the tail at each level (the pair fully
    steered), n = itail / (2 gm_cm UT) over the levels whose gm_cm is at
    least 0.9 of that at VCM, held beyond them; otherwise n is the
    transfer's.  The tail is then itail(vcm) = 2 n UT gm_cm(vcm), both scaled
    to the transfer's n and itail at VCM.  j is the zero-input current of the
    run less the offset's share, which scales with the tail, or
    -gout (vout - VCM) for a run without it.  Its slope at VCM is the output
    conductance, and the rest is j less that conductance scaled with the
    tail's gm at each level."""
    gm = level_table(cell.gm_cm)
    grid = gm.grid()
    if cell.steered is None:
        slope = np.full(len(grid), cell.slope_n)
    else:
        levels = cell.steered.x
        measured = np.interp(levels, cell.gm_cm.x, cell.gm_cm.y)
        normal = measured >= NORMAL_GM * gm.value(vcm_v)
        if not normal.any():
            raise ValueError("no common-mode level keeps its gm")
        factor = cell.steered.y[normal] / measured[normal]
        slope = np.interp(grid, levels[normal], factor)
        slope = cell.slope_n * slope / np.interp(vcm_v, levels[normal], factor)
    tail = np.maximum(slope * gm.values, 0.0)
    tail *= cell.itail_a / np.interp(vcm_v, grid, tail)
    scale = 2.0 * slope * thermal_voltage_v

    peak = int(np.argmax(tail))
    above = np.arange(len(tail)) > peak
    rising = np.where(above, tail[peak], tail)
    falling = np.where(above, tail / tail[peak], 1.0)
    if cell.idle is None:
        idle = -cell.gout_s * (grid - vcm_v)
    else:
        # the offset's share of the measured current scales with the tail
        current = level_table(cell.idle)
        idle = current.value(grid) - current.value(vcm_v) * tail / cell.itail_a
    idle_table = Table(gm.start, gm.step, idle)
    conductance = float(idle_table.value(vcm_v + SLOPE_PROBE_V)
                        - idle_table.value(vcm_v - SLOPE_PROBE_V)) / (2 * SLOPE_PROBE_V)
    gm_s = cell.itail_a / (2.0 * cell.slope_n * thermal_voltage_v)
    rest = idle - conductance * (grid - vcm_v) * (tail / scale) / gm_s
    tables = (Table(gm.start, gm.step, values) for values in (rising, falling, scale, rest))
    return PairLaw(*tables, *transfer_deviation(cell, thermal_voltage_v), conductance, gm_s, vcm_v)


SHAPE_STEP = 0.01


def transfer_deviation(cell, thermal_voltage_v):
    """Odd part of the measured transfer about its offset, over itail, less
    tanh u, against u = vd / (2 n UT), and its slope:
        h(u) - tanh u = (I(Vos + u s) - I(Vos - u s)) / (2 itail) - tanh u
    It is zero for an ideal pair and held at its ends beyond the sweep.  The
    transfer is read through its spline and the tanh itself stays exact, so
    that the third order at small u is kept between the points."""
    scale = 2.0 * cell.slope_n * thermal_voltage_v
    reach = min(cell.transfer.x[-1] - cell.offset_v, cell.offset_v - cell.transfer.x[0]) / scale
    count = int(math.floor(reach / SHAPE_STEP))
    if count < 2:
        raise ValueError("transfer is too narrow for its slope factor")
    ratio = SHAPE_STEP * np.arange(-count, count + 1)
    ends = _natural_spline(cell.transfer.x, cell.transfer.y, cell.offset_v + ratio * scale)
    values = (ends - ends[::-1]) / (2.0 * cell.itail_a) - np.tanh(ratio)
    slopes = np.gradient(values, SHAPE_STEP)
    slopes[[0, -1]] = 0.0
    return Table(float(ratio[0]), SHAPE_STEP, values), Table(float(ratio[0]), SHAPE_STEP, slopes)


# ----------------------------------------------------------------------------
# Attenuator and core
# ----------------------------------------------------------------------------

NEWTON_STEPS     = 100
NEWTON_LIMIT_V   = 0.02
NEWTON_TOLERANCE = 1e-7
NEWTON_FLOOR     = 1e-4


def attenuator_nodes(v1, v2, units):
    """Outputs V3 and V4 of the one-third attenuator for inputs V1 and V2,
    from the node equations of Sec. III.A, eq. (2) to (4), each unit at its
    own levels:
        f_a(V1 - V3, (V1 + V3)/2) + f_c(V4 - V3, (V3 + V4)/2) + j_a(V3) + j_c(V3) = 0
        f_b(V2 - V4, (V2 + V4)/2) + f_d(V3 - V4, (V3 + V4)/2) + j_b(V4) + j_d(V4) = 0
    with units in order a, b (input position) and c, d (feedback position),
    each j the unit's output current beyond its pair's."""
    a, b, c, d = units
    v1, v2 = np.broadcast_arrays(np.asarray(v1, dtype=float), np.asarray(v2, dtype=float))
    middle = (v1 + v2) / 2.0
    v3 = middle + (v1 - v2) / 6.0
    v4 = middle - (v1 - v2) / 6.0
    tolerance = NEWTON_TOLERANCE * max(float(np.max(unit.rising.values)) for unit in units)
    floor = NEWTON_FLOOR * max(unit.gm_s for unit in units)

    def residuals(v3, v4):
        common = (v3 + v4) / 2.0
        current_a, gm_a, share_a = a.current(v1 - v3, (v1 + v3) / 2.0)
        current_b, gm_b, share_b = b.current(v2 - v4, (v2 + v4) / 2.0)
        current_c, gm_c, share_c = c.current(v4 - v3, common)
        current_d, gm_d, share_d = d.current(v3 - v4, common)
        return (current_a + current_c + a.output(v3, gm_a, share_a) + c.output(v3, gm_c, share_c),
                current_b + current_d + b.output(v4, gm_b, share_b) + d.output(v4, gm_d, share_d),
                (gm_a, gm_b, gm_c, gm_d))

    for _ in range(NEWTON_STEPS):
        f3, f4, (gm_a, gm_b, gm_c, gm_d) = residuals(v3, v4)
        if max(np.max(np.abs(f3)), np.max(np.abs(f4))) < tolerance:
            return v3, v4

        h = SLOPE_PROBE_V
        f3_by_3, f4_by_3, _ = residuals(v3 + h, v4)
        f3_by_4, f4_by_4, _ = residuals(v3, v4 + h)
        j33, j43 = (f3_by_3 - f3) / h, (f4_by_3 - f4) / h
        j34, j44 = (f3_by_4 - f3) / h, (f4_by_4 - f4) / h
        determinant = j33 * j44 - j34 * j43

        # Where a tail falls steeply with its levels, the Jacobian can lose
        # its sign far from the solution, so those points step with the
        # transconductances alone, with a small floor for fully steered units.
        plain = (determinant <= 0) | (j33 >= 0) | (j44 >= 0)
        j33 = np.where(plain, -gm_a - gm_c - floor, j33)
        j34 = np.where(plain, gm_c, j34)
        j43 = np.where(plain, gm_d, j43)
        j44 = np.where(plain, -gm_b - gm_d - floor, j44)
        determinant = j33 * j44 - j34 * j43
        v3 = v3 - np.clip((f3 * j44 - f4 * j34) / determinant, -NEWTON_LIMIT_V, NEWTON_LIMIT_V)
        v4 = v4 - np.clip((j33 * f4 - j43 * f3) / determinant, -NEWTON_LIMIT_V, NEWTON_LIMIT_V)
    raise ValueError("attenuator node equations did not converge")


@dataclass(frozen=True)
class CoreLaws:
    first:   PairLaw
    second:  PairLaw
    main:    PairLaw


def core_laws(params):
    ut = params.thermal_voltage_v
    return CoreLaws(pair_law(params.unit_pair_50, params.vcm_v, ut),
                    pair_law(params.unit_pair_200, params.vcm_v, ut),
                    pair_law(params.main_ota, params.vcm_v, ut))


def stage_current(laws, vp, vn):
    """Main pair's current and h for core inputs vp and vn: two attenuators
    of identical units, then the main pair at its own levels."""
    first_p, first_n = attenuator_nodes(vp, vn, [laws.first] * 4)
    second_p, second_n = attenuator_nodes(first_p, first_n, [laws.second] * 4)
    current, _, share = laws.main.current(second_p - second_n, (second_p + second_n) / 2.0)
    return current, share


TABLE_LEVEL_STEP_V = 0.01
TABLE_SPAN_V       = 0.4
TABLE_STEP_V       = 0.005
TABLE_PROBE_V      = 1e-4


@dataclass(frozen=True)
class CoreTable:
    """Core current over differential input (odd in vd, so kept as I / vd,
    which linear interpolation follows to third order) and the main pair's h,
    on a grid of input common mode and differential input, with the output's
    own current over its level."""
    levels:       Table
    offsets:      Table
    ratio:        np.ndarray
    steering:     np.ndarray
    conductance:  float
    rest:         Table
    vcm_v:        float

    def __call__(self, vd, vcm, vout):
        rows, row_share = self.levels._segment(vcm)
        columns, column_share = self.offsets._segment(vd)
        width = self.ratio.shape[1]
        corner = rows * width + columns

        def bilinear(grid):
            flat = grid.ravel()
            low = flat[corner] + column_share * (flat[corner + 1] - flat[corner])
            high = flat[corner + width] + column_share * (flat[corner + width + 1] - flat[corner + width])
            return low + row_share * (high - low)

        return (vd * bilinear(self.ratio) - self.conductance * (vout - self.vcm_v)
                + self.rest.value(vout) * (1.0 + bilinear(self.steering)))


def large_signal_core(params):
    """The stage current on a 10 mV grid of the core's gm_cm range and a 5 mV
    grid of +-0.4 V of differential input, half a step off zero, scaled so
    that its slope at (VCM, 0) is the measured core Gm.  The output adds
    -gout (vout - VCM) of the core and the main pair's rest of j times 1 + h."""
    laws = core_laws(params)
    vcm = params.vcm_v
    table = params.transconductor.gm_cm.x
    count = max(2, int(round((table[-1] - table[0]) / TABLE_LEVEL_STEP_V)) + 1)
    levels = np.linspace(table[0], table[-1], count)
    half = int(round(TABLE_SPAN_V / TABLE_STEP_V))
    offsets = TABLE_STEP_V * (np.arange(-half, half) + 0.5)

    probe = np.array([-0.5, 0.5]) * TABLE_PROBE_V
    ends, _ = stage_current(laws, vcm + probe / 2.0, vcm - probe / 2.0)
    scale = params.transconductor.gm_s * TABLE_PROBE_V / (ends[1] - ends[0])

    # Inputs beyond the characterised levels are held at its ends, where the
    # node equations of the held tables can have no solution.
    common, differential = np.meshgrid(levels, offsets, indexing="ij")
    inputs = [np.clip(common + sign * differential / 2.0, table[0], table[-1]) for sign in (1.0, -1.0)]
    current, steering = stage_current(laws, *inputs)
    return CoreTable(Table(float(levels[0]), float(levels[1] - levels[0]), levels),
                     Table(float(offsets[0]), TABLE_STEP_V, offsets),
                     scale * current / differential, steering, params.transconductor.gout_s,
                     laws.main.rest, vcm)


def transconductor_current(params, vd, vcm_v=None, vout_v=None):
    """Large-signal core current at differential input vd and input common
    mode vcm (VCM by default), with the output at vout (vcm by default)."""
    core = params.core_table
    level = np.asarray(params.vcm_v if vcm_v is None else vcm_v, dtype=float)
    output = level if vout_v is None else np.asarray(vout_v, dtype=float)
    return core(np.asarray(vd, dtype=float), level, output)


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------
# Both sides are integrated by fixed-step RK4 from their linear steady state,
# so that one period of 25 Hz settles what is left, about 15 time constants
# of the 100 Hz poles.  Each side's output then passes through its
# follower's DC transfer.

AMPLITUDE_RANGE_V   = (0.05, 1.2)
STEPS_PER_PERIOD    = 250
SETTLING_PERIODS    = 1
RECORD_PERIODS      = 1
HARMONICS           = 9
AMPLITUDE_TOLERANCE = 1e-3


def harmonic_distortion_pct(record, periods, harmonics=HARMONICS):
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


def common_mode_swing(params, frequency_hz=25.0):
    """Peak common-mode excursion of either core per volt of peak differential
    input, (IN + OUT)/2 and (X + OUT)/2 of one side in the linear response."""
    signal, _, node_x = _nominal_transfers(params, frequency_hz)
    return max(abs(1.0 + signal), abs(node_x + signal)) / 4.0


def largest_amplitude_v(params, frequency_hz=25.0):
    """Largest peak differential input whose transconductor input common
    modes stay inside the gm_cm table, and at most the top of the amplitude
    range."""
    table = params.transconductor.gm_cm.x
    margin = min(table[-1] - params.vcm_v, params.vcm_v - table[0])
    return float(min(AMPLITUDE_RANGE_V[1], margin / common_mode_swing(params, frequency_hz)))


def follower_output(params, level_v):
    """Output of one follower for an input level, from its DC transfer, or
    the level times the small-signal gain where none was characterised."""
    follower = params.buffer_follower
    if follower is None:
        return params.buffer_gain * np.asarray(level_v, dtype=float)
    return np.interp(level_v, follower.x, follower.y)


def _differential_record(params, amplitudes_v, frequency_hz):
    """Settled differential output of both sides' nonlinear state equations,
        C1 dX/dt = i(IN - OUT, (IN + OUT)/2, X),   C2 dOUT/dt = i(X - OUT, (X + OUT)/2, OUT),
    through the followers, one column for each amplitude."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes_v, dtype=float))
    largest = largest_amplitude_v(params, frequency_hz)
    if np.any(amplitudes <= 0) or np.any(amplitudes > largest * (1 + 1e-9)):
        raise ValueError(f"amplitudes must lie above 0 V and at most {largest:.4g} V, "
                         "the characterised common-mode range")
    core = params.core_table
    c1, c2 = node_capacitances(params)
    vcm = params.vcm_v
    omega = 2.0 * math.pi * frequency_hz
    step = 1.0 / (frequency_hz * STEPS_PER_PERIOD)

    # sides P and N, driven by +v/2 and -v/2, levels about VCM
    peak = amplitudes[:, None] / 2.0 * np.array([1.0, -1.0])
    signal, _, node_x = _nominal_transfers(params, frequency_hz)
    x = vcm + peak * node_x.imag
    out = vcm + peak * signal.imag

    # both cores of both sides in one look-up
    def slope(time, x, out):
        source = vcm + peak * math.sin(omega * time)
        first = np.stack((source, x))
        current = core(first - out, (first + out) / 2.0, np.stack((x, out)))
        return current[0] / c1, current[1] / c2

    settle = SETTLING_PERIODS * STEPS_PER_PERIOD
    record = np.empty((RECORD_PERIODS * STEPS_PER_PERIOD,) + out.shape)
    for index in range(settle + len(record)):
        if index >= settle:
            record[index - settle] = out
        time = index * step
        kx1, ko1 = slope(time, x, out)
        kx2, ko2 = slope(time + step / 2, x + step / 2 * kx1, out + step / 2 * ko1)
        kx3, ko3 = slope(time + step / 2, x + step / 2 * kx2, out + step / 2 * ko2)
        kx4, ko4 = slope(time + step, x + step * kx3, out + step * ko3)
        x = x + step / 6.0 * (kx1 + 2 * kx2 + 2 * kx3 + kx4)
        out = out + step / 6.0 * (ko1 + 2 * ko2 + 2 * ko3 + ko4)
    if not np.all(np.isfinite(record)):
        raise ValueError("time integration diverged")
    buffered = follower_output(params, record)
    return buffered[..., 0] - buffered[..., 1]


def thd_sweep(params, amplitudes_v, frequency_hz=25.0):
    """THD in percent of the differential output for each peak differential
    input amplitude."""
    record = _differential_record(params, amplitudes_v, frequency_hz)
    return harmonic_distortion_pct(record, RECORD_PERIODS)


def thd_pct(params, amplitude_v, frequency_hz=25.0):
    """THD of the state equations at one amplitude, as thd_sweep."""
    return float(thd_sweep(params, [amplitude_v], frequency_hz)[0])


def amplitude_at_thd(params, limit_pct=1.0, frequency_hz=25.0):
    """Peak differential amplitude at limit_pct THD, by bisection between the
    bottom of the amplitude range and the largest characterised amplitude.
    Returns (amplitude, reached); reached is False when THD stays below the
    limit up to that largest amplitude, which is then returned."""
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


def range_db(amplitude_v, noise_uvrms):
    """20 log10((A / sqrt 2) / noise) for a peak amplitude A."""
    return 20.0 * math.log10(amplitude_v / math.sqrt(2.0) / (noise_uvrms * 1e-6))


def dynamic_range_db(params):
    """Dynamic range with A the peak amplitude at 1 % THD."""
    amplitude, _ = amplitude_at_thd(params)
    return range_db(amplitude, noise_budget(params).total_uvrms)


# ----------------------------------------------------------------------------
# Device inventory
# ----------------------------------------------------------------------------
# One row per device or per group of identical devices, whose names fill {}
# with 0 to count - 1.  Sizes in um, as drawn in the schematics.

NFET = "nfet_01v8"
PFET = "pfet_01v8"
MIM  = "cap_mim_m3_1"

DEVICES = (
    # cell            device       count  kind  W      L      role
    ("unit_pair_50",  "xin_p",     1,     NFET, 12.5,  4,     "input_p"),
    ("unit_pair_50",  "xin_n",     1,     NFET, 12.5,  4,     "input_n"),
    ("unit_pair_50",  "xtail",     1,     NFET, 2,     20,    "tail"),
    ("unit_pair_50",  "xload_d{}", 6,     PFET, 0.5,   20,    "load_diode"),
    ("unit_pair_50",  "xload_o{}", 6,     PFET, 0.5,   20,    "load_output"),
    ("unit_pair_50",  "xcomp",     1,     MIM,  20,    20,    "damping"),
    ("unit_pair_50",  "xfollow",   1,     NFET, 1,     4,     "level_shift"),
    ("unit_pair_50",  "xsink_{}",  4,     NFET, 2,     20,    "level_shift_sink"),

    ("unit_pair_200", "xin_p",     1,     NFET, 50,    4,     "input_p"),
    ("unit_pair_200", "xin_n",     1,     NFET, 50,    4,     "input_n"),
    ("unit_pair_200", "xtail",     1,     NFET, 2,     20,    "tail"),
    ("unit_pair_200", "xload_d{}", 6,     PFET, 0.5,   20,    "load_diode"),
    ("unit_pair_200", "xload_o{}", 6,     PFET, 0.5,   20,    "load_output"),
    ("unit_pair_200", "xcomp",     1,     MIM,  20,    20,    "damping"),
    ("unit_pair_200", "xfollow",   1,     NFET, 1,     4,     "level_shift"),
    ("unit_pair_200", "xsink_{}",  4,     NFET, 2,     20,    "level_shift_sink"),

    ("main_ota",      "xin_p",     1,     NFET, 50,    4,     "input_p"),
    ("main_ota",      "xin_n",     1,     NFET, 50,    4,     "input_n"),
    ("main_ota",      "xcas_p",    1,     NFET, 20,    2,     "cascode"),
    ("main_ota",      "xcas_n",    1,     NFET, 20,    2,     "cascode"),
    ("main_ota",      "xbias_{}",  2,     NFET, 1,     20,    "cascode_bias"),
    ("main_ota",      "xfeed_{}",  4,     PFET, 1,     20,    "cascode_feed"),
    ("main_ota",      "xtail",     1,     NFET, 2,     20,    "tail"),
    ("main_ota",      "xret_{}",   4,     NFET, 2,     20,    "return"),
    ("main_ota",      "xload_d{}", 6,     PFET, 0.5,   20,    "load_diode"),
    ("main_ota",      "xload_o{}", 6,     PFET, 0.5,   20,    "load_output"),
    ("main_ota",      "xcomp",     1,     MIM,  20,    20,    "damping"),
    ("main_ota",      "xfollow_{}", 2,    NFET, 1,     20,    "level_shift"),
    ("main_ota",      "xsink_{}",  4,     NFET, 2,     20,    "level_shift_sink"),

    ("transconductor", "xdiode",   1,     NFET, 2,     20,    "bias_diode"),

    ("bias_tree",     "xmr_{}",    8,     PFET, 2,     20,    "reference"),
    ("bias_tree",     "xcr",       1,     PFET, 10,    2,     "cascode"),
    ("bias_tree",     "xm1_{}",    8,     PFET, 2,     20,    "feed_1"),
    ("bias_tree",     "xc1",       1,     PFET, 10,    2,     "cascode"),
    ("bias_tree",     "xm2_{}",    8,     PFET, 2,     20,    "feed_2"),
    ("bias_tree",     "xc2",       1,     PFET, 10,    2,     "cascode"),
    ("bias_tree",     "xm3_{}",    8,     PFET, 2,     20,    "feed_3"),
    ("bias_tree",     "xc3",       1,     PFET, 10,    2,     "cascode"),
    ("bias_tree",     "xm4_{}",    8,     PFET, 2,     20,    "feed_4"),
    ("bias_tree",     "xc4",       1,     PFET, 10,    2,     "cascode"),
    ("bias_tree",     "xmb_{}",    8,     PFET, 2,     20,    "feed_buffer"),
    ("bias_tree",     "xcb",       1,     PFET, 10,    2,     "cascode"),
    ("bias_tree",     "xmf_{}",    4,     PFET, 2,     20,    "feed_pcas"),
    ("bias_tree",     "xnd",       1,     NFET, 4,     8,     "pcas_mirror_in"),
    ("bias_tree",     "xns_{}",    2,     NFET, 4,     8,     "pcas_mirror_out"),
    ("bias_tree",     "xpc",       1,     PFET, 1,     20,    "pcas_diode"),

    ("output_buffer", "xfp",       1,     NFET, 8,     8,     "follower_p"),
    ("output_buffer", "xfn",       1,     NFET, 8,     8,     "follower_n"),
    ("output_buffer", "xd",        1,     NFET, 4,     8,     "sink_diode"),
    ("output_buffer", "xsp{}",     2,     NFET, 4,     8,     "sink_p"),
    ("output_buffer", "xsn{}",     2,     NFET, 4,     8,     "sink_n"),

    ("cap_array",     "xc1u{}",    16,    MIM,  47.28, 47.28, "c1"),
    ("cap_array",     "xc2u{}",    8,     MIM,  47.28, 47.28, "c2"),
)

# series stacks, whose devices share one current
STACKED_ROLES = {"load_diode", "load_output", "return", "cascode_feed", "level_shift_sink"}


@dataclass(frozen=True)
class Device:
    cell:    str
    name:    str
    kind:    str
    w_um:    float
    l_um:    float
    role:    str
    count:   int


def inventory():
    """Every device of the table, one entry each."""
    devices = []
    for cell, pattern, count, kind, width, length, role in DEVICES:
        names = [pattern.format(index) for index in range(count)] if "{}" in pattern else [pattern]
        devices += [Device(cell, name, kind, float(width), float(length), role, count)
                    for name in names]
    return devices


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
# Kit coefficients, per device and divided by sqrt(W L) in um: threshold
# (sw_mm_vth0_*) and MIM capacitance (sw_mm_cmim).

THRESHOLD_MISMATCH_V_UM = {NFET: 3.356e-3, PFET: 5.856e-3}
MIM_MISMATCH_UM         = 4.7e-3

# The kit lists sw_mm_tox_lv = 3.443e-3 of tox, but its fet cards carry that
# term only in a commented-out line, so the kit simulates no current-factor
# mismatch and the model draws none unless asked.
CURRENT_FACTOR_MISMATCH_UM = 0.0

# Weak-inversion gm/ID 1/(n UT) falls with the inversion coefficient IC, the
# density over a specific current a square.  Both specific currents and the
# pfet_01v8 slope factor are fitted to the project's gm/ID tables at L = 20 um
# (typical corner), where the pfet keeps n near 2.25 from 10 nA to 1 uA a square.
SPECIFIC_CURRENT_A = {NFET: 0.8e-6, PFET: 0.65e-6}
PFET_SLOPE_N       = 2.25

# design shares of IB in the main OTA's common source
RETURN_SHARE = 0.25
FEED_SHARE   = 0.25


def threshold_sigma_v(kind, w_um, l_um):
    """Kit threshold sigma of one device.  The nfet_01v8 card multiplies its
    whole threshold shift, mismatch included, by its geometry factor, while
    the pfet_01v8 card adds the mismatch after its own."""
    sigma = THRESHOLD_MISMATCH_V_UM[kind] / math.sqrt(w_um * l_um)
    if kind == NFET:
        sigma *= ((0.008 * 8 / l_um + 0.992) * (0.035 * 7 / w_um + 0.965)
                  * (0.001 * 56 / (w_um * l_um) + 0.999))
    return sigma


def gm_over_id(kind, density_a, slope_n, thermal_voltage_v):
    """gm/ID = 2 / (1 + sqrt(1 + 4 IC)) / (n UT), IC = ID L/W over the specific
    current a square."""
    inversion = density_a / SPECIFIC_CURRENT_A[kind]
    return 2.0 / (1.0 + math.sqrt(1.0 + 4.0 * inversion)) / (slope_n * thermal_voltage_v)


class _Ledger:
    """Independent normal draws, and linear forms {draw index: coefficient}."""

    def __init__(self, params, current_factor_um):
        self.params = params
        self.current_factor_um = current_factor_um
        self.names = []
        self.sigmas = []
        self.rows = {}
        for device in inventory():
            self.rows.setdefault((device.cell, device.role), []).append(device)

    def draw(self, name, sigma):
        self.names.append(name)
        self.sigmas.append(sigma)
        return {len(self.names) - 1: 1.0}

    def current_errors(self, path, cell, role, current_a, slope_n):
        """Relative current error of each device of a role at fixed terminal
        voltages, -gm/ID dVT + dbeta/beta."""
        devices = self.rows[(cell, role)]
        length = devices[0].l_um * (devices[0].count if role in STACKED_ROLES else 1)
        slope = slope_n if devices[0].kind == NFET else PFET_SLOPE_N
        ratio = gm_over_id(devices[0].kind, current_a * length / devices[0].w_um, slope,
                           self.params.thermal_voltage_v)
        errors = []
        for device in devices:
            form = combine((-ratio, self.draw(f"{path}.{device.name}:vt",
                                              threshold_sigma_v(device.kind, device.w_um, device.l_um))))
            if self.current_factor_um > 0:
                sigma = self.current_factor_um / math.sqrt(device.w_um * device.l_um)
                form = combine((1.0, form), (1.0, self.draw(f"{path}.{device.name}:beta", sigma)))
            errors.append(form)
        return errors, ratio

    def mean_error(self, path, cell, role, current_a, slope_n):
        errors, _ = self.current_errors(path, cell, role, current_a, slope_n)
        return mean(errors)


def combine(*terms):
    """Sum of scale * form over (scale, form) pairs."""
    result = {}
    for scale, form in terms:
        for index, value in form.items():
            result[index] = result.get(index, 0.0) + scale * value
    return result


def mean(forms):
    """Error of a stack or a parallel group of equal devices, the mean of theirs."""
    return combine(*[(1.0 / len(forms), form) for form in forms])


# ----------------------------------------------------------------------------
# Mismatch paths through the blocks
# ----------------------------------------------------------------------------

def _pair_offset(ledger, path, cell, params_cell, slope_n):
    """Input-referred offset of a pair with its mirror load, the convention
    being i = gm (vp - vn + e):  e = (d_p - d_n + d_load_o - d_load_d) / (gm/ID)_in,
    so a load's threshold counts gm_load/gm_in against an input's."""
    half = params_cell.itail_a / 2.0
    (inp,), ratio = ledger.current_errors(path, cell, "input_p", half, slope_n)
    (inn,), _ = ledger.current_errors(path, cell, "input_n", half, slope_n)
    diode = ledger.mean_error(path, cell, "load_diode", half, slope_n)
    output = ledger.mean_error(path, cell, "load_output", half, slope_n)
    return combine((1 / ratio, inp), (-1 / ratio, inn), (1 / ratio, output), (-1 / ratio, diode))


def _attenuator(ledger, path, cell, params_cell, ib, bias_diode):
    """Ratio error and input-referred offset of one attenuator.  Linearising
    the node equations gives da/a = (g_a + g_b - g_c - g_d)/3 for relative gm
    errors g, and vo = (vi + ea - eb + ec - ed)/3."""
    gm_errors, offsets = {}, {}
    for position in "abcd":
        unit = f"{path}.xunit_{position}"
        (tail,), _ = ledger.current_errors(unit, cell, "tail", params_cell.itail_a, params_cell.slope_n)
        gm_errors[position] = combine((1.0, tail), (-1.0, bias_diode), (1.0, ib))
        offsets[position] = _pair_offset(ledger, unit, cell, params_cell, params_cell.slope_n)
    ratio = combine((1 / 3, gm_errors["a"]), (1 / 3, gm_errors["b"]),
                    (-1 / 3, gm_errors["c"]), (-1 / 3, gm_errors["d"]))
    offset = combine((1.0, offsets["a"]), (-1.0, offsets["b"]),
                     (1.0, offsets["c"]), (-1.0, offsets["d"]))
    return ratio, offset


def _transconductor(ledger, path, ib, iref, pcas):
    """ln Gm error and input-referred offset of one core, Gm = a1 a2 gm_main.
    The main pair carries tail + return - feed, each mirrored from its own
    reference, and gm_main follows that current."""
    params = ledger.params
    main = params.main_ota
    slope = main.slope_n
    (bias_diode,), _ = ledger.current_errors(path, "transconductor", "bias_diode", iref, slope)
    ratio_1, offset_1 = _attenuator(ledger, f"{path}.xatt1", "unit_pair_50",
                                    params.unit_pair_50, ib, bias_diode)
    ratio_2, offset_2 = _attenuator(ledger, f"{path}.xatt2", "unit_pair_200",
                                    params.unit_pair_200, ib, bias_diode)

    main_path = f"{path}.xmain"
    (tail,), _ = ledger.current_errors(main_path, "main_ota", "tail", iref, slope)
    back = ledger.mean_error(main_path, "main_ota", "return", RETURN_SHARE * iref, slope)
    chain = ledger.mean_error(main_path, "main_ota", "cascode_feed", FEED_SHARE * iref, slope)
    feed = combine((1.0, pcas), (1.0, chain))
    current = combine((1.0, ib), (1.0, tail), (-1.0, bias_diode),
                      (RETURN_SHARE, ib), (RETURN_SHARE, back), (-RETURN_SHARE, bias_diode),
                      (-FEED_SHARE, feed))
    current = combine((1.0 / (1.0 + RETURN_SHARE - FEED_SHARE), current))
    offset_main = _pair_offset(ledger, main_path, "main_ota", main, slope)

    a1, a2 = params.ratio_1, params.ratio_2
    log_gm = combine((1.0, current), (1.0, ratio_1), (1.0, ratio_2))
    offset = combine((1.0, offset_1), (1.0 / a1, offset_2), (1.0 / (a1 * a2), offset_main))
    return log_gm, offset


def _bias_tree(ledger, iref):
    """Relative errors of IB1 to IB4 and of the current behind PCAS, each
    output the mean of its units against the mean of the reference leg."""
    slope = ledger.params.main_ota.slope_n
    unit = iref / 8.0
    reference = ledger.mean_error("xbias", "bias_tree", "reference", unit, slope)
    feeds = [combine((1.0, ledger.mean_error("xbias", "bias_tree", f"feed_{index}", unit, slope)),
                     (-1.0, reference)) for index in range(1, 5)]
    pcas_feed = combine((1.0, ledger.mean_error("xbias", "bias_tree", "feed_pcas", unit, slope)),
                        (-1.0, reference))
    (mirror_in,), _ = ledger.current_errors("xbias", "bias_tree", "pcas_mirror_in", iref / 2, slope)
    mirror_out = ledger.mean_error("xbias", "bias_tree", "pcas_mirror_out", iref / 2, slope)
    (diode,), _ = ledger.current_errors("xbias", "bias_tree", "pcas_diode", iref, slope)

    # the feed chain of every main OTA mirrors the PCAS diode 1:4
    pcas = combine((1.0, pcas_feed), (1.0, mirror_out), (-1.0, mirror_in), (-1.0, diode))
    return feeds, pcas


def _buffer_shifts(ledger):
    """Change of each output's level: OUT = OUTF - VGS, and the follower's VGS
    moves by (sink error - follower error) / (gm/ID)_follower."""
    params = ledger.params
    slope = params.main_ota.slope_n
    sink = params.ibuf_a
    (diode,), _ = ledger.current_errors("xbuffer", "output_buffer", "sink_diode", sink, slope)
    shifts = []
    for side in "pn":
        (follower,), ratio = ledger.current_errors("xbuffer", "output_buffer", f"follower_{side}",
                                                   2.0 * sink, slope)
        sinks = ledger.mean_error("xbuffer", "output_buffer", f"sink_{side}", sink, slope)
        shifts.append(combine((-1.0 / ratio, sinks), (1.0 / ratio, diode), (1.0 / ratio, follower)))
    return shifts


def _capacitor(ledger, path, role):
    forms = [ledger.draw(f"{path}.{device.name}:c", MIM_MISMATCH_UM / math.sqrt(device.w_um * device.l_um))
             for device in ledger.rows[("cap_array", role)]]
    return mean(forms)


# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------

SIDE_QUANTITIES = ("gm1", "gm2", "c1", "c2")


@dataclass(frozen=True)
class Sensitivities:
    names:              tuple
    sigmas:             np.ndarray
    side_logs:          np.ndarray   # (8, draws): ln gm1, gm2, C1, C2 of side P, then N
    cutoff_hz:          np.ndarray   # Hz per unit of each draw
    offset_mv:          np.ndarray   # mV per unit of each draw
    nominal_cutoff_hz:  float


@dataclass(frozen=True)
class MonteCarlo:
    cutoff_hz:                 np.ndarray
    offset_mv:                 np.ndarray
    analytic_cutoff_sigma_hz:  float
    analytic_offset_sigma_mv:  float


def _cutoffs(params, factors):
    """Cutoff of the differential response for each row of factors on
    (gm1, gm2, C1, C2) of side P then side N; MIM parts only for C."""
    core = params.transconductor
    c1, c2 = node_capacitances(params)
    factors = np.asarray(factors, dtype=float)
    sides = []
    for offset in (0, 4):
        gm1, gm2, mim1, mim2 = (factors[:, offset + index][:, None] for index in range(4))
        sides.append((core.gm_s * gm1, core.gm_s * gm2,
                      c1 + params.c1_f * (mim1 - 1), c2 + params.c2_f * (mim2 - 1)))

    def magnitude(frequency):
        s = 2j * math.pi * frequency
        total = sum(side_transfers(gm1, gm2, core.gout_s, core.gout_s, cap1, cap2, s)[0]
                    for gm1, gm2, cap1, cap2 in sides)
        return params.buffer_gain * np.abs(total) / 2.0

    return _falling_crossing(magnitude, len(factors))


def sensitivities(params, current_factor_mismatch_um=CURRENT_FACTOR_MISMATCH_UM):
    """Every mismatch draw of the filter, its sigma and its first-order effect
    on the cutoff and on the differential output offset.  Side P holds IB1
    and IB2, side N IB3 and IB4.  Each side's output sits at gm1's offset
    plus go1/gm1 of gm2's, and each follower shifts its own output."""
    ledger = _Ledger(params, current_factor_mismatch_um)
    iref = float(np.mean(params.ib_a))
    feeds, pcas = _bias_tree(ledger, iref)
    core = params.transconductor
    loss = core.gout_s / core.gm_s

    logs, side_offsets = [], []
    for side, first, second in (("xsidep", 0, 1), ("xsiden", 2, 3)):
        log_gm1, offset_1 = _transconductor(ledger, f"{side}.xgm1", feeds[first], iref, pcas)
        log_gm2, offset_2 = _transconductor(ledger, f"{side}.xgm2", feeds[second], iref, pcas)
        logs += [log_gm1, log_gm2, _capacitor(ledger, f"{side}.xcap", "c1"),
                 _capacitor(ledger, f"{side}.xcap", "c2")]
        side_offsets.append(combine((1.0 / (1.0 + loss + loss ** 2), offset_1),
                                    (loss / (1.0 + loss + loss ** 2), offset_2)))
    shift_p, shift_n = _buffer_shifts(ledger)
    offset = combine((1e3 * params.buffer_gain, side_offsets[0]), (-1e3 * params.buffer_gain, side_offsets[1]),
                     (1e3, shift_p), (-1e3, shift_n))

    count = len(ledger.names)
    side_logs = np.zeros((8, count))
    for row, form in enumerate(logs):
        for index, value in form.items():
            side_logs[row, index] = value
    offset_mv = np.zeros(count)
    for index, value in offset.items():
        offset_mv[index] = value

    # cutoff per unit ln change of each side quantity, central differences
    probe = 1e-4
    factors = np.exp(probe * np.vstack([np.eye(8), -np.eye(8)]))
    cutoffs = _cutoffs(params, factors)
    jacobian = (cutoffs[:8] - cutoffs[8:]) / (2.0 * probe)
    return Sensitivities(
        names=tuple(ledger.names),
        sigmas=np.array(ledger.sigmas),
        side_logs=side_logs,
        cutoff_hz=jacobian @ side_logs,
        offset_mv=offset_mv,
        nominal_cutoff_hz=float(_cutoffs(params, np.ones((1, 8)))[0]))


def monte_carlo(params, runs=100, seed=20261223,
                current_factor_mismatch_um=CURRENT_FACTOR_MISMATCH_UM):
    """Cutoff and differential output offset of each run, every device drawn
    once a run with a fixed seed, and the analytic sigmas from the sum of
    variances of the same first-order sensitivities."""
    if runs < 2:
        raise ValueError("a Monte Carlo needs at least two runs")
    table = sensitivities(params, current_factor_mismatch_um)
    draws = np.random.default_rng(seed).standard_normal((runs, len(table.sigmas))) * table.sigmas
    return MonteCarlo(
        cutoff_hz=_cutoffs(params, np.exp(draws @ table.side_logs.T)),
        offset_mv=draws @ table.offset_mv,
        analytic_cutoff_sigma_hz=float(np.sqrt(np.sum((table.cutoff_hz * table.sigmas) ** 2))),
        analytic_offset_sigma_mv=float(np.sqrt(np.sum((table.offset_mv * table.sigmas) ** 2))))

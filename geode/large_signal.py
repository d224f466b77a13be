# ============================================================================
# large_signal.py   Large-signal pairs, attenuators and core of the model
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from geode.numerics import Table, natural_spline, newton_pair, spline_table

# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------
# Every pair carries itail h(vd / (2 n UT)), with its tail current and slope
# factor taken at its own levels and h the shape of its measured transfer
# (tanh for an ideal pair), and its output adds the current j(vout) that it
# gives with no input.

LEVEL_STEP_V  = 1e-3
NORMAL_GM     = 0.9
SLOPE_PROBE_V = 1e-6
SHAPE_STEP    = 0.01


@dataclass(frozen=True)
class PairLaw:
    rising:           Table
    falling:          Table
    scale:            Table
    rest:             Table
    deviation:        Table
    deviation_slope:  Table
    conductance:      float
    gm_s:             float
    vcm_v:            float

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
    n = itail / (2 gm_cm UT) from the steered tail, over the levels whose
    gm_cm is at least 0.9 of that at VCM, held beyond them.  The tail is then
    itail(vcm) = 2 n UT gm_cm(vcm), both scaled to the transfer's n and itail
    at VCM.  j is the zero-input current less the offset's share, which
    scales with the tail.  Its slope at VCM is the output conductance, and
    the rest is j less that conductance scaled with the tail's gm at each
    level."""
    gm = spline_table(cell.gm_cm.x, cell.gm_cm.y, LEVEL_STEP_V)
    grid = gm.grid()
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

    # the offset's share of the measured current scales with the tail
    current = spline_table(cell.idle.x, cell.idle.y, LEVEL_STEP_V)
    idle = current.value(grid) - current.value(vcm_v) * tail / cell.itail_a
    idle_table = Table(gm.start, gm.step, idle)
    conductance = float(idle_table.value(vcm_v + SLOPE_PROBE_V)
                        - idle_table.value(vcm_v - SLOPE_PROBE_V)) / (2 * SLOPE_PROBE_V)
    gm_s = cell.itail_a / (2.0 * cell.slope_n * thermal_voltage_v)
    rest = idle - conductance * (grid - vcm_v) * (tail / scale) / gm_s
    tables = (Table(gm.start, gm.step, values) for values in (rising, falling, scale, rest))
    return PairLaw(*tables, *transfer_deviation(cell, thermal_voltage_v), conductance, gm_s, vcm_v)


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
    ends = natural_spline(cell.transfer.x, cell.transfer.y, cell.offset_v + ratio * scale)
    values = (ends - ends[::-1]) / (2.0 * cell.itail_a) - np.tanh(ratio)
    slopes = np.gradient(values, SHAPE_STEP)
    slopes[[0, -1]] = 0.0
    return Table(float(ratio[0]), SHAPE_STEP, values), Table(float(ratio[0]), SHAPE_STEP, slopes)


# ----------------------------------------------------------------------------
# Attenuator
# ----------------------------------------------------------------------------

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

    # Where a tail falls steeply with its levels, the Jacobian can lose its
    # sign far from the solution, so those points step with the
    # transconductances alone, with a small floor for fully steered units.
    def plain(gms):
        gm_a, gm_b, gm_c, gm_d = gms
        return -gm_a - gm_c - floor, gm_c, gm_d, -gm_b - gm_d - floor

    return newton_pair(residuals, middle + (v1 - v2) / 6.0, middle - (v1 - v2) / 6.0,
                       tolerance, plain, NEWTON_LIMIT_V, probe=SLOPE_PROBE_V)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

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
        rows, row_share = self.levels.segment(vcm)
        columns, column_share = self.offsets.segment(vd)
        width = self.ratio.shape[1]
        corner = rows * width + columns

        def bilinear(grid):
            flat = grid.ravel()
            low = flat[corner] + column_share * (flat[corner + 1] - flat[corner])
            high = flat[corner + width] + column_share * (flat[corner + width + 1] - flat[corner + width])
            return low + row_share * (high - low)

        return (vd * bilinear(self.ratio) - self.conductance * (vout - self.vcm_v)
                + self.rest.value(vout) * (1.0 + bilinear(self.steering)))


def core_table(params, gm_s):
    """The stage current on a 10 mV grid of the core's gm_cm range and a 5 mV
    grid of +-0.4 V of differential input, half a step off zero, scaled so
    that its slope at (VCM, 0) is gm_s.  The output adds -gout (vout - VCM)
    of the core and the main pair's rest of j times 1 + h.  Built once for a
    parameter set and a Gm."""
    key = ("core", gm_s)
    if key not in params.tables:
        params.tables[key] = build_core_table(params, gm_s)
    return params.tables[key]


def build_core_table(params, gm_s):
    laws = core_laws(params)
    vcm = params.vcm_v
    table = params.transconductor.gm_cm.x
    count = max(2, int(round((table[-1] - table[0]) / TABLE_LEVEL_STEP_V)) + 1)
    levels = np.linspace(table[0], table[-1], count)
    half = int(round(TABLE_SPAN_V / TABLE_STEP_V))
    offsets = TABLE_STEP_V * (np.arange(-half, half) + 0.5)

    probe = np.array([-0.5, 0.5]) * TABLE_PROBE_V
    ends, _ = stage_current(laws, vcm + probe / 2.0, vcm - probe / 2.0)
    scale = gm_s * TABLE_PROBE_V / (ends[1] - ends[0])

    # Inputs beyond the characterised levels are held at its ends, where the
    # node equations of the held tables can have no solution.
    common, differential = np.meshgrid(levels, offsets, indexing="ij")
    inputs = [np.clip(common + sign * differential / 2.0, table[0], table[-1]) for sign in (1.0, -1.0)]
    current, steering = stage_current(laws, *inputs)
    return CoreTable(Table(float(levels[0]), float(levels[1] - levels[0]), levels),
                     Table(float(offsets[0]), TABLE_STEP_V, offsets),
                     scale * current / differential, steering, params.transconductor.gout_s,
                     laws.main.rest, vcm)

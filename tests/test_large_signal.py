# ============================================================================
# test_large_signal.py   Known answers for the model's large-signal core
# ============================================================================

import math

import numpy as np
import pytest
from model_cases import UT, case, ideal, white

from geode import large_signal, model, numerics
from geode.parameters import Section, load_parameters, read_cell


def flat(value, low=0.2, high=1.8):
    return numerics.Table(low, (high - low) / 10, np.full(11, float(value)))


def tanh_law(tail=20e-9, slope_n=1.43, conductance=0.0, rest=None, rising=None):
    """A pair law with a flat tail and slope factor and an ideal tanh shape."""
    scale = 2 * slope_n * UT
    return large_signal.PairLaw(rising or flat(tail), flat(1.0), flat(scale), rest or flat(0.0),
                                flat(0.0, -8, 8), flat(0.0, -8, 8), conductance, tail / scale, 1.0)


def sine(amplitude, points=1000):
    return amplitude * np.sin(2 * math.pi * np.arange(points) / points)


def cell_data(slope_n=1.43, tail=20e-9, levels=(0.2, 1.0, 1.8), gm_levels=None, steered=None, idle=None):
    vd = np.linspace(-0.3, 0.3, 241)
    gm = tail / (2 * slope_n * UT)
    return {"gm_s": gm, "gout_s": 0.0, "itail_a": tail, "slope_n": slope_n, "offset_v": 0.0,
            "transfer": {"vd_v": vd.tolist(), "iout_a": (tail * np.tanh(vd / (2 * slope_n * UT))).tolist()},
            "gm_cm": {"vcm_v": list(levels), "gm_s": gm_levels or [gm] * len(levels),
                      "iout_a": idle or [0.0] * len(levels), "itail_a": steered or [tail] * len(levels)},
            "noise": white(1e-13)}


def law_of(data):
    return large_signal.pair_law(read_cell(Section(data), 1.0), 1.0, UT)


# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

def test_pair_third_harmonic_is_x_squared_over_12():
    slope = 1.35
    x = 0.1
    current, _, _ = tanh_law(slope_n=slope).current(sine(x * 2 * slope * UT), 1.0)
    assert numerics.harmonic_distortion_pct(current, 1, 9) == pytest.approx(100 * x ** 2 / 12, rel=1e-2)


def test_common_source_follows_the_larger_input():
    law = tanh_law()
    scale = 2 * 1.43 * UT
    assert law.source_level(0.0, 0.7) == pytest.approx(0.7, abs=1e-12)
    for vd in (0.6, -0.6):
        assert law.source_level(vd, 0.7) == pytest.approx(0.7 + 0.3 - scale / 2 * math.log(2), abs=1e-7)


def test_tail_follows_the_common_source_when_steered():
    """A tail rising with the level gives a steered pair the tail of its
    larger input less n UT ln 2, not that of its common mode."""
    levels = np.linspace(0.2, 1.8, 1601)
    rising = numerics.Table(0.2, 1e-3, 20e-9 * np.clip(levels - 0.2, 0, 1))
    law = tanh_law(rising=rising)
    scale = 2 * 1.43 * UT
    current, _, share = law.current(0.6, 0.5)
    assert share == pytest.approx(math.tanh(0.6 / scale), rel=1e-4)
    assert current / share == pytest.approx(20e-9 * (0.8 - 0.2 - scale / 2 * math.log(2)), rel=1e-3)


def test_output_conductance_fades_with_the_pairs_gm():
    law = tanh_law(conductance=-2e-9)
    gm = law.gm_s
    assert law.output(1.1, gm, 0.0) == pytest.approx(-2e-10, rel=1e-9)
    assert law.output(1.1, gm / 4, 0.9) == pytest.approx(-5e-11, rel=1e-9)


def test_mirror_loss_scales_with_the_diode_side():
    law = tanh_law(rest=flat(-1e-9))
    assert law.output(1.0, 0.0, 0.0) == pytest.approx(-1e-9)
    assert law.output(1.0, 0.0, 0.5) == pytest.approx(-1.5e-9)
    assert law.output(1.0, 0.0, -0.5) == pytest.approx(-0.5e-9)


def test_slope_factor_over_the_levels_from_the_steered_tail():
    """A tail that holds its current while gm_cm rises 10 % a volt means that
    n falls by the same factor, and the tail stays put."""
    levels = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6]
    gm = 20e-9 / (2 * 1.43 * UT)
    rising = [gm * (1 + 0.1 * (level - 1.0)) for level in levels]
    law = law_of(cell_data(levels=levels, gm_levels=rising, steered=[20e-9] * 7))
    for level in (0.6, 1.0, 1.4):
        assert law.scale.value(level) == pytest.approx(2 * 1.43 * UT / (1 + 0.1 * (level - 1.0)), rel=1e-3)
        assert law.rising.value(level) * law.falling.value(level) == pytest.approx(20e-9, rel=1e-3)


# ----------------------------------------------------------------------------
# Zero-input current
# ----------------------------------------------------------------------------

LINE = [0.2 + 0.1 * index for index in range(17)]


@pytest.mark.parametrize("conductance", [2e-9, 5e-10])
def test_zero_input_current_gives_the_output_conductance(conductance):
    """An offset current of 0.3 nA at a flat tail with a line of slope -G
    through it: the offset is taken out, the conductance is -G and nothing
    is left over."""
    idle = [0.3e-9 - conductance * (level - 1.0) for level in LINE]
    law = law_of(cell_data(levels=LINE, idle=idle))
    assert law.conductance == pytest.approx(-conductance, rel=1e-6)
    assert law.rest.value(np.array([0.4, 1.0, 1.5])) == pytest.approx([0.0] * 3, abs=1e-15)
    assert law.output(1.5, law.gm_s, 0.0) == pytest.approx(-0.5 * conductance, rel=1e-6)


def test_offset_share_of_the_zero_input_current_scales_with_the_tail():
    """A tail (and gm_cm) 20 % a volt steeper with the level, and a zero-input
    current of 0.3 nA (1 + 0.2 (v - 1)) - G (v - 1).  The offset's share
    follows the tail, so the conductance is -G, and what is left is
    j - (-G) (v - 1) itail(v) / itail = 0.2 G (v - 1)^2, 0.05 G at 1.5 V."""
    conductance = 2e-9
    gm = 20e-9 / (2 * 1.43 * UT)
    growth = [1 + 0.2 * (level - 1.0) for level in LINE]
    idle = [0.3e-9 * factor - conductance * (level - 1.0) for level, factor in zip(LINE, growth)]
    law = law_of(cell_data(levels=LINE, gm_levels=[gm * factor for factor in growth],
                           steered=[20e-9 * factor for factor in growth], idle=idle))
    assert law.conductance == pytest.approx(-conductance, rel=1e-4)
    assert law.rest.value(1.5) == pytest.approx(0.05 * conductance, rel=1e-3)
    assert law.rest.value(0.5) == pytest.approx(0.05 * conductance, rel=1e-3)
    assert law.rest.value(1.0) == pytest.approx(0.0, abs=1e-15)


# ----------------------------------------------------------------------------
# Transfer shape
# ----------------------------------------------------------------------------

def test_ideal_pair_has_no_deviation_from_tanh():
    deviation, slope = large_signal.transfer_deviation(read_cell(Section(cell_data()), 1.0), UT)
    ratio = np.array([-2.0, -0.5, 0.01, 0.3, 1.0, 3.0])
    assert deviation.value(ratio) == pytest.approx(np.zeros(6), abs=1e-6)
    assert slope.value(ratio) == pytest.approx(np.zeros(6), abs=1e-5)


def test_deviation_of_a_softer_pair():
    """A pair whose transfer is tanh(u) (1 + u^2 / 30) deviates by
    tanh(u) u^2 / 30 below the end of its sweep."""
    data = cell_data()
    vd = np.asarray(data["transfer"]["vd_v"])
    ratio = vd / (2 * 1.43 * UT)
    data["transfer"]["iout_a"] = (20e-9 * np.tanh(ratio) * (1 + ratio ** 2 / 30)).tolist()
    deviation, _ = large_signal.transfer_deviation(read_cell(Section(data), 1.0), UT)
    probe = np.array([-1.5, 0.2, 1.0])
    assert deviation.value(probe) == pytest.approx(np.tanh(probe) * probe ** 2 / 30, abs=1e-6)


# ----------------------------------------------------------------------------
# Attenuator
# ----------------------------------------------------------------------------

def test_equal_tails_keep_one_third_at_any_input():
    """With equal tails at every level and no output conductance the units'
    currents cancel in pairs, so V3 - V4 = (V1 - V2)/3 however hard they steer
    and wherever the common mode sits."""
    units = [tanh_law()] * 4
    first = np.array([0.3, 0.5, 1.0, 1.4, 1.7, 0.9])
    second = np.array([0.2, 0.9, 1.0, 0.6, 1.6, 1.5])
    v3, v4 = large_signal.attenuator_nodes(first, second, units)
    assert v3 - v4 == pytest.approx((first - second) / 3, abs=1e-9)
    assert (v3 + v4) / 2 == pytest.approx((first + second) / 2, abs=1e-9)


@pytest.mark.parametrize("tail_a, tail_c", [(24e-9, 18e-9), (18e-9, 24e-9)])
def test_unequal_positions_give_the_small_signal_ratio(tail_a, tail_c):
    units = [tanh_law(tail_a), tanh_law(tail_a), tanh_law(tail_c), tanh_law(tail_c)]
    v3, v4 = large_signal.attenuator_nodes(1.0 + np.array([-5e-5, 5e-5]), 1.0 - np.array([-5e-5, 5e-5]), units)
    assert np.diff(v3 - v4)[0] / 2e-4 == pytest.approx(tail_a / (tail_a + 2 * tail_c), rel=1e-5)


def test_output_conductance_lowers_the_ratio_as_the_closed_form():
    law = tanh_law(conductance=-20e-9 / (2 * 1.43 * UT) / 100)
    v3, v4 = large_signal.attenuator_nodes(1.0 + np.array([-5e-5, 5e-5]), 1.0 - np.array([-5e-5, 5e-5]),
                                           [law] * 4)
    assert np.diff(v3 - v4)[0] / 2e-4 == pytest.approx(1 / (3 + 2 / 100), rel=1e-5)
    cell = read_cell(Section(cell_data()), 1.0)
    cell = type(cell)(**{**cell.__dict__, "gout_s": cell.gm_s / 100})
    assert model.attenuator_ratio(cell) == pytest.approx(1 / (3 + 2 / 100), rel=1e-12)


def test_diverging_node_equations_fail():
    law = tanh_law()
    broken = large_signal.PairLaw(flat(20e-9), flat(1.0), flat(2 * 1.43 * UT), flat(1e-6),
                                  flat(0.0, -8, 8), flat(0.0, -8, 8), 0.0, law.gm_s, 1.0)
    with pytest.raises(ValueError, match="converge"):
        large_signal.attenuator_nodes(np.array([1.0]), np.array([1.0]), [broken] * 4)


# ----------------------------------------------------------------------------
# Core table
# ----------------------------------------------------------------------------

def test_core_table_at_the_centre_is_the_tanh_cascade():
    """Flat tails, no output conductance and tanh pairs leave two exact
    one-third attenuators, so every row is Gm s tanh(vd / s), s = 18 n UT of
    the main pair, as the one-dimensional cascade."""
    params = load_parameters(ideal())
    scale = 18 * params.main_ota.slope_n * params.thermal_voltage_v
    vd = np.linspace(-0.35, 0.35, 15)
    expected = model.transconductance(params) * scale * np.tanh(vd / scale)
    for level in (0.8, 1.0, 1.2):
        assert model.transconductor_current(params, vd, level) == pytest.approx(expected, rel=1e-4, abs=1e-13)


def test_core_table_slope_is_the_cells_gm_and_not_the_cores():
    data = case()
    table = data["main_ota"]["gm_cm"]
    table["gm_s"] = [value * (1 + 0.05 * math.sin(5 * level)) for value, level in zip(table["gm_s"], table["vcm_v"])]
    data["transconductor"]["gm_s"] *= 1.1
    params = load_parameters(data)
    probe = model.transconductor_current(params, np.array([-1e-4, 1e-4]))
    assert np.diff(probe)[0] / 2e-4 == pytest.approx(model.transconductance(params), rel=1e-3)
    assert model.transconductance(params) < 0.95 * params.transconductor.gm_s


@pytest.mark.parametrize("fall", [0.5, -0.5])
def test_core_table_follows_the_main_pairs_tail(fall):
    """Units flat and a main tail that moves 50 % a volt with the level: the
    current 0.4 V away from VCM moves by 20 % at any input."""
    data = ideal()
    main = data["main_ota"]["gm_cm"]
    main["gm_s"] = [main["gm_s"][0] * (1 - fall * (level - 1.0)) for level in main["vcm_v"]]
    main["itail_a"] = [main["itail_a"][0] * (1 - fall * (level - 1.0)) for level in main["vcm_v"]]
    params = load_parameters(data)
    for vd in (0.05, 0.3):
        ends = model.transconductor_current(params, vd, np.array([1.0, 1.4]))
        assert ends[1] / ends[0] == pytest.approx(1 - 0.4 * fall, rel=2e-3)

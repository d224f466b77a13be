# ============================================================================
# test_model.py   Known answers for the filter model
# ============================================================================

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from geode import model, model_bench

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_parameters.json"
CORE_CELLS = ("unit_pair_50", "unit_pair_200", "main_ota")


def case():
    return json.loads(CASE.read_text())


def ideal(cutoff=100.0):
    """The test case with infinite output resistances, a unit buffer gain, no
    core capacitances, exact one-third attenuators, ideal tanh pairs and a
    flat gm_cm, its Gm set for f0 = cutoff with C1 = 2 C2."""
    data = case()
    vd = np.linspace(-0.3, 0.3, 241)
    for cell in CORE_CELLS:
        pair = data[cell]
        scale = 2 * pair["slope_n"] * 0.025865
        pair.update(gout_s=0.0, offset_v=0.0, gm_s=pair["itail_a"] / scale)
        pair["transfer"] = {"vd_v": vd.tolist(), "iout_a": (pair["itail_a"] * np.tanh(vd / scale)).tolist()}
        pair["gm_cm"] = {"vcm_v": [0.2, 1.0, 1.8], "gm_s": [pair["gm_s"]] * 3}
    capacitors = data["capacitors"]
    core = data["transconductor"]
    core.update(gout_s=0.0, cin_f=0.0, cout_f=0.0,
                gm_s=2 * math.pi * cutoff * math.sqrt(capacitors["c1_f"] * capacitors["c2_f"]))
    core["gm_cm"]["gm_s"] = [core["gm_s"]] * len(core["gm_cm"]["vcm_v"])
    data["output_buffer"]["gain"] = 1.0
    data["attenuator"].update(ratio_1=1 / 3, ratio_2=1 / 3)
    return data


def white(density):
    return {"freq_hz": [0.1, 1000.0], "input_v2_per_hz": [density, density],
            "white_v2_per_hz": density, "flicker_v2": 0.0}


def sine(amplitude, points=1000):
    return amplitude * np.sin(2 * math.pi * np.arange(points) / points)


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

def test_case_loads():
    params = model.load_parameters(CASE)
    assert params.corner == "tt_27c_1v80"
    assert params.transconductor.gm_s == pytest.approx(31.5e-9)
    assert params.thermal_voltage_v == pytest.approx(0.025865, rel=1e-4)


def drop(path):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        del data[last]
    return change


def setting(path, value):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        data[last] = value
    return change


@pytest.mark.parametrize("change", [
    drop(["transconductor", "gm_cm"]),
    drop(["capacitors", "c2_f"]),
    drop(["unit_pair_200", "noise", "flicker_v2"]),
    setting(["transconductor", "gm_s"], -3.15e-8),
    setting(["unit_pair_50", "itail_a"], 0.0),
    setting(["capacitors", "c1_f"], 0.0),
    setting(["main_ota", "slope_n"], float("nan")),
    setting(["output_buffer", "gain"], "0.992"),
    setting(["bias_tree", "ib_a"], [2e-8, 2e-8, 2e-8]),
    setting(["transconductor", "gm_cm", "vcm_v"], [1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9]),
    setting(["transconductor", "transfer", "vd_v"], [0.6, 0.2, 0.0, -0.2, -0.6]),
    setting(["attenuator", "transfer", "a2_v"], [0.0, 0.01]),
    setting(["unit_pair_50", "gm_cm", "iout_a"], [0.0, 1e-10]),
    setting(["main_ota", "gm_cm", "itail_a"], [2e-8, 2e-8, -2e-8, 2e-8, 2e-8]),
    setting(["output_buffer", "follower"], {"vin_v": [0.2, 1.0, 1.8], "vout_v": [0.0, 0.6, 0.5]}),
    setting(["output_buffer", "follower"], {"vin_v": [0.2, 1.0, 1.8]}),
])
def test_bad_parameter_set_fails(change):
    data = case()
    change(data)
    with pytest.raises(ValueError):
        model.load_parameters(data)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        model.load_parameters(tmp_path / "parameters.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(CASE.read_text()[:400])
    with pytest.raises(ValueError):
        model.load_parameters(garbled)
    with pytest.raises(ValueError):
        model.load_parameters([1, 2, 3])


# ----------------------------------------------------------------------------
# Transfer function
# ----------------------------------------------------------------------------

def test_ideal_butterworth_at_f0():
    params = model.load_parameters(ideal())
    response = complex(model.differential_response(params, 100.0))
    assert model.gain_db(params, 100.0) == pytest.approx(-3.0103, abs=1e-3)
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert math.degrees(np.angle(response)) == pytest.approx(-90.0, abs=1e-6)


def test_cutoff_is_3_db_below_the_1_hz_gain():
    params = model.load_parameters(ideal())
    assert model.cutoff_hz(params) == pytest.approx(100.0 * (10 ** 0.3 - 1) ** 0.25, rel=1e-6)
    assert model.cutoff_hz(model.load_parameters(ideal(80.0))) == pytest.approx(
        80.0 * (10 ** 0.3 - 1) ** 0.25, rel=1e-6)


def test_output_conductance_and_buffer_gain_lower_the_dc_gain():
    data = ideal()
    core = data["transconductor"]
    core["gout_s"] = core["gm_s"] / 100
    data["output_buffer"]["gain"] = 0.99
    expected = 20 * math.log10(0.99 / (1 + 1 / 100 + 1 / 100 ** 2))
    assert model.gain_db(model.load_parameters(data), 1e-4) == pytest.approx(expected, abs=1e-6)


def test_core_capacitances_load_their_own_nodes():
    data = ideal()
    core = data["transconductor"]
    core.update(cin_f=1e-12, cout_f=2e-12)
    c1, c2 = 75e-12, 40e-12
    f0 = core["gm_s"] / (2 * math.pi * math.sqrt(c1 * c2))
    params = model.load_parameters(data)
    assert model.node_capacitances(params) == pytest.approx((c1, c2), rel=1e-12)
    assert abs(complex(model.differential_response(params, f0))) == pytest.approx(
        math.sqrt(c2 / c1), rel=1e-6)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratios, weight", [((1 / 3, 1 / 3), 4 + 36 + 81),
                                            ((0.25, 0.5), 4 + 4 / 0.25 ** 2 + 1 / 0.125 ** 2),
                                            ((0.5, 0.25), 4 + 4 / 0.5 ** 2 + 1 / 0.125 ** 2)])
def test_noise_weighting_of_equal_units(ratios, weight):
    data = case()
    for cell in CORE_CELLS:
        data[cell]["noise"] = white(1e-13)
    data["attenuator"].update(ratio_1=ratios[0], ratio_2=ratios[1])
    density = model.transconductor_noise_density(model.load_parameters(data), np.array([1.0, 100.0]))
    assert density == pytest.approx([weight * 1e-13] * 2, rel=1e-12)


def test_noise_of_white_cores_through_both_transfers():
    """gm1's noise sees the low-pass (1.1107 f0 up to infinity) and gm2's the
    band-pass 2 x^2 / (1 + x^4) (2.2214 f0), less their tails above 10 f0
    and the 0.1 Hz below the band; two sides add in power."""
    data = ideal()
    for cell in CORE_CELLS:
        data[cell]["noise"] = white(1e-11 / 121)
    data["output_buffer"]["noise"] = white(1e-30)
    budget = model.noise_budget(model.load_parameters(data))
    bandwidth = 100.0 * (math.pi / (2 * math.sqrt(2)) - 1 / 3000 - 0.001 + math.pi / math.sqrt(2) - 0.2)
    assert budget.total_uvrms == pytest.approx(1e6 * math.sqrt(2 * 1e-11 * bandwidth), rel=1e-3)
    assert budget.shares["attenuator_1_units"] == pytest.approx(4 / 121, rel=1e-6)
    assert budget.shares["attenuator_2_units"] == pytest.approx(36 / 121, rel=1e-6)
    assert budget.shares["main_pairs"] == pytest.approx(81 / 121, rel=1e-6)


def test_buffer_noise_reaches_the_output_unfiltered():
    data = ideal()
    for cell in CORE_CELLS:
        data[cell]["noise"] = white(1e-30)
    data["output_buffer"]["noise"] = white(4e-14)
    budget = model.noise_budget(model.load_parameters(data))
    assert budget.total_uvrms == pytest.approx(1e6 * math.sqrt(2 * 4e-14 * 999.9), rel=1e-4)
    assert budget.shares["buffers"] == pytest.approx(1.0, abs=1e-9)


def test_noise_density_follows_the_fit_outside_the_table():
    noise = model.load_parameters(case()).unit_pair_50.noise
    assert noise.density(np.array([10.0, 1e4, 0.01])) == pytest.approx([2e-13, 1.001e-13, 1.001e-10])


# ----------------------------------------------------------------------------
# Large-signal pairs and attenuators
# ----------------------------------------------------------------------------

UT = 0.025865


def flat(value, low=0.2, high=1.8):
    return model.Table(low, (high - low) / 10, np.full(11, float(value)))


def tanh_law(tail=20e-9, slope_n=1.43, conductance=0.0, rest=None, rising=None):
    """A pair law with a flat tail and slope factor and an ideal tanh shape."""
    scale = 2 * slope_n * UT
    return model.PairLaw(rising or flat(tail), flat(1.0), flat(scale), rest or flat(0.0),
                         flat(0.0, -8, 8), flat(0.0, -8, 8), conductance, tail / scale, 1.0)


def test_pair_third_harmonic_is_x_squared_over_12():
    slope = 1.35
    x = 0.1
    current, _, _ = tanh_law(slope_n=slope).current(sine(x * 2 * slope * UT), 1.0)
    assert model.harmonic_distortion_pct(current, 1) == pytest.approx(100 * x ** 2 / 12, rel=1e-2)


def test_equal_tails_keep_one_third_at_any_input():
    """With equal tails at every level and no output conductance the units'
    currents cancel in pairs, so V3 - V4 = (V1 - V2)/3 however hard they steer
    and wherever the common mode sits."""
    units = [tanh_law()] * 4
    first = np.array([0.3, 0.5, 1.0, 1.4, 1.7, 0.9])
    second = np.array([0.2, 0.9, 1.0, 0.6, 1.6, 1.5])
    v3, v4 = model.attenuator_nodes(first, second, units)
    assert v3 - v4 == pytest.approx((first - second) / 3, abs=1e-9)
    assert (v3 + v4) / 2 == pytest.approx((first + second) / 2, abs=1e-9)


@pytest.mark.parametrize("tail_a, tail_c", [(24e-9, 18e-9), (18e-9, 24e-9)])
def test_unequal_positions_give_the_small_signal_ratio(tail_a, tail_c):
    units = [tanh_law(tail_a), tanh_law(tail_a), tanh_law(tail_c), tanh_law(tail_c)]
    v3, v4 = model.attenuator_nodes(1.0 + np.array([-5e-5, 5e-5]), 1.0 - np.array([-5e-5, 5e-5]), units)
    assert np.diff(v3 - v4)[0] / 2e-4 == pytest.approx(tail_a / (tail_a + 2 * tail_c), rel=1e-5)


def test_output_conductance_lowers_the_ratio():
    law = tanh_law(conductance=-20e-9 / (2 * 1.43 * UT) / 100)
    v3, v4 = model.attenuator_nodes(1.0 + np.array([-5e-5, 5e-5]), 1.0 - np.array([-5e-5, 5e-5]), [law] * 4)
    assert np.diff(v3 - v4)[0] / 2e-4 == pytest.approx(1 / (3 + 2 / 100), rel=1e-5)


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
    rising = model.Table(0.2, 1e-3, 20e-9 * np.clip(levels - 0.2, 0, 1))
    law = tanh_law(rising=rising)
    scale = 2 * 1.43 * UT
    current, _, share = law.current(0.6, 0.5)
    assert share == pytest.approx(math.tanh(0.6 / scale), rel=1e-4)
    assert current / share == pytest.approx(20e-9 * (0.8 - 0.2 - scale / 2 * math.log(2)), rel=1e-3)


def cell_data(slope_n=1.43, tail=20e-9, levels=(0.2, 1.0, 1.8), gm_levels=None, steered=None):
    vd = np.linspace(-0.3, 0.3, 241)
    gm = tail / (2 * slope_n * UT)
    data = {"gm_s": gm, "gout_s": 0.0, "itail_a": tail, "slope_n": slope_n, "offset_v": 0.0,
            "transfer": {"vd_v": vd.tolist(), "iout_a": (tail * np.tanh(vd / (2 * slope_n * UT))).tolist()},
            "gm_cm": {"vcm_v": list(levels), "gm_s": gm_levels or [gm] * len(levels)},
            "noise": white(1e-13)}
    if steered is not None:
        data["gm_cm"]["itail_a"] = steered
    return data


def test_slope_factor_over_the_levels_from_the_steered_tail():
    """A tail that holds its current while gm_cm rises 10 % a volt means that
    n falls by the same factor, and the tail stays put."""
    levels = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6]
    gm = 20e-9 / (2 * 1.43 * UT)
    rising = [gm * (1 + 0.1 * (level - 1.0)) for level in levels]
    cell = model._cell(model._Section(cell_data(levels=levels, gm_levels=rising, steered=[20e-9] * 7)), 1.0)
    law = model.pair_law(cell, 1.0, UT)
    for level in (0.6, 1.0, 1.4):
        assert law.scale.value(level) == pytest.approx(2 * 1.43 * UT / (1 + 0.1 * (level - 1.0)), rel=1e-3)
        assert law.rising.value(level) * law.falling.value(level) == pytest.approx(20e-9, rel=1e-3)


def test_ideal_pair_has_no_deviation_from_tanh():
    cell = model._cell(model._Section(cell_data()), 1.0)
    deviation, slope = model.transfer_deviation(cell, UT)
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
    deviation, _ = model.transfer_deviation(model._cell(model._Section(data), 1.0), UT)
    probe = np.array([-1.5, 0.2, 1.0])
    assert deviation.value(probe) == pytest.approx(np.tanh(probe) * probe ** 2 / 30, abs=1e-6)


# ----------------------------------------------------------------------------
# Core table and distortion
# ----------------------------------------------------------------------------

def test_core_table_at_the_centre_is_the_tanh_cascade():
    """Flat tails, no output conductance and tanh pairs leave two exact
    one-third attenuators, so every row is Gm s tanh(vd / s), s = 18 n UT of
    the main pair, as the one-dimensional cascade."""
    params = model.load_parameters(ideal())
    scale = 18 * params.main_ota.slope_n * params.thermal_voltage_v
    vd = np.linspace(-0.35, 0.35, 15)
    expected = params.transconductor.gm_s * scale * np.tanh(vd / scale)
    for level in (0.8, 1.0, 1.2):
        assert model.transconductor_current(params, vd, level) == pytest.approx(
            expected, rel=1e-4, abs=1e-13)


def test_core_table_slope_is_the_measured_gm():
    data = case()
    data["main_ota"]["gm_cm"]["gm_s"] = [2.6e-07, 2.7e-07, 2.85e-07, 2.9e-07, 2.8e-07]
    params = model.load_parameters(data)
    probe = model.transconductor_current(params, np.array([-1e-4, 1e-4]))
    assert np.diff(probe)[0] / 2e-4 == pytest.approx(params.transconductor.gm_s, rel=1e-3)


@pytest.mark.parametrize("fall", [0.5, -0.5])
def test_core_table_follows_the_main_pairs_tail(fall):
    """Units flat and a main tail that moves 50 % a volt with the level: the
    current 0.4 V away from VCM moves by 20 % at any input."""
    data = ideal()
    data["transconductor"]["gm_cm"]["vcm_v"] = [0.2, 1.0, 1.8]
    data["transconductor"]["gm_cm"]["gm_s"] = [data["transconductor"]["gm_s"]] * 3
    main = data["main_ota"]["gm_cm"]
    main["gm_s"] = [main["gm_s"][0] * (1 - fall * (level - 1.0)) for level in main["vcm_v"]]
    params = model.load_parameters(data)
    for vd in (0.05, 0.3):
        ends = model.transconductor_current(params, vd, np.array([1.0, 1.4]))
        assert ends[1] / ends[0] == pytest.approx(1 - 0.4 * fall, rel=2e-3)


def test_filter_third_harmonic_against_third_order_perturbation():
    """Each core is G (v - k v^3), k = 1 / (3 s^2), s = 18 n UT.  The cube of
    gm1's input E1 = (1 - H) A/2 and of gm2's E2 = (HX - H) A/2 gives a third
    harmonic k E^3 / 4 at each input, carried out by H and by gm2's transfer."""
    params = model.load_parameters(ideal())
    gm = params.transconductor.gm_s
    c1, c2 = params.c1_f, params.c2_f
    scale = 18 * params.main_ota.slope_n * params.thermal_voltage_v
    k = 1 / (3 * scale ** 2)
    omega = 2j * math.pi * 25.0
    signal, _, node_x = model.side_transfers(gm, gm, 0.0, 0.0, c1, c2, omega)
    third, second, _ = model.side_transfers(gm, gm, 0.0, 0.0, c1, c2, 3 * omega)
    amplitudes = np.array([0.15, 0.3])
    first = amplitudes / 2 * (1 - signal)
    other = amplitudes / 2 * (node_x - signal)
    expected = 100 * np.abs(k / 4 * (third * first ** 3 + second * other ** 3)) / np.abs(amplitudes / 2 * signal)
    assert model.thd_sweep(params, amplitudes) == pytest.approx(expected, rel=1e-2)


def follower(points, shift=0.45, knee=None):
    vin = np.linspace(0.2, 1.8, points)
    vout = 0.99 * (vin - shift)
    if knee is not None:
        vout = np.maximum(vout, 0.99 * (knee - shift))
    return {"vin_v": vin.tolist(), "vout_v": vout.tolist()}


def test_linear_follower_adds_no_distortion():
    data = ideal()
    plain = model.thd_sweep(model.load_parameters(data), [0.4, 0.75])
    data["output_buffer"]["follower"] = follower(161)
    assert model.thd_sweep(model.load_parameters(data), [0.4, 0.75]) == pytest.approx(plain, rel=1e-6)


def test_follower_that_bottoms_out_clips_the_output():
    """A follower held flat below 0.7 V leaves a 0.25 V peak side swing
    alone and clips the lowest 0.075 V of a 0.375 V one."""
    data = ideal()
    plain = model.thd_sweep(model.load_parameters(data), [0.5, 0.75])
    data["output_buffer"]["follower"] = follower(1601, knee=0.7)
    low, high = model.thd_sweep(model.load_parameters(data), [0.5, 0.75])
    assert low == pytest.approx(plain[0], rel=1e-6)
    assert high > 20 * plain[1]


def test_amplitude_stops_at_the_top_of_the_range():
    data = ideal()
    table = data["transconductor"]["gm_cm"]
    table["vcm_v"] = [0.2, 1.0, 1.8]
    table["gm_s"] = [data["transconductor"]["gm_s"]] * 3
    amplitude, reached = model.amplitude_at_thd(model.load_parameters(data))
    assert (amplitude, reached) == (1.2, False)


def test_amplitude_stops_at_the_edge_of_the_gm_cm_table():
    data = ideal()
    table = data["transconductor"]["gm_cm"]
    table["vcm_v"] = [0.75, 1.0, 1.25]
    table["gm_s"] = [data["transconductor"]["gm_s"]] * 3
    params = model.load_parameters(data)
    largest = model.largest_amplitude_v(params)
    assert 0.45 < largest < 0.5
    assert model.amplitude_at_thd(params) == (largest, False)
    with pytest.raises(ValueError):
        model.thd_pct(params, largest + 0.01)


def test_amplitude_at_one_percent_thd():
    data = ideal()
    data["output_buffer"]["follower"] = follower(1601, knee=0.7)
    params = model.load_parameters(data)
    amplitude, reached = model.amplitude_at_thd(params)
    assert reached
    low, high = model.thd_sweep(params, [amplitude - 0.01, amplitude + 0.01])
    assert low < 1.0 < high
    assert model.thd_pct(params, amplitude) == pytest.approx(1.0, abs=0.02)


def test_dynamic_range_of_the_noise_budget():
    assert model.range_db(0.4, 178.0) == pytest.approx(64.02, abs=0.01)
    assert model.range_db(0.8, 178.0) - model.range_db(0.4, 178.0) == pytest.approx(6.02, abs=0.01)


# ----------------------------------------------------------------------------
# Surface check
# ----------------------------------------------------------------------------

def model_surface(params, levels, offsets, at_rest=3e-11):
    current = model.transconductor_current(params, np.asarray(offsets)[None, :], np.asarray(levels)[:, None])
    return {"vcm_v": list(levels), "vd_v": list(offsets), "iout_a": (current + at_rest).tolist()}


def test_surface_error_of_the_model_itself_is_zero():
    params = model.load_parameters(ideal())
    surface = model_surface(params, [0.6, 0.8, 1.0, 1.2, 1.4], np.linspace(-0.3, 0.3, 31))
    assert model_bench.surface_error_pct(params, surface) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("row, counted", [(1, True), (0, False)])
def test_surface_error_counts_the_levels_in_reach(row, counted):
    """The ideal case reaches VCM +- 0.60 V at 1.2 V, so 0.45 V counts and
    0.35 V does not, against the full current Gm 18 n UT."""
    data = ideal()
    data["transconductor"]["gm_cm"]["vcm_v"] = [0.2, 1.0, 1.8]
    data["transconductor"]["gm_cm"]["gm_s"] = [data["transconductor"]["gm_s"]] * 3
    data["attenuator"].update(ratio_1=1 / 3, ratio_2=1 / 3)
    params = model.load_parameters(data)
    assert 0.35 < 1.0 - model.largest_amplitude_v(params) * model.common_mode_swing(params) < 0.45
    surface = model_surface(params, [0.35, 0.45, 1.0], np.linspace(-0.3, 0.3, 31))
    full = params.transconductor.gm_s * 18 * params.main_ota.slope_n * params.thermal_voltage_v
    surface["iout_a"][row][20] += 0.01 * full
    assert model_bench.surface_error_pct(params, surface) == pytest.approx(1.0 if counted else 0.0, abs=1e-6)


def test_surface_without_its_rest_point_fails():
    params = model.load_parameters(ideal())
    surface = model_surface(params, [0.6, 0.8, 1.2], np.linspace(-0.3, 0.3, 31))
    with pytest.raises(ValueError):
        model_bench.surface_error_pct(params, surface)
    surface = model_surface(params, [0.6, 1.0, 1.2], np.linspace(-0.3, 0.3, 31))
    surface["iout_a"][1] = surface["iout_a"][1][:-1]
    with pytest.raises(ValueError):
        model_bench.surface_error_pct(params, surface)


# ----------------------------------------------------------------------------
# Device inventory
# ----------------------------------------------------------------------------

PRIMITIVES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1")


def schematic_devices():
    """(cell, device, kind, W, L) of every transistor and MIM in ip/."""
    areas = dict(re.findall(r"^(xatt[12])\s.*area=(\d+)", (ROOT / "ip" / "transconductor.spice").read_text(),
                            re.MULTILINE))
    cells = {"unit_pair": [("unit_pair_50", float(areas["xatt1"])),
                           ("unit_pair_200", float(areas["xatt2"]))]}
    devices = set()
    for path in sorted((ROOT / "ip").glob("*.spice")):
        subckt = None
        for line in path.read_text().splitlines():
            line = line.split(";")[0].strip()
            words = line.split()
            if words[:1] == [".subckt"]:
                subckt = words[1]
            elif words[:1] == [".ends"]:
                subckt = None
            elif subckt and words and words[0].lower().startswith("x"):
                kinds = [word for word in words if word in PRIMITIVES]
                if not kinds:
                    continue
                sizes = dict(re.findall(r"\b([WL])=\{?([^\s}]+)\}?", line))
                for cell, area in cells.get(subckt, [(subckt, None)]):
                    width, length = (float(eval(sizes[key], {"area": area})) for key in "WL")
                    devices.add((cell, words[0], kinds[0].replace("sky130_fd_pr__", ""),
                                 round(width, 4), round(length, 4)))
    return devices


def test_inventory_matches_the_schematics():
    table = {(device.cell, device.name, device.kind, round(device.w_um, 4), round(device.l_um, 4))
             for device in model.inventory()}
    drawn = schematic_devices()
    assert len(drawn) > 150
    assert table - drawn == set()
    assert drawn - table == set()


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_kit_threshold_sigma():
    assert model.threshold_sigma_v("pfet_01v8", 2, 20) == pytest.approx(5.856e-3 / math.sqrt(40), rel=1e-9)
    assert model.threshold_sigma_v("nfet_01v8", 2, 20) == pytest.approx(0.5745e-3, rel=1e-3)
    assert model.threshold_sigma_v("nfet_01v8", 50, 4) == pytest.approx(0.2318e-3, rel=1e-3)


def test_gm_over_id_from_weak_to_moderate_inversion():
    ut = 0.025865
    assert model.gm_over_id("nfet_01v8", 1e-15, 1.4, ut) == pytest.approx(1 / (1.4 * ut), rel=1e-6)
    specific = model.SPECIFIC_CURRENT_A["nfet_01v8"]
    assert model.gm_over_id("nfet_01v8", 2 * specific, 1.4, ut) == pytest.approx(0.5 / (1.4 * ut), rel=1e-9)


def coefficients(params):
    table = model.sensitivities(params)
    return (dict(zip(table.names, table.cutoff_hz)), dict(zip(table.names, table.offset_mv)),
            table.nominal_cutoff_hz)


def test_cutoff_follows_gm1_and_c1_alone():
    """A Butterworth's -3 dB point moves with gm1/C1 of each side and not with
    gm2 or C2; the differential output averages the two sides.  The rule is
    exact at -3.01 dB, and the 3.0 dB of the bench moves it by about 0.1 %."""
    params = model.load_parameters(ideal())
    cutoff, _, nominal = coefficients(params)
    ut = params.thermal_voltage_v
    tail = model.gm_over_id("nfet_01v8", 20e-9 * 20 / 2, params.main_ota.slope_n, ut)
    unit = model.gm_over_id("nfet_01v8", 20e-9 * 20 / 2, params.unit_pair_50.slope_n, ut)
    for side in ("xsidep", "xsiden"):
        assert cutoff[f"{side}.xcap.xc1u0:c"] == pytest.approx(-nominal / 2 / 16, rel=5e-3)
        assert cutoff[f"{side}.xgm1.xmain.xtail:vt"] == pytest.approx(-nominal / 2 * tail, rel=5e-3)
        assert cutoff[f"{side}.xgm1.xatt1.xunit_a.xtail:vt"] == pytest.approx(-nominal / 6 * unit, rel=5e-3)
        assert cutoff[f"{side}.xgm1.xatt2.xunit_c.xtail:vt"] == pytest.approx(nominal / 6 * unit, rel=5e-3)
        assert abs(cutoff[f"{side}.xcap.xc2u0:c"]) < 1e-4 * nominal
        assert abs(cutoff[f"{side}.xgm2.xmain.xtail:vt"]) < 1e-3 * nominal * tail


def test_offset_weights_and_signs():
    """Offsets add at the first core's input with weights 1, 3 and 9 for the
    two attenuators and the main pair, ea - eb + ec - ed in an attenuator,
    opposite on side N; a follower shifts its own output."""
    params = model.load_parameters(ideal())
    _, offset, _ = coefficients(params)
    ut = params.thermal_voltage_v
    load = model.gm_over_id("pfet_01v8", 10e-9 * 120 / 0.5, model.PFET_SLOPE_N, ut)
    pair = model.gm_over_id("nfet_01v8", 10e-9 * 4 / 50, params.main_ota.slope_n, ut)
    expected = {
        "xsidep.xgm1.xmain.xin_p:vt":           -9000.0,
        "xsidep.xgm1.xmain.xin_n:vt":            9000.0,
        "xsiden.xgm1.xmain.xin_p:vt":            9000.0,
        "xsidep.xgm1.xatt1.xunit_a.xin_p:vt":   -1000.0,
        "xsidep.xgm1.xatt1.xunit_b.xin_p:vt":    1000.0,
        "xsidep.xgm1.xatt1.xunit_c.xin_p:vt":   -1000.0,
        "xsidep.xgm1.xatt1.xunit_d.xin_p:vt":    1000.0,
        "xsidep.xgm1.xatt2.xunit_a.xin_p:vt":   -3000.0,
        "xsidep.xgm1.xmain.xload_o0:vt":        -9000.0 / 6 * load / pair,
        "xsidep.xgm1.xmain.xload_d5:vt":         9000.0 / 6 * load / pair,
        "xsidep.xgm2.xmain.xin_p:vt":            0.0,
        "xbuffer.xfp:vt":                       -1000.0,
        "xbuffer.xfn:vt":                        1000.0,
    }
    for name, value in expected.items():
        assert offset[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_monte_carlo_against_the_sum_of_variances():
    """2000 runs put the sample sigma within about 1.6 % (one sigma) of the
    true one, so 5 % allows three sigma."""
    params = model.load_parameters(CASE)
    carlo = model.monte_carlo(params, runs=2000, seed=7)
    assert np.std(carlo.cutoff_hz, ddof=1) == pytest.approx(carlo.analytic_cutoff_sigma_hz, rel=0.05)
    assert np.std(carlo.offset_mv, ddof=1) == pytest.approx(carlo.analytic_offset_sigma_mv, rel=0.05)
    assert np.mean(carlo.cutoff_hz) == pytest.approx(model.cutoff_hz(params),
                                                     abs=4 * carlo.analytic_cutoff_sigma_hz / math.sqrt(2000))
    assert abs(np.mean(carlo.offset_mv)) < 4 * carlo.analytic_offset_sigma_mv / math.sqrt(2000)


def test_monte_carlo_seed_and_run_count():
    params = model.load_parameters(CASE)
    first = model.monte_carlo(params)
    again = model.monte_carlo(params)
    other = model.monte_carlo(params, seed=1)
    assert len(first.cutoff_hz) == len(first.offset_mv) == 100
    assert np.array_equal(first.offset_mv, again.offset_mv)
    assert not np.array_equal(first.offset_mv, other.offset_mv)
    with pytest.raises(ValueError):
        model.monte_carlo(params, runs=1)


def test_current_factor_mismatch_adds_variance():
    params = model.load_parameters(CASE)
    kit = model.monte_carlo(params, runs=2)
    drawn = model.monte_carlo(params, runs=2000, current_factor_mismatch_um=0.05)
    assert drawn.analytic_offset_sigma_mv > 1.05 * kit.analytic_offset_sigma_mv
    assert drawn.analytic_cutoff_sigma_hz > 1.05 * kit.analytic_cutoff_sigma_hz
    assert np.std(drawn.offset_mv, ddof=1) == pytest.approx(drawn.analytic_offset_sigma_mv, rel=0.05)

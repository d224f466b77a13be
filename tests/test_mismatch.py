# ============================================================================
# test_mismatch.py   Known answers for the model's mismatch sums
# ============================================================================

import dataclasses
import math
import re

import numpy as np
import pytest
from model_cases import at_setting, case, ideal, single_folder

from geode import mismatch, model, netlist
from geode.parameters import load_parameters


def coefficients(params, cells=None):
    table = mismatch.sensitivities(params, cells=cells)
    return (dict(zip(table.names, table.cutoff_hz)), dict(zip(table.names, table.offset_mv)),
            table.nominal_cutoff_hz)


def iref(params):
    return float(np.mean(params.ib_a))


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------

def test_kit_threshold_sigma():
    assert mismatch.threshold_sigma_v("pfet_01v8", 2, 20) == pytest.approx(5.856e-3 / math.sqrt(40), rel=1e-9)
    assert mismatch.threshold_sigma_v("nfet_01v8", 2, 20) == pytest.approx(0.5745e-3, rel=1e-3)
    assert mismatch.threshold_sigma_v("nfet_01v8", 50, 4) == pytest.approx(0.2318e-3, rel=1e-3)


def test_gm_over_id_from_weak_to_moderate_inversion():
    ut = 0.025865
    assert mismatch.gm_over_id("nfet_01v8", 1e-15, 1.4, ut) == pytest.approx(1 / (1.4 * ut), rel=1e-6)
    specific = mismatch.SPECIFIC_CURRENT_A["nfet_01v8"]
    assert mismatch.gm_over_id("nfet_01v8", 2 * specific, 1.4, ut) == pytest.approx(0.5 / (1.4 * ut), rel=1e-9)


def test_group_draws_carry_the_sigma_of_the_summed_area():
    """A stack of six 0.5/20 pfets is one 0.5/120 device: each of its six
    draws has the sigma of one 0.5/20 device, and their mean 1/sqrt(6) of it."""
    params = load_parameters(case())
    table = mismatch.sensitivities(params)
    sigmas = dict(zip(table.names, table.sigmas))
    assert sigmas["xsidep.xgm1.xmain.xload_d3:vt"] == pytest.approx(5.856e-3 / math.sqrt(10), rel=1e-12)
    assert sigmas["xsiden.xcap.xc1u7:c"] == pytest.approx(4.7e-3 / 47.28, rel=1e-12)
    assert sigmas["xbuffer.xfp:vt"] == pytest.approx(mismatch.threshold_sigma_v("nfet_01v8", 8, 8), rel=1e-12)


# ----------------------------------------------------------------------------
# Cutoff and offset paths
# ----------------------------------------------------------------------------

def test_cutoff_follows_gm1_and_c1_alone():
    """A Butterworth's -3 dB point moves with gm1/C1 of each side and not with
    gm2 or C2; the differential output averages the two sides.  The rule is
    exact at -3.01 dB, and the 3.0 dB of the bench moves it by about 0.1 %."""
    params = load_parameters(ideal())
    cutoff, _, nominal = coefficients(params)
    ut = params.thermal_voltage_v
    tail = mismatch.gm_over_id("nfet_01v8", iref(params) * 20 / 2, params.main_ota.slope_n, ut)
    first, second = (mismatch.gm_over_id("nfet_01v8", cell.itail_a * 20 / 2, cell.slope_n, ut)
                     for cell in (params.unit_pair_50, params.unit_pair_200))
    for side in ("xsidep", "xsiden"):
        assert cutoff[f"{side}.xcap.xc1u0:c"] == pytest.approx(-nominal / 2 / 16, rel=5e-3)
        assert cutoff[f"{side}.xgm1.xmain.xtail:vt"] == pytest.approx(-nominal / 2 * tail, rel=5e-3)
        assert cutoff[f"{side}.xgm1.xatt1.xunit_a.xtail:vt"] == pytest.approx(-nominal / 6 * first, rel=5e-3)
        assert cutoff[f"{side}.xgm1.xatt2.xunit_c.xtail:vt"] == pytest.approx(nominal / 6 * second, rel=5e-3)
        assert abs(cutoff[f"{side}.xcap.xc2u0:c"]) < 1e-4 * nominal
        assert abs(cutoff[f"{side}.xgm2.xmain.xtail:vt"]) < 1e-3 * nominal * tail


def test_pcas_path_moves_every_core_alike():
    """The PCAS diode xpc sets the feed current of every main OTA, a quarter
    of IB taken from its common source, so a threshold step dV of xpc moves
    each core's Gm by -0.25 (gm/ID)_xpc dV.  Every Gm scaling alike moves an
    ideal Butterworth's cutoff by the same share, and no offset.  The NMOS
    mirror of the PCAS line has xnd at the input (-) and the two halves of
    xns at the output (+, half each); one main OTA's own feed stack counts
    for that core alone, a quarter for each of its four devices."""
    params = load_parameters(ideal())
    cutoff, offset, nominal = coefficients(params)
    ut = params.thermal_voltage_v
    current = iref(params)

    # gm/ID of each device by hand, IC = ID L / W / Ispec
    def ratio(density, ispec, slope):
        return 2 / (1 + math.sqrt(1 + 4 * density / ispec)) / (slope * ut)

    diode = ratio(current * 20 / 1, 0.65e-6, 2.25)
    mirror = ratio(current / 2 * 8 / 4, 0.8e-6, params.main_ota.slope_n)
    stack = ratio(0.25 * current * 80 / 1, 0.65e-6, 2.25)
    assert cutoff["xbias.xpc:vt"] == pytest.approx(-0.25 * diode * nominal, rel=2e-3)
    assert cutoff["xbias.xnd:vt"] == pytest.approx(-0.25 * mirror * nominal, rel=2e-3)
    assert cutoff["xbias.xns_1:vt"] == pytest.approx(0.125 * mirror * nominal, rel=2e-3)
    assert cutoff["xsidep.xgm1.xmain.xfeed_2:vt"] == pytest.approx(
        nominal / 2 * 0.25 * 0.25 * stack, rel=5e-3)
    for name in ("xbias.xpc:vt", "xbias.xnd:vt", "xbias.xns_0:vt"):
        assert offset[name] == pytest.approx(0.0, abs=1e-9)


def test_offset_weights_and_signs():
    """Offsets add at the first core's input with weights 1, 3 and 9 for the
    two attenuators and the main pair, ea - eb + ec - ed in an attenuator,
    opposite on side N, each finger of four carrying a quarter; a follower
    shifts its own output."""
    params = load_parameters(ideal())
    _, offset, _ = coefficients(params)
    ut = params.thermal_voltage_v
    half = params.main_ota.itail_a / 2
    load = mismatch.gm_over_id("pfet_01v8", half * 120 / 0.5, mismatch.PFET_SLOPE_N, ut)
    pair = mismatch.gm_over_id("nfet_01v8", half * 4 / 50, params.main_ota.slope_n, ut)
    expected = {
        "xsidep.xgm1.xmain.xin_p_0:vt":         -2250.0,
        "xsidep.xgm1.xmain.xin_p_3:vt":         -2250.0,
        "xsidep.xgm1.xmain.xin_n_1:vt":          2250.0,
        "xsiden.xgm1.xmain.xin_p_2:vt":          2250.0,
        "xsidep.xgm1.xatt1.xunit_a.xin_p_0:vt":  -250.0,
        "xsidep.xgm1.xatt1.xunit_b.xin_p_1:vt":   250.0,
        "xsidep.xgm1.xatt1.xunit_c.xin_p_2:vt":  -250.0,
        "xsidep.xgm1.xatt1.xunit_d.xin_p_3:vt":   250.0,
        "xsidep.xgm1.xatt2.xunit_a.xin_p_0:vt":  -750.0,
        "xsidep.xgm1.xmain.xload_o0:vt":        -9000.0 / 6 * load / pair,
        "xsidep.xgm1.xmain.xload_d5:vt":         9000.0 / 6 * load / pair,
        "xsidep.xgm2.xmain.xin_p_0:vt":             0.0,
        "xbuffer.xfp:vt":                       -1000.0,
        "xbuffer.xfn:vt":                        1000.0,
    }
    for name, value in expected.items():
        assert offset[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


# ----------------------------------------------------------------------------
# Reference leg of each setting
# ----------------------------------------------------------------------------

SHARES = {"00": 0.25, "01": 0.5, "10": 1.0, "11": 2.0}
ACTIVE = {"00": {"xmr", "xmrh", "xmrq", "xmrb"}, "01": {"xmr", "xmrq"}, "10": {"xmr", "xmrh"}, "11": {"xmr"}}
UNITS  = {"00": 32, "01": 16, "10": 8, "11": 4}


def reference_draws(table):
    return {name: (cutoff, offset) for name, cutoff, offset in zip(table.names, table.cutoff_hz, table.offset_mv)
            if re.match(r"xbias\.xmr[a-z]*_\d+:vt$", name)}


@pytest.mark.parametrize("bandwidth", list(SHARES))
def test_reference_takes_the_active_groups_of_the_setting(bandwidth):
    """Every active unit of the reference carries an output unit's current,
    iref / 8, and its threshold moves every IB and so every core's Gm by
    (gm/ID) dV / N for N active units: the cutoff by that share and the
    offset not at all.  N is 32, 16, 8 and 4."""
    params = load_parameters(at_setting(ideal(), bandwidth, SHARES[bandwidth]))
    table = mismatch.sensitivities(params)
    draws = reference_draws(table)
    assert {re.sub(r"_\d+:vt$", "", name[len("xbias."):]) for name in draws} == ACTIVE[bandwidth]
    assert len(draws) == UNITS[bandwidth]
    ratio = mismatch.gm_over_id("pfet_01v8", iref(params) / 8 * 20 / 2, mismatch.PFET_SLOPE_N,
                                params.thermal_voltage_v)
    for name, (cutoff, offset) in draws.items():
        assert cutoff == pytest.approx(table.nominal_cutoff_hz * ratio / UNITS[bandwidth], rel=1e-4), name
        assert offset == 0.0


def test_reference_of_the_signoff_setting_draws_as_one_group_of_eight():
    """At BW = 10 the two active groups of four give the draws, sigmas and
    sums of the former single group of eight units."""
    params = load_parameters(case())
    table = mismatch.sensitivities(params)
    names = [name for name in table.names if name.startswith("xbias.xmr")]
    assert names == [f"xbias.xmr_{index}:vt" for index in range(4)] + [f"xbias.xmrh_{index}:vt" for index in range(4)]
    sigmas = dict(zip(table.names, table.sigmas))
    assert all(sigmas[name] == pytest.approx(5.856e-3 / math.sqrt(40), rel=1e-12) for name in names)
    assert table.names.index("xbias.xmr_0:vt") == 0


def test_missing_active_group_fails():
    cells = netlist.filter_cells()
    del cells["bias_tree"]["xmrh"]
    with pytest.raises(ValueError, match="xmrh"):
        mismatch.sensitivities(load_parameters(case()), cells=cells)
    # BW = 11 does not use that group
    mismatch.sensitivities(load_parameters(at_setting(case(), "11", 2.0)), cells=cells)


def test_reference_of_the_wrong_size_fails():
    cells = netlist.filter_cells()
    group = cells["bias_tree"]["xmrq"]
    cells["bias_tree"]["xmrq"] = dataclasses.replace(group, members=group.members[:8], w_um=16.0)
    with pytest.raises(ValueError, match="BW = 01 holds 12 units"):
        mismatch.sensitivities(load_parameters(at_setting(case(), "01", 0.5)), cells=cells)


# ----------------------------------------------------------------------------
# Split fingers
# ----------------------------------------------------------------------------

def test_single_devices_give_the_same_sums(tmp_path):
    """One device of the whole width in place of the four fingers of each
    input device and each main cascode: the draws differ in number, the sums
    of variances do not."""
    params = load_parameters(case())
    present = mismatch.sensitivities(params)
    single = mismatch.sensitivities(params, cells=netlist.filter_cells(single_folder(tmp_path)))
    # three more draws for each of 2 x 4 x 2 unit inputs and 2 main inputs, four cores
    # (a drain cascode's threshold moves no figure, so the cascodes carry none)
    assert len(present.names) == len(single.names) + 3 * (2 * 4 * 2 + 2) * 4
    assert "xsidep.xgm2.xatt2.xunit_d.xin_n_3:vt" in present.names
    assert "xsidep.xgm2.xatt2.xunit_d.xin_n:vt" in single.names
    for table in (present, single):
        assert table.nominal_cutoff_hz == present.nominal_cutoff_hz
    for name in ("cutoff_hz", "offset_mv"):
        sums = [float(np.sum((getattr(table, name) * table.sigmas) ** 2)) for table in (present, single)]
        assert sums[1] == pytest.approx(sums[0], rel=1e-12)

    # the main pair's own share, one side
    main = [sum((value * sigma) ** 2 for item, value, sigma in zip(table.names, table.offset_mv, table.sigmas)
                if item.startswith("xsidep.xgm1.xmain.xin_")) for table in (present, single)]
    assert main[1] == pytest.approx(main[0], rel=1e-12)
    assert main[0] > 0


# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------

def test_monte_carlo_against_the_sum_of_variances():
    """2000 runs put the sample sigma within about 1.6 % (one sigma) of the
    true one, so 5 % allows three sigma."""
    params = load_parameters(case())
    carlo = mismatch.monte_carlo(params, runs=2000, seed=7)
    assert np.std(carlo.cutoff_hz, ddof=1) == pytest.approx(carlo.analytic_cutoff_sigma_hz, rel=0.05)
    assert np.std(carlo.offset_mv, ddof=1) == pytest.approx(carlo.analytic_offset_sigma_mv, rel=0.05)
    assert np.mean(carlo.cutoff_hz) == pytest.approx(model.cutoff_hz(params),
                                                     abs=4 * carlo.analytic_cutoff_sigma_hz / math.sqrt(2000))
    assert abs(np.mean(carlo.offset_mv)) < 4 * carlo.analytic_offset_sigma_mv / math.sqrt(2000)


def test_monte_carlo_seed_and_run_count():
    params = load_parameters(case())
    first = mismatch.monte_carlo(params)
    again = mismatch.monte_carlo(params)
    other = mismatch.monte_carlo(params, seed=1)
    assert len(first.cutoff_hz) == len(first.offset_mv) == 100
    assert np.array_equal(first.offset_mv, again.offset_mv)
    assert not np.array_equal(first.offset_mv, other.offset_mv)
    with pytest.raises(ValueError):
        mismatch.monte_carlo(params, runs=1)


def test_current_factor_mismatch_adds_variance():
    params = load_parameters(case())
    kit = mismatch.monte_carlo(params, runs=2)
    drawn = mismatch.monte_carlo(params, runs=2000, current_factor_mismatch_um=0.05)
    assert drawn.analytic_offset_sigma_mv > 1.05 * kit.analytic_offset_sigma_mv
    assert drawn.analytic_cutoff_sigma_hz > 1.05 * kit.analytic_cutoff_sigma_hz
    assert np.std(drawn.offset_mv, ddof=1) == pytest.approx(drawn.analytic_offset_sigma_mv, rel=0.05)


def test_missing_group_fails():
    params = load_parameters(case())
    cells = netlist.filter_cells()
    del cells["bias_tree"]["xpc"]
    with pytest.raises(ValueError, match="xpc"):
        mismatch.sensitivities(params, cells=cells)

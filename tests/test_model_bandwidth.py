# ============================================================================
# test_model_bandwidth.py   Known answers for the model's bandwidth settings
# ============================================================================

import pytest
from model_cases import at_setting, case, follower, ideal

from geode import model, model_bench
from geode.parameters import BANDWIDTHS, SIGNOFF_BANDWIDTH, load_parameters

# -3.0 dB point of a Butterworth over its f0, the bench's 3.0 dB and not 3.01 dB
BUTTERWORTH_3DB = (10 ** 0.3 - 1) ** 0.25

# share of IREF in every tree output and the distortion tone of each setting
SHARES = {"00": 0.25, "01": 0.5, "10": 1.0, "11": 2.0}
TONES  = {"00": 6.25, "01": 12.5, "10": 25.0, "11": 50.0}


def test_settings_and_their_shares():
    assert BANDWIDTHS == SHARES
    assert SIGNOFF_BANDWIDTH == "10"


@pytest.mark.parametrize("bandwidth", list(SHARES))
def test_tone_follows_the_setting(bandwidth):
    params = load_parameters(at_setting(ideal(), bandwidth, SHARES[bandwidth]))
    assert params.bandwidth == bandwidth
    assert model.tone_hz(params) == TONES[bandwidth]
    assert model.tone_hz(params, 40.0) == 40.0


# ----------------------------------------------------------------------------
# Cells of the setting
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bandwidth", list(SHARES))
def test_cutoff_comes_from_the_cells_of_the_setting(bandwidth):
    """Cells characterised at the setting's currents carry gm in proportion,
    so the cutoff of the ideal 100 Hz case lands on 25, 50, 100 and 200 Hz."""
    params = load_parameters(at_setting(ideal(), bandwidth, SHARES[bandwidth]))
    assert model.cutoff_hz(params) == pytest.approx(100.0 * BUTTERWORTH_3DB * SHARES[bandwidth], rel=1e-5)


@pytest.mark.parametrize("bandwidth", ["00", "01", "11"])
def test_model_does_not_scale_the_cells_itself(bandwidth):
    """A set of another setting whose cells are still those of BW = 10 gives
    the cutoff of BW = 10: the setting's share enters through the cells alone."""
    params = load_parameters(at_setting(ideal(), bandwidth, SHARES[bandwidth], factor=1.0))
    assert model.cutoff_hz(params) == pytest.approx(100.0 * BUTTERWORTH_3DB, rel=1e-5)


@pytest.mark.parametrize("bandwidth, source", [("00", ideal), ("01", case), ("11", ideal)])
def test_distortion_of_a_scaled_set_at_its_own_tone(bandwidth, source):
    """Every current in proportion and the tone with it is the same filter
    on a scaled time axis, so THD, HD3 and the 1 % amplitude do not move.
    At the tone of BW = 10 the THD does move."""
    plain = load_parameters(source())
    moved = load_parameters(at_setting(source(), bandwidth, SHARES[bandwidth]))
    amplitudes = [0.4, 1.0]
    assert model.thd_sweep(moved, amplitudes) == pytest.approx(model.thd_sweep(plain, amplitudes), rel=1e-6)
    assert model.hd3_pct(moved, 0.4) == pytest.approx(model.hd3_pct(plain, 0.4), rel=1e-9)
    assert model.common_mode_swing(moved) == pytest.approx(model.common_mode_swing(plain), rel=1e-9)
    fixed = model.thd_pct(moved, 0.4, model.TONE_HZ)
    assert abs(fixed / model.thd_pct(plain, 0.4) - 1) > 0.05


def test_one_percent_amplitude_of_a_scaled_set():
    """The ideal case with a follower that bottoms out at 0.7 V reaches 1 %
    below 1.2 V, at the same amplitude at every setting."""
    data = ideal()
    data["output_buffer"]["follower"] = follower(1601, knee=0.7)
    plain = model.amplitude_at_thd(load_parameters(data))
    moved = model.amplitude_at_thd(load_parameters(at_setting(data, "11", 2.0)))
    assert plain[1] and moved[1]
    assert moved[0] == pytest.approx(plain[0], abs=1e-6)


# ----------------------------------------------------------------------------
# Tree currents against the setting
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("labelled, made_at", [("01", "10"), ("10", "01"), ("00", "11"), ("11", "00"),
                                               ("10", "11"), ("11", "10"), ("00", "01"), ("01", "00")])
def test_set_of_another_setting_fails(labelled, made_at):
    """Tree outputs at the share of another setting: a swapped BW1 and BW0,
    or a factor of 2 either way."""
    data = at_setting(case(), labelled, SHARES[made_at])
    with pytest.raises(ValueError, match=f"BW = {labelled} gives"):
        load_parameters(data)


@pytest.mark.parametrize("share, passes", [(0.96, True), (1.04, True), (0.94, False), (1.06, False)])
def test_tree_tolerance_in_both_directions(share, passes):
    tree = case()["bias_tree"]
    data = at_setting(case(), "01", 0.5 * share * tree["iref_a"] / max(tree["ib_a"] + [tree["ibuf_a"]]))
    if passes:
        assert load_parameters(data).bandwidth == "01"
    else:
        with pytest.raises(ValueError, match=r"bias_tree\.ib_a\[0\]"):
            load_parameters(data)


def test_one_wrong_output_fails_naming_it():
    data = case()
    data["bias_tree"]["ibuf_a"] *= 2
    with pytest.raises(ValueError, match=r"bias_tree\.ibuf_a"):
        load_parameters(data)
    data = case()
    data["bias_tree"]["ib_a"][2] /= 2
    with pytest.raises(ValueError, match=r"bias_tree\.ib_a\[2\]"):
        load_parameters(data)


@pytest.mark.parametrize("key, value, message", [
    ("bandwidth", None, r"lacks bandwidth"),
    ("bandwidth", "12", r"bandwidth is '12'"),
    ("bandwidth", "", r"bandwidth is not a name"),
    ("bandwidth", 10, r"bandwidth is not a name"),
    ("iref_a", None, r"lacks bias_tree\.iref_a"),
    ("iref_a", 0.0, r"bias_tree\.iref_a must be positive"),
])
def test_missing_or_garbled_setting_fails(key, value, message):
    data = case()
    section = data if key == "bandwidth" else data["bias_tree"]
    if value is None:
        del section[key]
    else:
        section[key] = value
    with pytest.raises(ValueError, match=message):
        load_parameters(data)


# ----------------------------------------------------------------------------
# Settings of the bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, settings", [
    (None, ["10"]),
    ("", ["10"]),
    ("10", ["10"]),
    ("00,01,10,11", ["10", "00", "01", "11"]),
    ("11, 10 ,00", ["10", "00", "11"]),
])
def test_bench_runs_the_signoff_setting_first(text, settings):
    environment = {} if text is None else {model_bench.BANDWIDTH_VARIABLE: text}
    assert model_bench.bandwidths_from_environment(environment) == settings


@pytest.mark.parametrize("text, message", [
    ("00,01,11", "must hold BW = 10"),
    ("10,12", "no setting '12'"),
    ("10,1", "no setting '1'"),
    ("10,01,01", "twice"),
    ("10;01", "no setting '10;01'"),
])
def test_bench_refuses_a_wrong_list(text, message):
    with pytest.raises(ValueError, match=message):
        model_bench.bandwidths_from_environment({model_bench.BANDWIDTH_VARIABLE: text})


def test_bench_figures_of_a_scaled_set():
    """The bench's figures of a set of BW = 01 made from the ideal case: half
    the cutoff and Gm, against a reference at half the cutoff."""
    data = at_setting(ideal(), "01", 0.5)
    cutoff = 50.0 * BUTTERWORTH_3DB
    figures = dict(model_bench.figures(data, {"cutoff_hz": 1.02 * cutoff}))
    plain = dict(model_bench.figures(ideal(), {"cutoff_hz": 2.04 * cutoff}))
    assert figures["model_cutoff_hz"] == pytest.approx(cutoff, rel=1e-5)
    assert figures["cutoff_error_pct"] == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-3)
    assert figures["model_gm_ns"] == pytest.approx(plain["model_gm_ns"] / 2, rel=1e-12)
    assert figures["core_delay_us"] == pytest.approx(2 * plain["core_delay_us"], rel=1e-12)
    assert figures["model_thd_pct"] == pytest.approx(plain["model_thd_pct"], rel=1e-6)
    assert figures["amplitude_1pct_v"] == plain["amplitude_1pct_v"] == 1.2

# ============================================================================
# test_parameters.py   Known answers for the model's parameter set
# ============================================================================

import numpy as np
import pytest
from model_cases import CASE, case

from geode.parameters import load_parameters


def drop(*path):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        del data[last]
    return change


def setting(*path, value):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        data[last] = value
    return change


def test_case_is_a_real_run_at_tt():
    data = case()
    params = load_parameters(data)
    assert params.corner == "tt_27c_1v80"
    assert (params.bandwidth, params.bandwidth_ratio, params.iref_a) == ("10", 1.0, 2e-8)
    assert params.ib_a == pytest.approx([1.99227e-8] * 4, rel=1e-12)
    assert params.transconductor.gm_s == data["transconductor"]["gm_s"]
    assert 30e-9 < params.transconductor.gm_s < 32e-9
    assert params.thermal_voltage_v == pytest.approx(0.025865, rel=1e-4)
    assert len(params.unit_pair_50.idle.x) == len(params.main_ota.steered.y) == 33
    assert params.transconductor.surface.current_a.shape == (33, 31)
    assert params.buffer_follower.x[0] == pytest.approx(0.2)


# ----------------------------------------------------------------------------
# Required keys
# ----------------------------------------------------------------------------
# Without the large-signal keys the model once fell back to a plain core and
# a linear buffer, and read the 1 % THD amplitude at ss 30 % high.

@pytest.mark.parametrize("path", [
    ("unit_pair_50", "gm_cm", "iout_a"),
    ("unit_pair_200", "gm_cm", "itail_a"),
    ("main_ota", "gm_cm", "iout_a"),
    ("main_ota", "gm_cm", "itail_a"),
    ("output_buffer", "follower"),
    ("transconductor", "surface"),
    ("transconductor", "delay_s"),
    ("transconductor", "gm_cm"),
    ("capacitors", "c2_f"),
    ("unit_pair_200", "noise", "flicker_v2"),
    ("bias_tree", "iref_a"),
    ("bandwidth",),
])
def test_missing_key_fails_naming_the_key(path):
    data = case()
    drop(*path)(data)
    with pytest.raises(ValueError, match=".".join(path).replace(".", r"\.")):
        load_parameters(data)


@pytest.mark.parametrize("change", [
    setting("transconductor", "gm_s", value=-3.15e-8),
    setting("unit_pair_50", "itail_a", value=0.0),
    setting("capacitors", "c1_f", value=0.0),
    setting("main_ota", "slope_n", value=float("nan")),
    setting("output_buffer", "gain", value="0.992"),
    setting("transconductor", "delay_s", value=None),
    setting("bias_tree", "ib_a", value=[2e-8, 2e-8, 2e-8]),
    setting("transconductor", "gm_cm", "vcm_v", value=[1.1, 1.2, 1.3]),
    setting("transconductor", "transfer", "vd_v", value=[0.6, 0.2, 0.0, -0.2, -0.6]),
    setting("unit_pair_50", "gm_cm", "iout_a", value=[0.0, 1e-10]),
    setting("main_ota", "gm_cm", "itail_a", value=[2e-8] * 32 + [-2e-8]),
    setting("output_buffer", "follower", value={"vin_v": [0.2, 1.0, 1.8], "vout_v": [0.0, 0.6, 0.5]}),
    setting("output_buffer", "follower", value={"vin_v": [0.2, 1.0, 1.8]}),
    setting("transconductor", "surface", "iout_a", value=[[0.0] * 31] * 32),
    setting("transconductor", "surface", "vcm_v", value=[0.2 + 0.05 * index for index in range(33) if index != 16]
            + [1.85]),
])
def test_bad_parameter_set_fails(change):
    data = case()
    change(data)
    with pytest.raises(ValueError):
        load_parameters(data)


def test_garbled_surface_row_fails():
    data = case()
    data["transconductor"]["surface"]["iout_a"][5][7] = "1e-9"
    with pytest.raises(ValueError, match=r"surface\.iout_a\[5\]"):
        load_parameters(data)
    data = case()
    data["transconductor"]["surface"]["iout_a"][5] = data["transconductor"]["surface"]["iout_a"][5][:-1]
    with pytest.raises(ValueError, match=r"surface\.iout_a\[5\]"):
        load_parameters(data)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        load_parameters(tmp_path / "parameters.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(CASE.read_text()[:400])
    with pytest.raises(ValueError):
        load_parameters(garbled)
    with pytest.raises(ValueError):
        load_parameters([1, 2, 3])


# ----------------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------------

def white_and_flicker():
    frequency = [0.1, 1.0, 10.0, 100.0, 1000.0]
    return {"freq_hz": frequency, "input_v2_per_hz": [1e-13 + 1e-12 / f for f in frequency],
            "white_v2_per_hz": 1e-13, "flicker_v2": 1e-12}


def test_noise_density_follows_the_table_inside_and_the_fit_outside():
    data = case()
    data["unit_pair_50"]["noise"] = white_and_flicker()
    noise = load_parameters(data).unit_pair_50.noise
    assert noise.density(np.array([10.0, 1e4, 0.01])) == pytest.approx([2e-13, 1.001e-13, 1.001e-10])
    # log-log between 1 Hz (1.1e-12) and 10 Hz (2e-13)
    assert noise.density(np.array([np.sqrt(10.0)])) == pytest.approx([np.sqrt(1.1e-12 * 2e-13)])

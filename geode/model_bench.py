# ============================================================================
# model_bench.py   Model against the transistor-level filter at one corner
# ============================================================================

import json
import math
import subprocess
import sys

import numpy as np

from geode import characterise, model

THD_AMPLITUDE_V  = 0.4
THD_FREQUENCY_HZ = 25.0
THD_LIMIT_PCT    = 1.0


def write_json(path, content):
    path.write_text(json.dumps(content, indent=1) + "\n")


def surface_error_pct(params, surface):
    """Largest distance of the model's core current from the extracted core's
    surface, less its offset current at (VCM, 0), over the levels that the
    amplitude range reaches, in percent of the core's full current
    Gm 2 n UT / (a1 a2) of the main pair."""
    levels = np.asarray(surface["vcm_v"], dtype=float)
    offsets = np.asarray(surface["vd_v"], dtype=float)
    current = np.asarray(surface["iout_a"], dtype=float)
    if current.shape != (len(levels), len(offsets)):
        raise ValueError("core surface does not fill its grid")
    rest = np.flatnonzero(np.isclose(levels, params.vcm_v, atol=1e-6))
    zero = np.flatnonzero(np.isclose(offsets, 0.0, atol=1e-9))
    if len(rest) != 1 or len(zero) != 1:
        raise ValueError("core surface lacks its point at VCM and zero input")
    reach = model.largest_amplitude_v(params) * model.common_mode_swing(params)
    inside = np.abs(levels - params.vcm_v) <= reach + 1e-9
    predicted = model.transconductor_current(params, offsets[None, :], levels[inside][:, None])
    measured = current[inside] - current[rest[0], zero[0]]
    full = (params.transconductor.gm_s * 2 * params.main_ota.slope_n * params.thermal_voltage_v
            / (params.ratio_1 * params.ratio_2))
    return 100 * float(np.max(np.abs(predicted - measured))) / full


def figures(parameters, reference):
    params = model.load_parameters(parameters)
    model_cutoff = model.cutoff_hz(params)
    amplitude, _ = model.amplitude_at_thd(params, THD_LIMIT_PCT, THD_FREQUENCY_HZ)
    noise = model.noise_budget(params).total_uvrms
    attenuator = parameters["attenuator"]
    main_gm = parameters["main_ota"]["gm_s"]
    yield "cutoff_error_pct", abs(model_cutoff / reference["cutoff_hz"] - 1) * 100
    yield "dynamic_range_db", model.range_db(amplitude, noise)
    yield "model_cutoff_hz", model_cutoff
    yield "transistor_cutoff_hz", reference["cutoff_hz"]
    yield "model_gain_1hz_db", model.gain_db(params, 1.0)
    yield "model_gm_ns", attenuator["ratio_1"] * attenuator["ratio_2"] * main_gm * 1e9
    yield "core_gm_ns", parameters["transconductor"]["gm_s"] * 1e9
    yield "model_noise_uvrms", noise
    yield "model_thd_pct", model.thd_pct(params, THD_AMPLITUDE_V, THD_FREQUENCY_HZ)
    yield "amplitude_1pct_v", amplitude
    yield "core_surface_error_pct", surface_error_pct(params, parameters["transconductor"]["surface"])


def main():
    try:
        corner = characterise.corner_from_environment()
        parameters, reference = characterise.characterise(corner)
        write_json(corner["folder"] / "parameters.json", parameters)
        write_json(corner["folder"] / "reference.json", reference)
        for name, value in figures(parameters, reference):
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
            print(f"{name} = {value:.6g}")
    except (OSError, ValueError, KeyError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"Error: model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

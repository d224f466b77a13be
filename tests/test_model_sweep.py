# ============================================================================
# test_model_sweep.py   Known answers for the model's long sweeps
# ============================================================================

import csv
import json

import numpy as np
import pytest
from model_cases import case, ideal

from geode import model_sweep
from geode.parameters import load_parameters


# the keys that the datasheet reads, unchanged
SUMMARY_KEYS = ["cutoff_hz", "gain_1hz_db", "noise_uvrms", "noise_shares", "thd_pct_0v4", "amplitude_1pct_v",
                "amplitude_1pct_reached", "dynamic_range_db", "mc_cutoff_mean_hz", "mc_cutoff_sigma_hz",
                "mc_offset_sigma_mv", "analytic_cutoff_sigma_hz", "analytic_offset_sigma_mv", "gm_ns"]


def runs_folder(tmp_path, corners):
    runs = tmp_path / "spec" / "model"
    for name, data in corners.items():
        (runs / name).mkdir(parents=True)
        (runs / name / "parameters.json").write_text(json.dumps(data))
    return runs


def test_amplitudes_end_at_the_largest_characterised_one():
    assert model_sweep.sweep_amplitudes(load_parameters(ideal())) == pytest.approx(np.arange(1, 25) * 0.05)
    data = ideal()
    data["transconductor"]["gm_cm"] = {"vcm_v": [0.75, 1.0, 1.25], "gm_s": [data["transconductor"]["gm_s"]] * 3}
    steps = model_sweep.sweep_amplitudes(load_parameters(data))
    assert steps[-2] == pytest.approx(0.45)
    assert 0.45 < steps[-1] < 0.5


def test_commands_name_the_run_and_the_sweep(tmp_path):
    text = model_sweep.commands(tmp_path / "spec" / "model", "out", ["tt_27c_1v80", "ss_0c_1v62"])
    assert text.splitlines() == [
        f"signoff sim signoff/geode_lowpass.toml model --corner tt_27c_1v80,ss_0c_1v62 --out {tmp_path}",
        f"python3 -m geode.model_sweep --runs {tmp_path / 'spec' / 'model'} --out out"]
    assert model_sweep.commands("runs", "out", [], made_by="make it").splitlines()[0] == "make it"


def test_sweep_writes_every_corner_and_marks_a_bound(tmp_path, capsys):
    """The ideal case stays under 1 % up to 1.2 V, so its amplitude and its
    dynamic range are bounds; the tt run reaches 1 % at about 1.1 V."""
    bound = ideal()
    bound["corner"] = "ff_70c_1v98"
    runs = runs_folder(tmp_path, {"tt_27c_1v80": case(), "ff_70c_1v98": bound})
    out = tmp_path / "sweep"
    assert model_sweep.main(["--runs", str(runs), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "ff_70c_1v98: " in printed and "1 % THD above 1.200 V, DR above" in printed
    assert "tt_27c_1v80: " in printed and "1 % THD at 1.1" in printed

    summary = json.loads((out / "ff_70c_1v98" / "summary.json").read_text())
    assert summary["amplitude_1pct_reached"] is False and summary["amplitude_1pct_v"] == 1.2
    summary = json.loads((out / "tt_27c_1v80" / "summary.json").read_text())
    assert summary["amplitude_1pct_reached"] is True and 1.0 < summary["amplitude_1pct_v"] < 1.2
    assert list(summary) == SUMMARY_KEYS
    with open(out / "tt_27c_1v80" / "monte_carlo.csv") as handle:
        assert len(list(csv.reader(handle))) == 101
    assert (out / "thd.png").is_file() and (out / "monte_carlo.png").is_file()
    assert "geode.model_sweep" in (out / "command.txt").read_text()


def test_folder_of_another_corner_or_no_runs_fails(tmp_path, capsys):
    runs = runs_folder(tmp_path, {"ss_0c_1v62": case()})
    assert model_sweep.main(["--runs", str(runs), "--out", str(tmp_path / "sweep")]) == 1
    assert "names corner tt_27c_1v80" in capsys.readouterr().out
    assert model_sweep.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path / "sweep")]) == 1
    assert not (tmp_path / "sweep").exists()

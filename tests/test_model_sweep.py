# ============================================================================
# test_model_sweep.py   Known answers for the model's long sweeps
# ============================================================================

import csv
import json

import numpy as np
import pytest
from model_cases import at_setting, case, ideal

from geode import model_sweep
from geode.parameters import load_parameters

# -3.0 dB point of a Butterworth over its f0, the bench's 3.0 dB and not 3.01 dB
BUTTERWORTH_3DB = (10 ** 0.3 - 1) ** 0.25


# the keys that the datasheet reads, unchanged
SUMMARY_KEYS = ["cutoff_hz", "gain_1hz_db", "noise_uvrms", "noise_shares", "thd_pct_0v4", "amplitude_1pct_v",
                "amplitude_1pct_reached", "dynamic_range_db", "mc_cutoff_mean_hz", "mc_cutoff_sigma_hz",
                "mc_offset_sigma_mv", "analytic_cutoff_sigma_hz", "analytic_offset_sigma_mv", "gm_ns"]


SHARES = {"00": 0.25, "01": 0.5, "10": 1.0, "11": 2.0}

# the transistor-level cutoff that each setting's reference.json holds
TRANSISTOR_CUTOFF_HZ = 102.0


def runs_folder(tmp_path, corners, settings=SHARES):
    """The model bench's folders: each corner's set of BW = 10 in its own
    folder and every other setting's in bwXX, each made from it by scaling
    and beside a reference at the setting's share of 102 Hz."""
    runs = tmp_path / "spec" / "model"
    for name, data in corners.items():
        for bandwidth in settings:
            folder = runs / name if bandwidth == "10" else runs / name / f"bw{bandwidth}"
            folder.mkdir(parents=True, exist_ok=True)
            share = SHARES[bandwidth]
            (folder / "parameters.json").write_text(json.dumps(at_setting(data, bandwidth, share)))
            (folder / "reference.json").write_text(json.dumps({"cutoff_hz": TRANSISTOR_CUTOFF_HZ * share}))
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
        f"MODEL_BANDWIDTHS=00,01,10,11 signoff sim signoff/geode_lowpass.toml model "
        f"--corner tt_27c_1v80,ss_0c_1v62 --out {tmp_path}",
        f"python3 -m geode.model_sweep --runs {tmp_path / 'spec' / 'model'} --out out"]
    assert model_sweep.commands("runs", "out", [], made_by="make it").splitlines()[0] == "make it"


def read_table(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_sweep_writes_every_corner_and_setting_and_marks_a_bound(tmp_path, capsys):
    """The ideal case stays under 1 % up to 1.2 V, so its amplitude and its
    dynamic range are bounds; the tt run reaches 1 % at about 1.1 V.  Every
    setting scales the cells with its share, so the ideal case's cutoff is
    25, 50, 100 and 200 Hz times the bench's -3.0 dB point, against
    transistors at the same shares of 102 Hz."""
    bound = ideal()
    bound["corner"] = "ff_70c_1v98"
    runs = runs_folder(tmp_path, {"tt_27c_1v80": case(), "ff_70c_1v98": bound})
    out = tmp_path / "sweep"
    assert model_sweep.main(["--runs", str(runs), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "ff_70c_1v98 BW = 10: " in printed and "1 % THD above 1.200 V, DR above" in printed
    assert "tt_27c_1v80 BW = 10: " in printed and "1 % THD at 1.1" in printed

    # the sign-off's setting where the datasheet reads it
    summary = json.loads((out / "ff_70c_1v98" / "summary.json").read_text())
    assert summary["amplitude_1pct_reached"] is False and summary["amplitude_1pct_v"] == 1.2
    summary = json.loads((out / "tt_27c_1v80" / "summary.json").read_text())
    assert summary["amplitude_1pct_reached"] is True and 1.0 < summary["amplitude_1pct_v"] < 1.2
    assert list(summary) == SUMMARY_KEYS
    with open(out / "tt_27c_1v80" / "monte_carlo.csv") as handle:
        assert len(list(csv.reader(handle))) == 101
    assert (out / "thd.png").is_file() and (out / "monte_carlo.png").is_file()
    assert "geode.model_sweep" in (out / "command.txt").read_text()

    # every other setting beside it
    for bandwidth in ("00", "01", "11"):
        summary = json.loads((out / "tt_27c_1v80" / f"bw{bandwidth}" / "summary.json").read_text())
        assert list(summary) == SUMMARY_KEYS
    rows = read_table(out / "bandwidth.csv")
    assert [(row["corner"], row["bandwidth"]) for row in rows] == [
        (corner, bandwidth) for corner in ("ff_70c_1v98", "tt_27c_1v80") for bandwidth in SHARES]
    for row in rows:
        share = SHARES[row["bandwidth"]]
        assert float(row["nominal_cutoff_hz"]) == 100 * share
        assert float(row["tone_hz"]) == 25 * share
        assert float(row["transistor_cutoff_hz"]) == pytest.approx(102 * share, rel=1e-6)
        if row["corner"] == "ff_70c_1v98":
            cutoff = 100 * share * BUTTERWORTH_3DB
            assert float(row["model_cutoff_hz"]) == pytest.approx(cutoff, rel=1e-5)
            assert float(row["cutoff_error_pct"]) == pytest.approx(100 * (1 - cutoff / (102 * share)), rel=1e-3)
            assert row["amplitude_1pct_reached"] == "0" and float(row["amplitude_1pct_v"]) == 1.2
    assert (out / "bandwidth.png").is_file()


def test_folder_of_another_corner_or_no_runs_fails(tmp_path, capsys):
    runs = runs_folder(tmp_path, {"ss_0c_1v62": case()})
    assert model_sweep.main(["--runs", str(runs), "--out", str(tmp_path / "sweep")]) == 1
    assert "names corner tt_27c_1v80" in capsys.readouterr().out
    assert model_sweep.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path / "sweep")]) == 1
    assert not (tmp_path / "sweep").exists()


@pytest.mark.parametrize("missing", ["00", "01", "11"])
def test_missing_setting_fails_before_anything_is_written(tmp_path, capsys, missing):
    runs = runs_folder(tmp_path, {"tt_27c_1v80": case()}, [bandwidth for bandwidth in SHARES if bandwidth != missing])
    out = tmp_path / "sweep"
    assert model_sweep.main(["--runs", str(runs), "--out", str(out)]) == 1
    printed = capsys.readouterr().out
    assert f"no parameter set of BW = {missing}" in printed and "MODEL_BANDWIDTHS=00,01,10,11" in printed
    assert not out.exists()


def test_missing_reference_fails(tmp_path, capsys):
    runs = runs_folder(tmp_path, {"tt_27c_1v80": case()})
    (runs / "tt_27c_1v80" / "bw01" / "reference.json").write_text(json.dumps({"gain_1hz_db": 0.0}))
    assert model_sweep.main(["--runs", str(runs), "--out", str(tmp_path / "sweep")]) == 1
    assert "holds no positive cutoff_hz" in capsys.readouterr().out


@pytest.mark.parametrize("folder, written", [("bw01", "11"), ("bw11", "01"), ("bw00", "10")])
def test_set_of_another_setting_in_a_folder_fails(tmp_path, capsys, folder, written):
    """A folder that holds another setting's set, swapped or copied, is refused."""
    runs = runs_folder(tmp_path, {"tt_27c_1v80": case()})
    data = at_setting(case(), written, SHARES[written])
    (runs / "tt_27c_1v80" / folder / "parameters.json").write_text(json.dumps(data))
    assert model_sweep.main(["--runs", str(runs), "--out", str(tmp_path / "sweep")]) == 1
    assert f"holds BW = {written}, not {folder[2:]}" in capsys.readouterr().out

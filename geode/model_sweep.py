# ============================================================================
# model_sweep.py   Long model sweeps over the corners of the model bench
# ============================================================================

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from geode import mismatch, model  # noqa: E402
from geode.parameters import load_parameters  # noqa: E402

SWEEP_STEP_V      = 0.05
THD_AMPLITUDE_V   = 0.4
MONTE_CARLO_RUNS  = 100
CONFIGURATION     = "signoff/geode_lowpass.toml"


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corner_folders(runs):
    runs = Path(runs)
    if not runs.is_dir():
        raise ValueError(f"no run folder {runs}")
    folders = sorted(folder for folder in runs.iterdir() if (folder / "parameters.json").is_file())
    if not folders:
        raise ValueError(f"no parameters.json in the corner folders of {runs}")
    return folders


def sweep_amplitudes(params):
    """0.05 V steps up to 1.2 V, ending at the largest characterised amplitude
    where the gm_cm table stops short of 1.2 V."""
    low, high = model.AMPLITUDE_RANGE_V
    largest = model.largest_amplitude_v(params)
    steps = np.round(np.arange(low, high + SWEEP_STEP_V / 2, SWEEP_STEP_V), 6)
    steps = steps[steps <= largest]
    if steps[-1] < largest - 1e-6:
        steps = np.append(steps, largest)
    return steps


def run_corner(folder):
    params = load_parameters(folder / "parameters.json")
    if params.corner != folder.name:
        raise ValueError(f"{folder}/parameters.json names corner {params.corner}")

    amplitudes = sweep_amplitudes(params)
    thd = model.thd_sweep(params, amplitudes)
    budget = model.noise_budget(params)
    amplitude, reached = model.amplitude_at_thd(params)
    carlo = mismatch.monte_carlo(params, runs=MONTE_CARLO_RUNS)

    summary = {
        "cutoff_hz":                model.cutoff_hz(params),
        "gain_1hz_db":              model.gain_db(params, 1.0),
        "noise_uvrms":              budget.total_uvrms,
        "noise_shares":             budget.shares,
        "thd_pct_0v4":              model.thd_pct(params, THD_AMPLITUDE_V),
        "amplitude_1pct_v":         amplitude,
        "amplitude_1pct_reached":   reached,
        "dynamic_range_db":         model.range_db(amplitude, budget.total_uvrms),
        "mc_cutoff_mean_hz":        float(np.mean(carlo.cutoff_hz)),
        "mc_cutoff_sigma_hz":       float(np.std(carlo.cutoff_hz, ddof=1)),
        "mc_offset_sigma_mv":       float(np.std(carlo.offset_mv, ddof=1)),
        "analytic_cutoff_sigma_hz": carlo.analytic_cutoff_sigma_hz,
        "analytic_offset_sigma_mv": carlo.analytic_offset_sigma_mv,
        "gm_ns":                    model.transconductance(params) * 1e9,
    }
    return params, amplitudes, thd, carlo, summary


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_rows(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def write_corner(out, corner, amplitudes, thd, carlo, summary):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    write_rows(folder / "thd_sweep.csv", ["amplitude_v", "thd_pct"],
               [(f"{a:.4f}", f"{t:.6g}") for a, t in zip(amplitudes, thd)])
    write_rows(folder / "monte_carlo.csv", ["run", "cutoff_hz", "offset_mv"],
               [(run, f"{f:.6g}", f"{o:.6g}")
                for run, (f, o) in enumerate(zip(carlo.cutoff_hz, carlo.offset_mv))])
    (folder / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")


def plot_thd(path, results):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner, (_, amplitudes, thd, _, _) in results.items():
        axes.semilogy(amplitudes, thd, marker="o", markersize=3, label=corner)
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("peak differential input (V)")
    axes.set_ylabel("THD at 25 Hz (%)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_monte_carlo(path, results):
    figure, (cutoff, offset) = plt.subplots(1, 2, figsize=(9.0, 3.8))
    for corner, (_, _, _, carlo, _) in results.items():
        cutoff.hist(carlo.cutoff_hz, bins=20, histtype="step", label=corner)
        offset.hist(carlo.offset_mv, bins=20, histtype="step", label=corner)
    cutoff.set_xlabel("cutoff (Hz)")
    offset.set_xlabel("differential output offset (mV)")
    for axes in (cutoff, offset):
        axes.set_ylabel("runs")
        axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def commands(runs, out, corners, made_by=None):
    """The signoff run behind the corner folders (as given, or else rebuilt
    where they sit in its spec/model folder), then this sweep."""
    lines = []
    runs = Path(runs)
    if made_by:
        lines.append(made_by)
    elif runs.name == "model" and runs.parent.name == "spec":
        lines.append(f"signoff sim {CONFIGURATION} model --corner {','.join(corners)} "
                     f"--out {runs.parent.parent}")
    lines.append(f"python3 -m geode.model_sweep --runs {runs} --out {out}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m geode.model_sweep")
    parser.add_argument("--runs", required=True, help="spec/model folder of the model bench")
    parser.add_argument("--out", required=True, help="folder of the sweep's tables and plots")
    parser.add_argument("--made-by", help="the command that made the runs folder")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    try:
        results = {}
        for folder in corner_folders(options.runs):
            results[folder.name] = run_corner(folder)
        out.mkdir(parents=True, exist_ok=True)
        for corner, (_, amplitudes, thd, carlo, summary) in results.items():
            write_corner(out, corner, amplitudes, thd, carlo, summary)
            bound = "" if summary["amplitude_1pct_reached"] else "above "
            print(f"{corner}: cutoff {summary['cutoff_hz']:.2f} Hz, "
                  f"noise {summary['noise_uvrms']:.1f} uVrms, "
                  f"THD {summary['thd_pct_0v4']:.4f} % at 0.4 V, "
                  f"1 % THD {bound or 'at '}{summary['amplitude_1pct_v']:.3f} V, "
                  f"DR {bound}{summary['dynamic_range_db']:.1f} dB, "
                  f"MC cutoff sigma {summary['mc_cutoff_sigma_hz']:.2f} Hz, "
                  f"offset sigma {summary['mc_offset_sigma_mv']:.2f} mV")
        plot_thd(out / "thd.png", results)
        plot_monte_carlo(out / "monte_carlo.png", results)
        (out / "command.txt").write_text(commands(options.runs, options.out, list(results),
                                                        options.made_by))
    except (OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

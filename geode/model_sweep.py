# ============================================================================
# model_sweep.py   Long model sweeps over corners and bandwidth settings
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
from geode.model_bench import BANDWIDTH_VARIABLE  # noqa: E402
from geode.parameters import BANDWIDTHS, SIGNOFF_BANDWIDTH, load_parameters  # noqa: E402

SWEEP_STEP_V      = 0.05
THD_AMPLITUDE_V   = 0.4
MONTE_CARLO_RUNS  = 100
CONFIGURATION     = "signoff/geode_lowpass.toml"
NOMINAL_CUTOFF_HZ = 100.0

BANDWIDTH_COLUMNS = ("corner", "bandwidth", "nominal_cutoff_hz", "tone_hz", "model_cutoff_hz",
                     "transistor_cutoff_hz", "cutoff_error_pct", "noise_uvrms", "amplitude_1pct_v",
                     "amplitude_1pct_reached", "dynamic_range_db", "mc_cutoff_sigma_hz",
                     "analytic_cutoff_sigma_hz", "mc_offset_sigma_mv", "analytic_offset_sigma_mv", "gm_ns")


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


def setting_folder(folder, bandwidth):
    """Folder of one setting's run, as the model bench lays it out."""
    return Path(folder) if bandwidth == SIGNOFF_BANDWIDTH else Path(folder) / f"bw{bandwidth}"


def read_reference(path):
    """Transistor-level cutoff that the model bench wrote beside a parameter set."""
    try:
        data = json.loads(path.read_text())
    except OSError:
        raise ValueError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    value = data.get("cutoff_hz") if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
        raise ValueError(f"{path} holds no positive cutoff_hz")
    return float(value)


def load_setting(folder, bandwidth):
    """Parameter set and transistor cutoff of one corner at one setting.  A
    missing setting is refused, as is a set of another corner or setting."""
    where = setting_folder(folder, bandwidth)
    path = where / "parameters.json"
    if not path.is_file():
        raise ValueError(f"{folder.name} has no parameter set of BW = {bandwidth} ({path}); the model "
                         f"bench makes every setting with {BANDWIDTH_VARIABLE}={','.join(BANDWIDTHS)}")
    params = load_parameters(path)
    if params.corner != folder.name:
        raise ValueError(f"{path} names corner {params.corner}")
    if params.bandwidth != bandwidth:
        raise ValueError(f"{path} holds BW = {params.bandwidth}, not {bandwidth}")
    return params, read_reference(where / "reference.json")


def run_setting(params):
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
    return amplitudes, thd, carlo, summary


def bandwidth_row(corner, bandwidth, params, summary, transistor_cutoff):
    """One row of the settings table, in the order of BANDWIDTH_COLUMNS."""
    cutoff = summary["cutoff_hz"]
    return [corner, bandwidth, f"{NOMINAL_CUTOFF_HZ * BANDWIDTHS[bandwidth]:g}",
            f"{model.tone_hz(params):g}", f"{cutoff:.6g}", f"{transistor_cutoff:.6g}",
            f"{abs(cutoff / transistor_cutoff - 1) * 100:.4g}", f"{summary['noise_uvrms']:.6g}",
            f"{summary['amplitude_1pct_v']:.6g}", 1 if summary["amplitude_1pct_reached"] else 0,
            f"{summary['dynamic_range_db']:.6g}", f"{summary['mc_cutoff_sigma_hz']:.6g}",
            f"{summary['analytic_cutoff_sigma_hz']:.6g}", f"{summary['mc_offset_sigma_mv']:.6g}",
            f"{summary['analytic_offset_sigma_mv']:.6g}", f"{summary['gm_ns']:.6g}"]


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_rows(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def write_corner(out, corner, amplitudes, thd, carlo, summary, bandwidth=SIGNOFF_BANDWIDTH):
    folder = setting_folder(out / corner, bandwidth)
    folder.mkdir(parents=True, exist_ok=True)
    write_rows(folder / "thd_sweep.csv", ["amplitude_v", "thd_pct"],
               [(f"{a:.4f}", f"{t:.6g}") for a, t in zip(amplitudes, thd)])
    write_rows(folder / "monte_carlo.csv", ["run", "cutoff_hz", "offset_mv"],
               [(run, f"{f:.6g}", f"{o:.6g}")
                for run, (f, o) in enumerate(zip(carlo.cutoff_hz, carlo.offset_mv))])
    (folder / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")


def plot_thd(path, results):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner, (amplitudes, thd, _, _) in results.items():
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
    for corner, (_, _, carlo, _) in results.items():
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


def plot_bandwidths(path, rows):
    """Cutoff, noise and dynamic range against the setting, one line a
    corner, with the transistor-level cutoff as open squares and a dynamic
    range that is only a bound as an open triangle."""
    figure, (cutoff, noise, span) = plt.subplots(1, 3, figsize=(11.0, 3.8))
    settings = list(BANDWIDTHS)
    positions = np.arange(len(settings))
    for corner in dict.fromkeys(row[0] for row in rows):
        chosen = {row[1]: row for row in rows if row[0] == corner}

        def column(name):
            return np.array([float(chosen[setting][BANDWIDTH_COLUMNS.index(name)]) for setting in settings])

        line, = cutoff.semilogy(positions, column("model_cutoff_hz"), marker="o", markersize=4, label=corner)
        color = line.get_color()
        cutoff.semilogy(positions, column("transistor_cutoff_hz"), linestyle="none", marker="s", markersize=7,
                        markerfacecolor="none", color=color)
        noise.plot(positions, column("noise_uvrms"), marker="o", markersize=4, color=color, label=corner)
        bound = column("amplitude_1pct_reached") == 0
        span.plot(positions, column("dynamic_range_db"), color=color, label=corner)
        span.plot(positions[~bound], column("dynamic_range_db")[~bound], linestyle="none", marker="o",
                  markersize=4, color=color)
        span.plot(positions[bound], column("dynamic_range_db")[bound], linestyle="none", marker="^",
                  markersize=6, markerfacecolor="none", color=color)
    nominal = [NOMINAL_CUTOFF_HZ * BANDWIDTHS[setting] for setting in settings]
    cutoff.set_yticks(nominal, [f"{value:g}" for value in nominal])
    cutoff.minorticks_off()
    cutoff.set_ylabel("cutoff (Hz), squares: transistors")
    noise.set_ylabel("input-referred noise, 0.1 Hz to 1 kHz (uVrms)")
    span.set_ylabel("dynamic range (dB), triangles: bounds")
    for axes in (cutoff, noise, span):
        axes.set_xticks(positions, [f"BW = {setting}" for setting in settings])
        axes.grid(True, linewidth=0.3)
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
        lines.append(f"{BANDWIDTH_VARIABLE}={','.join(BANDWIDTHS)} signoff sim {CONFIGURATION} model "
                     f"--corner {','.join(corners)} --out {runs.parent.parent}")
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
        # every setting of every corner is read before anything is written
        loaded = {(folder.name, bandwidth): load_setting(folder, bandwidth)
                  for folder in corner_folders(options.runs) for bandwidth in BANDWIDTHS}

        results, rows = {}, []
        out.mkdir(parents=True, exist_ok=True)
        for (corner, bandwidth), (params, transistor_cutoff) in loaded.items():
            result = run_setting(params)
            amplitudes, thd, carlo, summary = result
            if bandwidth == SIGNOFF_BANDWIDTH:
                results[corner] = result
            rows.append(bandwidth_row(corner, bandwidth, params, summary, transistor_cutoff))
            write_corner(out, corner, amplitudes, thd, carlo, summary, bandwidth)
            bound = "" if summary["amplitude_1pct_reached"] else "above "
            print(f"{corner} BW = {bandwidth}: cutoff {summary['cutoff_hz']:.2f} Hz "
                  f"(transistors {transistor_cutoff:.2f} Hz), "
                  f"noise {summary['noise_uvrms']:.1f} uVrms, "
                  f"THD {summary['thd_pct_0v4']:.4f} % at 0.4 V, "
                  f"1 % THD {bound or 'at '}{summary['amplitude_1pct_v']:.3f} V, "
                  f"DR {bound}{summary['dynamic_range_db']:.1f} dB, "
                  f"MC cutoff sigma {summary['mc_cutoff_sigma_hz']:.2f} Hz, "
                  f"offset sigma {summary['mc_offset_sigma_mv']:.2f} mV", flush=True)
        write_rows(out / "bandwidth.csv", BANDWIDTH_COLUMNS, rows)
        plot_thd(out / "thd.png", results)
        plot_monte_carlo(out / "monte_carlo.png", results)
        plot_bandwidths(out / "bandwidth.png", rows)
        (out / "command.txt").write_text(commands(options.runs, options.out, list(results),
                                                        options.made_by))
    except (OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

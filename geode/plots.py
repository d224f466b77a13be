# ============================================================================
# plots.py   Typical-curve plots of the datasheet
# ============================================================================

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                          # noqa: E402
import numpy as np                                       # noqa: E402

DPI    = 100
SIZE   = (6.4, 3.6)
COLOUR = {"tt_27c_1v80": "#1f5fa8", "ss_0c_1v62": "#c0392b", "ff_70c_1v98": "#2e8b57"}

# PNG metadata would otherwise carry the matplotlib version and make every
# regeneration differ from the committed picture.
METADATA = {"Software": None}


def colour(corner):
    return COLOUR.get(corner, "#555555")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Filter benches
# ----------------------------------------------------------------------------

def response(nominal, tenth, path):
    """Differential response in dB, {corner: (frequency_hz, gain_db)} at IREF and IREF/10."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (frequency, gain) in nominal.items():
        axes.semilogx(frequency, gain, color=colour(corner), label=f"{corner}, IREF")
    for corner, (frequency, gain) in tenth.items():
        axes.semilogx(frequency, gain, color=colour(corner), linestyle="--", label=f"{corner}, IREF/10")
    axes.axhline(-3.0, color="#888888", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(-60, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    save(figure, path)


def noise(densities, path):
    """Output noise density, {corner: (frequency_hz, volts_per_root_hz)}."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (frequency, density) in densities.items():
        axes.loglog(frequency, 1e6 * np.asarray(density), color=colour(corner), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential output noise (uV/\u221aHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


# ----------------------------------------------------------------------------
# Model sweep
# ----------------------------------------------------------------------------

def thd(sweeps, path, points=None, limit_pct=1.0, rated_v=0.4):
    """THD against input amplitude of the model as lines and of the transistors
    as points, each {corner: (amplitude_v, thd_pct)}."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (amplitude, distortion) in sweeps.items():
        axes.semilogy(amplitude, distortion, color=colour(corner), label=f"{corner}, model")
    for corner, (amplitude, distortion) in (points or {}).items():
        axes.semilogy(amplitude, distortion, color=colour(corner), linestyle="none", marker="o",
                      markersize=4, label=f"{corner}, transistors")
    axes.axhline(limit_pct, color="#888888", linewidth=0.8, linestyle=":")
    axes.axvline(rated_v, color="#888888", linewidth=0.8, linestyle=":")
    axes.set_xlabel("input amplitude (V peak differential)")
    axes.set_ylabel("THD at 25 Hz (%)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def monte_carlo(runs, path):
    """Histograms of cutoff and offset, {corner: (cutoff_hz, offset_mv)}."""
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    cutoff_bins = np.histogram_bin_edges(np.concatenate([cutoff for cutoff, _ in runs.values()]), bins=40)
    offset_bins = np.histogram_bin_edges(np.concatenate([offset for _, offset in runs.values()]), bins=20)
    for corner, (cutoff, offset) in runs.items():
        left.hist(cutoff, bins=cutoff_bins, histtype="step", color=colour(corner), label=corner)
        right.hist(offset, bins=offset_bins, histtype="step", color=colour(corner), label=corner)
    left.set_xlabel("cutoff (Hz)")
    right.set_xlabel("differential output offset (mV)")
    left.set_ylabel("runs")
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    left.legend(fontsize=7)
    save(figure, path)

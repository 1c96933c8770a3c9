"""Plots for the datasheet"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def lock_transient(figures, path, source):
    """Phase error at the detector against reference cycle, with the lock cycle marked."""
    # Draw from the divider's release, since the cycles before it hold no loop action
    first = max(int(figures.get("release_index", 0)), 0)
    errors = np.asarray(figures["errors"])[first:] * 1e12
    cycles = np.arange(first, first + errors.size)
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=110)
    axes.plot(cycles, errors, ".-", markersize=3, linewidth=0.8)
    phase = figures.get("phase")
    if phase and phase["settled_cycle"] >= 0:
        axes.axvline(figures["release_index"] + phase["settled_cycle"], color="tab:green", linestyle="--",
                     label="settled within the lock band")
    if figures["lock_cycle"] >= 0:
        axes.axvline(figures["lock_cycle"], color="tab:red", linestyle=":", label="lock flag")
    if axes.get_legend_handles_labels()[0]:
        axes.legend(loc="upper right")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("feedback minus reference (ps)")
    if figures["lock_cycle"] < 0:
        source += ", lock flag not up"
    axes.set_title(source, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

# ============================================================================
# loop_plot.py                Lock transient plots of the loop bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from bench_common import LOOP_M, REFERENCE_HZ, corner, pyplot  # noqa: E402

def plot_offsets(path, title, series, columns, prefix=""):
    """Offsets at the PFD (series of (label, offsets, style)) over vi and vp
    of columns, against the reference cycle."""
    plt = pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for label, offsets, style in series:
        axes[0].plot(np.arange(len(offsets)), offsets, style, label=label, linewidth=0.8, markersize=3)
    axes[0].set_ylabel("fb - ref at PFD (ps)")
    axes[0].legend(fontsize=8)
    axes[0].grid(alpha=0.3)
    time = measure.column(columns, "time")
    axes[1].plot(time * REFERENCE_HZ, measure.column(columns, f"v({prefix}vi)"), label="vi", linewidth=0.8)
    axes[1].plot(time * REFERENCE_HZ, measure.column(columns, f"v({prefix}vp)"), label="vp", linewidth=0.4)
    axes[1].set_xlabel("reference cycle")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=8)
    axes[1].grid(alpha=0.3)
    figure.suptitle(f"{title}, N = {2 * LOOP_M}, {corner()}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_lock(path, transistor_ps, settle_ps, model_ps, settle):
    plot_offsets(path, "BELQ lock from a 1 ns step",
                 [("settling run", settle_ps, "-"), ("model", model_ps, "--"),
                  ("whole loop on transistors", transistor_ps, "o")], settle)


def plot_full(path, transistor_ps, model_ps, columns):
    plot_offsets(path, "BELQ whole transistor loop to lock from a 1 ns step",
                 [("model", model_ps, "-"), ("whole loop on transistors", transistor_ps, ".")],
                 columns, prefix="xtop.")

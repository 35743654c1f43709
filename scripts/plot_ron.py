# ==============================================================================
# plot_ron.py : plot of switch resistance against signal level
# ==============================================================================

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BUDGET_OHM = 1000.0
RANGE_V    = (0.35, 0.85)


def main(data_path, plot_path):
    data = np.loadtxt(data_path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise SystemExit(f"{data_path}: no sweep data")
    level, ron = data[:, 0], data[:, 1]
    inside = (level >= RANGE_V[0]) & (level <= RANGE_V[1])
    worst = ron[inside].max()

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(level, ron / 1e3, color="black")
    axes.axhline(BUDGET_OHM / 1e3, color="gray", linestyle="--", label="budget, 1 kohm")
    axes.axvspan(*RANGE_V, color="0.92", label="signal range")
    axes.set_xlabel("switch terminal voltage (V)")
    axes.set_ylabel("on resistance (kohm)")
    axes.set_title(f"tgate at ss, 1.08 V, -20 C: worst {worst:.0f} ohm", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(plot_path)
    print(f"ron_max_ohm = {worst:.0f}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

#!/usr/bin/env python3
"""Writes doc/e_vs_code.png and doc/bias_vs_code.png from the model's code sweeps in build/sweeps."""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b", "sf_hot": "#e67e22", "fs_cold": "#7d3c98"}
STAMP = {"Software": "tools/plot_sweeps.py (make sweeps plots), model with block parameters from schematic runs"}


def read(path):
    if not path.is_file():
        sys.exit(f"plot_sweeps: no sweep {path}; run make sweeps first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 16:
        sys.exit(f"plot_sweeps: {path} holds {len(rows)} codes, not 16")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def main(folder, output):
    folder, output = pathlib.Path(folder), pathlib.Path(output)

    # E AGAINST CODE
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for sample, marker in ((1, "o"), (2, "s")):
        sweep = read(folder / f"tt.{sample}.csv")
        axes.plot(sweep["code"], sweep["efficiency"], marker=marker, color="#1f4e9c", markersize=4,
                  label=f"die {sample}")
    axes.axhspan(0.5, 0.85, color="#dddddd", zorder=0, label="specification")
    axes.set_xlabel("bias code CODE")
    axes.set_ylabel("efficiency e, model")
    axes.set_title("Model efficiency against bias code, enrollment at tt", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "e_vs_code.png", dpi=100, metadata=STAMP)

    # BIAS EQUIVALENT AGAINST CODE AND CORNER
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        sweep = read(folder / f"{corner}.1.csv")
        axes.plot(sweep["code"], sweep["bias_equivalent_corner_mv"], marker="o", markersize=3,
                  color=COLOURS[corner], label=corner)
    axes.axhspan(10, 30, color="#dddddd", zorder=0, label="specification, default code")
    axes.axvline(8, color="#888888", linewidth=0.8, linestyle="--")
    axes.set_xlabel("bias code CODE")
    axes.set_ylabel("bias equivalent (nfet mV), model")
    axes.set_title("Bias equivalent of die 1 against code and corner", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "bias_vs_code.png", dpi=100, metadata=STAMP)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sweeps.py SWEEP_FOLDER OUTPUT_FOLDER")
    main(*sys.argv[1:])

"""Plots the first-stage residue against the input from the table of the residue_transfer bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from adc_record import column, read_table
from spectrum import RecordError


def ideal_transfer(reference, points=801):
    """2x - D Vref with the decision thresholds at +-Vref/4, broken at each threshold."""
    inputs = np.linspace(-reference, reference, points)
    decisions = np.where(inputs > reference / 4, 1, np.where(inputs < -reference / 4, -1, 0))
    residues = 2 * inputs - decisions * reference
    jumps = np.nonzero(np.diff(decisions))[0] + 1
    return np.insert(inputs, jumps, np.nan), np.insert(residues, jumps, np.nan)


def transfer_plot(table, title, path):
    inputs = column(table, "input")
    residues = column(table, "residue")
    errors = column(table, "error_mv")
    reference = float(np.median(column(table, "reference")))

    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    ideal_inputs, ideal_residues = ideal_transfer(reference)
    axes.plot(ideal_inputs, ideal_residues, "k--", linewidth=0.8, label="ideal, 2x - D Vref")
    axes.plot(inputs, residues, "o", markersize=3.5, label="residue")
    axes.set_xlabel("input, V differential")
    axes.set_ylabel("residue, V differential")
    axes.set_xlim(-reference * 1.05, reference * 1.05)
    axes.set_ylim(-reference * 1.1, reference * 1.1)
    axes.grid(alpha=0.3)

    error_axes = axes.twinx()
    error_axes.plot(inputs, errors, "s", color="tab:red", markersize=3, label="error")
    error_axes.axhline(0, color="tab:red", linewidth=0.5, alpha=0.5)
    limit = max(1.0, 1.2 * np.max(np.abs(errors)))
    error_axes.set_ylim(-limit, limit)
    error_axes.set_ylabel("error against 2x - D Vref, mV", color="tab:red")
    error_axes.tick_params(axis="y", colors="tab:red")

    lines = axes.get_legend_handles_labels()
    error_lines = error_axes.get_legend_handles_labels()
    axes.legend(lines[0] + error_lines[0], lines[1] + error_lines[1], fontsize=7, loc="upper left")
    axes.set_title(f"{title}: worst error {np.max(np.abs(errors)):.2f} mV over {len(inputs)} levels", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the residue_transfer bench")
    parser.add_argument("--out", required=True, help="the PNG file")
    parser.add_argument("--title", required=True, help="names the run, e.g. 'residue_transfer, tt, extracted stage 1'")
    args = parser.parse_args(argv)
    try:
        table = read_table(Path(args.folder) / "transfer.txt")
        transfer_plot(table, args.title, Path(args.out))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Plots of the model sweeps: SNDR against frequency and level at every corner, and DNL and INL."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plot_adc import spectrum_plot
from spectrum import RecordError, read_codes


def read_columns(path, names):
    """{corner: list of tuples of the named columns} from one of the sweep tables."""
    path = Path(path)
    if not path.is_file():
        print(f"error: {path}: no such file", file=sys.stderr)
        raise SystemExit(1)
    rows = defaultdict(list)
    with open(path) as table:
        for row in csv.DictReader(table):
            rows[row["corner"]].append(tuple(float(row[name]) for name in names))
    if not rows:
        print(f"error: {path}: holds no rows", file=sys.stderr)
        raise SystemExit(1)
    return rows


def sndr_plot(folder, title, path):
    frequency = read_columns(folder / "sndr_frequency.csv", ["frequency_mhz", "sndr_db"])
    level = read_columns(folder / "sndr_level.csv", ["level_dbfs", "sndr_db"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for corner, points in frequency.items():
        left.plot(*zip(*points), marker="o", markersize=3, label=corner)
    for corner, points in level.items():
        right.plot(*zip(*points), marker="o", markersize=3, label=corner)
    left.set_xlabel("input frequency, MHz (-1 dBFS)")
    right.set_xlabel("input level, dBFS (7.5 MHz)")
    for axes in (left, right):
        axes.set_ylabel("SNDR, dB")
        axes.axhline(43, color="grey", linewidth=0.8, linestyle="--")
        axes.grid(alpha=0.3)
    left.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def linearity_plot(folder, corner, title, path):
    rows = read_columns(folder / "dnl_inl.csv", ["code", "dnl_lsb", "inl_lsb"])
    if corner not in rows:
        print(f"error: no code-density rows for {corner}", file=sys.stderr)
        raise SystemExit(1)
    code, dnl, inl = zip(*rows[corner])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    top.plot(code, dnl, linewidth=0.8)
    top.set_ylabel("DNL, LSB")
    bottom.plot(code, inl, linewidth=0.8)
    bottom.set_ylabel("INL, LSB")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of model/sweeps.py's tables")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run that made the tables")
    parser.add_argument("--corner", default="ss_hot", help="corner of the DNL and INL plot")
    parser.add_argument("--model-codes", help="codes of one model bench run, for its spectrum")
    parser.add_argument("--model-title", help="names that run")
    args = parser.parse_args(argv)
    folder, out = Path(args.folder), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.model_codes:
        try:
            codes = read_codes(args.model_codes)
        except RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        spectrum_plot(codes, 2047, args.model_title or "model", out / "model_spectrum.png")
    sndr_plot(folder, args.title, out / "model_sndr.png")
    linearity_plot(folder, args.corner, f"{args.title}, {args.corner}", out / "model_dnl_inl.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

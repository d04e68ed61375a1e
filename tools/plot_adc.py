"""Plots of one converter run: the output spectrum, and the first-stage residue with the clock phases."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from adc_record import read_table
from spectrum import RecordError, analyse, read_codes


def spectrum_plot(record, signal_bin, title, path):
    codes = record - record.mean()
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:len(codes) // 2] *= 2
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / power[signal_bin]) - 1.0
    figures = analyse(record, signal_bin)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    floor = -90 if len(codes) <= 256 else -120
    if len(codes) <= 256:
        axes.stem(np.arange(1, dbfs.size), dbfs[1:], basefmt=" ", bottom=floor)
    else:
        axes.plot(np.arange(1, dbfs.size), dbfs[1:], linewidth=0.6)
    axes.set_ylim(floor, 5)
    axes.set_xlabel(f"bin of {len(codes)}")
    axes.set_ylabel("dBFS")
    axes.set_title(f"{title}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def residue_plot(table, start, stop, title, path):
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(1e9 * time[inside], table["vin"][inside], label="input")
    top.plot(1e9 * time[inside], table["res1"][inside], label="stage 1 residue")
    top.set_ylabel("V, differential")
    top.legend(fontsize=7, loc="upper right")
    top.grid(alpha=0.3)
    bottom.plot(1e9 * time[inside], table["p1"][inside], label="p1")
    bottom.plot(1e9 * time[inside], table["p2"][inside], label="p2")
    bottom.plot(1e9 * time[inside], 0.5 * table["b1h"][inside] - 0.6, label="b1h")
    bottom.plot(1e9 * time[inside], 0.5 * table["b1l"][inside] - 1.6, label="b1l")
    bottom.set_xlabel("ns")
    bottom.set_yticks([])
    bottom.legend(fontsize=7, loc="upper right", ncol=4)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the adc bench")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--title", required=True, help="names the run, e.g. 'adc, tt, schematic'")
    parser.add_argument("--bin", type=int, default=19)
    parser.add_argument("--period", type=float, default=1 / 15e6)
    args = parser.parse_args(argv)
    folder, out = Path(args.folder), Path(args.out)
    try:
        record = read_codes(folder / "record.txt")
        probe = read_table(folder / "probe.txt")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    spectrum_plot(record, args.bin, args.title, out / "adc_spectrum.png")
    end = probe["time"][-1]
    residue_plot(probe, end - 3 * args.period, end, args.title, out / "adc_residue.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

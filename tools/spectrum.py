"""Coherent spectrum figures of a converter's code record: SNDR, SFDR and ENOB."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """The record is missing, empty, garbled or too short to measure."""


def read_codes(path):
    """Integer codes, one a line; blank lines and lines starting with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a code: {text!r}") from None
        if not math.isfinite(value) or value != round(value):
            raise RecordError(f"{path}:{number}: not a whole code: {text!r}")
        codes.append(int(value))
    if not codes:
        raise RecordError(f"{path}: holds no codes")
    return np.array(codes)


def analyse(codes, signal_bin, bits=8):
    """SNDR, SFDR (both dB) and ENOB of a coherent record with the signal in signal_bin.

    The record takes no window, so every tone must fall on a bin. DC is left out; the signal is its one bin
    and everything else up to Nyquist is noise and distortion.
    """
    record = np.asarray(codes, dtype=float)
    length = record.size
    if record.ndim != 1 or length < 8:
        raise RecordError(f"a record needs at least 8 codes, not {length}")
    if not 0 < signal_bin < length / 2:
        raise RecordError(f"the signal bin {signal_bin} lies outside 1 to {length // 2 - 1}")
    if np.any(record < 0) or np.any(record > 2**bits - 1):
        raise RecordError(f"a code lies outside 0 to {2**bits - 1}")

    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    spectrum[1:length // 2] *= 2  # one-sided; the Nyquist bin stands alone
    signal = spectrum[signal_bin]
    others = np.delete(spectrum[1:], signal_bin - 1)
    if signal <= 0:
        raise RecordError("the signal bin holds no power")
    noise = others.sum()
    worst_spur = others.max()
    sndr = math.inf if noise == 0 else 10 * math.log10(signal / noise)
    sfdr = math.inf if worst_spur == 0 else 10 * math.log10(signal / worst_spur)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob_bits": (sndr - 1.76) / 6.02}


def sine_fit(codes, signal_bin):
    """Amplitude, phase (rad) and mean of the sine a coherent record holds at signal_bin, by least squares.

    The record is taken as mean + amplitude * sin(2 pi signal_bin n / N + phase), n counting from 0.
    """
    record = np.asarray(codes, dtype=float)
    length = record.size
    if record.ndim != 1 or length < 8:
        raise RecordError(f"a record needs at least 8 codes, not {length}")
    if not 0 < signal_bin < length / 2:
        raise RecordError(f"the signal bin {signal_bin} lies outside 1 to {length // 2 - 1}")
    angle = 2 * np.pi * signal_bin * np.arange(length) / length
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(length)])
    (in_phase, quadrature, mean), *_ = np.linalg.lstsq(basis, record, rcond=None)
    return math.hypot(in_phase, quadrature), math.atan2(quadrature, in_phase), mean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="file of codes, one a line")
    parser.add_argument("--bin", type=int, required=True, help="signal bin of the coherent record")
    parser.add_argument("--points", type=int, help="use the last N codes")
    parser.add_argument("--bits", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        codes = read_codes(args.codes)
        if args.points:
            if codes.size < args.points:
                raise RecordError(f"{args.codes}: {codes.size} codes, fewer than the {args.points} asked for")
            codes = codes[-args.points:]
        figures = analyse(codes, args.bin, args.bits)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

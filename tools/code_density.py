"""DNL and INL of a converter from the histogram of its codes for an over-driven sine (code-density test)."""

import argparse
import math
import sys

import numpy as np

from spectrum import RecordError, read_codes


def transition_levels(codes, bits=8):
    """Transition levels 1 to 2^bits - 1 of a sine histogram, in units of the sine's amplitude.

    The sine must over-drive both ends, so the first and the last code each collect its clipped tops.
    """
    codes = np.asarray(codes)
    size = 2**bits
    if codes.ndim != 1 or codes.size < 16 * size:
        raise RecordError(f"a code-density record needs at least {16 * size} codes, not {codes.size}")
    if np.any(codes < 0) or np.any(codes > size - 1) or np.any(codes != np.round(codes)):
        raise RecordError(f"a code lies outside 0 to {size - 1} or is not whole")
    histogram = np.bincount(codes.astype(int), minlength=size)
    if histogram[0] == 0 or histogram[-1] == 0:
        raise RecordError("the sine does not over-drive both ends of the range")
    cumulative = np.cumsum(histogram)[:-1] / codes.size
    return -np.cos(np.pi * cumulative)


def dnl_inl(codes, bits=8):
    """DNL and INL of codes 1 to 2^bits - 2, in LSB, against the line through the first and last transitions."""
    levels = transition_levels(codes, bits)
    size = 2**bits
    width = (levels[-1] - levels[0]) / (size - 2)
    if width <= 0:
        raise RecordError("the transitions do not rise")
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - np.arange(size - 1)
    return dnl, inl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="file of codes, one a line")
    parser.add_argument("--bits", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        dnl, inl = dnl_inl(read_codes(args.codes), args.bits)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures = {
        "dnl_max_lsb": float(dnl.max()),
        "dnl_min_lsb": float(dnl.min()),
        "inl_max_lsb": float(np.abs(inl).max()),
        "missing_codes": int((dnl <= -0.99).sum()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0 if all(map(math.isfinite, [figures["dnl_max_lsb"], figures["inl_max_lsb"]])) else 1


if __name__ == "__main__":
    sys.exit(main())

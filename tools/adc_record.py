"""Reads the converter bench's waveform tables: output codes at the clock edges, amplifier common mode and power."""

import argparse
import sys
from pathlib import Path

import numpy as np

from spectrum import RecordError, analyse


def read_table(path):
    """{column name: values} from an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} columns, the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise RecordError(f"the table has no column {name}; it has {', '.join(table)}")
    return table[name]


def falling_edges(time, clock, threshold):
    """Times at which the clock crosses the threshold downwards, interpolated."""
    high = clock > threshold
    where = np.nonzero(high[:-1] & ~high[1:])[0]
    share = (clock[where] - threshold) / (clock[where] - clock[where + 1])
    return time[where] + share * (time[where + 1] - time[where])


def codes_at_edges(table, bits, clock, valid, threshold, after=0.0):
    """Codes read at each falling clock edge after the given time where valid is high; bits lists MSB first."""
    time = column(table, "time")
    edges = falling_edges(time, column(table, clock), threshold)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise RecordError(f"no falling edge of {clock} after {after:g} s")

    def level(name):
        return np.interp(edges, time, column(table, name)) > threshold

    keep = level(valid)
    weights = 2 ** np.arange(len(bits) - 1, -1, -1)
    codes = sum(weight * level(name).astype(int) for weight, name in zip(weights, bits))
    return codes[keep], edges[keep]


def cm_error_mv(table, names, instants, target):
    """Worst |common mode - target| in mV over the named columns at the given instants."""
    time = column(table, "time")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError("the common-mode instants lie outside the table")
    worst = [np.max(np.abs(np.interp(instants, time, column(table, name)) - target)) for name in names]
    return 1e3 * max(worst)


def average_power_mw(table, name, start, stop):
    """Mean of a power column (W, positive when delivered) over a window, in mW."""
    time, power = column(table, "time"), column(table, name)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise RecordError(f"no samples of {name} between {start:g} and {stop:g} s")
    return 1e3 * np.trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder holding codes.txt and analog.txt")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--clock-start", type=float, required=True, help="first clock edge, s")
    parser.add_argument("--points", type=int, default=64)
    parser.add_argument("--bin", type=int, default=19)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--cm-target", type=float, default=0.9)
    parser.add_argument("--startup-cycles", type=int, default=10, help="cycles before the common mode is judged")
    parser.add_argument("--fill-cycles", type=int, default=6, help="further cycles before the record may start")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        digital = read_table(folder / "codes.txt")
        bits = [f"d{bit}" for bit in range(7, -1, -1)]
        settled = args.clock_start + args.startup_cycles * args.period
        filled = settled + args.fill_cycles * args.period
        codes, _ = codes_at_edges(digital, bits, "dclk", "valid", args.vdd / 2, after=filled)
        if codes.size < args.points:
            raise RecordError(f"only {codes.size} valid codes after start-up and pipeline fill, not {args.points}")
        record = codes[-args.points:]
        (folder / "record.txt").write_text("".join(f"{code}\n" for code in record))
        figures = analyse(record, args.bin)

        analog = read_table(folder / "analog.txt")
        names = [name for name in analog if name.startswith("cm")]
        if len(names) != 6:
            raise RecordError(f"analog.txt holds {len(names)} common-mode columns, not 6")
        end = column(analog, "time")[-1]
        # Just before every clock edge: the end of each hold and each sample phase.
        instants = np.arange(settled, end - args.period / 2, args.period / 2) + args.period / 2 - 2e-9
        figures["cm_error_mv"] = cm_error_mv(analog, names, instants, args.cm_target)
        record_start = end - args.points * args.period
        figures["power_mw"] = average_power_mw(analog, "power", record_start, end)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

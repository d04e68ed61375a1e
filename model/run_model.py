"""Runs the real-number converter model on a coherent sine record and prints its spectrum figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from spectrum import RecordError, analyse, read_codes  # noqa: E402

SOURCES = ["model/converter_model.sv", "model/pipeline.sv", "rtl/correction.sv"]


def build(folder):
    """Compiles the model into the folder; returns the vvp file."""
    image = Path(folder) / "converter_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    subprocess.run(command, check=True)
    return image


def read_parameters(path):
    """{name: value} of a parameter file."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def characterise(folder, jobs=1):
    """Runs the characterisation at the run's corner and sample into folder; returns its parameter file.

    jobs > 1 runs its decks side by side, each on one ngspice thread.
    """
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    with open(folder / "characterise.log", "w") as log:
        result = subprocess.run([sys.executable, str(ROOT / "model/characterise.py"), "--jobs", str(jobs)], cwd=ROOT,
                                env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RecordError(f"the characterisation failed (see {folder / 'characterise.log'})")
    for line in (folder / "characterise.log").read_text().splitlines():
        if re.fullmatch(r"\w+ = \S+", line.strip()):
            print(line.strip())
    return folder / "model_params.txt"


def run(image, parameters, codes, frequency, amplitude, points, period, first=0, noise=False, seed=1,
        clock_start=20e-9, phase=math.pi / 6):
    """Runs the model once; returns the codes of samples first to first + points - 1."""
    arguments = [f"+params={parameters}", f"+codes={codes}", f"+frequency={frequency!r}",
                 f"+amplitude={amplitude!r}", f"+points={points}", f"+period={period!r}", f"+first={first}",
                 f"+noise={int(noise)}", f"+seed={seed}", f"+clock_start={clock_start!r}", f"+phase={phase!r}"]
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RecordError(f"the model stopped: {(result.stdout + result.stderr).strip()[-500:]}")
    record = read_codes(codes)
    if record.size != points:
        raise RecordError(f"{codes}: {record.size} codes, not {points}")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder; holds model_params.txt unless --params is given")
    parser.add_argument("--params")
    parser.add_argument("--points", type=int, default=4096)
    parser.add_argument("--bin", type=int, default=2047)
    parser.add_argument("--period", type=float, default=1 / 15e6)
    parser.add_argument("--level-dbfs", type=float, default=-1.0)
    parser.add_argument("--noise", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    parameters = Path(args.params) if args.params else folder / "model_params.txt"
    try:
        if not parameters.is_file():
            raise RecordError(f"{parameters}: no such file")
        image = build(folder)
        frequency = args.bin / (args.points * args.period)
        amplitude = 0.8 * 10 ** (args.level_dbfs / 20)
        record = run(image, parameters, folder / "model_codes.txt", frequency, amplitude, args.points,
                     args.period, noise=args.noise, seed=args.seed)
        figures = analyse(record, args.bin)
    except (RecordError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Long sweeps on the real-number model at every locked corner: SNDR against input frequency and level on the
4096-point record, and DNL and INL from a code-density test. Characterises each corner through signoff first."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

from code_density import dnl_inl  # noqa: E402
from run_model import build, run  # noqa: E402
from spectrum import RecordError, analyse  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
PERIOD = 1 / 15e6
POINTS = 4096
FULL_SCALE = 0.8
FREQUENCY_BINS = [3, 101, 301, 503, 701, 1001, 1301, 1601, 1801, 2001, 2047]
LEVELS_DBFS = [-60, -40, -30, -20, -12, -6, -3, -1, -0.5]
LEVEL_BIN = 2047
DENSITY_POINTS = 2**17
DENSITY_BIN = 1021
DENSITY_OVERDRIVE = 1.02
RUN_FOLDER = ROOT / "build/signoff/itaro_flip.sim.model/spec/model"


def characterise_corners():
    """One nominal model run at every corner through signoff; its characterisation is kept in the run folder."""
    print("characterising tt, ss_hot, ss_cold and ff_cold through 'signoff sim ... model' (about 4 minutes)",
          flush=True)
    subprocess.run(["signoff", "sim", "signoff/itaro_flip.toml", "model"], cwd=ROOT, check=True)


def sweep(corner, folder):
    parameters = RUN_FOLDER / corner / "characterisation/model_params.txt"
    if not parameters.is_file():
        raise RecordError(f"{parameters}: no such file; run the characterisation first")
    folder.mkdir(parents=True, exist_ok=True)
    image = build(folder)
    codes_file = folder / "codes.txt"
    rows = {"frequency": [], "level": []}
    for signal_bin in FREQUENCY_BINS:
        codes = run(image, parameters, codes_file, signal_bin / (POINTS * PERIOD), FULL_SCALE * 10 ** (-1 / 20),
                    POINTS, PERIOD, noise=True)
        rows["frequency"].append((signal_bin / (POINTS * PERIOD) / 1e6, analyse(codes, signal_bin)["sndr_db"]))
    for level in LEVELS_DBFS:
        codes = run(image, parameters, codes_file, LEVEL_BIN / (POINTS * PERIOD), FULL_SCALE * 10 ** (level / 20),
                    POINTS, PERIOD, noise=True)
        rows["level"].append((level, analyse(codes, LEVEL_BIN)["sndr_db"]))
    codes = run(image, parameters, codes_file, DENSITY_BIN / (DENSITY_POINTS * PERIOD),
                FULL_SCALE * DENSITY_OVERDRIVE, DENSITY_POINTS, PERIOD, noise=True)
    dnl, inl = dnl_inl(codes)
    return rows, dnl, inl


def write_tables(results, folder):
    """CSV files for the plots and one reStructuredText table for the datasheet."""
    with open(folder / "sndr_frequency.csv", "w") as out:
        out.write("corner,frequency_mhz,sndr_db\n")
        for corner, (rows, _, _) in results.items():
            out.writelines(f"{corner},{f:.6f},{s:.3f}\n" for f, s in rows["frequency"])
    with open(folder / "sndr_level.csv", "w") as out:
        out.write("corner,level_dbfs,sndr_db\n")
        for corner, (rows, _, _) in results.items():
            out.writelines(f"{corner},{level},{s:.3f}\n" for level, s in rows["level"])
    with open(folder / "dnl_inl.csv", "w") as out:
        out.write("corner,code,dnl_lsb,inl_lsb\n")
        for corner, (_, dnl, inl) in results.items():
            out.writelines(f"{corner},{code + 1},{d:.4f},{i:.4f}\n" for code, (d, i) in enumerate(zip(dnl, inl)))

    lines = [
        ".. Written by model/sweeps.py (make model-sweeps); do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Lowest SNDR over frequency (dB)",
        "     - SNDR at 7.5 MHz, -1 dBFS (dB)",
        "     - Peak SNDR over level (dB)",
        "     - DNL (LSB)",
        "     - INL (LSB)",
        "     - Missing codes",
    ]
    for corner, (rows, dnl, inl) in results.items():
        worst = min(s for _, s in rows["frequency"])
        nyquist = dict((round(f, 3), s) for f, s in rows["frequency"])[round(2047 / (POINTS * PERIOD) / 1e6, 3)]
        peak = max(s for _, s in rows["level"])
        lines += [
            f"   * - {corner}",
            f"     - {worst:.2f}",
            f"     - {nyquist:.2f}",
            f"     - {peak:.2f}",
            f"     - {dnl.min():+.2f} / {dnl.max():+.2f}",
            f"     - {np.abs(inl).max():.2f}",
            f"     - {int((dnl <= -0.99).sum())}",
        ]
    (folder / "model_sweeps.rst").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build/sweeps"))
    parser.add_argument("--no-characterise", action="store_true", help="reuse the last characterisation")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not args.no_characterise:
            characterise_corners()
        results = {}
        for corner in CORNERS:
            print(f"sweeping {corner}: {len(FREQUENCY_BINS)} frequencies, {len(LEVELS_DBFS)} levels, "
                  f"{DENSITY_POINTS} code-density samples", flush=True)
            results[corner] = sweep(corner, folder / corner)
        write_tables(results, folder)
    except (RecordError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"tables in {folder}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Long sweeps on the real-number model at every locked corner: SNDR against input frequency and level on the
4096-point record, and DNL and INL from a code-density test. Characterises each corner through signoff first."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

from code_density import dnl_inl  # noqa: E402
from run_model import build, read_parameters, run  # noqa: E402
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
RUN_FOLDER = ROOT / "build/signoff/itaro_flip.sim.characterise/spec/characterise"


def characterise_corners():
    """The characterisation at every corner, nominal, through signoff; each run folder keeps its parameter file."""
    print("characterising tt, ss_hot, ss_cold and ff_cold through 'signoff sim ... characterise' (about 5 minutes)",
          flush=True)
    subprocess.run(["signoff", "sim", "signoff/itaro_flip.toml", "characterise"], cwd=ROOT, check=True)


def sweep(corner, folder):
    parameters = RUN_FOLDER / corner / "model_params.txt"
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


# Parameters of each error in the budget; the model runs with one group characterised and the rest ideal.
BUDGET_GROUPS = {
    "noise (kT/C and OTA, .noise estimate)": ["ota_noise_v", "ktc_noise_v"],
    "input tracking (delay against level)": ["sample_time_s", "track_delay_low_s", "track_delay_mid_s",
                                             "track_delay_high_s"],
    "finite gain, capacitor ratio and OTA nonlinearity": ["gain", "dac_gain", "cubic", "vref_v"],
    "incomplete settling": ["settle"],
    "stage offsets and the middle DAC level": ["offset_v", "mid_offset_v"],
    "comparator and flash thresholds": ["threshold_high_v", "threshold_low_v", "flash_threshold_high_v",
                                        "flash_threshold_mid_v", "flash_threshold_low_v"],
}


def ideal_parameters(values):
    """The same names with every value ideal."""
    ideal = {}
    for name in values:
        field = name.split("_", 1)[1] if name.startswith("stage") else name
        ideal[name] = {"gain": 2.0, "dac_gain": 1.0, "threshold_high_v": 0.2, "threshold_low_v": -0.2,
                       "vref_v": 0.8, "flash_threshold_high_v": 0.4, "flash_threshold_low_v": -0.4}.get(field, 0.0)
    return ideal


def error_budget(corner, folder):
    """Input-referred error power of each group at 7.5 MHz, -1 dBFS, on the 4096-point record, V^2."""
    values = read_parameters(RUN_FOLDER / corner / "model_params.txt")
    image = build(folder)
    signal = (FULL_SCALE * 10 ** (-1 / 20)) ** 2 / 2

    def error_power(chosen, noise):
        parameters = folder / "budget_params.txt"
        mixed = ideal_parameters(values)
        for name in values:
            if any(name == field or name.endswith("_" + field) for field in chosen):
                mixed[name] = values[name]
        parameters.write_text("".join(f"{name} {value!r}\n" for name, value in mixed.items()))
        codes = run(image, parameters, folder / "codes.txt", LEVEL_BIN / (POINTS * PERIOD),
                    FULL_SCALE * 10 ** (-1 / 20), POINTS, PERIOD, noise=noise)
        return signal * 10 ** (-analyse(codes, LEVEL_BIN)["sndr_db"] / 10)

    quantization = error_power([], False)
    rows = [("quantization (ideal 8-bit model)", quantization)]
    for label, fields in BUDGET_GROUPS.items():
        rows.append((label, error_power(fields, "ota_noise_v" in fields) - quantization))
    every = [field for fields in BUDGET_GROUPS.values() for field in fields]
    rows.append(("all together", error_power(every, True) - quantization))
    return rows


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
        with open(folder / "error_budget.csv", "w", newline="") as out:
            table = csv.writer(out)
            table.writerow(["corner", "error", "power_v2"])
            for corner in CORNERS:
                print(f"error budget at {corner}: one model run for each group of parameters", flush=True)
                table.writerows([corner, label, f"{power:.3e}"] for label, power in
                                error_budget(corner, folder / corner))
    except (RecordError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"tables in {folder}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
